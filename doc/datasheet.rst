=================
blechop datasheet
=================

1. Description
==============

blechop is the first reconstruction stage of a three-level sigma-delta audio
DAC in IHP SG13G2. A three-level current DAC of 30 uA cascoded cells drives
the summing nodes of a fully differential folded-cascode amplifier. Each
side feeds back through 20 kOhm in parallel with 40 pF, so the stage is a
lossy integrator with a 200 kHz pole. For 20 ns after every rising CLK edge
the DAC steers all four cells to a dump node, which makes the charge per
period independent of the code history. The amplifier is chopped at
3.2 MHz by transmission gates at its input gates and by PMOS switches at
its folding nodes, and every chop edge falls inside the 20 ns hold window.

The nominal step from code 0 to code +1 is
2 x 30 uA x 20 kOhm x (1 - 20/156.25) = 1.046 V differential.

A test-mode controller in the 1.2 V logic domain (blechop_ctrl) passes the
modulator's codes and chop enable to the IP in normal operation, and on
TM_EN holds codes 0, +1, 0 and -1 first with chopping off and then on,
strobing each settled step for a tester. A real-number model
(blechop_model) gives the differential output from the code, with its
parameters taken from block runs at each corner.

2. Block diagram
================

The signal path is shown below. The logic inputs are 1.2 V logic (VDIG)
and are level-shifted inside the IP.

.. code-block:: text

   tm_en, up_in, dn_in, chop_in
               |
         blechop_ctrl ---- strobe, tm_done (to the tester)
               |
   CLK, CHOP_EN, CHOP_SEL --> blechop_clkgen --> PH1 PH1B PH2 PH2B -------+
                                   +--------> HOLD HOLDB --+              |
                                                           v              v
   UP, DN ------------------------------------------> blechop_dac --> SUMP, SUMN --> blechop_core --> OUTP, OUTN
                   blechop_bias --> IB_DAC, IB_CORE, VCM, VDUMP, BIAS_RDY              ^                |
                                                     blechop_fb (20 kOhm || 40 pF) -----+----------------+

3. Pins
=======

The top level, circuit/blechop.spice, has the pins listed below.

===========  =========  ===============  ==================================================
Pin          Direction  Level            Function
===========  =========  ===============  ==================================================
VDD          supply     2.7 to 3.6 V     analog supply
VSS          supply     0 V              ground and substrate
VDIG         supply     1.08 to 1.32 V   logic level of CLK, CHOP_EN, CHOP_SEL, UP and DN
CLK          input      VDIG             6.4 MHz clock; each rising edge starts a hold
CHOP_EN      input      VDIG             chopping on, sampled on the rising CLK edge
CHOP_SEL     input      VDIG             static chop state while CHOP_EN is low
UP, DN       input      VDIG             code +1 (UP), -1 (DN), 0 (neither or both)
OUTP, OUTN   output     about VDD/2      differential output, OUTP - OUTN > 0 at code +1
===========  =========  ===============  ==================================================

The controller's ports are listed in section 9.

4. Timing
=========

Every event of a clock period follows the rising edge of CLK (6.4 MHz,
156.25 ns). The table gives each event with its bound at every corner and
its figure at tt from the holdtiming bench (clock generator schematic,
``signoff sim signoff/blechop.toml holdtiming --corner tt`` on commit
e20494c), and the controller's output delay from its routed timing
(doc/flow.rst).

==============================  ===========================  ==========================================
Event after the rising CLK      tt                           Bound at every corner
==============================  ===========================  ==========================================
UP, DN and CHOP_EN settled      0.83 ns at the controller    by CLK plus 5 ns
                                (slow corner, routed)
HOLD rises, DAC cells dumped    not measured                 before the first chop edge
old phase falls                 2.58 ns after HOLD rises     at least 1 ns after HOLD rises
new phase rises                 5.12 ns after the old falls  gap 3 to 9 ns
HOLD falls, code latched        22.38 ns after CLK,          at least 14 ns after CLK, at least 8 ns
                                12.59 ns after the new       after the new phase, width 16 to 26 ns
                                phase, width 20.52 ns
