blechop startup bench: supply ramps of 1 us and 100 us, CLK idle
*------------------------------------------------------------------------------
* startup.sp   bias, DAC cell and output common mode settling
*------------------------------------------------------------------------------

.include benches/frame.inc

* core inputs and sense joined as in the top level
VINP    sumn    cinp  0
VINN    sump    cinn  0
VSENP   outp    sensp 0
VSENN   outn    sensn 0

.option method=gear reltol=1e-4
.control
set filetype=ascii

* settled values at full supply
op
let ibias   = i(vmib)
let icell   = i(vmdac)
let vcm_out = (v(outp) + v(outn)) / 2
write op.raw ibias icell vcm_out

alterparam ramp = 1u
reset
tran 10n 160u
let ibias   = i(vmib)
let icell   = i(vmdac)
let vcm_out = (v(outp) + v(outn)) / 2
write startup_fast.raw vdd ibias icell vcm_out

alterparam ramp = 100u
reset
tran 10n 160u
let ibias   = i(vmib)
let icell   = i(vmdac)
let vcm_out = (v(outp) + v(outn)) / 2
write startup_slow.raw vdd ibias icell vcm_out
.endc
.end
