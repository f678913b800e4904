*------------------------------------------------------------------------------
* blechop.spice   top level, wiring of the five blocks
*------------------------------------------------------------------------------

* blechop_open holds the blocks and the wire loads between them, and leaves
* open every connection that a static bench breaks or measures. blechop joins
* them. The summing nodes cross over at the amplifier: SUMP, whose feedback
* returns from OUTP, drives the inverting input INN, so code +1 (sinking from
* SUMP) makes OUTP - OUTN positive.

.subckt blechop VDD VSS VDIG CLK CHOP_EN CHOP_SEL UP DN OUTP OUTN

XOPEN   VDD VSS VDIG CLK CHOP_EN CHOP_SEL UP DN OUTP OUTN
+       OUTP OUTN SUMN SUMP OUTP OUTN SUMP SUMN IB_DAC IB_DAC VDD
+       blechop_open

.ends blechop

* The openings of blechop_open and their joins in blechop are listed below.
*
*   port                joined to    opening
*   COREOUTP COREOUTN   OUTP OUTN    core outputs, common-mode loop
*   COREINP COREINN     SUMN SUMP    core inputs, differential loop
*   SENSEP SENSEN       OUTP OUTN    CMFB sense inputs
*   IB_DAC_IN           IB_DAC       DAC reference current
*   VDD_DAC             VDD          DAC supply current

.subckt blechop_open VDD VSS VDIG CLK CHOP_EN CHOP_SEL UP DN OUTP OUTN
+ COREOUTP COREOUTN COREINP COREINN SENSEP SENSEN SUMP SUMN IB_DAC IB_DAC_IN
+ VDD_DAC

XBIAS   VDD VSS IB_DAC IB_CORE VCM VDUMP BIAS_RDY
+       blechop_bias

XCLK    VDD VSS VDIG CLK CHOP_EN CHOP_SEL BIAS_RDY PH1 PH1B PH2 PH2B HOLD HOLDB
+       blechop_clkgen

XDAC    VDD_DAC VSS VDIG UP DN HOLD HOLDB IB_DAC_IN VDUMP BIAS_RDY SUMP SUMN
+       blechop_dac

XCORE   VDD VSS IB_CORE VCM PH1 PH1B PH2 PH2B COREINP COREINN COREOUTP COREOUTN
+       SENSEP SENSEN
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

.ends blechop_open
