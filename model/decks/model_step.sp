blechop model bench: transistor step from code 0 to +1 and a modulator segment, clocked, chopping on
*------------------------------------------------------------------------------
* model_step.sp   whole circuit clocked, code 0, +1, then a modulator segment
*------------------------------------------------------------------------------

.include benches/clocked.inc

.param zero_clocks = 16
.param plus_clocks = 32

* chopping from the second clock; UP and DN, with segment_clocks
VSEL    sel_s   0  0
VEN     en_s    0  PWL(0 0 {first+period+skew} 0 {first+period+skew+1n} {vdig})
.include model/decks/model_drive.inc

* ends just after the rising edge that closes the segment
.tran 0.5n {first+(zero_clocks+plus_clocks+segment_clocks)*period+10n}
* 10 fF node shunts, as in the clocked benches: without them the power-up
* stopped at its first time point at ss_cold (design notes 6.7)
.option method=gear reltol=1e-3 rshunt=1e13 cshunt=1e-14
.control
* A 2 ns power-up step: without node shunts the first time point failed at
* tt with 20 ns and at ff_cold with 5 ns.
optran 0 0 0 2n 40u 0
save clk up dn vout supply ready rdyb nline pline
run
set filetype=ascii
write step.raw clk up dn vout supply ready rdyb nline pline
.endc
.end
