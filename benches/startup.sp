blechop startup bench: supply ramps of 1 us and 100 us, CLK idle
*------------------------------------------------------------------------------
* startup.sp   bias, DAC cell and output common mode settling
*------------------------------------------------------------------------------

.include benches/frame.inc

* held at full supply for the reference point, ramped by alter for each run
VVDD    vdd     0  dc {vdd} pwl(0 {vdd} 1 {vdd})

* core inputs and sense joined as in the top level
VINP    sumn    cinp  0
VINN    sump    cinn  0
VSENP   outp    sensp 0
VSENN   outn    sensn 0

.option method=gear reltol=1e-4 rshunt=1e10
.control
set filetype=ascii

* settled values at full supply
optran 0 0 0 20n 30u 0
op
let ibias   = i(vmib)
let icell   = i(vmdac)
let vcm_out = (v(outp) + v(outn)) / 2
let full    = v(vdd)
set supply  = "$&full"
write op.raw ibias icell vcm_out

* fast ramp
alter @vvdd[pwl] = [ 0 0 1e-6 $supply 1 $supply ]
tran 10n 160u
let ibias   = i(vmib)
let icell   = i(vmdac)
let vcm_out = (v(outp) + v(outn)) / 2
write startup_fast.raw vdd ibias icell vcm_out

* slow ramp
alter @vvdd[pwl] = [ 0 0 100e-6 $supply 1 $supply ]
tran 10n 160u
let ibias   = i(vmib)
let icell   = i(vmdac)
let vcm_out = (v(outp) + v(outn)) / 2
write startup_slow.raw vdd ibias icell vcm_out
.endc
.end
