blechop loop bench: differential loop gain and open-loop gain, both static chop states
*------------------------------------------------------------------------------
* loop.sp   differential loop gain by series injection
*------------------------------------------------------------------------------

.include benches/frame.inc

VVDD    vdd     0  {vdd}

* differential injection in series with the core inputs
VINJP   sumn    cinp  dc 0 ac 0.5
VINJN   sump    cinn  dc 0 ac 0.5 180

* sense joined as in the top level
VSENP   outp    sensp 0
VSENN   outn    sensn 0

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-14

* one pass for each chop state: power-up and operating point, then the loop
.control
set filetype=ascii
foreach state 0 1
.endc
.include benches/static_point.inc
.control
  ac dec 40 1 1G
  let loopgain = -(v(sumn) - v(sump)) / (v(cinp) - v(cinn))
  let gain     = (v(outp) - v(outn)) / (v(cinp) - v(cinn))
  write loop{$state}.raw loopgain gain
end
.endc
.end
