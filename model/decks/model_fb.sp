blechop model bench: feedback network admittance
*------------------------------------------------------------------------------
* model_fb.sp   feedback resistance and pole, both sides
*------------------------------------------------------------------------------

* Both ends sit at VDD/2, the common mode in operation. The output sources
* carry the current through R and C alone, so the substrate capacitance of
* either end is not counted.
XFB     sump sumn outp outn 0  blechop_fb

VSP     sump    0  dc {vdd/2} ac 1
VSN     sumn    0  dc {vdd/2} ac 1
VOP     outp    0  dc {vdd/2}
VON     outn    0  dc {vdd/2}

.control
set filetype=ascii
ac dec 40 1 100Meg
let yp = i(vop)
let yn = i(von)
write fb.raw yp yn
.endc
.end
