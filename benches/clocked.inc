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

* The function, pattern and offset benches hold UP and DN high through the
* power-up, which is code 0, and the latch starts holding both. In the
* stepmatch bench the controller holds both low in reset instead, also code 0;
* that bench runs without mismatch, and it powered up at every corner. The
* level shifters start at 0 V, which is their state with the input high, so a
* latch that opens during the power-up loads both codes again. A start with
* both inputs low let one tt mismatch seed power up at code +1, and a start
* that also set the shifters stopped another seed's power-up (design notes
* 4.16 and 4.19). The first HOLD pulse loads the bench's own code through the
* latch's path. 2.7 V stands for the high level at every corner.
.ic v(xip.xopen.xdac.up_q)=2.7 v(xip.xopen.xdac.up_qb)=0 v(xip.xopen.xdac.dn_q)=2.7 v(xip.xopen.xdac.dn_qb)=0

* probes for the measurement, not connected to the circuit
BVOUT   vout    0  V=v(outp)-v(outn)
BSUPPLY supply  0  V=v(vdd)
BREADY  ready   0  V=v(xip.xopen.bias_rdy)
BRDYB   rdyb    0  V=v(xip.xopen.xdac.rdyb)
BNLINE  nline   0  V=v(xip.xopen.xdac.vbn)-v(xip.xopen.xdac.ndr)
BPLINE  pline   0  V=v(xip.xopen.xdac.vbp)-v(xip.ib_dac)