==============================  ===========================  ==========================================

HOLD is timed by an rppd and cap_cmim ramp that a comparator ends at
0.4 VDD, and every other delay of the clock generator is an rppd and
cap_cmim RC between minimum-length buffers. The DAC's code latch is
transparent while HOLD is high and takes the code when HOLD falls, so a
code presented after a rising CLK edge and before HOLD falls is the code
that the DAC conducts in the period that starts at that edge. The chop
state changes on every rising CLK edge while CHOP_EN is high (3.2 MHz);
CHOP_EN is sampled on the rising edge, and while it is low the chop state
is CHOP_SEL. The input chopper breaks before it makes, and the output
chopper makes before it breaks, so every chopper edge lies inside the HOLD
window. In test mode the controller drives the sequence of section 9.2, 32
clocks a code.

While BIAS_RDY is low, HOLD is held high and chopping is held off. The DAC
dumps its cells and its latch follows UP and DN, and the chop state
follows CHOP_SEL. When BIAS_RDY rises, HOLD falls and the latch keeps the
code that was presented, so the circuit starts in a defined state without
a clock.

5. Operating conditions
=======================

The corners below are simulated for every row, except that the pattern,
step match, test-mode step and model rows stay at the first four.

=========  =======  ======  =======  ==================
Corner     Process  VDD     Temp     Resistor, MIM cap
=========  =======  ======  =======  ==================
tt         tt       3.3 V   27 C     typical
ss_hot     ss       2.7 V   105 C    wcs
ss_cold    ss       2.7 V   -40 C    wcs
ff_cold    ff       3.6 V   -40 C    bcs
ff_hot     ff       2.7 V   105 C    bcs
=========  =======  ======  =======  ==================

Above 3.3 V every rail-to-rail gate exceeds the 3.3 V supply for which the
kit rates its thick-oxide MOS. doc/device_voltages.rst lists the largest
VGS, VDS and VGD of every device at ff_cold and at ff, 105 C, 3.6 V with
wcs passives, clocked, with the kit's ratings, and the nodes that switching
kicks more than 0.1 V past the rails; it was made with the earlier clock
generator. With the RC-timed clock generator eight of its nodes still
leave the rails by more than 0.1 V at ff_cold, the worst 0.47 V above VDD
(signoff/pending). The DAC and the bias stay within 0.1 V of the rails at
both corners.

The clock generator's timing rows are simulated with VDD and VDIG each
reaching the block through 1 Ohm and 2 nH, a bond wire and package, and no
on-chip decoupling in the block itself.

6. Blocks
=========

The circuit is built from five analog blocks, each a subcircuit in
circuit/, and the controller in rtl/.

==============  ========================================================================
Block           Contents
==============  ========================================================================
blechop_bias    beta multiplier with 60 % rsil and 40 % rppd, start-up branch, 30 uA
                DAC and 10 uA core references, VCM and VDUMP dividers, BIAS_RDY
blechop_dac     four cascoded 30 uA cells (about 1600 um2 each), steering switches,
                gate-line filters with bypass until BIAS_RDY, level shifters, code latch
blechop_core    NMOS-input folded cascode, class-AB output with floating control,
                Miller compensation with nulling resistors, CMFB on the top sources,
                input and output choppers
blechop_clkgen  level shifters, chop-state flop, non-overlap generator, RC hold one-shot
blechop_fb      20 kOhm rppd (2 um wide) in parallel with 40 pF cap_cmim, each side
blechop_ctrl    code register and test-mode sequencer, SystemVerilog, kit standard cells
==============  ========================================================================

