blechop cmloop bench: common-mode loop gain, both static chop states
*------------------------------------------------------------------------------
* cmloop.sp   common-mode loop broken at the CMFB sense inputs
*------------------------------------------------------------------------------

.include benches/frame.inc

* core inputs joined as in the top level
VINP    sumn    cinp  0
VINN    sump    cinn  0

* common-mode loop broken at the sense inputs, DC path kept
LSENP   outp    sensp 1G
LSENN   outn    sensn 1G
CSENP   sensp   injc  1
CSENN   sensn   injc  1
VINJC   injc    0  dc 0 ac 1

.option method=gear reltol=1e-4
.control
set filetype=ascii
foreach state 0 1
  alterparam chop_state = $state
  reset
  op
  let vout  = v(outp) - v(outn)
  let ibdac = i(vmib)
  write op{$state}.raw vdd vout ibdac ph1 ph1b ph2 ph2b
  ac dec 40 1 1G
  let loopgain = -(v(outp) + v(outn)) / (v(sensp) + v(sensn))
  write cmloop{$state}.raw loopgain
end
.endc
.end
