*------------------------------------------------------------------------------
* static_point.inc   power-up and operating point of one chop state
*------------------------------------------------------------------------------

* Included inside the chop-state loop of every static bench, with $state set.
* The power-up length ($powerup) is set here. It must stay at least twice
* the latest BIAS_RDY release over the corners and crossings.

.control
  set powerup = 40u
  alterparam chop_state = $state
  reset
  optran 0 0 0 20n $powerup 0
  op
  let vout      = v(outp) - v(outn)
  let ibdac     = i(vmib)
  let rfb       = -1 / i(vrref)
  let ph1       = v(xopen.ph1)
  let ph1b      = v(xopen.ph1b)
  let ph2       = v(xopen.ph2)
  let ph2b      = v(xopen.ph2b)
  let bias_rdy  = v(xopen.bias_rdy)
  let rdyb      = v(xopen.xdac.rdyb)
  let vbn_error = v(xopen.xdac.vbn) - v(xopen.xdac.ndr)
  let vbp_error = v(xopen.xdac.vbp) - v(ib_dac_d)
  write op{$state}.raw vdd vout ibdac rfb ph1 ph1b ph2 ph2b bias_rdy rdyb vbn_error vbp_error
.endc
