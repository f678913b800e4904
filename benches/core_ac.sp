* core_ac: blechop_core loop gain, common-mode loop and noise
* ============================================================================
* core_ac.sp
* Loop gains and noise of blechop_core, static chop states
* ============================================================================

.param state = 0
.param lbreak = 1G
.param cinject = 1
.param lsense = 1n
.param csense = 1e-18
.param phase1 = {state < 0.5 ? vdd : 0}
.param phase2 = {state < 0.5 ? 0 : vdd}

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
* Static phases through 500 Ohm
* ----------------------------------------------------------------------------

VPH1   ph1s    0       {phase1}
VPH1B  ph1bs   0       {vdd - phase1}
VPH2   ph2s    0       {phase2}
VPH2B  ph2bs   0       {vdd - phase2}
RPH1   ph1s    ph1     500
RPH1B  ph1bs   ph1b    500
RPH2   ph2s    ph2     500
RPH2B  ph2bs   ph2b    500

* ----------------------------------------------------------------------------
* Amplifier in its surroundings
* ----------------------------------------------------------------------------

XDUT   vdd 0 ibcore vcm ph1 ph1b ph2 ph2b inp inn outp outn sensep sensen
+      blechop_core

* feedback, 20 kOhm in parallel with 40 pF per side
XRFP   sump    outp    0 rppd w=2u l=154u b=0
XCFP   sump    outp    cap_cmim w=163.3u l=163.3u
XRFN   sumn    outn    0 rppd w=2u l=154u b=0
XCFN   sumn    outn    cap_cmim w=163.3u l=163.3u

* DAC held at code +1: P cell sinks from SUMP, N cell sources into SUMN
IDACP  sump    0       30u
IDACN  0       sumn    30u
CDACP  sump    0       0.3p
CDACN  sumn    0       0.3p

* next stage
RLP    outp    half    10k
CLP    outp    half    10p
RLN    outn    half    10k
CLN    outn    half    10p

* loop broken at the amplifier inputs, DC path kept
LBRKP  sump    inn     {lbreak}
LBRKN  sumn    inp     {lbreak}
CINJP  inn     injp    {cinject}
CINJN  inp     injn    {cinject}
VINJP  injp    0       dc 0 ac 0.5
VINJN  injn    0       dc 0 ac 0.5 180

* common-mode loop broken at the sense inputs
LSENP  outp    sensep  {lsense}
LSENN  outn    sensen  {lsense}
CSENP  sensep  injcm   {csense}
CSENN  sensen  injcm   {csense}
VINJCM injcm   0       dc 0 ac 1

.nodeset v(outp)={vdd/2 + 0.6} v(outn)={vdd/2 - 0.6}
.nodeset v(sump)={vdd/2} v(sumn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xdut.tail)={vdd/2 - 0.9}

* The operating point at ff_cold fails to converge without a shunt on
* every node. 1 TOhm draws picoamps, well below what the figures resolve.
.option method=gear reltol=1e-4 rshunt=1e12

.control
save all
let run = 0
while run < 2
  if run = 1
    alterparam state = 1
    reset
  end

  op
  let vcm_out = (v(outp) + v(outn))/2
  let vdiff = v(outp) - v(outn)
  let vtail = v(xdut.tail)
  let idd = -i(vdd)*1e6
  print v(xdut.folda) v(xdut.foldb) v(xdut.casp) v(xdut.casn) v(xdut.gatepp) v(xdut.gatenp) v(xdut.gatepn) v(xdut.gatenn) v(xdut.sinkp) v(xdut.sinkn) v(xdut.vbpt) v(xdut.vbs) v(xdut.vbpc) v(xdut.vbnc) v(xdut.cmsense) v(vcm) v(xdut.gatea) v(xdut.gateb)
  let ok = 1
  let vin_err = v(inp) - v(inn)
  if abs(vcm_out - v(half)) > 0.1
    let ok = 0
  end
  if abs(vin_err) > 5m
    let ok = 0
  end
  if vdiff < 0.9
    let ok = 0
  end
  if ok = 0
    echo "operating point off: vcm_out $&vcm_out vdiff $&vdiff vin_err $&vin_err"
    quit 1
  end
  echo "vcm_out_v = $&vcm_out"
  echo "vdiff_v = $&vdiff"
  echo "vtail_v = $&vtail"
  echo "idd_ua = $&idd"

  let margin = 10
  foreach dev xm1a xm1b xm2a xm2b xmt xmcnp xmcnn xmsp xmsn xmonp xmonn
    let vds = @n.xdut.{$dev}.nsg13_hv_nmos[vds]
    let vdss = @n.xdut.{$dev}.nsg13_hv_nmos[vdss]
    let ids = @n.xdut.{$dev}.nsg13_hv_nmos[ids]
    let gm = @n.xdut.{$dev}.nsg13_hv_nmos[gm]
    let m = vds - vdss
    echo "$dev vds=$&vds vdss=$&vdss ids=$&ids gm=$&gm"
    if m < margin
      let margin = m
    end
  end
  foreach dev xmta xmtb xmcpp xmcpn xmopp xmopn xmabpp xmabpn
    let vds = @n.xdut.{$dev}.nsg13_hv_pmos[vds]
    let vdss = @n.xdut.{$dev}.nsg13_hv_pmos[vdss]
    let ids = @n.xdut.{$dev}.nsg13_hv_pmos[ids]
    let gm = @n.xdut.{$dev}.nsg13_hv_pmos[gm]
    let m = vds - vdss
    echo "$dev vds=$&vds vdss=$&vdss ids=$&ids gm=$&gm"
    if m < margin
      let margin = m
    end
  end
  echo "sat_margin_v = $&margin"

  ac dec 40 10 1G
  let lg = -(v(sumn) - v(sump))/(v(inp) - v(inn))
  let lg_db = db(lg)
  let lg_ph = 180*cph(lg)/pi
  meas ac gain_lf find lg_db at=100
  meas ac ugf when lg_db=0
  meas ac ph_ugf find lg_ph when lg_db=0
  let ugf_mhz = ugf/1e6
  let pm = 180 + ph_ugf
  echo "loop_gain_db = $&gain_lf"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
  let run = run + 1
