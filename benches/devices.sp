devices: whole circuit clocked with chopping on, every node kept for the device voltage listing
*------------------------------------------------------------------------------
* devices.sp   terminal voltages of every device, clocked
*------------------------------------------------------------------------------

.include circuit/blechop.spice

.param period = 156.25n
.param first  = 20n
.param skew   = 3n

* supplies
VVDD    vdd     0  {vdd}
VVDIG   vdig    0  {vdig}
VHALF   half    0  {vdd/2}

* Codes +1, 0, -1, +1, -1, 0, +1, 0, -1, 0, +1, 0, +1, -1, one a clock from
* the first, so that every change between codes is made and code 0 is held
* both ways (UP and DN low, UP and DN high). UP and DN are high through the
* power-up, as in the clocked benches.
VCLK    clk_s   0  PULSE(0 {vdig} {first} 1n 1n {period/2-1n} {period})
VEN     en_s    0  PWL(0 0 {first+skew} 0 {first+skew+1n} {vdig})
VSEL    sel_s   0  0
VUP     up_s    0  PWL(0 {vdig}
+                  {first+1*period+skew} {vdig} {first+1*period+skew+1n} 0
+                  {first+3*period+skew} 0 {first+3*period+skew+1n} {vdig}
+                  {first+4*period+skew} {vdig} {first+4*period+skew+1n} 0
+                  {first+6*period+skew} 0 {first+6*period+skew+1n} {vdig}
+                  {first+8*period+skew} {vdig} {first+8*period+skew+1n} 0
+                  {first+9*period+skew} 0 {first+9*period+skew+1n} {vdig}
+                  {first+11*period+skew} {vdig} {first+11*period+skew+1n} 0
+                  {first+12*period+skew} 0 {first+12*period+skew+1n} {vdig}
+                  {first+13*period+skew} {vdig} {first+13*period+skew+1n} 0)
VDN     dn_s    0  PWL(0 {vdig}
+                  {first+skew} {vdig} {first+skew+1n} 0
+                  {first+2*period+skew} 0 {first+2*period+skew+1n} {vdig}
+                  {first+3*period+skew} {vdig} {first+3*period+skew+1n} 0
+                  {first+4*period+skew} 0 {first+4*period+skew+1n} {vdig}
+                  {first+5*period+skew} {vdig} {first+5*period+skew+1n} 0
+                  {first+7*period+skew} 0 {first+7*period+skew+1n} {vdig}
+                  {first+10*period+skew} {vdig} {first+10*period+skew+1n} 0
+                  {first+13*period+skew} 0 {first+13*period+skew+1n} {vdig})
RCLK    clk_s   clk     500
REN     en_s    chop_en 500
RSEL    sel_s   chop_sel 500
RUP     up_s    up      500
RDN     dn_s    dn      500

XIP     vdd 0 vdig clk chop_en chop_sel up dn outp outn  blechop

* next stage
RLP     outp    half  10k
CLP     outp    half  10p
RLN     outn    half  10k
CLN     outn    half  10p

* The power-up steps 5 ns, because with 20 ns and 10 ns it stopped at ff_cold
* at the beta multiplier's cascode node.

.tran 0.1n {first+14*period}
.option method=gear reltol=1e-3 rshunt=1e10
.control
optran 0 0 0 5n 40u 0
save all
run
set filetype=binary
write devices.raw
let span_ns = time[length(time)-1]/1n
echo "span_ns = $&span_ns"
.endc
.end
