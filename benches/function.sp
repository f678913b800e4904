blechop function bench: step from code 0 to +1, clocked, chopping on
*------------------------------------------------------------------------------
* function.sp   whole circuit clocked, step and supply power
*------------------------------------------------------------------------------

.include benches/clocked.inc

.param zero_clocks = 24
.param plus_clocks = 50

* chopping from the second clock, code +1 after zero_clocks
VSEL    sel_s   0  0
VEN     en_s    0  PWL(0 0 {first+period+skew} 0 {first+period+skew+1n} {vdig})
VUP     up_s    0  PWL(0 {vdig} {first+skew} {vdig} {first+skew+1n} 0
+                      {first+zero_clocks*period+skew} 0 {first+zero_clocks*period+skew+1n} {vdig})
VDN     dn_s    0  PWL(0 {vdig} {first+skew} {vdig} {first+skew+1n} 0)

* segment labels for the measurement, not connected to the circuit; each
* changes an eighth of a period before its CLK edge, away from the breakpoints
VMARK   mark    0  PWL(0 0 {first-period/8} 0 {first-period/8+1n} 1
+                      {first+zero_clocks*period-period/8} 1 {first+zero_clocks*period-period/8+1n} 2
+                      {first+(zero_clocks+plus_clocks)*period-period/8} 2
+                      {first+(zero_clocks+plus_clocks)*period-period/8+1n} 0)

.tran 0.5n {first+(zero_clocks+plus_clocks+2)*period}
* reltol 1e-3 moved the tt step by 0.07 % against 1e-4 and ran 1.8 times faster
* 10 fF node shunts: with 1 fF and the extracted core the power-up stopped
* at ff_cold (design notes 4.21)
.option method=gear reltol=1e-3 rshunt=1e13 cshunt=1e-14
.control
optran 0 0 0 20n 40u 0
save clk mark vout supply ready rdyb nline pline vdd vdig i(vvdd) i(vvdig)
run
let power = -v(vdd)*i(vvdd) - v(vdig)*i(vvdig)
set filetype=ascii
write tran.raw clk mark vout power supply ready rdyb nline pline
.endc
.end
