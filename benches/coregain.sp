blechop core bench: open-loop gain of the core alone, both static chop states
*------------------------------------------------------------------------------
* coregain.sp   open-loop gain of blechop_core
*------------------------------------------------------------------------------

.param state = 0
.param phase1 = {state < 0.5 ? vdd : 0}
.param phase2 = {state < 0.5 ? 0 : vdd}

* supplies, bias and common-mode reference
VVDD    vdd     0       {vdd}
VCM     vcm     0       {vdd/2}
IBCORE  ibcore  0       10u

* static chop phases
VPH1    ph1     0       {phase1}
VPH1B   ph1b    0       {vdd - phase1}
VPH2    ph2     0       {phase2}
VPH2B   ph2b    0       {vdd - phase2}

XCORE   vdd 0 ibcore vcm ph1 ph1b ph2 ph2b inp inn outp outn outp outn
+       blechop_core

* unity feedback at DC, open at every swept frequency
LFBP    outp    inn     1G
LFBN    outn    inp     1G
CINP    inp     injp    1
CINN    inn     injn    1
VINJP   injp    0       dc 0 ac 0.5
VINJN   injn    0       dc 0 ac 0.5 180

* next stage
CLP     outp    0       10p
CLN     outn    0       10p

.option method=gear reltol=1e-4 rshunt=1e12

.control
set filetype=ascii
foreach state 0 1
  alterparam state = $state
  reset
  op

  * the loop-break inductors hold only in a true operating point, not in
  * ngspice's transient fallback, so the measurement checks the inputs
  write corepoint{$state}.raw v(outp) v(outn) v(inp) v(inn) v(vcm)
  ac dec 40 1 1G
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  write coregain{$state}.raw gain
end
.endc
.end
