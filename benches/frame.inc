*------------------------------------------------------------------------------
* frame.inc   static whole-circuit frame with open connections
*------------------------------------------------------------------------------

* The blocks are wired as in the top level, except the core inputs (cinp,
* cinn) and the CMFB sense inputs (sensp, sensn), which each bench joins
* through its own sources. CLK is idle, CHOP_EN low and CHOP_SEL sets the static chop state.
* UP is held high, and the latch is set to code +1.

.param chop_state = 0

* supplies, VDD in each bench
VVDIG   vdig    0  {vdig}
VHALF   half    0  {vdd/2}

* logic inputs, 500 Ohm
VCLK    clk_s   0  0
VEN     en_s    0  0
VSEL    sel_s   0  {vdig*chop_state}
VUP     up_s    0  {vdig}
VDN     dn_s    0  0
RCLK    clk_s   clk     500
REN     en_s    chop_en 500
RSEL    sel_s   chop_sel 500
RUP     up_s    up      500
RDN     dn_s    dn      500

XBIAS   vdd 0 ib_dac ib_core vcm vdump bias_rdy  blechop_bias
XCLK    vdd 0 vdig clk chop_en chop_sel ph1 ph1b ph2 ph2b hold holdb  blechop_clkgen
XDAC    vdd_dac 0 vdig up dn hold holdb ib_dac_d vdump bias_rdy sump sumn  blechop_dac
XCORE   vdd 0 ib_core vcm ph1 ph1b ph2 ph2b cinp cinn outp outn sensp sensn  blechop_core
XFB     sump sumn outp outn 0  blechop_fb

* replica of one feedback resistor, so the operating-point check uses the
* resistance of the corner
VRREF   rref    0  1
XRREF   rref    0  0  rppd  w=2u  l=154.5u b=0

* reference current and supply current of the DAC, measured
VMIB    ib_dac_d ib_dac  0
VMDAC   vdd     vdd_dac  0

* wire loads between blocks, as in the top level (estimated)
CWPH1   ph1     0  40f
CWPH1B  ph1b    0  40f
CWPH2   ph2     0  40f
CWPH2B  ph2b    0  40f
CWHOLD  hold    0  30f
CWHOLDB holdb   0  30f
CWSUMP  sump    0  30f
CWSUMN  sumn    0  30f
CWIBD   ib_dac  0  20f
CWIBC   ib_core 0  20f
CWVCM   vcm     0  20f
CWDUMP  vdump   0  30f
CWRDY   bias_rdy 0 20f
CWCLK   clk     0  50f
CWEN    chop_en 0  30f
CWSEL   chop_sel 0 30f
CWUP    up      0  30f
CWDN    dn      0  30f

* next stage
RLP     outp    half  10k
CLP     outp    half  10p
RLN     outn    half  10k
CLN     outn    half  10p

* The operating point comes from a power-up transient (optran in each bench,
* with rshunt 1e10), which starts the latch and the UP and DN level shifters
* at code +1. 2.7 V stands for the high level at every corner.
.ic v(xdac.up_q)=2.7 v(xdac.up_qb)=0 v(xdac.dn_q)=0 v(xdac.dn_qb)=2.7
.ic v(xdac.up_a)=0 v(xdac.up_b)=2.7 v(xdac.up_d)=2.7 v(xdac.dn_a)=2.7 v(xdac.dn_b)=0 v(xdac.dn_d)=0
