blechop cmloop bench: common-mode loop gain, both static chop states
*------------------------------------------------------------------------------
* cmloop.sp   common-mode loop gain by series injection
*------------------------------------------------------------------------------

.include benches/frame.inc

VVDD    vdd     0  {vdd}

* core inputs joined as in the top level
VINP    sumn    cinp  0
VINN    sump    cinn  0

* common-mode injection in series with the sense inputs
VSENP   outp    sensp dc 0 ac 1
VSENN   outn    sensn dc 0 ac 1

.option method=gear reltol=1e-4 rshunt=1e10
.control
set filetype=ascii
foreach state 0 1
  alterparam chop_state = $state
  reset
  optran 0 0 0 20n 30u 0
  op
  let vout  = v(outp) - v(outn)
  let ibdac = i(vmib)
  let rfb   = -1 / i(vrref)
  write op{$state}.raw vdd vout ibdac rfb ph1 ph1b ph2 ph2b
  ac dec 40 1 1G
  let loopgain = -(v(outp) + v(outn)) / (v(sensp) + v(sensn))
  write cmloop{$state}.raw loopgain
end
.endc
.end
