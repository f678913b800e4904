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

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-14

* The chopped devices are picked from the run's netlist by the nets they
* touch, so the deck writes the noise of every device.
.control
set filetype=ascii
foreach state 0 1
.endc
.include benches/static_point.inc
.control
  noise v(outp,outn) vng dec 20 10 2Meg 1
  setplot previous
  write noise{$state}.raw all
end
.endc
.end