At power-up the DAC gate lines charge through bypass switches from the
30 uA reference. BIAS_RDY opens the bypass once the supply monitor sees the
reference chain's headroom (a trip at 2.10 to 2.45 V over the corners), no
rise faster than about 12 mV/us is under way, and a ready delay has run from
the bias current. Above the trip the references move by less than 0.5 mV up
to 3.6 V, so the released lines stay on them on any later rise of the
supply. On ramps of 1 us and 100 us, on a ramp that pauses at 2.65 V and
resumes, and on ramps of 1 ms and 10 ms, every line stays within 0.54 mV of
its reference while BIAS_RDY is high at the five corners (startup and
slow_ramp benches, doc/crossings.rst). BIAS_RDY rises at most 15.5 us after
a 1 us ramp (startup, ss_hot). Every bench powers up for 40 us and refuses
a figure unless BIAS_RDY is high, the bypass switches are off and each line
is within 1 mV of its reference.

7. Electrical characteristics
=============================

The table gives every row of the specification and the project's own rows
with its least, typical (tt) and greatest figure over the five corners (the
pattern, step match, test-mode step and model rows over the first four),
from the CI run of commit 7b0a51d (``make test`` on a clean clone). The
supply power and the hold-timing rows come instead from runs on commit
c71d0ea, whose circuit is the one shipped: ``signoff sim
signoff/blechop.toml function --corner tt`` (the bench of ``make sim``) and
``signoff sim signoff/blechop.toml holdtiming --corner CORNER`` at each
corner. The column "From" says what made the figure: the whole circuit
with the drawn core extracted (wiring capacitance) and the other blocks on
their schematics, a block's schematic, the model, or the controller's RTL
and routed netlist. Rows with mismatch give the worst of six fixed-seed
samples at each corner. README.md gives the figure at each corner.

===================================  ==================  ==========  ==========  ==========  ========================
Row                                  Limit               Least       tt          Greatest    From
===================================  ==================  ==========  ==========  ==========  ========================
step, tt (main_function_typ)         1.00 to 1.10 V      -           1.013 V     -           whole, extracted core
step (main_function)                 0.60 to 1.60 V      0.902 V     1.013 V     1.184 V     whole, extracted core
supply power (power)                 at most 4 mW, tt    -           2.60 mW     -           whole, extracted core
loop phase margin (loop_pm)          at least 50 deg     70.3 deg    80.1 deg    83.0 deg    whole, extracted core
common-mode loop margin (cmfb_pm)    at least 45 deg     64.5 deg    70.2 deg    71.7 deg    whole, extracted core
output noise (noise)                 at most 16 uVrms    8.71 uVrms  9.31        10.05       whole, extracted core
residual offset (offset) (a)         at most 1.5 mV      0.179 mV    0.310       0.323       whole, extracted core
pattern error (pattern)              at most 0.2 %       0.012 %     0.012       0.028       whole, extracted core
step match (step_match)              at most 2 %         0.0014 %    0.0024      0.0032      whole, extracted, co-sim
test-mode step (step_reported)       reported            0.904 V     1.014       1.184       whole, extracted, co-sim
start-up settling (startup)          at most 20 us       7.6 us      11.0        15.4        whole, extracted core
open-loop gain (stretch)             at least 70 dB      88.7 dB     103.6       106.0       whole, extracted core
model agreement (model_agreement)    at most 2 %         0.31 %      0.39        0.58        model and whole circuit
model SNR (stretch) (model_snr)      at least 95 dB      89.6 dB     91.0        92.4        model
controller failures (logic_bench)    0                   -           0           -           RTL and model
unknown outputs (logic_reset)        0                   -           0           -           RTL
setup slack (flow_setup)             at least 0 ns       -           4.165 ns    -           routed, slow and fast
hold slack (flow_hold)               at least 0 ns       -           0.125 ns    -           routed, slow and fast
route violations (flow_route)        0                   -           0           -           routed
core open-loop gain (b)              at least 70 dB      113.8 dB    120.2       120.8       core alone, extracted
DAC step-current match               at most 2 %         0.055 %     0.067       0.078       DAC schematic
DAC least VDS - VDSAT                at least 0 mV       124 mV      149         189         DAC schematic
HOLD width, even against odd         at most 20 ps       0.02 ps     0.29        0.82        clock generator (c)
HOLD width, least                    at least 16 ns      16.55 ns    20.52       25.40       clock generator (c)
HOLD width, greatest                 at most 26 ns       16.55 ns    20.52       25.40       clock generator (c)
chop gap, least                      at least 3 ns       4.06 ns     5.12        6.62        clock generator (c)
chop gap, greatest                   at most 9 ns        4.06 ns     5.12        6.62        clock generator (c)
old phase falls after HOLD rises     at least 1 ns       1.90 ns     2.58        3.89        clock generator (c)
HOLD falls after new phase rises     at least 8 ns       9.78 ns     12.59       14.90       clock generator (c)
HOLD falls after CLK                 at least 14 ns      17.88 ns    22.38       28.34       clock generator (c)
===================================  ==================  ==========  ==========  ==========  ========================

