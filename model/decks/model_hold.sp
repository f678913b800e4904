blechop model bench: HOLD width and the DAC's hold factor, clocked at code +1
*------------------------------------------------------------------------------
* model_hold.sp   bias, DAC and clock generator, six clocks at code +1
*------------------------------------------------------------------------------

.param period = 156.25n
.param first  = 40n

* 10 fF node shunts, as in the clocked benches: without them the power-up
* stopped at its first time point at ss_cold (design notes 6.7)
.option method=gear reltol=1e-4 rshunt=1e13 cshunt=1e-14

VVDD    vdd     0  {vdd}
VVDIG   vdig    0  {vdig}

* logic inputs, 500 Ohm and 1 ns edges; chopping sampled from the second edge
VCLK    clk_s   0  PULSE(0 {vdig} {first} 1n 1n {period/2-1n} {period})
VEN     en_s    0  PWL(0 0 {first+3n} 0 {first+4n} {vdig})
VSEL    sel_s   0  0
VUP     up_s    0  {vdig}
VDN     dn_s    0  0
RCLK    clk_s   clk      500
REN     en_s    chop_en  500
RSEL    sel_s   chop_sel 500
RUP     up_s    up       500
RDN     dn_s    dn       500

XBIAS   vdd 0 ib_dac ib_core vcm vdump bias_rdy  blechop_bias
XCLK    vdd 0 vdig clk chop_en chop_sel bias_rdy ph1 ph1b ph2 ph2b hold holdb  blechop_clkgen
XDAC    vdd 0 vdig up dn hold holdb ib_dac vdump bias_rdy sump sumn  blechop_dac

* core reference stand-in and chopper switch gates
XLC     ib_core ib_core vdd vdd sg13_hv_pmos w=40u l=14u ng=4
CL1     ph1     0  150f
CL2     ph1b    0  150f
CL3     ph2     0  150f
CL4     ph2b    0  150f

VSUMP   sump    0  {vdd/2}
VSUMN   sumn    0  {vdd/2}

* wire loads as in blechop_open
CWHOLD  hold    0  30f
CWHOLDB holdb   0  30f
CWSUMP  sump    0  30f
CWSUMN  sumn    0  30f
CWRDY   bias_rdy 0 20f
CWCLK   clk     0  50f

* HOLD is held high until BIAS_RDY, so the latch loads code +1 through the
* power-up, which the static window before the first edge reads.

.tran 0.2n {first+6*period+45n} 0 1n
.control
* A 2 ns power-up step: without node shunts and with 20 ns the first time
* point failed at tt. HOLD moved by 1 ps at tt between 5 ns and 2 ns steps.
optran 0 0 0 2n 40u 0
save v(vdd) v(clk) v(hold) v(ph1) v(ph1b) v(ph2) v(ph2b) i(vsump) i(vsumn)
save v(bias_rdy) v(xdac.rdyb) v(xdac.vbn) v(xdac.ndr) v(xdac.vbp) v(ib_dac)
run
let supply = v(vdd)
let clk    = v(clk)
let hold   = v(hold)
let ph1    = v(ph1)
let ph1b   = v(ph1b)
let ph2    = v(ph2)
let ph2b   = v(ph2b)
let rdy    = v(bias_rdy)
let rdyb   = v(xdac.rdyb)
let linen  = v(xdac.vbn) - v(xdac.ndr)
let linep  = v(xdac.vbp) - v(ib_dac)
let i_sump = -i(vsump)
let i_sumn = i(vsumn)
set filetype=ascii
write hold.raw supply clk hold ph1 ph1b ph2 ph2b rdy rdyb linen linep i_sump i_sumn
.endc
.end
