*------------------------------------------------------------------------------
* clocked.inc   whole circuit at full supply, clocked after power-up
*------------------------------------------------------------------------------

* Each bench drives en_s, sel_s, up_s and dn_s and sets its segment labels, and
* runs "optran 0 0 0 20n 40u 0" before its transient. The operating point
* comes from that power-up transient at full supply with CLK idle. It must
* last at least twice the latest BIAS_RDY release over corners and crossings.

.include circuit/blechop.spice

.param period = 156.25n
.param first  = 40n
.param skew   = 3n

* supplies and the next stage's reference
VVDD    vdd     0  {vdd}
VVDIG   vdig    0  {vdig}
VHALF   half    0  {vdd/2}

* logic inputs, 500 Ohm and 1 ns edges
VCLK    clk_s   0  PULSE(0 {vdig} {first} 1n 1n {period/2-1n} {period})
RCLK    clk_s   clk      500
REN     en_s    chop_en  500
RSEL    sel_s   chop_sel 500
RUP     up_s    up       500
RDN     dn_s    dn       500

XIP     vdd 0 vdig clk chop_en chop_sel up dn outp outn  blechop

* next stage
RLP     outp    half  10k
CLP     outp    half  10p
RLN     outn    half  10k
CLN     outn    half  10p

* No node is set. The clock generator holds HOLD high until BIAS_RDY, so the
* DAC latch loads the code on UP and DN through the power-up, and chopping
* stays off, so the chop state follows CHOP_SEL.

* probes for the measurement, not connected to the circuit
BVOUT   vout    0  V=v(outp)-v(outn)
BSUPPLY supply  0  V=v(vdd)
BREADY  ready   0  V=v(xip.xopen.bias_rdy)
BRDYB   rdyb    0  V=v(xip.xopen.xdac.rdyb)
BNLINE  nline   0  V=v(xip.xopen.xdac.vbn)-v(xip.xopen.xdac.ndr)
BPLINE  pline   0  V=v(xip.xopen.xdac.vbp)-v(xip.ib_dac)
