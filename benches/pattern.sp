blechop pattern bench: +1,+1,0,0 against +1,0,+1,0
*------------------------------------------------------------------------------
* pattern.sp   code-history independence over 64 clocks
*------------------------------------------------------------------------------

.include benches/clocked.inc

.param settle_clocks = 36
* 20 clocks of settling moved the tt error from 0.0182 % to 0.0280 %
.param window_clocks = 64
.param high_clocks   = 2
.param cycle_clocks  = 4

* logic inputs
VSEL    sel_s   0  0
VEN     en_s    0  PWL(0 0 {first+skew} 0 {first+skew+1n} {vdig})
VUP     up_s    0  PULSE({vdig} 0 {first+skew+high_clocks*period} 1n 1n
+                          {(cycle_clocks-high_clocks)*period-1n} {cycle_clocks*period})
VDN     dn_s    0  PWL(0 {vdig} {first+skew} {vdig} {first+skew+1n} 0)

* segment label for the measurement, not connected to the circuit; each
* changes an eighth of a period before its CLK edge, away from the breakpoints
VMARK   mark    0  PWL(0 0 {first-period/8} 0 {first-period/8+1n} 1
+                      {first+(settle_clocks+window_clocks)*period-period/8} 1
+                      {first+(settle_clocks+window_clocks)*period-period/8+1n} 0)

.tran 0.5n {first+(settle_clocks+window_clocks+2)*period}
* 10 fF node shunts, as in the static benches: with 1 fF and the extracted
* core the power-up stopped at ff_cold (design notes 4.21)
.option method=gear reltol=1e-3 rshunt=1e13 cshunt=1e-14
.control
optran 0 0 0 20n 40u 0
save clk mark vout supply ready rdyb nline pline
set filetype=ascii

run
write paired.raw clk mark vout supply ready rdyb nline pline

* +1,0,+1,0 from the same start
alterparam high_clocks = 1
alterparam cycle_clocks = 2
reset
optran 0 0 0 20n 40u 0
run
write alternating.raw clk mark vout supply ready rdyb nline pline
.endc
.end
