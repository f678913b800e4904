*------------------------------------------------------------------------------
* blechop.spice   top level, wiring of the five blocks
*------------------------------------------------------------------------------

* The summing nodes cross over at the amplifier: SUMP, whose feedback returns
* from OUTP, drives the inverting input INN, so code +1 (sinking from SUMP)
* makes OUTP - OUTN positive.

.subckt blechop VDD VSS VDIG CLK CHOP_EN CHOP_SEL UP DN OUTP OUTN

XBIAS   VDD VSS IB_DAC IB_CORE VCM VDUMP BIAS_RDY
+       blechop_bias

XCLK    VDD VSS VDIG CLK CHOP_EN CHOP_SEL PH1 PH1B PH2 PH2B HOLD HOLDB
+       blechop_clkgen

XDAC    VDD VSS VDIG UP DN HOLD HOLDB IB_DAC VDUMP BIAS_RDY SUMP SUMN
+       blechop_dac

XCORE   VDD VSS IB_CORE VCM PH1 PH1B PH2 PH2B SUMN SUMP OUTP OUTN OUTP OUTN
+       blechop_core

XFB     SUMP SUMN OUTP OUTN VSS
+       blechop_fb

* wire loads between blocks (estimated)
CWPH1   PH1     VSS  40f
CWPH1B  PH1B    VSS  40f
CWPH2   PH2     VSS  40f
CWPH2B  PH2B    VSS  40f
CWHOLD  HOLD    VSS  30f
CWHOLDB HOLDB   VSS  30f
CWSUMP  SUMP    VSS  30f
CWSUMN  SUMN    VSS  30f
CWIBD   IB_DAC  VSS  20f
CWIBC   IB_CORE VSS  20f
CWVCM   VCM     VSS  20f
CWDUMP  VDUMP   VSS  30f
CWRDY   BIAS_RDY VSS 20f
CWCLK   CLK     VSS  50f
CWEN    CHOP_EN VSS  30f
CWSEL   CHOP_SEL VSS 30f
CWUP    UP      VSS  30f
CWDN    DN      VSS  30f

.ends blechop
