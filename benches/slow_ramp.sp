blechop slow ramp bench: BIAS_RDY and the DAC gate lines on supply ramps of 1 ms and 10 ms
*------------------------------------------------------------------------------
* slow_ramp.sp   gate lines held through slow supply ramps
*------------------------------------------------------------------------------

.option method=gear reltol=1e-4 rshunt=1e13

* stepped to read the full supply, then ramped by alter for each run
VDD     vdd     0  pwl(0 0 10n {vdd})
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
tran 1n 20n
meas tran full max v(vdd)
set supply = "$&full"

* 1 ms, then 200 us at full supply
alter @vdd[pwl] = [ 0 0 1e-3 $supply 1 $supply ]
tran 100n 1.2m 0 200n
let rdy   = v(bias_rdy)
let rdyb  = v(xdac.rdyb)
let linen = v(xdac.vbn) - v(xdac.ndr)
let linep = v(xdac.vbp) - v(ib_dac)
write slow_ramp_1ms.raw vdd rdy rdyb linen linep

* 10 ms, then 200 us at full supply
alter @vdd[pwl] = [ 0 0 10e-3 $supply 1 $supply ]
tran 1u 10.2m 0 1u
let rdy   = v(bias_rdy)
let rdyb  = v(xdac.rdyb)
let linen = v(xdac.vbn) - v(xdac.ndr)
let linep = v(xdac.vbp) - v(ib_dac)
write slow_ramp_10ms.raw vdd rdy rdyb linen linep
.endc
.end
