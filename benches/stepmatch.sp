blechop stepmatch bench: test sequence 0, +1, 0, -1 with chopping on
*------------------------------------------------------------------------------
* stepmatch.sp   +1 and -1 steps from code 0
*------------------------------------------------------------------------------

* The codes come from bench sources in the order and length that the
* test-mode controller drives, 32 clocks a code. Of its chopping-off half only
* the last hold (code -1) is simulated, because no row reads that half, and
* the chopping-on half starts from the state that hold leaves. Without it
* the settling residues of the two zero holds no longer cancel, and the tt
* mismatch read 0.60 %, against 0.03 % from the whole sequence.

.include benches/clocked.inc

.param lead   = 32
.param hold   = 32
.param tail   = 2

* logic inputs
VEN     en_s    0  PWL(0 0 {first+lead*period+skew} 0 {first+lead*period+skew+1n} {vdig})
VUP     up_s    0  PWL(0 {vdig} {first+skew} {vdig} {first+skew+1n} 0
+                      {first+(lead+1*hold)*period+skew} 0 {first+(lead+1*hold)*period+skew+1n} {vdig}
+                      {first+(lead+2*hold)*period+skew} {vdig} {first+(lead+2*hold)*period+skew+1n} 0)
VDN     dn_s    0  PWL(0 {vdig}
+                      {first+lead*period+skew} {vdig} {first+lead*period+skew+1n} 0
+                      {first+(lead+3*hold)*period+skew} 0 {first+(lead+3*hold)*period+skew+1n} {vdig}
+                      {first+(lead+4*hold)*period+skew} {vdig} {first+(lead+4*hold)*period+skew+1n} 0)

* segment labels 1 to 4 for the measurement, not connected to the circuit;
* each changes an eighth of a period before its CLK edge, away from the
* breakpoints
VMARK   mark    0  PWL(0 0
+                      {first+(lead+0*hold)*period-period/8} 0 {first+(lead+0*hold)*period-period/8+1n} 1
+                      {first+(lead+1*hold)*period-period/8} 1 {first+(lead+1*hold)*period-period/8+1n} 2
+                      {first+(lead+2*hold)*period-period/8} 2 {first+(lead+2*hold)*period-period/8+1n} 3
+                      {first+(lead+3*hold)*period-period/8} 3 {first+(lead+3*hold)*period-period/8+1n} 4
+                      {first+(lead+4*hold)*period-period/8} 4 {first+(lead+4*hold)*period-period/8+1n} 0)

.tran 0.5n {first+(lead+4*hold+tail)*period}
* At reltol 1e-3 the transient stopped at ff_cold on "timestep too small"
* (design notes 4.18).
* 10 fF node shunts, as in the static benches: with 1 fF and the extracted
* core the power-up stopped at ff_cold (design notes 4.21)
.option method=gear reltol=1e-4 rshunt=1e13 cshunt=1e-14
.control
optran 0 0 0 20n 40u 0
save clk mark vout supply ready rdyb nline pline
run
set filetype=ascii
write tran.raw clk mark vout supply ready rdyb nline pline
.endc
.end