(a) At ff_cold four of six samples: samples 4 and 5 stopped in their
power-up transient, and the offset row is open in signoff/pending. (b) The core
alone in unity feedback with 10 pF loads (coregain bench,
signoff/blechop_core.toml). (c) Schematic, without node shunts, with
stand-ins for the DAC gates on HOLD (section 12).

Power is bound at tt only, and the step at tt to the narrower range. The
noise is a .noise estimate at code +1 held static, in both chop states,
with the devices between the choppers at their white floor, because
ngspice has no periodic noise analysis. The common-mode loop is broken at
the core outputs, where the CMFB path and the path through the feedback
resistors and the input pair's tail meet (design notes 4.14). The step
match is the chopping-on half of the test sequence, driven by the
co-simulated controller (section 9.3). With chopping off the same run gives
+1 and -1 steps that differ by 0.49 % at tt and 1.32 % at ss_hot, which is
the amplifier's unchopped offset.

The DAC cells and the feedback resistors set the noise at every corner.
The tables below give the largest contributors at tt and at the worst
corner or crossing, written by benches/noise_contributors.py from the noise
bench's runs (``make noise-table``).

.. include:: noise_contributors.rst

Each configuration plants its faults in a copy of the project and must see
a row or check fail. The table gives each fault's catch in the CI run of
commit 7b0a51d.

==================================  ===================  ===========================================
Fault                               Block                Caught by
==================================  ===================  ===========================================
hold_resistor_slip.patch            clock generator      hold_width_min, 2.44 ns at ff_cold
dac_filter_slip.patch               DAC filter           noise, 51.80 uVrms at ff_cold
logic_chop_bit_slip.patch           controller RTL       logic_bench, 515 failures
layout_wiring_slip.patch            drawn core           LVS, FOLDA and FOLDB unmatched
==================================  ===================  ===========================================

8. Drawn core
=============

layout/blechop_core.py draws the chopped core (the amplifier with its input
and output choppers, CMFB and bias) with klayout.db from the kit's SG13_dev
PCells, and draws every wire itself. ``make layout`` writes
build/gds/blechop_core.gds. The PMOS and NMOS rows are placed from the
centre outward with each right half the mirror of its left half:

- the input pair is one eight-finger device in the order A A B B B B A A
  (a common centroid of its four halves in one row), with a dummy at each
  side;
- the top current sources share one device whose FOLDA and FOLDB drains
  alternate A B B A between VDD-gated dummy fingers, and the NMOS sinks
  lie between dummies of their own length;
- the input and output chopper switches of each side sit at equal distance
  from the axis, and the Miller capacitors and the 19-segment CMFB sense
  resistors of the two sides are mirrored.

.. image:: plots/blechop_core_layout.png

The core measures 282.0 um by 193.2 um (54,482 um2). ``signoff run
signoff/blechop_core.toml`` checks it with the kit's KLayout DRC deck and
LVS, extracts its wiring capacitance (parasitics "c") and judges the core
gain row on the extracted netlist; figures are in section 7. Wire resistance
is not extracted. The other four blocks are not drawn, so signoff/blechop.toml
simulates the extracted core with the schematics of the bias, DAC, clock
generator and feedback network.

