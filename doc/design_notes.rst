=====================
blechop design notes
=====================

Each note records a design failure met while the blocks were built, with its
cause and the fix now in the circuit. Figures name the bench and corner that
showed them.

1. Amplifier core
=================

1.1 Common-mode latch at power-up
---------------------------------

The first core placed the CMFB on the NMOS sinks. Its operating point
latched with both outputs at ground and the input pair's tail at 0 V. The
input common mode follows the output, so the whole top current went into the
folded branches, and the sinks, already in triode, could reach only twice
their nominal current against 70 uA of top current. A 2:1 sense pair helped
until the stack was resized. The fix moves the CMFB to the gate line of the
top PMOS sources, which can always cut the current back, and leaves the
sinks a fixed low-noise mirror (core_ac, tt and ff_cold).

1.2 PMOS cascode in triode at ss_hot
------------------------------------

With 0.67 V of output swing the gate of the lightly loaded output PMOS rose
to about VDD - 0.8 V, and the top sources took 0.7 V at 0.5 V overdrive. The
PMOS cascode left saturation and the loop gain fell to 61 dB at ss_hot. The
top sources now run at about 0.3 V overdrive, the cascodes and sinks are
wider, the output devices run at about 0.4 V overdrive and the cascode-bias
diodes were retuned (core_ac, ss_hot).

1.3 Sink flicker
----------------

The hv NMOS flicker corner lies near 1 MHz, about 540 nV/rtHz at 1 kHz for
10 um2 referred to the gate. Sinks of 120 um2 at a third of the pair's gm
would put about 6 uVrms at the output against their 2.5 uVrms share. The
sinks are 320 um2 at a gm ratio of about 0.28 (core_ac noise, ss_hot).

1.4 Operating point at ff_cold
------------------------------

Gmin and source stepping both failed at ff_cold, and ngspice fell back to a
transient operating point, which the 1 GH loop-break inductor makes
meaningless. The benches set ``rshunt=1e12`` and check their operating point
before printing a figure (core_ac, ff_cold).

1.5 Phase margin at ss_cold
---------------------------

A 1 kOhm nulling resistor only cancelled the right-half-plane zero, and the
margin was 47 deg at ss_cold. A 2.5 kOhm rppd places a left-half-plane zero
near the output pole, which gives 60 to 68 deg at every corner (core_ac).

1.6 Phase margin with fast passives
-----------------------------------

At the slow-transistor, fast-passive crossing (ss, -40 C, 2.7 V, bcs) the
2.5 kOhm nulling resistors and 6 pF Miller capacitors both come out low,
the left-half-plane zero moves up, and the core's loop margin fell to
51.6 deg at 6.3 MHz (core_ac, ss_cold_bcs). The nulling resistors are now
rppd 2 um by 27 um, about 3.5 kOhm, which places the zero nearer the
unity-gain frequency. core_ac then reads 63.2 deg at that crossing and 71.7
to 80.7 deg at the four corners. A 4.5 kOhm trial gave 74 to 93 deg, with
the zero below the crossover.

1.7 Latch-up distance in the NMOS row
-------------------------------------

The first drawn core tied the substrate only along the VSS rail. The NMOS
row is aligned at its gate edge, so the short devices (the tail halves, the
input-chopper switches and most of the bias) sat more than 20 um from that
tie, and the kit's DRC reported nine LU.b errors. A second ptap1 strip now
runs above the NMOS gate bars and reaches the VSS rail at both row ends. The
thick-oxide edge then crossed the ends of the new strip (TGO.a), so the row's
ThickGateOx now covers it (drc, blechop_core.toml).

1.8 Sense capacitor plates left open
------------------------------------

The TopVia1 pads of the XCSP and XCSN top plates ended 0.2 um short of the
Metal5 line to the SENSEP and SENSEN ports, and LVS found each top plate on
a net of its own. The port line now starts below the via (signoff extract,
blechop_core).

1.9 Core gain read on a transient operating point
-------------------------------------------------

With the extracted core, gmin and source stepping failed at ss_cold in both
chop states and at ff_cold in chop state 1. ngspice fell back to a transient
operating point, in which the 1 GH loop-break inductors carry no DC, so the
inputs sat at -0.02 V with the outputs at 1.19 V, and the bench still printed
120.2 dB. coregain now sets ``rshunt=1e12`` as core_ac does, and its deck
stops without a figure when the inputs miss the outputs by more than 1 mV or
the output common mode lies more than 0.1 V from VCM. Both corners then
converge by gmin stepping (coregain, ss_cold and ff_cold, extracted core).

1.10 Asymmetric coupling in the routing channel
-----------------------------------------------

The first track order of the channel coupled each net to its neighbours on
one side only. The extracted core gave 9.1 fF from INP to GATEB against
2.4 fF from INN to GATEA, 10.1 fF from PH2 to CASP against 0.8 fF to CASN,
and 20.6 fF from OUTP to GATEPN, a path that feeds one half's output into
the other half's output gate. The tracks now run in groups that read the same
from both ends once the halves are swapped (CASP FOLDA FOLDB CASN, GATEPP
GATENP OUTP OUTN GATENN GATEPN, GATEA INP INN GATEB), with a VDD shield track
between groups. Twin couplings now agree within 0.4 fF on these nets, and the
largest remaining differences, about 2 fF, are to bias lines (signoff
extract, blechop_core).

2. Bias and DAC
===============

2.1 rsil alone over-corrected the step
--------------------------------------

A beta multiplier with rsil alone made the current track the rsil tempco so
strongly that the step estimate was 0.81 V at ss_hot and 1.41 V at ff_cold,
outside the 0.85 to 1.35 V planned for every corner. The resistor is now
about 60 % rsil and 40 % rppd by value, which gives 0.96 to 1.17 V
(bias_block, four corners).

2.2 Supply sensitivity of the beta multiplier
---------------------------------------------

The first beta multiplier moved 1.6 %/V with the supply because its two
NMOS saw different drain voltages. A stacked-diode branch now equalises
them (bias_block).

2.3 Supply monitor
------------------

The first monitor compared 0.45 VDD with the beta-multiplier gate and missed
a dip to 1.2 V, because that gate collapses with VDD. It now compares a
0.9 VDD tap with the cascode gate line, which follows VDD while the bias is
off. Its comparator output only fell to the tail node, so the following
inverter drew about 25 uA of crowbar current. A PMOS gain stage with a 1 uA
sink restores the level (bias_block).

2.4 Gate-line filter against the operating point
-------------------------------------------------

A diode-connected pseudo-resistor pair (1e13 Ohm and more) left every
operating point unresolved, and even a plain 1 GOhm resistor needed
abstol=1e-15. Each line now uses one long subthreshold PMOS whose gate sits
about 0.45 V below its source. The whole circuit's DC operating point still
fails in ngspice with these lines and the other blocks together, so every
bench takes its operating point from a power-up transient (optran), which
charges the lines through their bypass switches as the circuit does at
power-up (section 3.1).

2.5 BIAS_RDY before the gate lines were charged
-----------------------------------------------

In the first whole-circuit power-up at tt, BIAS_RDY rose at 8.8 us while the
NMOS gate line was still charging from the 10 uA reference into 30 pF. The
line froze at 0.45 V, the NMOS cells stayed off and the PMOS cells' dumped
current drove VDUMP to 3.1 V. The ready delay now runs 1 uA into 6 pF, about
twice the time the reference needs for both lines, and both run from the
same bias current, so the ratio holds over corners.

2.6 Gate-line filter noise
--------------------------

With 15 pF lines and a 0.7 GOhm NMOS-line pseudo-resistor (corner near
15 Hz) the pseudo-resistor's own noise put 17.9 uVrms at the output, and the
noise bench read 22.7 uVrms at tt. The in-band noise of such a filter
scales with its corner over its capacitance. The pseudo-resistors are now
0.3 um by 200 um and each line carries 30 pF, and the bench reads
10.7 uVrms at tt, with 5.6 uVrms still from the NMOS-line filter (noise,
tt).

2.7 Gate lines frozen during a slow supply ramp
-----------------------------------------------

