blechop startup bench: supply ramps of 1 us and 100 us and a paused ramp, CLK idle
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

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-14
.control
set filetype=ascii

* settled values at full supply, gate lines released
optran 0 0 0 20n 40u 0
op
let ibias   = i(vmib)
let icell   = @n.xopen.xdac.xmnp.nsg13_hv_nmos[ids]
let icellp  = @n.xopen.xdac.xmpn.nsg13_hv_pmos[ids]
let vcm_out = (v(outp) + v(outn)) / 2
let rdy     = v(xopen.bias_rdy)
let rdyb    = v(xopen.xdac.rdyb)
let linen   = v(xopen.xdac.vbn) - v(xopen.xdac.ndr)
let linep   = v(xopen.xdac.vbp) - v(ib_dac_d)
let full    = v(vdd)
set supply  = "$&full"
let resume  = 140e-6 + (full - 2.65) / 5e3
let finish  = resume + 20e-6
set resume  = "$&resume"
set finish  = "$&finish"
write op.raw vdd ibias icell icellp vcm_out rdy rdyb linen linep

* The cell currents are the filtered NMOS cell of the P side and PMOS cell of
* the N side, both at code +1.
save v(vdd) i(vmib) @n.xopen.xdac.xmnp.nsg13_hv_nmos[ids] @n.xopen.xdac.xmpn.nsg13_hv_pmos[ids]
save v(outp) v(outn) v(xopen.bias_rdy) v(xopen.xdac.rdyb) v(xopen.xdac.vbn) v(xopen.xdac.ndr) v(xopen.xdac.vbp) v(ib_dac_d)

* fast ramp
alter @vvdd[pwl] = [ 0 0 1e-6 $supply 1 $supply ]
tran 10n 160u
let ibias   = i(vmib)
let icell   = @n.xopen.xdac.xmnp.nsg13_hv_nmos[ids]
let icellp  = @n.xopen.xdac.xmpn.nsg13_hv_pmos[ids]
let vcm_out = (v(outp) + v(outn)) / 2
let rdy     = v(xopen.bias_rdy)
let rdyb    = v(xopen.xdac.rdyb)
let linen   = v(xopen.xdac.vbn) - v(xopen.xdac.ndr)
let linep   = v(xopen.xdac.vbp) - v(ib_dac_d)
write startup_fast.raw vdd ibias icell icellp vcm_out rdy rdyb linen linep

* slow ramp
alter @vvdd[pwl] = [ 0 0 100e-6 $supply 1 $supply ]
tran 10n 160u
let ibias   = i(vmib)
let icell   = @n.xopen.xdac.xmnp.nsg13_hv_nmos[ids]
let icellp  = @n.xopen.xdac.xmpn.nsg13_hv_pmos[ids]
let vcm_out = (v(outp) + v(outn)) / 2
let rdy     = v(xopen.bias_rdy)
let rdyb    = v(xopen.xdac.rdyb)
let linen   = v(xopen.xdac.vbn) - v(xopen.xdac.ndr)
let linep   = v(xopen.xdac.vbp) - v(ib_dac_d)
write startup_slow.raw vdd ibias icell icellp vcm_out rdy rdyb linen linep

* Paused ramp, standing for any slower one. The supply stops at 2.65 V, above
* the supply monitor's trip, long enough for BIAS_RDY to rise, then goes on to
* full supply at 5 mV/us, below what the slope detector reacts to. The
* released gate lines must hold, or the bypass close again, all the way up.
alter @vvdd[pwl] = [ 0 0 100e-6 2.65 140e-6 2.65 $resume $supply 1 $supply ]
tran 10n $finish
let rdy     = v(xopen.bias_rdy)
let rdyb    = v(xopen.xdac.rdyb)
let linen   = v(xopen.xdac.vbn) - v(xopen.xdac.ndr)
let linep   = v(xopen.xdac.vbp) - v(ib_dac_d)
write startup_pause.raw vdd rdy rdyb linen linep
.endc
.end
