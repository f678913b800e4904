blechop openloop bench: open-loop differential gain, both static chop states
*------------------------------------------------------------------------------
* openloop.sp   core gain with the loop broken at its inputs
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
  ac dec 10 1 1k
  let gain = (v(outp) - v(outn)) / (v(cinp) - v(cinn))
  write openloop{$state}.raw gain
end
.endc
.end