9. Test-mode controller
=======================

blechop_ctrl (rtl/blechop_ctrl.sv) is clocked by CLK. In normal operation
it passes up_in, dn_in and chop_in through one register to up, dn and
chop_en. When tm_en is asserted it runs a fixed test sequence of eight
holds instead, codes 0, +1, 0 and -1 first with chopping off and then with
chopping on, and asserts strobe on the last clock of each hold so that a
tester can sample OUTP - OUTN. Every output is a register output, cleared by
the asynchronous reset.

9.1 Ports
---------

The controller has the ports listed below. Every register is clocked on
the rising edge of clk.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
clk        input      6.4 MHz clock, the CLK of the IP
rst_n      input      asynchronous reset, active low; clears every output
tm_en      input      test mode; asynchronous, synchronised by two flip-flops
up_in      input      code +1 in normal mode
dn_in      input      code -1 in normal mode
chop_in    input      chopping on in normal mode
up         output     UP pin of the IP
dn         output     DN pin of the IP
chop_en    output     CHOP_EN pin of the IP
chop_sel   output     CHOP_SEL pin of the IP, always low
strobe     output     high on the last clock of each test hold
tm_done    output     high once the test sequence has ended, until tm_en falls
=========  =========  ==========================================================

The parameter HOLD_CLOCKS sets the length of one hold and is 32.

While test mode is off, up, dn and chop_en follow up_in, dn_in and chop_in
with one clock of latency, and chop_sel, strobe and tm_done are low. Both
codes asserted together give code 0 at the IP.

9.2 Test sequence
-----------------

The table gives the test sequence. Clocks are counted in rising edges of
clk, with clock 0 the first edge at which tm_en is sampled high. The
outputs listed hold from the edge at the start of the range until the edge
after its end.

=========  =============  ====  ===  ===  =======  ===========  =======
Segment    Clocks         Code  up   dn   chop_en  strobe       tm_done
=========  =============  ====  ===  ===  =======  ===========  =======
0          2 to 33        0     0    0    0        clock 33     0
1          34 to 65       +1    1    0    0        clock 65     0
2          66 to 97       0     0    0    0        clock 97     0
3          98 to 129      -1    0    1    0        clock 129    0
4          130 to 161     0     0    0    1        clock 161    0
5          162 to 193     +1    1    0    1        clock 193    0
6          194 to 225     0     0    0    1        clock 225    0
7          226 to 257     -1    0    1    1        clock 257    0
done       258 onwards    0     0    0    1        low          1
=========  =============  ====  ===  ===  =======  ===========  =======

chop_sel stays low throughout. Each hold lasts 32 clocks (5 us), and
strobe rises at the start of its last clock, 4.84 us after the code
changed. With R_FB and C_FB of section 10 the output pole's time constant
is 0.80 us at tt and 0.64 us at ff_cold, so the output has settled to
within 0.3 % of a step when strobe rises. With the wcs passives of ss_hot
and ss_cold the time constant is 0.98 us and 0.96 us, 5 us is 5.1 and 5.2
time constants, and the output is still about 0.7 % of a step short of its
final value when strobe rises and 0.6 % at the end of the hold. The step
match is not harmed, because the steps of one chop state settle alike.
strobe is high for exactly one clock per segment, eight in all. The whole
sequence takes 256 clocks (40 us) after the two clocks of synchronisation.

The timing of test mode is summarised below.

===========================================  ===================================================
Event                                        Response
===========================================  ===================================================
tm_en sampled high at clock 0                outputs follow normal mode through clock 1; segment 0 from clock 2
last segment ends (clock 257)                tm_done rises at clock 258, code 0, chop_en high
tm_en sampled low at clock F                 test outputs hold through clock F + 1; normal mode from clock F + 2
tm_en low at one or more sampled edges       the sequence restarts at segment 0 when tm_en returns
rst_n low                                    every output low at once; the sequence restarts
===========================================  ===================================================