With a 100 us supply ramp BIAS_RDY rises near 2.3 V, before the supply has
reached its final value. The filtered lines hold the bias of that moment,
and the DAC supply current stays 2 % below its full-supply value for the
filter's time constant of about 0.1 s. The startup bench therefore finds no
settling within its 160 us at tt. A supply slope detector now holds the
ready delay reset while the supply rises (section 2.10).

2.8 Gate lines still charging at BIAS_RDY
-----------------------------------------

At ss, -40 C, 2.7 V with bcs passives the NMOS gate line was still slewing
when BIAS_RDY opened the bypass, and it held 85 mV below its reference,
so the P-side NMOS cell carried 27 uA where 40 uA was due. At ff, 105 C,
2.7 V with bcs passives the loop bench read 1.132 V of static output where
1.292 V was due, and printed no figure. With the bypass held closed, the lines took 10 to
19 us to come within 1 mV of their references over the four corners and
three crossings, longest at ss_hot. The 10 uA reference first had to pull
the PMOS line and the IB_DAC gates (about 45 pF) down by a gate-source
voltage, and only then could its mirror charge the NMOS line, and both
lines then settled with C/gm near 1 us. The reference diodes are now copies
of the cells and carry the full 30 uA, which cut those times to 4 to 9 us.
Power rises by 40 uA of supply current. The figures in this note and in
the first half of 2.10 come from power-ups of the bias and DAC alone, run
outside the benches. The loop bench now reads 1.293 V at ff, 105 C, 2.7 V
and 1.427 V at ss, -40 C, 2.7 V, both with bcs passives, each within 0.1 %
of 2 x I_DAC x Rf (loop, ff_hot_low and ss_cold_bcs).

2.9 Bypass switch with its body at VDD
--------------------------------------

After 2.8 the PMOS line still lagged its reference by 5 mV for several
microseconds at ss, -40 C, 2.7 V with bcs passives. Its bypass PMOS had
its well at VDD, so with IB_DAC near 1.4 V the body effect left it almost
off. Both bypass PMOS now sit in wells tied to the reference side (IB_DAC
and ndr), and the NMOS line has a PMOS in parallel with its NMOS switch.

2.10 Ready delay that did not track the lines
---------------------------------------------

The Schmitt trigger on the delay capacitor tripped near half the supply, so
the delay was twice as long at 3.6 V as at 2.7 V while the lines' charging
did not change with supply. It was 0.95 times the lines' settling at ss,
-40 C, 2.7 V with bcs passives and 2.9 times at ff, 105 C, 3.6 V with wcs
passives. The delay capacitor now trips an NMOS at the current density of
the reference diode, so the threshold is the NMOS line's own voltage. A
supply slope detector (capacitor from VDD into a diode mirrored 1:10
against 0.5 uA) holds the delay reset while the supply rises faster than
about 12 mV/us. Without a comparator the detector's 1/t tail bled current
from the delay capacitor for tens of microseconds after a ramp, so its
mirror now drives a node against a current source and an inverter resets
the capacitor. With 5.8 pF the release bench gives the release times below,
each counted from the end of the supply's rise (a 10 ns step, a 1 us and a
100 us ramp), and every line ends within 0.4 mV of its reference. Every
bench's power-up must run for at least twice the latest release, 40 us.

===========  =======  =======  =======  ===========  ===========
Corner       step     1 us     100 us   NMOS line    PMOS line
===========  =======  =======  =======  ===========  ===========
tt           13.4 us  13.2 us  10.3 us  0.24 mV      0.12 mV
ss_hot       18.7 us  18.5 us  14.5 us  0.25 mV      0.18 mV
ss_cold      15.1 us  14.9 us  11.9 us  0.20 mV      0.13 mV
ff_cold       9.3 us   9.1 us   6.8 us  0.25 mV      0.10 mV
ff_hot_low   11.2 us  11.0 us   7.3 us  0.36 mV      0.31 mV
ss_cold_bcs   9.3 us   9.1 us   6.2 us  0.30 mV      0.25 mV
ff_hot_wcs   18.7 us  18.5 us  15.2 us  0.21 mV      0.04 mV
===========  =======  =======  =======  ===========  ===========

2.11 BIAS_RDY high at low supply
--------------------------------

The new threshold node floats until the bias runs, and a floating low node
read as ready, so BIAS_RDY followed the supply up to about 1.1 V during a
100 us ramp (bias_block, ff, 105 C, 2.7 V, bcs, where vdd_at_rdy_slow_v read
1.0 V). It is now tied to VDD by 50 fF, so it reads as not ready until the
comparator pulls it down.

2.12 Power-up transient stopped at ff_cold
------------------------------------------

With the 30 uA DAC reference drawn as one 36 um output device, the whole
circuit's power-up transient (optran) stopped at ff_cold on "timestep too
small" at the beta multiplier's gate node nb, with rshunt 1e10 and with
1e13 (startup, ff_cold). Three copies of the 10 uA output device, as the
core reference is drawn, run through with both values. The cause was not
found, so this convergence should be taken as fragile.

2.13 Filter noise with the lines settled
----------------------------------------

The noise bench at ss_hot reads 12.92 uVrms where it read 12.11 uVrms
before the release was redesigned. The NMOS-line pseudo-resistor now puts
6.21 uVrms of full-band output noise where it put 5.12 uVrms. Its earlier
operating point was the unsettled line of 2.8, 27 mV below its reference
after the benches' 30 us power-up, and a subthreshold channel with most of a
thermal voltage across it is quieter than one at zero volts. Neither the
larger reference nor the added bypass PMOS moves that share by more than
0.1 uVrms (noise, ss_hot, each tried alone). The 12.92 uVrms is the figure
with the line on its reference.

2.14 Gate-line filter corner fast and hot
-----------------------------------------

The pseudo-resistors' gates sat on vcp and ndn, so each gate-source voltage
was the difference of two unrelated bias voltages. XMRP's conductance ran
from 25 fS at ss_cold to 3.7 nS at ff_hot, a filter corner from 0.0001 Hz
to 20 Hz. At ff, 105 C, 2.7 V with bcs passives the noise row read 24.56
uVrms against 16, with 21.1 uVrms from XMRP and 14.8, 10.7 and 10.7 uVrms
from the beta multiplier's XMN1, XMP2 and XMP1 passed through it (noise,
ff_hot and ff_hot_low). Each gate now comes from a diode-connected replica
on the pseudo-resistor's own source and well, fed 50 to 85 nA by a narrow
copy of the NMOS reference. At zero drain-source voltage the pseudo-resistor
conducts its forward current over kT/q, and that current is the replica's
scaled by the size ratio, so the threshold drops out. The conductance is 29
to 96 pS (corner 0.15 to 0.5 Hz) over the five corners and three crossings,
read from the noise bench's operating point.

2.15 Replica geometry
---------------------

A replica with 1 um wide fingers tracked the 0.3 um wide pseudo-resistor
only within a factor of three over process and temperature, and 0.5 um long
fingers within a factor of six, because narrow-width and short-channel
effects move the threshold apart. The replica uses 0.3 um by 1 um fingers,
which track within a factor of 2.3 alone and 3.3 in the whole circuit
(operating points of replica and pseudo-resistor at tt, ss and ff and at
-40, 27 and 105 C).

2.16 Replica node too slow for the power-up
-------------------------------------------

Replicas 4 um and 2 um long at 5 to 7 nA, the density the pseudo-resistor
needs, had not settled at the end of the 40 us power-up: at tt the PMOS
line's replica carried 10 pA against its 7.4 nA sink. The node starts high
with IB_DAC and only the sink current pulls it down, and at a fixed density
the settling time grows with the square of the replica's length. The replica
is now 1 um long at 50 to 85 nA, and at 40 us its current equals its sink's
at every corner and crossing.

2.17 Junction leakage on the NMOS line
--------------------------------------

