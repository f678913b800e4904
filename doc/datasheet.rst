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

2. Pins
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

Codes and CHOP_EN must settle within 5 ns of the rising CLK edge. The code
is taken when HOLD falls, at least 14 ns after that edge.

3. Operating conditions
=======================

The corners below are simulated for every row.

=========  =======  ======  =======  ==================
Corner     Process  VDD     Temp     Resistor, MIM cap
=========  =======  ======  =======  ==================
tt         tt       3.3 V   27 C     typical
ss_hot     ss       2.7 V   105 C    wcs
ss_cold    ss       2.7 V   -40 C    wcs
ff_cold    ff       3.6 V   -40 C    bcs
=========  =======  ======  =======  ==================

Above 3.3 V every rail-to-rail gate exceeds the 3.3 V supply for which the
kit rates its thick-oxide MOS. doc/device_voltages.rst lists the largest
VGS, VDS and VGD of every device at ff_cold, clocked, with the kit's
ratings, and the nodes that switching kicks past the rails.

The clock generator's timing rows are simulated with VDD and VDIG each
reaching the block through 1 Ohm and 2 nH, a bond wire and package, and no
on-chip decoupling in the block itself.

4. Blocks
=========

The circuit is built from five blocks, each a subcircuit in circuit/.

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
==============  ========================================================================

At power-up the DAC gate lines charge through bypass switches from the
30 uA reference. BIAS_RDY opens the bypass only after the supply has stopped
rising (a rise faster than about 12 mV/us holds it) and a ready delay has
run from the bias current, so every line ends within 0.4 mV of its
reference. It rises at most 18.7 us after the end of the supply rise over
the corners and crossings (release bench). Every bench powers up for 40 us
and refuses a figure unless BIAS_RDY is high, the bypass switches are off and
each line is within 1 mV of its reference.

5. Electrical characteristics
=============================

The table gives the worst figure of each corner from the CI run of commit
c0254c8 (``make test`` on a clean clone): ``signoff run
signoff/blechop.toml`` with the drawn core extracted (wiring capacitance)
and the other blocks on their schematics, and the core gain row from
``signoff run signoff/blechop_core.toml``. The rows from the hold-timing and
DAC matching benches are the project's own and simulate those blocks'
schematics. Offset and the DAC rows are the worst of six fixed-seed mismatch
samples at each corner. Open items are listed in signoff/pending.

==================================  ====================  ============  =========  =========  ==========
Row                                 Limit                 tt            ss_hot     ss_cold    ff_cold
==================================  ====================  ============  =========  =========  ==========
step, tt                            1.00 to 1.10 V        1.014 V       -          -          -
step                                0.60 to 1.60 V        1.014 V       0.896      0.989      1.189
supply power                        at most 4 mW (tt)     2.09 mW       -          -          -
loop phase margin                   at least 50 deg       80.1 deg      73.1       76.6       82.9
common-mode loop phase margin       at least 45 deg       70.2 deg      67.8       71.5       71.7
output noise                        at most 16 uVrms      10.64 uVrms   12.95      9.28       9.35
residual offset, worst of 6 seeds   at most 1.5 mV        0.395 mV      0.415      0.414      0.386 (a)
pattern error                       at most 0.2 %         0.025 %       0.039      0.024      0.024
step match                          at most 2 %           0.0006 %      0.0026     0.0013     0.0001
test-mode step                      reported              1.014 V       0.897      0.991      1.188
start-up settling                   at most 20 us         13.5 us       18.9       15.2       9.3
open-loop gain (stretch)            at least 70 dB        103.6 dB      97.4       103.3      106.1
core open-loop gain (b)             at least 70 dB        120.2 dB      114.8      120.2      120.8
DAC step-current match, 6 seeds     at most 2 %           0.158 %       0.145      0.176      0.165
DAC least VDS - VDSAT, 6 seeds      at least 0 mV         146 mV        155        121        141
HOLD width, even against odd        at most 20 ps         0.27 ps       0.16       0.42       0.02
HOLD width, least                   at least 16 ns        20.52 ns      25.08      21.26      16.56
HOLD width, greatest                at most 26 ns         20.52 ns      25.08      21.26      16.56
chop gap, least                     at least 3 ns         4.96 ns       6.48       6.32       4.00
chop gap, greatest                  at most 9 ns          4.96 ns       6.48       6.32       4.00
old phase falls after HOLD rises    at least 1 ns         3.18 ns       5.34       3.29       2.14
HOLD falls after new phase rises    at least 8 ns         11.71 ns      12.13      10.84      9.88
HOLD falls after CLK                at least 14 ns        22.04 ns      27.48      23.19      17.65
==================================  ====================  ============  =========  =========  ==========

(a) Five of six samples: sample 5 stopped in its power-up transient, and the
offset row is open in signoff/pending. (b) The core alone in unity feedback
with 10 pF loads (coregain bench), on the extracted core.

Power is bound at tt only, and the step at tt to the narrower range. The
noise is a .noise estimate at code +1 held static, in both chop states, with
the devices between the choppers at their white floor. The common-mode loop
is broken at the core outputs, where the CMFB path and the path through the
feedback resistors and the input pair's tail meet (design notes 4.14). Its
return ratio at DC is 7.9e4 at tt (schematic, CI run of commit 075381c), and the second path alone -633
(positive feedback), which the CMFB overrides.

6. Drawn core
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
gain row on the extracted netlist; figures are in section 5. Wire resistance
is not extracted. The other four blocks are not drawn, so signoff/blechop.toml
simulates the extracted core with the schematics of the bias, DAC, clock
generator and feedback network.

7. Typical curves
=================

The curves below were written by doc/plots/make_plots.py from the raw files
of the same CI run of commit c0254c8.

.. image:: plots/function_step.png

.. image:: plots/loop_gain.png

8. Limitations
==============

Only the core is drawn; the bias, DAC, clock generator and feedback network
are schematics without wire loads, so signoff reports every row as met on
the schematic even where the row's bench simulates the extracted core. The
operating points of every bench come from a power-up transient, because
ngspice finds no DC operating point of the whole circuit (design notes 2.4,
4.4 and 4.13), and every bench puts 10 fF from each node to ground so that
the power-up converges with the extracted core (design notes 4.17 and
4.21). Those shunts lower the tt step from 1.033 V to 1.014 V. The static
benches start the DAC latch at code +1 by ``.ic`` and check the code they
reach; the clocked benches power up at code 0 with UP and DN held high. At
ff_cold the offset bench's mismatch sample 5 stops in its power-up, so the
offset row stays open. At the corner crossings the HOLD width leaves its 16
to 26 ns range (design notes 3.6), and at ff_cold switching kicks some
clock-generator and DAC nodes past the rails (doc/device_voltages.rst).
The open rows and parts are listed in signoff/pending.