Note that a low pulse of tm_en shorter than one clock period may fall
between two edges and then has no effect.

9.3 Verification and implementation
-----------------------------------

Two Icarus testbenches check the controller (`make logic`, or the logic
bench of signoff/blechop.toml). tb/blechop_ctrl_tb.sv drives the real-number
model blechop_model from the controller. It compares every output on every
clock with a reference, checks the order, length, chop state and strobe of
the eight segments from the outputs alone, and checks entry, exit and two
restarts (tm_en low for three clocks in segment 5 and for one clock in
segment 2). At each strobe the model output must lie within 3 % of the
step (31 mV) of the segment's code times 2 x 30 uA x 20 kOhm x
(1 - 20/156.25). It prints failures, the number of mismatches.

tb/blechop_ctrl_reset_tb.sv applies reset before the first clock edge with
every input unknown, drives the inputs one clock before reset is released,
and samples all six outputs twice a clock through normal mode, the whole
test sequence, and a second reset in the middle of the sequence. It prints
unknown_outputs, the number of output bits seen unknown or floating.

The stepmatch bench runs the whole sequence on the transistors, with the
controller co-simulated in ngspice through d_cosim (Icarus) and the
wrapper tb/blechop_ctrl_cosim.sv. Its inputs pass adc_bridge thresholds at
0.3 and 0.7 of VDIG, and its outputs drive the IP through dac_bridge at
VDIG with 1 ns edges and 500 Ohm. The bench finds each step from the
strobes, and the step_match row is its chopping-on half (section 7).

The controller is built by the kit's stock OpenROAD flow (flow/, ``make
flow``) with slow and fast corners and a 5 % derate; doc/flow.rst gives its
constraints and settings. The table gives the slack and route
violations of the CI run of commit 008f3a4 and the cell counts and areas of the same flow
run by ``make flow``, which printed the same slack.

============================  ==============
Figure                        Value
============================  ==============
standard cells                83
flip-flops                    16
cell area                     1400.7 um2
die                           95.8 um x 95.8 um
setup slack, worst corner     4.165 ns
hold slack, worst corner      0.125 ns
route violations              0
============================  ==============

.. image:: plots/blechop_ctrl_layout.png
   :width: 40 %

10. Real-number model
=====================

blechop_model (model/blechop_model.sv) takes the code at each rising CLK
edge and gives OUTP - OUTN as a real. Each half obeys C dv/dt = -v/R +
I code, so the differential output has the time constant R_FB C_FB and
tends to 2 I_UNIT R_FB code. For T_HOLD after each edge the current is off
and the output decays, and for the rest of the clock it conducts. Both
intervals are solved exactly at every edge. The output is this waveform
delayed by T_EXCESS, plus the residual offset V_OFFSET, a chop ripple of
V_RIPPLE that changes sign on every clock with chopping on, and a seeded
white noise whose in-band rms is V_NOISE. doc/model.rst gives the equations
and the second-order three-level modulator that drives the SNR record.

The model bench (model/model_bench.py) takes every parameter from runs that
it makes itself at each corner, with the core extracted and the other
blocks on their schematics: I_UNIT from a DC run of bias and DAC, R_FB and
C_FB from an .ac run of blechop_fb, T_HOLD from blechop_clkgen driving
bias and DAC with the same 10 fF node shunts as the transistor step, T_EXCESS, V_OFFSET and V_RIPPLE from its own whole-circuit
step (16 clocks of code 0, 32 of +1, chopping on), and V_NOISE from a
whole-circuit .noise at code +1, so the DAC and its bias count. The model
then runs the same drive, and model_agreement compares its step with the
transistors'. The table gives the parameters and figures of the CI run of commit 7b0a51d.

