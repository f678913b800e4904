blechop noise bench: output noise at code +1, both static chop states
*------------------------------------------------------------------------------
* noise.sp   in-band output noise, chopped devices at their floor
*------------------------------------------------------------------------------

.include benches/frame.inc

VVDD    vdd     0  {vdd}

* core inputs joined; VNG refers the noise to the amplifier input
VNG     sump    cinn  dc 0 ac 1
VINP    sumn    cinp  0

* sense joined as in the top level
VSENP   outp    sensp 0
VSENN   outn    sensn 0

.option method=gear reltol=1e-4 rshunt=1e10
.control
set filetype=ascii

* devices between the two choppers
echo xcore.xm1a > chopped.txt
echo xcore.xm1b >> chopped.txt
echo xcore.xm2a >> chopped.txt
echo xcore.xm2b >> chopped.txt
echo xcore.xmta >> chopped.txt
echo xcore.xmtb >> chopped.txt
echo xcore.xsi1n >> chopped.txt
echo xcore.xsi1p >> chopped.txt
echo xcore.xsi2n >> chopped.txt
echo xcore.xsi2p >> chopped.txt
echo xcore.xsi3n >> chopped.txt
echo xcore.xsi3p >> chopped.txt
echo xcore.xsi4n >> chopped.txt
echo xcore.xsi4p >> chopped.txt
echo xcore.xso1 >> chopped.txt
echo xcore.xso2 >> chopped.txt
echo xcore.xso3 >> chopped.txt
echo xcore.xso4 >> chopped.txt

foreach state 0 1
  alterparam chop_state = $state
  reset
  optran 0 0 0 20n 30u 0
  op
  let vout  = v(outp) - v(outn)
  let ibdac = i(vmib)
  let rfb   = -1 / i(vrref)
  write op{$state}.raw vdd vout ibdac rfb ph1 ph1b ph2 ph2b
  noise v(outp,outn) vng dec 20 10 2Meg 1
  setplot previous
  write noise{$state}.raw all
end
.endc
.end