end

* common-mode loop, differential loop closed
let run = 0
while run < 2
  alterparam state = $&run
  alterparam lbreak = 1n
  alterparam cinject = 1e-18
  alterparam lsense = 1G
  alterparam csense = 1
  reset
  op
  let vcm_out = (v(outp) + v(outn))/2
  let vin_err = v(inp) - v(inn)
  if abs(vcm_out - v(half)) > 0.1 or abs(vin_err) > 5m
    echo "operating point off: vcm_out $&vcm_out vin_err $&vin_err"
    quit 1
  end
  ac dec 40 10 1G
  let cmg = -((v(outp) + v(outn))/2)/((v(sensep) + v(sensen))/2)
  let cmg_db = db(cmg)
  let cmg_ph = 180*cph(cmg)/pi
  meas ac cm_gain_lf find cmg_db at=100
  meas ac cm_ugf when cmg_db=0
  meas ac cm_ph_ugf find cmg_ph when cmg_db=0
  let cm_ugf_mhz = cm_ugf/1e6
  let cm_pm = 180 + cm_ph_ugf
  echo "cm_loop_gain_db = $&cm_gain_lf"
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
  echo "cm_pm_deg = $&cm_pm"
  let run = run + 1
end

alterparam state = 0
alterparam lsense = 1n
alterparam csense = 1e-18
alterparam lbreak = 1n
alterparam cinject = 1e-18
reset
noise v(outp,outn) VINJP dec 20 20 20k 1

* chopped devices at their white floor
let vn_white = 0
foreach dev xm1a xm1b xm2a xm2b xsi1n xsi2n xsi3n xsi4n
  foreach part idid igig rgate rbulk rwell
    let vn_white = vn_white + onoise_total_n.xdut.{$dev}.nsg13_hv_nmos_{$part}^2
  end
end
foreach dev xmta xmtb xsi1p xsi2p xsi3p xsi4p xso1 xso2 xso3 xso4
  foreach part idid igig rgate rbulk rwell
    let vn_white = vn_white + onoise_total_n.xdut.{$dev}.nsg13_hv_pmos_{$part}^2
  end
end

* everything outside the choppers in full, resistors left out
let vn_full = 0
foreach dev xmsp xmsn xmcnp xmcnn xmonp xmonn xmabnp xmabnn xmt xmct xmc1 xmc2 xmb2 xmb4 xmb5 xmb7 xmb10 xmd3 xmd4
  foreach part flicker idid igig rgate rbulk rwell
    let vn_full = vn_full + onoise_total_n.xdut.{$dev}.nsg13_hv_nmos_{$part}^2
  end
end
foreach dev xmcpp xmcpn xmopp xmopn xmabpp xmabpn xmcd xmb0 xmb1 xmb3 xmb6 xmb8 xmb9 xmd1 xmd2
  foreach part flicker idid igig rgate rbulk rwell
    let vn_full = vn_full + onoise_total_n.xdut.{$dev}.nsg13_hv_pmos_{$part}^2
  end
end
let sinks = sqrt(onoise_total_n.xdut.xmsp.nsg13_hv_nmos_flicker^2 + onoise_total_n.xdut.xmsn.nsg13_hv_nmos_flicker^2)*1e6
let vn_white_uv = sqrt(vn_white)*1e6
let vn_full_uv = sqrt(vn_full)*1e6
let vn_all_uv = onoise_total*1e6
echo "vn_chopped_white_uvrms = $&vn_white_uv"
echo "vn_unchopped_uvrms = $&vn_full_uv"
echo "vn_sink_flicker_uvrms = $&sinks"
echo "vn_total_static_uvrms = $&vn_all_uv"
.endc

.end