At 105 C the drain junction of the NMOS line's bypass switch XMSBN leaks
about 20 fA. At the filter's new conductance that holds the line 0.37 mV
below ndr at DC at ff_hot and 0.36 mV at ss_hot, against 0.02 mV at tt, from
DC operating points of each line with its switch, not from a bench: the
benches' operating point after the power-up transient keeps the lines'
transient state. The PMOS line has no reverse-biased junction on it. The
kit models no cap_cmim leakage, and about 30 fA of it would move a line by
1 mV.

2.18 Filter slip hidden by the repaired filter
----------------------------------------------

With the replica bias of 2.14, the planted slip of XMRN drawn 20 um long
raises the NMOS line's corner only to a few hertz, and the noise row passed
at 11.45 uVrms at tt and 11.91 uVrms at ff_hot (noise, on a patched copy).
The slip now draws XMRP's gate on vgn, the NMOS line's replica node, which
puts the PMOS line's corner at 50 to 630 Hz. The row then read 47.98 uVrms
at tt, 38.62 at ff_hot and 32.78 at ss_cold_bcs.

2.19 Level-shifter outputs kicked below ground
----------------------------------------------

The level shifters' cross-coupled loads were 0.5 um by 3 um PMOS, in triode
with a large gate-drain capacitance. A falling output dragged the other,
weakly held output below ground, and the input device's channel charge
added to it: up_a fell 0.41 V below ground at ff_cold, 3.6 V (devices).
Each load is now a 0.3 um by 0.45 um switch in series with a 0.5 um by 3 um
device whose gate is tied to VSS. NMOS keepers of 0.5 um hold the low
output, and a cascode on VDD takes the input's rising edge. The worst
level-shifter node stays within 0.06 V of the rails.

2.20 Decode stack inner nodes
-----------------------------

The decode's three-high PMOS stacks left dp1, dp2, dm1 and dm2 floating
while the latch changed during HOLD, and channel charge pushed them 0.37 V
past VDD and, on other code changes, 0.68 V below ground (devices with every
code change). The decode now has no stacks: a transmission gate forms UP
and not DN, two inverters drive the result, and the HOLD PMOS passes that
driven level to plus, which has its own NMOS pull-down.

2.21 Storage node kicked by the decode
--------------------------------------

A first version gated the decode's transmission gate from up_q itself, and
the data swing coupled 0.29 V past VDD into the storage node. Buffers
(up_buf, dn_buf) now drive those gates. The latch's first inverter is
widened to 4 um and 2 um so that its gate absorbs the channel charge of the
input gates when HOLD falls, which had taken up_q 0.13 V below ground.

2.22 Switch gates kicked past the rails
---------------------------------------

The slow side of each switch driver was a 0.5 um by 4 um device with a
moving gate, and its channel charge went into the switch gate, 0.26 V below
ground. The slow side is now a short switch in series with the long device,
whose gate is tied to the rail. The summing switches' fast drivers are 3 um
and plusb and minusb rise through 1 um, because a 0.12 ns edge kicked the
summing switch gates 0.096 V past VDD.

2.23 Device listing power-up at ff_cold
---------------------------------------

With the devices bench's old start (code +1, level shifters set by .ic),
its power-up transient stopped at ff_cold with "Transient op failed,
timestep too small" for some versions of the new DAC and not for others,
and changing only the power-up step from 20 ns to 10 ns or 5 ns flipped the
result. The devices bench now powers up as the clocked benches do (UP and DN
high, latch at code 0, shifters free) and converged at every corner run.
With the cascoded beta multiplier of 2.25 it stopped again at ff_cold, at
the cascode node n1 with a 20 ns or 10 ns power-up step, and ran through
with 5 ns, which the bench now uses (devices, ff_cold). The cause was not
found, so this convergence should be taken as fragile.

2.24 Gate lines released on a slow supply ramp
----------------------------------------------

With the startup bench's slow ramp lengthened from 100 us to 1 ms, BIAS_RDY
rose while the supply was still at 2.10 to 2.37 V, and the references moved
on with the supply while the filtered lines stayed: 160 us after the ramp
the NMOS line was 36 mV low at tt and 124 mV at ff, 105 C, 2.7 V. The slope
detector does not see a slow ramp. Rather than wait for the supply to stop,
the release is now made valid at any supply above the monitor's trip: the
references are held flat above it (2.25 to 2.27), the trip sits where the
chain has its headroom (2.28), and the PMOS line no longer follows the
supply through its wiring (2.29). On ramps of 1 ms and 10 ms every line
stays within 0.25 mV of its reference once BIAS_RDY has risen at the five
corners, and within 0.34 mV at the crossings (``make slow-ramp``,
doc/crossings.rst).

2.25 Supply-sensitive beta multiplier
-------------------------------------

XMP2 of the beta multiplier saw the whole supply change across its drain,
so the bias current rose about 0.9 % from 2.5 to 3.6 V and the DAC
references moved 2 to 3 mV after the lines were frozen. Both mirrors are
now wide-swing cascodes, with their cascode gates (nc, pc) from 5 uA
diodes.

2.26 Cascode inner nodes at low supply
--------------------------------------

Below about 1.2 V of supply the NMOS cascode's gate nc falls under nb, and
the inner node n1 between MN1 and its cascode sits within a millivolt of
ground. At ff_cold the transient stopped there with "timestep too small"
in the release bench's paused ramp at 0.66 V of supply, and in the 10 ms
ramp at 1.13 V while the bench still began from an operating point at full
supply. Three alternatives were run. The original stacked diode in place
of MN1's cascode left the chain short of headroom at the trip, and the
lines ended 10 to 19 mV off at ss_cold and ff_cold (release, slow_ramp). A
cascode on MN2 alone, biased from a replica stack, has no such node and
passed the release and slow-ramp benches at ff_cold, but the startup
bench's transient then stopped at ff_cold at the BIAS_RDY edge (trouble at
node up). Slower BIAS_RDY edges on top of that stopped its power-up. The
wide-swing version is kept, because it passes the startup row at the five
corners, and the release bench at ff_cold stays open in signoff/pending.
The cause of these stops was not found, so convergence at ff_cold should
be taken as fragile.

2.27 DAC reference mirror
-------------------------

XMPM, with the supply across it, moved ndr by about 1 mV from 2.5 to 3.6 V.
It is now cascoded like the PMOS cells, and vcp is mirrored from vcn, not
from ndr, because ndr now hangs on the vcp cascode and that loop could rest
at zero current.

2.28 Monitor trip against the chain's headroom
----------------------------------------------

The supply monitor compared its tap with nc, whose level does not say
whether the DAC chain is saturated. It now compares the tap with nrep, two
stacked gate-source drops fed from the bias, so the trip follows the
chain's own headroom over process and temperature. With the tap at 0.85
VDD the trip was 2.667 V at ss, -40 C with bcs passives, 33 mV below the
lowest supply, and with the tap at 0.9 VDD BIAS_RDY rose at 2.19 V at tt,
where the chain still moved 0.6 mV afterwards. At 0.875 VDD BIAS_RDY rises
on a 1 ms ramp at 2.10 V (ff_hot) to 2.45 V (ss_cold) and at 1.94 to 2.59 V
at the crossings (slow_ramp). The replica also mends the dip at ff, 105 C, 3.6 V
with wcs passives, where a supply dip to 1.2 V left BIAS_RDY at the supply:
BIAS_RDY now falls to 0.3 uV during the dip and rises again 15.2 us after
the supply returns (bias_block at ff_hot_wcs).

2.29 PMOS gate line coupled to ground
-------------------------------------

The PMOS line's filter capacitors sit to VDD, but its 40 fF of estimated
wiring went to ground, so the released line drifted 0.83 mV from its
reference for every volt that the supply rose (bias and DAC alone, 1.7 mV/V
in the whole circuit). The line is to be routed over a VDD shield, so its
wiring capacitance is to VDD, and the drift is 0.13 mV/V. A supply-rise
detector that closed the bypass again after 0.1 to 0.25 V of rise was
tried first. Its hard reset of the ready delay stopped the transient at the
next release, and once the shield was in it was no longer needed.

2.30 Release time
-----------------

