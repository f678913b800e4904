blechop loop bench: differential loop gain, both static chop states
*------------------------------------------------------------------------------
* loop.sp   differential loop broken at the core inputs
*------------------------------------------------------------------------------

.include benches/frame.inc

* loop broken at the core inputs, DC path kept
LBRP    sumn    cinp  1G
LBRN    sump    cinn  1G
CINP    cinp    injp  1
CINN    cinn    injn  1
VINJP   injp    0  dc 0 ac 0.5
VINJN   injn    0  dc 0 ac 0.5 180

* sense joined as in the top level
VSENP   outp    sensp 0
VSENN   outn    sensn 0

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
  let loopgain = -(v(sumn) - v(sump)) / (v(cinp) - v(cinn))
  write loop{$state}.raw loopgain
end
.endc
.end
