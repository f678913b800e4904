blechop model bench: transistor step from code 0 to +1, clocked, chopping on
*------------------------------------------------------------------------------
* model_step.sp   whole circuit clocked, 16 clocks of code 0, 32 of +1
*------------------------------------------------------------------------------

.include benches/clocked.inc

.param zero_clocks = 16
.param plus_clocks = 32

* chopping from the second clock, code +1 after zero_clocks
VEN     en_s    0  PWL(0 0 {first+period+skew} 0 {first+period+skew+1n} {vdig})
VUP     up_s    0  PWL(0 {vdig} {first+skew} {vdig} {first+skew+1n} 0
+                      {first+zero_clocks*period+skew} 0
+                      {first+zero_clocks*period+skew+1n} {vdig})
VDN     dn_s    0  PWL(0 {vdig} {first+skew} {vdig} {first+skew+1n} 0)

* ends just after the rising edge that closes the last +1 clock
.tran 0.5n {first+(zero_clocks+plus_clocks)*period+10n}
.option method=gear reltol=1e-3 rshunt=1e13 cshunt=1e-14
.control
optran 0 0 0 20n 40u 0
save clk vout supply ready rdyb nline pline
run
set filetype=ascii
write step.raw clk vout supply ready rdyb nline pline
.endc
.end