The 1 us ramp released 18.9 us after the supply at ss_hot, 5.5 % inside
the startup row. The ready delay's capacitor is halved to 2.9 pF, and the
lines still settle before the release at every corner (release bench). The
delay, slope and trip currents now come from their own PMOS diode, because
mirrored straight from pb the swings of cdly and trip kicked the DAC
reference by up to 1 mV just as the lines were released. The startup row
reads 15.44 us at ss_hot, its worst corner (startup).

2.31 UP and DN shifters with the latch open at power-up
-------------------------------------------------------

Once HOLD held the code latch open through the power-up, the startup
bench stopped at tt 108 us into its run ("timestep too small", trouble
with node dn) and at ff_cold and ff_hot (CI run of commit e20494c). The
second pull-down of each UP and DN shifter had its source on the pin, the
input that stopped the clock generator's power-up at ff_cold (note 3.12). A
small inverter on VDIG now drives a cascoded second pull-down, so each pin
sees only gates. The startup row then reads 10.996 us at tt, and at ff_cold
the bench still stops 8.6 us into its 1 us ramp (trouble with node up), so
the row stays open in signoff/pending. The other corners were not run.

3. Clock generator
==================

3.1 NaN at the first Newton step
--------------------------------

The first level shifter drove its second pull-down from a common-gate device
whose source was the input pin, and the operating point hit NaN at the first
Newton step once the inputs came through 500 Ohm. An inverter on VDIG now
drives the second pull-down. The NaN came back as the block grew, so the
block bench uses ``noopiter``. The whole-circuit benches use a power-up
transient for their operating point instead.

3.2 Old phase falling too soon after HOLD
-----------------------------------------

The chop path was only a few gates longer than the HOLD path, and the old
phase fell only 0.88 ns after HOLD rose at tt. A long-channel delay chain
now sits between the state flop and the non-overlap gates (clkgen_block,
tt and ff_cold).

3.3 HOLD width spread
---------------------

The kit's rppd and cap_cmim corners move together, so RC alone spans 0.80
to 1.23 of nominal, and the first one-shot spread 16.0 to 27.3 ns. The ramp
and the pulse now start from the same shifter edge with matched gate
counts, and a long-NMOS detector trips near 0.68 VDD, a threshold that is
lowest at ss_hot where the RC is highest. The width is 16.56 to 25.07 ns
over the four corners (clkgen_block).

3.4 Delay chain kicked past the rails
-------------------------------------

The state delay chain of note 3.2 uses NMOS 3 um and PMOS 1.5 um long. When
q switches, the channel charge of the turning-off device goes into q_dly1,
which only the next two gates load, and the node swings from -0.69 to
4.07 V at ff_cold (devices bench), so the next PMOS sees 4.3 V from gate to
source. A chain of short devices with a 150 fF MIM load on each inner node
kept the node within 25 mV of the rails and held the old phase within
0.1 ns of its placement at tt (holdtiming). With it in the whole circuit,
the function bench stopped at ff_cold 7.46 us into its transient, just
after a falling CLK edge ("timestep too small", trouble with node clk), and
the static benches stopped in their power-up transient at tt and ff_cold.
The long-channel chain runs through at every corner, so it stays, and the
kick stays open in signoff/pending (doc/device_voltages.rst).

3.5 Undriven nodes kicked past the rails
----------------------------------------

