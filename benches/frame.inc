*------------------------------------------------------------------------------
* frame.inc   static whole-circuit frame with open connections
*------------------------------------------------------------------------------

* blechop_open is joined here except at the core inputs (cinp, cinn) and the
* CMFB sense inputs (sensp, sensn), which each bench joins through its own
* sources. CHOP_EN is low, CHOP_SEL sets the static chop state and UP is high.

.include circuit/blechop.spice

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
REN     en_s    chop_en 500
RSEL    sel_s   chop_sel 500
RUP     up_s    up      500
RDN     dn_s    dn      500
RCLK    clk_s   clk     500

XOPEN   vdd 0 vdig clk chop_en chop_sel up dn outp outn
+       coutp coutn cinp cinn sensp sensn sump sumn ib_dac ib_dac_d vdd_dac
+       blechop_open

* The operating point comes from a power-up transient at full supply with
* CLK idle (optran in benches/static_point.inc). HOLD is held high until
* BIAS_RDY, so the DAC latch loads code +1 from UP and DN and holds it when
* HOLD falls. No node is set.

* core outputs joined through the common-mode probe, idle except in cmloop
VCMP    outp    coutp   dc 0 ac 0
VCMN    outn    coutn   dc 0 ac 0
ICMP    0       outp    dc 0 ac 0
ICMN    0       outn    dc 0 ac 0

* replica of one feedback resistor, so the operating-point check uses the
* resistance of the corner
VRREF   rref    0  1
XRREF   rref    0  0  rppd  w=2u  l=154.5u b=0

* reference current and supply current of the DAC, measured
VMIB    ib_dac_d ib_dac  0
VMDAC   vdd     vdd_dac  0

* next stage
RLP     outp    half  10k
CLP     outp    half  10p
RLN     outn    half  10k
CLN     outn    half  10p
