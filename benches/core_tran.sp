* core_tran: blechop_core closed-loop step with chopping on
* ============================================================================
* core_tran.sp
* Closed-loop step of blechop_core, chopping at 3.2 MHz
* ============================================================================

.param tchop = 312.5n
.param tstep = 0.5u

* ----------------------------------------------------------------------------
* Supplies, bias stand-in and VCM
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}
VHALF  half    0       {vdd/2}

IREF   vdd     ibref   10u
XNB1   ibref   ibref   0       0 sg13_hv_nmos w=8u l=2u ng=1
XNB2   ibcore  ibref   0       0 sg13_hv_nmos w=8u l=2u ng=1

RVCM1  vdd     vcm     164k
RVCM2  vcm     0       164k
CVCM   vcm     0       100p

* ----------------------------------------------------------------------------
* Chopper phases, 5 ns gap between mid-edges, through 500 Ohm
* ----------------------------------------------------------------------------

* PH1 starts high so the operating point is chop state 0
VPH1   ph1s    0       pulse({vdd} 0 151.25n 1n 1n 160.25n {tchop})
VPH1B  ph1bs   0       pulse(0 {vdd} 151.25n 1n 1n 160.25n {tchop})
VPH2   ph2s    0       pulse(0 {vdd} 156.25n 1n 1n 150.25n {tchop})
VPH2B  ph2bs   0       pulse({vdd} 0 156.25n 1n 1n 150.25n {tchop})
RPH1   ph1s    ph1     500
RPH1B  ph1bs   ph1b    500
RPH2   ph2s    ph2     500
RPH2B  ph2bs   ph2b    500

* ----------------------------------------------------------------------------
* Amplifier in its surroundings
* ----------------------------------------------------------------------------

XDUT   vdd 0 ibcore vcm ph1 ph1b ph2 ph2b sumn sump outp outn outp outn
+      blechop_core

* feedback, 20 kOhm in parallel with 40 pF per side
XRFP   sump    outp    0 rppd w=2u l=154u b=0
XCFP   sump    outp    cap_cmim w=163.3u l=163.3u
XRFN   sumn    outn    0 rppd w=2u l=154u b=0
XCFN   sumn    outn    cap_cmim w=163.3u l=163.3u

* DAC stand-in, code 0 to +1: 30 uA out of SUMP and into SUMN
IDACP  sump    0       pwl(0 0 {tstep} 0 {tstep + 2n} 30u)
IDACN  0       sumn    pwl(0 0 {tstep} 0 {tstep + 2n} 30u)
CDACP  sump    0       0.3p
CDACN  sumn    0       0.3p

* next stage
RLP    outp    half    10k
CLP    outp    half    10p
RLN    outn    half    10k
CLN    outn    half    10p

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}

* The operating point at ff_cold fails to converge without a shunt on
* every node. 1 TOhm draws picoamps, well below what the figures resolve.
.option method=gear reltol=1e-4 rshunt=1e12

.control
save outp outn vdd#branch
tran 0.5n 10u

let vdiff_t = v(outp) - v(outn)
let vcm_t = (v(outp) + v(outn))/2

* settled window, four whole chop periods ending at tstop
let tend = 10u
let tbegin = tend - 4*312.5n
meas tran vdiff_mean avg vdiff_t from=$&tbegin to=$&tend
meas tran vcm_mean avg vcm_t from=$&tbegin to=$&tend
meas tran vdiff_max max vdiff_t from=$&tbegin to=$&tend
meas tran vdiff_min min vdiff_t from=$&tbegin to=$&tend
meas tran vdiff_zero avg vdiff_t from=100n to=450n

* one chop period earlier, to show the output has stopped moving
let tearly = tbegin - 1.25u
meas tran vdiff_early avg vdiff_t from=$&tearly to=$&tbegin

let ripple_mv = (vdiff_max - vdiff_min)*1e3
let drift_mv = (vdiff_mean - vdiff_early)*1e3
let zero_mv = vdiff_zero*1e3
echo "vdiff_v = $&vdiff_mean"
echo "vcm_out_v = $&vcm_mean"
echo "ripple_mv = $&ripple_mv"
echo "drift_mv = $&drift_mv"
echo "vdiff_before_step_mv = $&zero_mv"
.endc

.end
