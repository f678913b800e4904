blechop offset bench: residual offset at code 0, chopping on
*------------------------------------------------------------------------------
* offset.sp   differential output at code 0 over whole clocks
*------------------------------------------------------------------------------

.include benches/clocked.inc

* 16 clocks of settling ahead of the 16-clock window. At tt, samples 1, 3, 4
* and 5 moved by at most 0.53 uV against 48 clocks of settling (sample 4
* 0.3637 mV, now 0.3632 mV), and a run took 2.2 minutes against 4.6.
.param clocks = 32

* logic inputs
VSEL    sel_s   0  0
VEN     en_s    0  PWL(0 0 {first+skew} 0 {first+skew+1n} {vdig})
VUP     up_s    0  PWL(0 {vdig} {first+skew} {vdig} {first+skew+1n} 0)
VDN     dn_s    0  PWL(0 {vdig} {first+skew} {vdig} {first+skew+1n} 0)

* segment label for the measurement, not connected to the circuit; each
* changes an eighth of a period before its CLK edge, away from the breakpoints
VMARK   mark    0  PWL(0 0 {first+period-period/8} 0 {first+period-period/8+1n} 1
+                      {first+(clocks+1)*period-period/8} 1 {first+(clocks+1)*period-period/8+1n} 0)

.tran 0.5n {first+(clocks+2)*period}
* reltol 1e-3 moved the tt offset of seed 1 by 0.6 uV against 1e-4 and ran
* faster. abstol and chgtol are loosened because some seeds at ff_cold and
* ss_cold stopped on "timestep too small" with the defaults, and tt samples
* 1 and 2 did so with the code 0 start. The runs of that start were made
* with itl4 40 (design notes 4.19).
* 10 fF node shunts, as in the other benches; ff_cold sample 5 still stops
* in its power-up (design notes 4.21, signoff/pending).
.option method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-15 itl4=40 rshunt=1e13 cshunt=1e-14
.control
optran 0 0 0 20n 40u 0
save clk mark vout supply ready rdyb nline pline
run
set filetype=ascii
write tran.raw clk mark vout supply ready rdyb nline pline
.endc
.end
