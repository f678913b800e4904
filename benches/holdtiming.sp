holdtiming: blechop_clkgen hold width per chop direction, gap and edge placement
*==============================================================================
* holdtiming.sp
* Hold width alternation and chop edge placement
*==============================================================================

.param period = 156.25n
.param first  = 10n
.param rwire  = 1
.param lwire  = 2n

.option method=gear reltol=1e-4 rshunt=1e12
* The plain first Newton step from zero ran into NaN, so start with gmin stepping.
.option noopiter

*------------------------------------------------------------------------------
* Supplies through bond wire and package
*------------------------------------------------------------------------------
* VSS is the reference. VDD and VDIG each arrive through 1 Ohm and 2 nH. The
* block has no decoupling, so the package meets only device and wire load.
VVDD   vdd_pin   0  {vdd}
VVDIG  vdig_pin  0  {vdig}
RPKD   vdd_pin   vdd_pkg  {rwire}
LPKD   vdd_pkg   vdd      {lwire}
RPKG   vdig_pin  vdig_pkg {rwire}
LPKG   vdig_pkg  vdig     {lwire}

*------------------------------------------------------------------------------
* Logic inputs, 500 Ohm and 1 ns edges
*------------------------------------------------------------------------------
* Chopping is enabled 3 ns after the first CLK edge and sampled from the second.
VCLK   clk_src   0  DC 0 PULSE(0 {vdig} {first} 1n 1n {period/2-1n} {period})
VEN    en_src    0  DC 0 PWL(0 0 {first+3n} 0 {first+4n} {vdig})
VSEL   sel_src   0  DC 0
RCLK   clk_src   clk       500
REN    en_src    chop_en   500
RSEL   sel_src   chop_sel  500

*------------------------------------------------------------------------------
* Block
*------------------------------------------------------------------------------
* BIAS_RDY is tied high: the bias is ready before the first clock.
X1     vdd 0 vdig clk chop_en chop_sel vdd ph1 ph1b ph2 ph2b hold holdb blechop_clkgen

*------------------------------------------------------------------------------
* Chopper switch gates of blechop_core
*------------------------------------------------------------------------------
* The switches are the core's own devices. Their channels sit on ideal nodes
* at the operating point, the input chopper near VCM and the output chopper
* at the folding nodes about 0.5 V below VDD.
VCMB   vcm_b     0  {vdd/2}
VFOLD  fold_b    0  {vdd-0.5}

XSI1N  vcm_b  ph1   vcm_b  0    sg13_hv_nmos w=6u  l=0.45u ng=2
XSI1P  vcm_b  ph1b  vcm_b  vdd  sg13_hv_pmos w=12u l=0.45u ng=2
XSI2N  vcm_b  ph1   vcm_b  0    sg13_hv_nmos w=6u  l=0.45u ng=2
XSI2P  vcm_b  ph1b  vcm_b  vdd  sg13_hv_pmos w=12u l=0.45u ng=2
XSI3N  vcm_b  ph2   vcm_b  0    sg13_hv_nmos w=6u  l=0.45u ng=2
XSI3P  vcm_b  ph2b  vcm_b  vdd  sg13_hv_pmos w=12u l=0.45u ng=2
XSI4N  vcm_b  ph2   vcm_b  0    sg13_hv_nmos w=6u  l=0.45u ng=2
XSI4P  vcm_b  ph2b  vcm_b  vdd  sg13_hv_pmos w=12u l=0.45u ng=2

XSO1   fold_b ph2   fold_b vdd  sg13_hv_pmos w=10u l=0.45u ng=2
XSO2   fold_b ph2   fold_b vdd  sg13_hv_pmos w=10u l=0.45u ng=2
XSO3   fold_b ph1   fold_b vdd  sg13_hv_pmos w=10u l=0.45u ng=2
XSO4   fold_b ph1   fold_b vdd  sg13_hv_pmos w=10u l=0.45u ng=2

*------------------------------------------------------------------------------
* Code latch and decode gates of blechop_dac
*------------------------------------------------------------------------------
* At code 0 every channel on HOLD and HOLDB (latch data, latch output,
* feedback and decode nodes) sits at VSS.
XKUN1  0  hold   0  0    sg13_hv_nmos w=1u   l=0.45u
XKUP1  0  holdb  0  vdd  sg13_hv_pmos w=1u   l=0.45u
XKUN2  0  holdb  0  0    sg13_hv_nmos w=0.5u l=0.45u
XKUP2  0  hold   0  vdd  sg13_hv_pmos w=0.5u l=0.45u
XKDN1  0  hold   0  0    sg13_hv_nmos w=1u   l=0.45u
XKDP1  0  holdb  0  vdd  sg13_hv_pmos w=1u   l=0.45u
XKDN2  0  holdb  0  0    sg13_hv_nmos w=0.5u l=0.45u
XKDP2  0  hold   0  vdd  sg13_hv_pmos w=0.5u l=0.45u
XDPP3  0  hold   0  vdd  sg13_hv_pmos w=3u   l=0.45u
XDPN3  0  hold   0  0    sg13_hv_nmos w=1u   l=0.45u
XDMP3  0  hold   0  vdd  sg13_hv_pmos w=3u   l=0.45u
XDMN3  0  hold   0  0    sg13_hv_nmos w=1u   l=0.45u

*------------------------------------------------------------------------------
* Wire loads, top level and inside the receiving blocks
*------------------------------------------------------------------------------
* PH lines 40 fF at the top and 40 fF in blechop_core, HOLD lines 30 fF at the
* top and 20 fF in blechop_dac.
CWPH1  ph1    0  80f
CWPH1B ph1b   0  80f
CWPH2  ph2    0  80f
CWPH2B ph2b   0  80f
CWH    hold   0  50f
CWHB   holdb  0  50f

.save v(vdd_pin) v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) v(hold)

.control
set noaskquit

* A 40 ps step cap reads the HOLD width 1.7 ps below a 10 ps cap and the
* alternation within 0.3 ps of it (tt), at a third of the time.
tran 5p 1470n 0 40p

let supply = v(vdd_pin)
let clk    = v(clk)
let hold   = v(hold)
let ph1    = v(ph1)
let ph1b   = v(ph1b)
let ph2    = v(ph2)
let ph2b   = v(ph2b)
set filetype=ascii
write holdtiming.raw supply clk hold ph1 ph1b ph2 ph2b
.endc

.end