Five more nodes leave the rails at ff_cold (devices bench). The CHOP_EN
shifter output en_ls goes 0.56 V below ground, because it is undriven while
the fast fall of en_lsb turns its long load on, and en_lsb meets the same on
the falling edge. A 100 fF MIM load on en_ls alone stopped the power-up
transient of the devices bench at ff_cold ("timestep too small"). A PMOS
gate capacitor to VDD on each shifter output, about 55 fF while the output
is low, held en_ls within 0.11 V of ground, but the static benches then
stopped in their power-up transient at tt and ff_cold ("trouble with node
chop_en"), so it was taken out again. A likely cause for the MIM loads is
the 55 mOhm series resistor in the cap_cmim model, which gives every MIM
load a node with a time constant of a few femtoseconds; this is not proven.

The inner nodes of the series stacks in the master enable and the HOLD gate
rise 0.5 V and 0.35 V above VDD as the outer device turns off, and the NMOS
stack of the slave enable falls 0.25 V below ground. The ramp detector
output hold_det falls 0.29 V below ground when the ramp is emptied in under
a nanosecond, because the long detector NMOS dumps its channel charge into
it. Putting the later or static input of each stack at the rail with 55 fF
on the master stack, and emptying the ramp over a few nanoseconds, removed
these kicks, but the function bench then stopped at tt or ff_cold on a
falling CLK edge ("timestep too small", trouble with node clk). All of
these kicks remain and are listed in signoff/pending.

3.6 HOLD width at the crossings
-------------------------------

The ramp detector's threshold falls with slow MOS, which offsets the high RC
of ss_hot and the low RC of ff_cold, because the kit's locked corners pair
slow MOS with high resistance and capacitance. At the crossings the pairing
is reversed and the offset adds to the RC spread. HOLD is 15.17 ns wide at
ss_cold_bcs, where it falls only 6.75 ns after the new phase rises, and
27.60 ns at ff_hot_wcs (clkgen_block). The four corners span 16.56 to
25.07 ns. The RC alone spans 0.80 to 1.23 of nominal, which leaves
under 1 ns for the spread of the detector and the gates if every corner and
crossing is to hold 16 to 26 ns. A width taken from the clock rather than
from an on-chip RC would avoid this, and it is not built.

3.7 Delays timed by RC alone
----------------------------

Every delay of the block is now an rppd resistor charging a cap_cmim
capacitor between minimum-length buffers: the HOLD one-shot, the chop-state
delay that makes the old phase fall after HOLD rises, and the two
non-overlap delays. The weak long-channel stages of notes 3.2 and 3.4 are
gone. A CMOS inverter as the HOLD detector still moved its threshold from
0.444 VDD (cold) to 0.469 VDD (hot), up to 5 % of RC on top of the 0.80 to
1.23 spread of rppd and cap_cmim, which alone nearly fills the 16 to 26 ns
window. The ramp (hold_ramp, about 960 fF, charged through 37 kOhm) is now
compared with 0.4 VDD from five matched rppd units (hold_ref), so HOLD ends
at 0.51 RC at every supply and transistor corner.

3.8 Comparator delay
--------------------

The PMOS-input comparator of note 3.7 took 2.0 ns at ss_hot and 1.0 ns at
ff_cold, which widened the spread at the two corners that set the window.
Twice its bias current and a 4 um input pair reduced the difference, and
starting the pulse from ckb2, two inverters later than ckb1, cancels most
of the rest, because those inverters slow down at the slow corners as the
comparator does. HOLD spans 16.37 ns (ff_cold) to 25.61 ns (ss_hot) over
the corners and 16.91 to 24.76 ns at the crossings (holdtiming, signoff sim
at each corner and crossing).

3.9 Operating point of the block benches
----------------------------------------

With the comparator in the block, the operating point of the holdtiming
and clkgen_block benches ran into NaN in gmin stepping at ff_cold, and which
netlist edits converged looked random. ``rshunt=1e12``, as the whole-circuit
benches use, makes it converge.

3.10 HOLD width against node load
---------------------------------

With 10 fF added on every node of the block (cshunt in a scratch copy of
the holdtiming run at tt), HOLD first grew by 1.68 ns. The comparator's
output nodes were driven by about 20 uA, and since the ramp crosses the
reference slowly, near 56 mV/ns, its delay grows with the load on them. The
ramp capacitor counted too: 10 fF on 960 fF is 1 % of the RC. The
comparator tail now carries about 320 uA, only while CLK is high, and the
ramp is 1.9 pF charged through 19.5 kOhm. HOLD moves by 0.247 ns with 10 fF
on every node and by 0.026 ns with 1 fF (20.520 ns plain at tt), and spans
16.55 ns (ff_cold) to 25.41 ns (ss_hot) over the corners. A first cut with a
160 uA tail still moved it by 0.49 ns. The supply power at tt rose from
2.09 to 2.59 mW (function bench).

3.11 Clock-generator nodes still past the rails
-----------------------------------------------

The RC delays and level shifters in the manner of the DAC's removed
q_dly1, q_dly2, en_ls, hold_det, mid_s, stack_h, clk_lsb, ck3 and qb_late
from the device listing. The inner node stack_m of the master enable still
rises 0.47 V above VDD at ff_cold (0.41 V at ff_hot_wcs), because the ck1
edge couples through the outer PMOS into the inner node and into m before
the NMOS pull m down. m, slave, ph2_late, enb, d, ph1_late and master leave
the rails by 0.11 to 0.17 V, by edge feedthrough into lightly loaded latch
and detector outputs. Moving the first-switching input to the output side
of the stack, or forming the OR of ck1 and ck3 in its own gate, and
stronger keepers on the latch nodes, are the next steps. The row stays open
in signoff/pending (devices bench run by hand at ff_cold and ff_hot_wcs).

3.12 Level-shifter input stage
------------------------------

The level shifters in the manner of the DAC's put the second pull-down's
source on the input pin, with its gate on VDIG. In the whole circuit every
ff_cold offset sample then stopped at the first time point of its power-up
("timestep too small", trouble with node clk), as in note 3.1. A small
inverter on VDIG now drives a cascoded second pull-down, so each pin sees
only gates, and the loads keep the DAC's pattern. HOLD at tt reads
20.515 ns against 20.520 ns (holdtiming).

4. Whole circuit
================

4.1 Loop gain after a circuit reset
-----------------------------------

The first loop bench read a loop gain of 1.4e-6 in chop state 0. After
``reset`` ngspice drops the optran setting, so the AC analysis solved its
own operating point and found a dead amplifier. Each bench now sets optran
again after every reset (loop, tt).

4.2 Loop break with inductors
-----------------------------

A 1 GH inductor and a 1 F capacitor break the loop only in DC and AC. In the
power-up transient that sets the operating point they grounded the core
inputs, and the input pair's tail collapsed. The loop and CMFB benches now
inject in series with 0 V DC sources, which keeps the loop closed in every
analysis (loop and cmloop, tt).

4.3 Common-mode return ratio at the sense inputs
------------------------------------------------

The cmloop bench injects in series with SENSEP and SENSEN. At tt the return
ratio there is -126 at DC: the sense inputs and the outputs move in phase,
at code +1 and at code 0 alike, although every transient at tt settles. A
second common-mode path explains it. The output common mode reaches the
input pair through the feedback resistors, raises the tail node and, through
the tail device's output conductance, the pair current. That lowers the
first-stage nodes and raises the outputs, a positive loop whose gain exceeds
one on its own. The CMFB through the top sources overrides it, so the whole
loop is stable, but its margin cannot be read from a crossover at the sense
port. The loop is now broken where both paths meet, at the core outputs
(note 4.14).

4.4 Operating point at ff_cold
------------------------------

Newton, gmin and source stepping all fail on the whole circuit, so every
bench takes its operating point from a power-up transient (optran). With a
3 us supply ramp and rshunt 1e12 that transient reached NaN at ff_cold in the
clock generator's level shifters, whose nodes all start at 0 V. Without the
ramp and with rshunt 1e10 it converges at all four corners. The shunts add
0.1 nS to each node, a quarter of the conductance of the DAC gate-line
pseudo-resistors, and so raise the filter corners in .noise by about a
third (loop, noise and function, ff_cold).

4.5 KLU at ff_cold
------------------

With the KLU solver the function bench stopped at ff_cold on a falling CLK
edge ("timestep too small", trouble with node clk). The default sparse
solver runs it through at the cost of about 10 % more time, so no transient
bench uses KLU (function, ff_cold).

4.6 Offset seeds that stopped or started far off
------------------------------------------------

In the first whole run three of the 24 offset samples stopped, one at a
falling CLK edge at ff_cold and two in the power-up transient, all on
"timestep too small". With abstol 1e-10 and chgtol 1e-15 all three run
through. One of them then started with 0.68 V of differential output and
had not settled by its window, so it read 3.77 mV while its output was
heading for 0.07 mV. The offset bench now settles for 32 clocks (5 us,
about eight time constants) before its 32-clock window (offset,
ff_cold sample 3).

4.7 Power-up transient of the clocked benches
---------------------------------------------

With rshunt 1e10 every node carries 10 GOhm to ground, which pulls the DAC
gate lines off their references through their pseudo-resistors by about
2 mV. Without the shunts, or with 1e13, the power-up transient stopped at
its first time point at tt with a 5 ns step ("trouble with node
xip.xdac.ndr"), while 2 ns and 20 ns steps ran. With the bias block of
notes 2.8 to 2.12, a 1 us supply ramp inside the power-up transient
stopped at ff_cold and ff_hot_low ("trouble with node clk"), and the same
power-up with the supply at full value from zero time converged at the four
corners and the three crossings, with both gate lines within 0.42 mV of
their references (op-only runs of the function deck). The clocked benches
share benches/clocked.inc and use "optran 0 0 0 20n 40u 0" with rshunt
1e13.

4.8 Segment labels on the clock breakpoints
-------------------------------------------

The segment labels changed 1 ps after a CLK edge, so each label edge put a
breakpoint 1 ps after the clock's own, and a run with its time step capped
at 20 ps stopped there. Each label now changes over 1 ns, an eighth of a
period before its CLK edge, so a clock edge still belongs to the segment
that follows it.

4.9 Bench lengths
-----------------

The offset bench settled for 32 clocks and averaged 32, and the stepmatch
bench ran 22 lead clocks and the chopping-off half of the test sequence,
which no row reads. The offset bench now averages the last 16 clocks after
16 clocks of settling (notes 4.16 and 4.20), and the stepmatch bench runs the last
hold of the chopping-off half and the whole chopping-on half (162 clocks in
all).

4.10 Pattern bench tolerance
----------------------------

The pattern bench ran at reltol 1e-4 to keep its figure, a difference of
two means of about 0.5 V, clear of the solver's error. At tt it read
0.02544 % of the step at 1e-4 and 0.02509 % at 1e-3, a change of 0.0004 %
of the step, in 19.2 and 10.8 CPU minutes (pattern, tt, with the bias check
left out of that comparison). It now runs at 1e-3.

4.11 DAC latch set through its own path
---------------------------------------

The static frame sets the DAC latch to code +1 by ``.ic``, and one of three
mismatch seeds at tt settled at code 0, because the clock generator asserts
HOLD for a moment at power-up while the UP level shifter is coming up. A
PULSE on CLK does not help, because optran holds every source at its value
at zero time. A CLK pulse formed from two RC delays on a DC source loaded
the code through the latch's own path, rising near 2.1 us and later near
25 us. With the bias block of notes 2.8 to 2.12 every such power-up stopped
with NaN at one corner or another (note 4.13), so the frame is back to the
``.ic`` start. The operating-point check still refuses a bench that settles
at the wrong code, and the case stays open in signoff/pending.

4.12 Operating point at the end of the power-up
-----------------------------------------------

ngspice returns the last point of the optran transient as the operating
point and does not solve the DC circuit again (a test deck with an RC still
decaying at the end reported the decaying value). The DAC gate lines
therefore hold what they had when BIAS_RDY opened their bypass. BIAS_RDY
rises at 13.0 us at tt (15.3 us at ss_hot, 14.1 us at ss_cold) while ndr is
still settling (1.028 V at 12 us, 1.037 V at 15 us at tt). The static
benches print each line's error and give no figure when it exceeds 1 mV.
The table lists the errors at the end of the 40 us power-up (loop
operating point).

=============  ==========  ==========
corner         vbn (mV)    vbp (mV)
=============  ==========  ==========
tt             -2.2        -1.8
ss_hot         -29.4       -3.1
ss_cold        -20.7       -7.1
ff_cold        -0.2        -1.5
ff_hot_low     -77         -3.2
ss_cold_bcs    -118        -2.5
ff_hot_wcs     -0.2        -0.1
=============  ==========  ==========

Only ff_hot_wcs passed. The ready flag now waits for settled lines (notes
2.8 to 2.10), and the power-up length (40 us, set in
benches/static_point.inc) is more than twice the latest release, 18.7 us
(release bench, ss_hot and ff_hot_wcs).

4.13 Power-up convergence of the static benches
-----------------------------------------------

The static benches take their operating point from an optran power-up, and
its outcome turned on small changes of the deck. With the bias block of
notes 2.8 to 2.12 the loop bench stopped with "timestep too small" at tt,
ff_cold, ss_cold or the crossings for each of these: a supply through
1 Ohm into 0.5 uF, a power-up CLK pulse early or late, the latch starting at
code 0 with UP rising later, optran steps of 2, 5 and 20 ns, reltol 1e-3,
rshunt 1e11 and 1e13, gmin 1e-10, trapezoidal integration, and sw_et=1 on
every resistor. Most stops showed NaN first at the internal node of a
Miller capacitor (xcore.xccpn.1) or at the thermal node of a nulling
resistor (xcore.xrzpp.dt). The kit's cap_cmim puts about 55 mOhm in series
with its capacitance, an 18 S conductance beside nodes held only by the
1e-12 S of rshunt, and the rppd leaves its thermal node unconnected with
self-heating off. The start of the first cut, with the supply at full value
from zero time, the latch at code +1 by ``.ic`` and CLK idle, converged
with rshunt 1e10, which left the PMOS gate line 1.06 mV off its reference at
ff_cold, against the 1 mV bound. With rshunt 1e12 and ``cshunt=1e-15`` (1 fF
from every node to ground, which adds a conductance in every transient step
of the power-up and nothing at DC) it converged at the four corners in both
chop states, with the lines within 0.18 mV of their references and the loop
margin 0.03 deg away from a run with 0.1 fF. The startup bench uses the same
shunts, and the clocked benches rshunt 1e13 with the same shunt
capacitance (loop and startup at the four corners).

4.14 Common-mode loop at the core outputs
-----------------------------------------

The cmloop bench breaks the common-mode loop at the core outputs, where the
CMFB path and the path through the feedback resistors and the pair's tail
meet. Voltage injection in series and current injection into the load side
give the return ratio by Middlebrook's double injection. A third sweep with
series injection at the sense inputs alone is subtracted from both, so that
the sense inputs see no signal, which gives the second path with the CMFB
held. At tt with an ideal supply the return ratio is 7.9e4 at DC, the
crossover 1.8 MHz and the margin 65.4 deg, and the second path alone is
-632 (positive feedback), a few hundred as note 4.3 estimated. A bench
supply through 1 Ohm, since taken out (note 4.13), lowered the DC return
ratio to 1.6e4 and the second path to -127 and left the margin at
65.4 deg. The CI run of commit 075381c, with the supply at the pin, reads
68.4 to 70.1 deg at the four corners (cmloop).

4.15 Loop margin at ss_cold_bcs
-------------------------------

At ss, -40 C, 2.7 V with bcs passives the differential loop reads 46.3 deg at
7.1 MHz, below the 50 deg that loop_pm asks at the corners. The NMOS gate
line sits 118 mV below its reference there (note 4.12), so the output is
1.12 V where 1.43 V is due and the bench refuses the figure. With the line
settled the margin was about 50.7 deg (50.6 deg with the bias block of
notes 2.8 to 2.10). The nulling resistors were raised for it (note 1.6),
and doc/crossings.rst records the loop bench at the crossings.

4.16 Offset seed powered up at code +1
--------------------------------------

In the offset bench one tt mismatch seed started clocking with 1.12 V of
differential output. Its DAC latch had powered up at code +1 despite its
``.ic`` at code 0, because the clock buffers start at 0 V and open the latch
for a moment. The output then decayed with the 0.8 us pole and still held
3.5 mV in a window after 24 clocks (offset, tt sample 5). Starting the clock
buffers at their CLK-low values kept that seed at code 0, but stopped the
power-up transient of three other seeds (ff_cold samples 2 and 3, tt sample
6). The offset bench therefore settles for 40 clocks (6.25 us, 7.8 time
constants) before its 16-clock window. The figure of tt sample 5 still
holds the tail of its start, about 0.3 mV by the time constant.

4.17 Power-up convergence without the wire loads
------------------------------------------------

With the core's estimated wire loads taken out and its sense resistors cut
into 19 segments for the layout, the loop bench stopped in its power-up
transient at tt in chop state 1 ("timestep too small", NaN at every node).
Each change alone converged. With the supply ramped over 1 us by optran the
loop and noise benches still stopped at ff_cold, and without ``cshunt`` the
loop bench stopped at tt and ff_cold and the common-mode loop at tt. With
``cshunt=1e-14`` the loop, cmloop and noise benches gave figures at the four
corners (loop margin 80.66 deg at tt, against 81.04 deg with 1 fF). With
the extracted core in place the startup bench stopped the same way at tt
with 1 fF and ran at the four corners with 10 fF. The static benches and
the startup bench now use 10 fF, which is below the wiring capacitance that
the extraction puts on most of the core's nets.

4.18 Pattern and stepmatch stopped at ff_cold
---------------------------------------------

In the CI run of commit 075381c the pattern and stepmatch benches stopped at
ff_cold on "timestep too small" at node clk, and both stops came back on the
schematic of commit 03caf26 (pattern 0.43 us into its transient, about 1 ns
after a falling CLK edge, stepmatch 13.4 us in). Each time a time point
failed after the step had grown back following an edge, and every shorter
retry failed too until the step reached 6e-22 s. The kit's MOS models run
through OSDI, whose load evaluates them at the last Newton iterate, so a
retry most likely starts from the failed solution. The node shunt
capacitance was not the cause, because without it the pattern bench still
stopped (5.1 us and 2.7 us into its two runs). With abstol 1e-10 and chgtol
1e-15, or with rshunt 1e12, the pattern transient stopped at its first time
point, and with 40 Newton iterations a time point (itl4) the stepmatch bench
still stopped at 12.3 us. At reltol 1e-4, the first cut's setting, both ran
through at ff_cold at about twice the CPU time of 1e-3, and both benches now
run at 1e-4 (pattern and stepmatch, ff_cold).

4.19 Power-up at code 0 with both inputs high
---------------------------------------------

Note 4.16 kept the offset bench settling for 40 clocks because tt mismatch
sample 5 powered up at code +1. The clocked benches now hold UP and DN high
through the power-up, which is code 0, and the latch starts holding both by
``.ic``. The level shifters are left to start at 0 V, which is their state
with the input high, so a latch that HOLD opens during the power-up loads
code 0 again. With the shifters also set by ``.ic`` the power-up of tt
sample 2 stopped ("Transient op failed"), and with the default abstol and
chgtol so did that of samples 1 and 2. The first HOLD pulse loads each
bench's own code through the latch's path. Every tt sample that powered up
reached its first clock within 1.7 mV of zero output, and sample 5 reads
5.0 uV. Sample 6 now stops in its power-up instead, and with an optran step
of 10 ns all six tt samples stopped there, with 50 ns five of six. That
sample stays open (offset, tt).

4.20 Offset and pattern bench lengths
-------------------------------------

With the start at code 0 the offset figure settles within a few clocks. The
table compares the 16-clock window after 48 clocks of settling with the
bench's window after 16 (offset, tt, both with the code 0 start). The bench
now runs 34 clocks in place of 58, 2.2 minutes a tt run against 4.6 for the
comparison run, and refuses a figure when the means of the window's two
halves differ by more than 5 uV, as a start at code +1 or a slow line
would show.

======  ================  ================
sample  48 clocks (mV)    16 clocks (mV)
======  ================  ================
1       0.24444           0.24413
3       0.06202           0.06219
4       0.36371           0.36318
5       0.00503           0.00503
======  ================  ================

The pattern bench averages 32 clocks after its 36 clocks of settling in
place of 64. Over one ff_cold run at reltol 1e-4 the error read 0.01798 %
with the shorter window against 0.01787 %, and the bench ran in 15.8 minutes
at ff_cold against 20.4 (pattern, ff_cold).

4.21 Clocked power-up with the extracted core
---------------------------------------------

With the extracted core in place and 1 fF node shunts, the clocked benches
stopped in their power-up transients ("Transient op failed, timestep too
small"): function, pattern and stepmatch at ff_cold, and offset at tt
sample 3 and ff_cold samples 3, 4 and 6 (signoff run of the merged clocked
benches, 35.7 minutes). The function bench of the commit before that merge
stopped at ff_cold the same way, so the code 0 start was not the cause.
With 10 fF node shunts, as in the static benches (note 4.17), function,
pattern and stepmatch ran at ff_cold (step 1.1885 V, pattern error
0.0236 %, step match 0.0001 %) and the offset bench ran all six tt samples
(at most 0.395 mV), but ff_cold sample 5 still stopped. Three attempts at
that sample, all at ff_cold over the six samples: 10 fF with the default
abstol, chgtol and itl4 (sample 3 stopped instead), 10 fF with the loosened
tolerances (sample 5 stopped), and 100 fF with the loosened tolerances (all
six ran, at most 0.447 mV). 100 fF on every node is more than the
extraction puts on the switch and clock nets and moves their edges, so the
bench keeps 10 fF and the offset row stays open in signoff/pending with
that stop.

The 10 fF shunts are not free: at tt the function bench's step reads
1.0139 V with them against 1.0330 V with 1 fF (function, tt, extracted
core), and the supply power 2.088 mW against 2.058 mW. Every node of the
undrawn blocks, the clock generator's included, carries the 10 fF, and the
step depends on the HOLD width; which node moves it was not looked for.
The datasheet's clocked figures are given with the 10 fF shunts, and the
clocked rows wait for the drawn and extracted clock generator to replace
them with its own wiring.

4.22 Pattern and stepmatch back at reltol 1e-3
----------------------------------------------

With the 10 fF node shunts of note 4.21 in place, the pattern and stepmatch
benches were run again at reltol 1e-3 at ff_cold, the corner that had
stopped (note 4.18). Both ran through: pattern error 0.0265 % against
0.024 % at 1e-4, step match 0.0008 % against 0.0001 % (signoff sim,
extracted core, stepmatch with the bench-driven sequence). The pattern run
took 11.3 CPU minutes against 16.9 at 1e-4, so both benches are back at
1e-3.

4.23 Code and chop state held until BIAS_RDY
--------------------------------------------

Every clocked and static bench set the DAC latch by .ic, because a
power-up that loaded the code through the latch stopped at one corner or
another (notes 4.11 and 4.13). The clock generator now holds HOLD high and
its chop enable low while BIAS_RDY is low. The DAC dumps its cells and its
latch stays open to UP and DN through the power-up, and the chop state
follows CHOP_SEL through both open latches. When BIAS_RDY rises, HOLD falls
and the latch holds the code that was presented, so the static benches
start at code +1 and the clocked benches at code 0 with no node set. At tt
the noise row read 9.31 uVrms and the step 1.0138 V with the 10 fF shunts
still in, the same as with the .ic lines (signoff sim noise and function at
tt).

4.24 Pattern window
-------------------

The pattern bench averages 64 clocks, as the specification asks, after 36
clocks of settling. With 20 clocks of settling the tt error moved from
0.0182 % to 0.0280 %, so the settling stays (signoff sim pattern at tt with
--at settle_clocks=20 and 36). The longer window adds about 5 CPU minutes a
corner.

4.25 Node shunts kept at 10 fF
------------------------------

Without the 10 fF node shunts the clocked benches stop in their power-up
at ff_cold, every time at its first time point. On the offset bench at
ff_cold (six mismatch samples) these were tried: 1 fF on every node (all six
stopped, trouble with node clk), no shunt with the supplies ramped from
zero over 1 us by an RC (three stopped, clk and chop_en), no shunt with a
2 ns power-up step (samples 2 and 3 stopped, trouble with node
xbias.rising), and no shunt with optran's own supply ramp of 5 us (NaN at
the first step). With 10 fF the samples run. The shunts stay, and
signoff/pending keeps the row. With the clock generator of notes 3.7 to
3.10 they lengthen HOLD by 0.25 ns at tt, where they lengthened it by 3 ns
before.

4.26 A second draw of mismatch samples at ff_cold
-------------------------------------------------

With the power-up hold of note 4.23 and the clock generator of notes 3.7
to 3.12, all six samples of the offset bench's own draw power up at
ff_cold (at most 0.455 mV). A second draw (``--seed 7``) loses two of six
at the first time point of the power-up, with trouble at the beta
multiplier's cascode node xbias.n1, the node that stops the release bench
at ff_cold (note 2.26). The cause in the bias block is not found, and the
case stays open in signoff/pending.

4.27 Length of the static power-up
----------------------------------

The static benches' power-up lasts 40 us. The latest BIAS_RDY release over
the corners and crossings is 15.68 us after the supply step (startup bench
at ff_hot_wcs, doc/crossings.rst), so the power-up lasts 2.55 times the
latest release, and it was kept.

4.28 Static power-up without .ic
--------------------------------

With no node set by .ic, the static benches' power-up stopped at ff_cold
and ff_hot at the beta multiplier's cascode node xbias.n1 (noise, loop and
cmloop in the CI run of commit e20494c). A power-up step of 2 ns in place
of 20 ns runs through at both corners and gives the same noise as before,
8.71 uVrms at ff_cold and 9.74 uVrms at ff_hot (signoff sim noise on a
copy with that step). Supplies ramped from zero over 1 us by an RC still
stopped at both corners. The power-up then takes about five times as long.

4.29 Power-up stops traced to the ready trigger
----------------------------------------------

At ff_cold the startup bench stopped in its 1 us ramp 8.6 us after the
start, just as BIAS_RDY began to rise (trouble reported at node up), and the
transient power-up of the clocked and static benches stopped for some
mismatch samples (a second draw, ``--seed 7``, lost two of six at ff_cold)
and for the loop bench at ff_cold in one chop state. In each case ngspice
could not solve one time point at any step. The node it names once the
operating point is lost (xbias.n1, chop_en, up) is not the cause. A
startup run saving every node up to the stop showed the bias block's
Schmitt trigger switching there, so the regenerative edge of the ready
trigger is the likely cause. 50 fF of cap_cmim on the trigger output (sbar)
rounds that edge. With it the startup row is met at the five corners
(11.00 us at tt, 15.45 at ss_hot, 12.09 at ss_cold, 7.62 at ff_cold and
9.37 at ff_hot), all six samples of the second draw power up at ff_cold
and at ff_hot and read at most 0.462 mV at ff_cold, and the static benches
power up at ff_cold and ff_hot with the 20 ns step, so the 2 ns step of
note 4.28 was dropped. Noise, loop and common-mode phase margin read as
before at both corners (noise 8.708 and 9.742 uVrms). These are signoff sim
runs on a copy of the project, outside CI.

At the same time the inverters on VDIG that take the pins of the level
shifters became 1.2 V devices. With hv devices VDIG sat near the PMOS
threshold when cold, and the CLK shifter took about 1.7 us to settle after
the supply step at ff_cold. That change alone did not cure the stops: three
of the six samples of the second draw still stopped. It moved the hold
timing by less than 10 ps at every corner (holdtiming at the five corners).

Tried first and not kept: a 10 ns power-up step (sample 6 of the project's
own draw then stopped at ff_cold), reltol of 1e-4 (cured one sample, and
costs time on every clocked run), and repeating a stopped power-up with a
shorter step (the repeat reached the same operating point within 1 nV, but
the first attempt's errors stay in the run log, and signoff run refuses
such a run).

4.30 Power-up stops after the trigger capacitor
----------------------------------------------

The CI run of commit 1a74351, on the circuit of note 4.29, still lost
power-ups that the runs outside CI had not tried. The noise bench stopped
at ss_cold in chop state 0, between 11 and 14 us of its power-up, where
BIAS_RDY rises and the ready trigger switches. Samples 4, 5 and 6 of the
offset bench's own draw stopped at ff_cold, all of which had run before
note 4.29, and sample 4 stopped within the first 3 us, well before the
trigger switches (optran runs of its deck cut short at 3, 6, 9 and 12 us).
The model bench's own noise run stopped at ss_cold as the noise bench did,
and its step deck stopped at ff_cold 11.2 us into its transient, after a
power-up that ran.
So the trigger's edge is not the only point where ngspice's transient op
fails, and the change of note 4.29 moved the stops rather than removing
them. Every such point found so far is a regenerative edge (a level
shifter's pair, the ready trigger). The rows stay open in signoff/pending.
A threshold with no positive feedback was tried on a copy: a plain
inverter on trip in place of the Schmitt trigger, without the capacitor.
The noise bench then ran at ss_cold (9.117 uVrms), and samples 4 to 6 of
the offset draw powered up at ff_cold, but sample 2 stopped there instead,
later than 5 us into its power-up (signoff sim with --at clocks=2, and
optran runs of its deck cut short at 1, 2, 3 and 5 us). That change is not
in the circuit. The next steps are to place each remaining stop in time
and circuit, to make every level shifter's pull-down win at once after the
supply step, and to run every power-up at the five corners before CI.

5. Logic and co-simulation
==========================

5.1 Double clocking through the adc_bridge
------------------------------------------

With the adc_bridge thresholds at 0.3 and 0.7 of the logic level, the
co-simulated controller strobed every 16 clocks instead of every 32 (a
controller-only ngspice deck, 42 us). The bridge reads an input between
its thresholds as unknown, and Verilog counts both 0 to x and x to 1 as a
rising edge, so each CLK edge clocked the controller twice. With equal
thresholds the strobe spacing was right, which confirmed the cause. A
wrapper (tb/blechop_ctrl_cosim.sv) now holds each input at its last known
level while the bridge reads unknown, as the input stage of a real
flip-flop switches once. A first wrapper chose between the held level and
the pin in a continuous assignment, and that still clocked twice, because
the selection glitched through x for one delta cycle at each edge. The
wrapper now updates each input procedurally.

5.2 Co-simulated stepmatch run time
-----------------------------------

The first run of the stepmatch bench with the co-simulated controller took
26.7 CPU minutes at tt for its 262 clocks, where the bench-driven sequence
had cost about 17 minutes for 162 clocks at reltol 1e-4. ngspice lowers
trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is
present ("Reducing trtol to 1 for xspice 'A' devices"), which tightens the
time-step control of every analog node. The control variable xtrtol keeps
trtol at 7, as in the other clocked benches. With it the tt run took
15.5 CPU minutes and ff_cold 16.9, and the figures moved by little (tt step
1.0143 V against 1.0138 V, step match 0.0015 % against 0.0005 %; signoff
sim stepmatch, extracted core).

5.3 A shorter offset transient
------------------------------

To cut CI time the offset bench was tried with 8 clocks of settling and an
8-clock window in place of 16 and 16 (signoff sim offset at tt, six
samples). It took 11.1 CPU minutes against 19.2, but the samples moved by
up to 5.5 uV (worst 0.3894 mV against 0.3949 mV) and the drift across the
window grew to 4.7 uV, close to the 5 uV at which the bench refuses a
figure. The bench keeps 16 and 16.

5.4 Reset test sampling and an unreset register
-----------------------------------------------

The first reset test counted four unknown outputs, because it sampled the
outputs in the same time step in which rst_n fell. Sampling now starts 1 ns
after reset is applied. A planted case that leaves chop_sel out of reset
then still read zero unknowns, because clock edges arrived while rst_n was
unknown and Icarus takes an unknown if condition as false, so the register
loaded a known value anyway. Reset is now applied before the first clock
edge, and the case (tests/cases/ctrl_chop_sel_not_reset.patch) gives eight
unknown samples.

5.5 Logic bench run folder
--------------------------

``make logic`` first failed to compile, because a relative run folder broke
the output path that iverilog was given. tb/run_logic.py now makes the
folder absolute, and a test runs it with a relative folder.

6. Model
========

6.1 Hold width and the node shunts
----------------------------------

The first model bench took T_HOLD from the clock generator alone with the
60 fF HOLD loads of clkgen_block (20.51 ns at tt), and the model's step came
out 1.98 % above the transistors'. With blechop_clkgen driving the bias and
DAC at code +1 (model/decks/model_hold.sp), HOLD was 23.50 ns wide at tt
and the agreement 0.27 %, while the holdtiming bench, with stand-ins for
the DAC gates on HOLD, reads 20.52 ns at tt and 25.08 ns at ss_hot, where
the model's run reads 29.23 ns, above the 26 ns of hold_width_max.

The DAC load is not the cause. The holdtiming bench with the real bias and
DAC at code +1 in place of the stand-ins read 23.50 ns at tt with 10 fF
node shunts (cshunt, as the model's run and every clocked bench use) and
20.50 ns without them (signoff sim holdtiming at tt on a copy of the
bench). The shunts load every internal node of the clock generator,
including its RC one-shot and delay chain, and lengthen HOLD by 3 ns at
tt. That is also why the tt step fell from 1.033 V to 1.014 V when the
clocked benches took the shunts (note 4.21): the hold factor moves from
1 - 20.5/156.25 to 1 - 23.5/156.25, 2.2 % lower. The clocked benches and
the model therefore run with a HOLD longer than the circuit's own, which
the holdtiming rows judge without shunts. signoff/pending lists it as
hold_width_node_shunts until the power-up converges without them.

6.2 HOLD run power-up at ff_cold
--------------------------------

The model bench's HOLD run stopped in its power-up at ff_cold ("Transient
op failed, timestep too small" at the DAC's spn_d) while only the latch was
set by .ic. It now also sets the level shifters and the clock generator's
idle nodes, as benches/frame.inc does.

6.3 Model parameters passed to Icarus
-------------------------------------

Icarus refused a parameter ("invalid value specified for defparam") because
a NumPy value was formatted as np.float64(...) on the iverilog -P line.
model/model_bench.py formats every parameter as a plain number.

6.4 The model one clock late
----------------------------

The model took UP and DN at the rising CLK edge, while the DAC latch is
open while HOLD is high and conducts the code present as HOLD falls. The
model's step testbench drove the model one clock earlier than the
transistor deck, which hid the lag, and a modulator stream through both
differed by 80 mV RMS in clock means. The model now latches the code T_HOLD
after the edge, every model testbench drives each code 3 ns after its own
edge as the transistor decks do, and the model bench checks the code on UP
and DN 10 ns after every edge of its transistor run against the codes that
the model is given.

6.5 Wrong-way kick
------------------

When the DAC current switches on after HOLD, it flows through the feedback
capacitors into the load before the amplifier answers, and the output moves
the wrong way: 31.3 mV for 38.2 ns at tt (model bench at tt, run on
the decks without node shunts of note 6.6). A single excess
delay absorbed it, at 39 ns. The model now adds a wrong-way pulse of V_KICK
a unit code for every switch of the DAC current, an alpha function peaking
T_KICK after the switch, fitted on the step clock of the bench's own
transistor run. On the 32-clock modulator segment of the same run the
clock-by-clock residual falls from 0.654 % of the step to 0.179 % at tt and
the fitted excess delay from 39 ns to 28 ns.

6.6 Model decks without node shunts
-----------------------------------

Without the 10 fF node shunts the HOLD and step runs stopped at their first
power-up time point ("Transient op failed, timestep too small"), the step
run at tt and, with a 5 ns step, at ff_cold. A 2 ns optran step powers both
up. HOLD at tt reads 20.419 ns with a 5 ns step and 20.418 ns with 2 ns, and
20.42 ns without the shunts against 23.50 ns with them, which matches the
holdtiming bench. The step deck also left CHOP_SEL undriven behind its
500 Ohm, and since the chop state follows CHOP_SEL through the power-up it
is now driven low as in the function bench.

6.7 Model decks back on the node shunts
---------------------------------------

Without node shunts the HOLD run stopped at ss_cold at its first power-up
time point (trouble with node xbias.rising) even with a 2 ns step, so the
model rows had no figure there. Both model decks carry the 10 fF shunts of
the clocked benches again (note 4.25), so T_HOLD is taken under the same
load as the transistor step that the model is compared with.

