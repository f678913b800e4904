blechop openloop bench: open-loop differential gain, both static chop states
*------------------------------------------------------------------------------
* openloop.sp   core gain around the closed-loop operating point
*------------------------------------------------------------------------------

.include benches/frame.inc

VVDD    vdd     0  {vdd}

* differential injection in series with the core inputs
VINJP   sumn    cinp  dc 0 ac 0.5
VINJN   sump    cinn  dc 0 ac 0.5 180

* sense joined as in the top level
VSENP   outp    sensp 0
VSENN   outn    sensn 0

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
  ac dec 10 1 1k
  let gain = (v(outp) - v(outn)) / (v(cinp) - v(cinn))
  write openloop{$state}.raw gain
end
.endc
.end
