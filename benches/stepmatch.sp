blechop stepmatch bench: test sequence 0, +1, 0, -1, chopping off then on
*------------------------------------------------------------------------------
* stepmatch.sp   +1 and -1 steps from code 0
*------------------------------------------------------------------------------

* The codes come from bench sources in the order and length that the
* test-mode controller will drive: 32 clocks a code, after its reset.

.include circuit/blechop.spice

.param period = 156.25n
.param first  = 20n
.param skew   = 3n
.param lead   = 22
.param hold   = 32
.param tail   = 4

* supplies
VVDD    vdd     0  {vdd}
VVDIG   vdig    0  {vdig}
VHALF   half    0  {vdd/2}

* logic inputs, 500 Ohm and 1 ns edges
VCLK    clk_s   0  PULSE(0 {vdig} {first} 1n 1n {period/2-1n} {period})
VEN     en_s    0  PWL(0 0 {first+(lead+4*hold)*period+skew} 0
+                      {first+(lead+4*hold)*period+skew+1n} {vdig})
VSEL    sel_s   0  0
VUP     up_s    0  PWL(0 0
+                      {first+(lead+1*hold)*period+skew} 0 {first+(lead+1*hold)*period+skew+1n} {vdig}
+                      {first+(lead+2*hold)*period+skew} {vdig} {first+(lead+2*hold)*period+skew+1n} 0
+                      {first+(lead+5*hold)*period+skew} 0 {first+(lead+5*hold)*period+skew+1n} {vdig}
+                      {first+(lead+6*hold)*period+skew} {vdig} {first+(lead+6*hold)*period+skew+1n} 0)
VDN     dn_s    0  PWL(0 0
+                      {first+(lead+3*hold)*period+skew} 0 {first+(lead+3*hold)*period+skew+1n} {vdig}
+                      {first+(lead+4*hold)*period+skew} {vdig} {first+(lead+4*hold)*period+skew+1n} 0
+                      {first+(lead+7*hold)*period+skew} 0 {first+(lead+7*hold)*period+skew+1n} {vdig}
+                      {first+(lead+8*hold)*period+skew} {vdig} {first+(lead+8*hold)*period+skew+1n} 0)
RCLK    clk_s   clk     500
REN     en_s    chop_en 500
RSEL    sel_s   chop_sel 500
RUP     up_s    up      500
RDN     dn_s    dn      500

* segment labels 1 to 8 for the measurement, not connected to the circuit
VMARK   mark    0  PWL(0 0
+                      {first+(lead+0*hold)*period} 0 {first+(lead+0*hold)*period+1p} 1
+                      {first+(lead+1*hold)*period} 1 {first+(lead+1*hold)*period+1p} 2
+                      {first+(lead+2*hold)*period} 2 {first+(lead+2*hold)*period+1p} 3
+                      {first+(lead+3*hold)*period} 3 {first+(lead+3*hold)*period+1p} 4
+                      {first+(lead+4*hold)*period} 4 {first+(lead+4*hold)*period+1p} 5
+                      {first+(lead+5*hold)*period} 5 {first+(lead+5*hold)*period+1p} 6
+                      {first+(lead+6*hold)*period} 6 {first+(lead+6*hold)*period+1p} 7
+                      {first+(lead+7*hold)*period} 7 {first+(lead+7*hold)*period+1p} 8
+                      {first+(lead+8*hold)*period} 8 {first+(lead+8*hold)*period+1p} 0)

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

.tran 0.5n {first+(lead+8*hold+tail)*period}
* reltol 1e-3 moved the tt step by 0.07 % against 1e-4 and ran 1.8 times faster
.option method=gear reltol=1e-3 rshunt=1e10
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
