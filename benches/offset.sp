blechop offset bench: residual offset at code 0, chopping on
*------------------------------------------------------------------------------
* offset.sp   differential output at code 0 over whole clocks
*------------------------------------------------------------------------------

.include circuit/blechop.spice

.param period = 156.25n
.param first  = 20n
.param skew   = 3n
.param clocks = 64

* supplies
VVDD    vdd     0  {vdd}
VVDIG   vdig    0  {vdig}
VHALF   half    0  {vdd/2}

* logic inputs, 500 Ohm and 1 ns edges
VCLK    clk_s   0  PULSE(0 {vdig} {first} 1n 1n {period/2-1n} {period})
VEN     en_s    0  PWL(0 0 {first+skew} 0 {first+skew+1n} {vdig})
VSEL    sel_s   0  0
VUP     up_s    0  0
VDN     dn_s    0  0
RCLK    clk_s   clk     500
REN     en_s    chop_en 500
RSEL    sel_s   chop_sel 500
RUP     up_s    up      500
RDN     dn_s    dn      500

* segment label for the measurement, not connected to the circuit
VMARK   mark    0  PWL(0 0 {first+period} 0 {first+period+1p} 1
+                      {first+(clocks+1)*period} 1 {first+(clocks+1)*period+1p} 0)

XIP     vdd 0 vdig clk chop_en chop_sel up dn outp outn  blechop

* next stage
RLP     outp    half  10k
CLP     outp    half  10p
RLN     outn    half  10k
CLN     outn    half  10p

* The operating point comes from a power-up transient (optran below), which
* starts the latch and the UP and DN level shifters at code 0. 2.7 V stands for the high level at every corner.
.ic v(xip.xdac.up_q)=0 v(xip.xdac.up_qb)=2.7 v(xip.xdac.dn_q)=0 v(xip.xdac.dn_qb)=2.7
.ic v(xip.xdac.up_a)=2.7 v(xip.xdac.up_b)=0 v(xip.xdac.up_d)=0 v(xip.xdac.dn_a)=2.7 v(xip.xdac.dn_b)=0 v(xip.xdac.dn_d)=0

.tran 0.5n {first+(clocks+3)*period}
* reltol 1e-3 moved the tt offset of seed 1 by 0.6 uV against 1e-4 and ran
* faster. abstol and chgtol are loosened because some seeds at ff_cold and
* ss_cold stopped on "timestep too small" with the defaults.
.option method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-15 rshunt=1e10
.control
optran 0 0 0 20n 30u 0
save v(clk) v(mark) v(outp) v(outn)
run
let vout = v(outp) - v(outn)
let clk  = v(clk)
let mark = v(mark)
set filetype=ascii
write tran.raw clk mark vout
.endc
.end
