blechop cmloop bench: common-mode return ratio at the core outputs, both static chop states
*------------------------------------------------------------------------------
* cmloop.sp   common-mode loop by voltage and current injection
*------------------------------------------------------------------------------

.include benches/frame.inc

VVDD    vdd     0  {vdd}

* core inputs joined as in the top level
VINP    sumn    cinp  0
VINN    sump    cinn  0

* sense joined as in the top level, through a common-mode source for the
* held-CMFB run
VSENP   outp    sensp dc 0 ac 0
VSENN   outn    sensn dc 0 ac 0

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-14

* The common-mode probe of the frame breaks the loop at the core outputs,
* where the CMFB path and the path through the feedback resistors and the
* pair's tail meet. Three sweeps follow each operating point: voltage
* injection in series (cmv), current injection into the load side (cmi), and
* series injection at the sense inputs alone (cms), from which the measurement
* holds the CMFB path. Vectors: vx core side, vy load side, vs sense inputs
* (common mode), ix and iy the currents from the break into each side.
.control
set filetype=ascii
foreach state 0 1
.endc
.include benches/static_point.inc
.control
  alter @vcmp[acmag] = 1
  alter @vcmn[acmag] = 1
  ac dec 40 1 1G
  let vx = (v(coutp) + v(coutn)) / 2
  let vy = (v(outp) + v(outn)) / 2
  let vs = (v(sensp) + v(sensn)) / 2
  let ix = i(vcmp) + i(vcmn)
  let iy = -ix
  write cmv{$state}.raw vx vy vs ix iy

  alter @vcmp[acmag] = 0
  alter @vcmn[acmag] = 0
  alter @icmp[acmag] = 1
  alter @icmn[acmag] = 1
  ac dec 40 1 1G
  let vx = (v(coutp) + v(coutn)) / 2
  let vy = (v(outp) + v(outn)) / 2
  let vs = (v(sensp) + v(sensn)) / 2
  let ix = i(vcmp) + i(vcmn)
  let iy = 2 - ix
  write cmi{$state}.raw vx vy vs ix iy

  alter @icmp[acmag] = 0
  alter @icmn[acmag] = 0
  alter @vsenp[acmag] = 1
  alter @vsenn[acmag] = 1
  ac dec 40 1 1G
  let vx = (v(coutp) + v(coutn)) / 2
  let vy = (v(outp) + v(outn)) / 2
  let vs = (v(sensp) + v(sensn)) / 2
  let ix = i(vcmp) + i(vcmn)
  let iy = -ix
  write cms{$state}.raw vx vy vs ix iy
end
.endc
.end
