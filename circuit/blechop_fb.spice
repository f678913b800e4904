*------------------------------------------------------------------------------
* blechop_fb.spice   feedback network, 20 kOhm in parallel with 40 pF
*------------------------------------------------------------------------------

.subckt blechop_fb SUMP SUMN OUTP OUTN VSS

* feedback resistors
* 2 um wide keeps rppd flicker within its budget at 30 uA. 154.5 um plus the
* two head resistances gives 20.0 kOhm at tt.
XRP    SUMP  OUTP  VSS  rppd  w=2u  l=154.5u b=0
XRN    SUMN  OUTN  VSS  rppd  w=2u  l=154.5u b=0

* feedback capacitors, four 10 pF units a side
* Bottom plate (MINUS) on the output, so its substrate capacitance loads the
* low-impedance output and not the summing node.
XCP1   SUMP  OUTP  cap_cmim  w=81.65u  l=81.65u
XCP2   SUMP  OUTP  cap_cmim  w=81.65u  l=81.65u
XCP3   SUMP  OUTP  cap_cmim  w=81.65u  l=81.65u
XCP4   SUMP  OUTP  cap_cmim  w=81.65u  l=81.65u
XCN1   SUMN  OUTN  cap_cmim  w=81.65u  l=81.65u
XCN2   SUMN  OUTN  cap_cmim  w=81.65u  l=81.65u
XCN3   SUMN  OUTN  cap_cmim  w=81.65u  l=81.65u
XCN4   SUMN  OUTN  cap_cmim  w=81.65u  l=81.65u

* wire loads (estimated)
CWSP   SUMP  VSS   40f
CWSN   SUMN  VSS   40f
CWOP   OUTP  VSS   60f
CWON   OUTN  VSS   60f

.ends blechop_fb