========================  ========  ========  ========  ========
Parameter or figure       tt        ss_hot    ss_cold   ff_cold
========================  ========  ========  ========  ========
I_UNIT (uA)               29.71     24.74     27.04     37.64
R_FB (kOhm)               20.00     22.34     21.79     17.83
C_FB (pF)                 40.06     44.08     44.05     36.06
T_HOLD (ns)               23.50     29.23     24.63     18.90
T_EXCESS (ns)             31.52     49.42     36.00     20.83
V_OFFSET (uV)             18.7      19.8      17.1      16.8
V_RIPPLE (uV)             -104.5    -172.6    -135.1    -87.6
V_NOISE (uVrms)           9.31      10.05     9.12      8.71
model step (V)            0.9952    0.8710    0.9651    1.1738
transistor step (V)       0.9991    0.8761    0.9689    1.1774
agreement (%)             0.392     0.581     0.397     0.307
SNR (dB)                  90.97     89.61     91.00     92.41
========================  ========  ========  ========  ========

The model bench's step is shorter than the function bench's (32 clocks of
+1, of which the last 16 are averaged), so its transistor step is not yet
settled to the function bench's figure; the agreement compares model and
transistors over the same drive and windows.

The model's noise sets its SNR, which misses the 95 dB stretch row at every
corner. With V_NOISE set to 0 the tt record gives 97.67 dB (doc/model.rst).
The planted DAC filter slip (tests/faults/dac_filter_slip.patch, the PMOS
gate-line filter device's gate drawn on the NMOS line's replica node) fails
the noise row at every corner, at 33.6 to 51.8 uVrms in the CI run of
commit 7b0a51d, and the model's V_NOISE, taken from the same bench, rises
with it (doc/model.rst section 5).

11. Typical curves
==================

The curves below were written by doc/plots/make_plots.py from the raw files
of the CI run of commit 008f3a4: the step at each corner, the differential
loop gain, and the test sequence at tt with the controller co-simulated.

.. image:: plots/function_step.png

.. image:: plots/loop_gain.png

.. image:: plots/test_mode.png

12. Limitations
===============

Only the core is drawn. The bias, DAC, clock generator and feedback network
are schematics without wire loads, so signoff reports every whole-circuit
row as met on the schematic even where its bench simulates the extracted
core. The operating points of every bench come from a power-up transient,
because ngspice finds no DC operating point of the whole circuit (design
notes 2.4, 4.4 and 4.13), and every bench puts 10 fF from each node to
ground so that the power-up converges with the extracted core (design notes
4.17 and 4.21). The
static benches start the DAC latch at code +1 by ``.ic`` and check the code
they reach; the clocked benches power up at code 0.

The following are not met, and signoff/pending lists each with its reason.

- Offset at ff_cold: mismatch sample 5 stops in its power-up transient, so
  the offset row has five of six samples there (design notes 4.21).
- The model's SNR misses its 95 dB stretch row at every corner, because the
  model carries the circuit's own in-band noise (section 10).
- The 10 fF node shunts that the clocked benches need for their power-up
  also load the clock generator's internal nodes. On the RC-timed clock
  generator they lengthen HOLD by 0.25 ns at tt (20.520 ns without them and
  20.767 ns with them, design notes 3.10), and the hold-timing rows are
  judged without them. The clocked figures of section 7 and the model's
  parameters of section 10 come from the CI run of commit 7b0a51d, with the
  earlier clock generator, whose HOLD the shunts lengthened from 20.50 ns to
  23.50 ns at tt and to 29.23 ns at ss_hot (design notes 6.1). With that
  clock generator the function bench's tt step read 1.014 V with the shunts
  and 1.033 V with 1 fF (design notes 4.21).
- At ff_cold and at ff, 105 C, 3.6 V switching kicks some clock-generator
  nodes and phase lines more than 0.1 V past the rails
  (doc/device_voltages.rst).
- CI takes longer than its aim of 30 minutes and 200 CPU minutes (41.3
  minutes and 291.1 CPU minutes on 8 cores in the CI run of commit
  4331dee, 53.6 and 379.4 in that of commit 7b0a51d, with the same
  figures).
