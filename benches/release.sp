blechop release bench: BIAS_RDY and the DAC gate lines after power-up and a paused ramp
*------------------------------------------------------------------------------
* release.sp   BIAS_RDY release time and held gate-line error
*------------------------------------------------------------------------------

.option method=gear reltol=1e-4 rshunt=1e13

* supply stepped in 10 ns, then ramped by alter in 1 us and in 100 us
VDD     vdd     0  PWL(0 0 10n {vdd})
VVDIG   vdig    0  {vdig}

* latch holding, code 0
VHOLD   hold    0  0
VHOLDB  holdb   0  {vdd}
VUP     up      0  0
VDN     dn      0  0

XBIAS   vdd 0 ib_dac ib_core vcm vdump bias_rdy  blechop_bias
XDAC    vdd 0 vdig up dn hold holdb ib_dac vdump bias_rdy sump sumn  blechop_dac

* core reference stand-in
XLC     ib_core ib_core vdd vdd sg13_hv_pmos w=40u l=14u ng=4

VSUMP   sump    0  {vdd/2}
VSUMN   sumn    0  {vdd/2}
CWRDY   bias_rdy 0 20f

.control
set filetype=ascii
save v(vdd) v(bias_rdy) v(xdac.rdyb) v(xdac.vbn) v(xdac.ndr) v(xdac.vbp) v(ib_dac)
* step
tran 10n 160u 0 20n
let rdy   = v(bias_rdy)
let rdyb  = v(xdac.rdyb)
let linen = v(xdac.vbn) - v(xdac.ndr)
let linep = v(xdac.vbp) - v(ib_dac)
write release_step.raw vdd rdy rdyb linen linep
meas tran full max v(vdd)
set supply = "$&full"
let resume = 140e-6 + (full - 2.65) / 5e3
let finish = resume + 20e-6
set resume = "$&resume"
set finish = "$&finish"

* fast
alter @vdd[pwl] = [ 0 0 1e-6 $supply 1 $supply ]
tran 10n 160u 0 20n
let rdy   = v(bias_rdy)
let rdyb  = v(xdac.rdyb)
let linen = v(xdac.vbn) - v(xdac.ndr)
let linep = v(xdac.vbp) - v(ib_dac)
write release_fast.raw vdd rdy rdyb linen linep

* slow
alter @vdd[pwl] = [ 0 0 100e-6 $supply 1 $supply ]
tran 10n 160u 0 20n
let rdy   = v(bias_rdy)
let rdyb  = v(xdac.rdyb)
let linen = v(xdac.vbn) - v(xdac.ndr)
let linep = v(xdac.vbp) - v(ib_dac)
write release_slow.raw vdd rdy rdyb linen linep

* paused at 2.65 V, then on to full supply at 5 mV/us
alter @vdd[pwl] = [ 0 0 100e-6 2.65 140e-6 2.65 $resume $supply 1 $supply ]
tran 10n $finish 0 20n
let rdy   = v(bias_rdy)
let rdyb  = v(xdac.rdyb)
let linen = v(xdac.vbn) - v(xdac.ndr)
let linep = v(xdac.vbp) - v(ib_dac)
write release_pause.raw vdd rdy rdyb linen linep
.endc
.end
