blechop model bench: DAC unit current at codes +1 and -1
*------------------------------------------------------------------------------
* model_dac.sp   bias and DAC, summing nodes held at VDD/2
*------------------------------------------------------------------------------

.option method=gear reltol=1e-4 rshunt=1e13

* supplies
VDD     vdd     0  PWL(0 0 10n {vdd})
VVDIG   vdig    0  {vdig}

* The latch is written by a 20 ns HOLD pulse after the 40 us power-up (twice
* the latest BIAS_RDY release), code +1 first and then -1.
VHOLD   hold_s  0  PWL(0 0 40u 0 40.001u {vdd} 40.021u {vdd} 40.022u 0
+                      44u 0 44.001u {vdd} 44.021u {vdd} 44.022u 0)
VHOLDB  holdb_s 0  PWL(0 {vdd} 40u {vdd} 40.001u 0 40.021u 0 40.022u {vdd}
+                      44u {vdd} 44.001u 0 44.021u 0 44.022u {vdd})
VUP     up_s    0  PWL(0 0 39.5u 0 39.501u {vdig} 43.5u {vdig} 43.501u 0)
VDN     dn_s    0  PWL(0 0 43.5u 0 43.501u {vdig})
RHOLD   hold_s  hold   500
RHOLDB  holdb_s holdb  500
RUP     up_s    up     500
RDN     dn_s    dn     500

* window label, not connected: 1 and -1 for the codes, 9 elsewhere
VMARK   mark    0  PWL(0 9 41u 9 41.001u 1 43u 1 43.001u 9 45u 9 45.001u -1
+                      47u -1 47.001u 9)

XBIAS   vdd 0 ib_dac ib_core vcm vdump bias_rdy  blechop_bias
XDAC    vdd 0 vdig up dn hold holdb ib_dac vdump bias_rdy sump sumn  blechop_dac

* core reference stand-in
XLC     ib_core ib_core vdd vdd sg13_hv_pmos w=40u l=14u ng=4

VSUMP   sump    0  {vdd/2}
VSUMN   sumn    0  {vdd/2}

CWHOLD  hold    0  30f
CWHOLDB holdb   0  30f
CWSUMP  sump    0  30f
CWSUMN  sumn    0  30f
CWRDY   bias_rdy 0 20f

.control
set filetype=ascii
save v(vdd) v(mark) i(vsump) i(vsumn) v(bias_rdy) v(xdac.rdyb)
save v(xdac.vbn) v(xdac.ndr) v(xdac.vbp) v(ib_dac)
tran 1n 48u 0 20n
let rdy    = v(bias_rdy)
let rdyb   = v(xdac.rdyb)
let linen  = v(xdac.vbn) - v(xdac.ndr)
let linep  = v(xdac.vbp) - v(ib_dac)
let i_sump = -i(vsump)
let i_sumn = i(vsumn)
write dac.raw vdd mark rdy rdyb linen linep i_sump i_sumn
.endc
.end
