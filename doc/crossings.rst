========================
blechop corner crossings
========================

The crossings combine the ends of the specification's ranges in ways that
the corners do not: passives against transistors, and fast and hot at the
high supply. ff_hot_low is the corner ff_hot, kept so that the crossings
stay comparable with earlier runs. benches/crossings.toml defines them, and ``make
crossings`` runs the block, start-up, release, loop, noise, hold-timing and
function benches at each, outside CI.

=============  =======  =====  =====  ==================  ======
Crossing       Process  VDD    Temp   Resistor, MIM cap   VDIG
=============  =======  =====  =====  ==================  ======
ff_hot_low     ff       2.7 V  105 C  bcs                 1.08 V
ss_cold_bcs    ss       2.7 V  -40 C  bcs                 1.08 V
ff_hot_wcs     ff       3.6 V  105 C  wcs                 1.32 V
=============  =======  =====  =====  ==================  ======

1. Results
==========

Every figure below was printed by ``make crossings`` (``signoff sim
benches/crossings.toml BENCH --corner CROSSING --out
build/crossings/BENCH_CROSSING``) on commit 7b0a51d, with the drawn core
extracted (the [[cell]] layout key of benches/crossings.toml) and the other
blocks on their schematics. The loop, noise, start-up, core gain and
function benches ran with their 10 fF node shunts. ff_hot_low is the same
point as the corner ff_hot of the specification, so its figures are those
of ff_hot.

===============================  ============  ============  ============  ==========================
Figure                           ff_hot_low    ss_cold_bcs   ff_hot_wcs    Bench
===============================  ============  ============  ============  ==========================
loop phase margin                70.3 deg      62.4 deg      80.3 deg      loop
output noise                     9.74 uVrms    9.64 uVrms    9.62 uVrms    noise
core open-loop gain              113.83 dB     119.91 dB     115.94 dB     coregain
core alone, unity-gain margin    64.3 deg      49.2 deg      80.0 deg      coregain (not a row)
function step                    1.117 V       1.277 V       0.834 V       function
supply power, clocked            1.94 mW       1.89 mW       1.97 mW       function
start-up settling                9.36 us       7.48 us       15.68 us      startup
BIAS_RDY release (step ramp)     9.31 us       7.45 us       15.49 us      release
paused ramp, released at         2.65 V        2.65 V        2.65 V        startup
paused ramp, worst line error    0.15 mV       0.10 mV       0.33 mV       startup
DAC least VDS - VDSAT            191 mV        158 mV        145 mV        dac_block
===============================  ============  ============  ============  ==========================

The core gain bench closes the core alone in unity feedback with 10 pF
loads; its margin there is not the loop's (the loop bench's 62.4 deg at
ss_cold_bcs is the row's figure) and no row binds it.

1.1 Clock generator
-------------------

The clock generator was rebuilt with RC-timed delays after the run above,
so its HOLD rows were run again on commit e20494c by ``signoff sim
benches/crossings.toml holdtiming --corner CROSSING`` (the holdtiming part
of ``make crossings``). The table gives every holdtiming row with its
limit. Every row is met.

=========================  ============  ============  ============  ==============
Figure                     ff_hot_low    ss_cold_bcs   ff_hot_wcs    Limit
=========================  ============  ============  ============  ==============
HOLD width, least          17.365 ns     16.941 ns     24.799 ns     at least 16 ns
HOLD width, greatest       17.366 ns     16.941 ns     24.799 ns     at most 26 ns
HOLD alternation           0.61 ps       0.13 ps       0.48 ps       at most 20 ps
non-overlap gap            4.705 ns      4.718 ns      5.811 ns      3 to 9 ns
HOLD lead                  2.644 ns      2.525 ns      2.916 ns      at least 1 ns
HOLD lag                   9.780 ns      9.562 ns      15.794 ns     at least 8 ns
HOLD fall after CLK        19.568 ns     19.302 ns     26.483 ns     at least 14 ns
=========================  ============  ============  ============  ==============

The function bench's step and power in section 1 were taken with the
earlier clock generator, whose comparator drew no current.

2. Slow supply ramps
====================

The slow-ramp bench (benches/slow_ramp.sp, bias and DAC with the latch at
code 0) ramps the supply from 0 to full in 1 ms and in 10 ms and judges both
gate lines against their references from the first rise of BIAS_RDY to
200 us after the ramp, leaving out 1 us around each BIAS_RDY edge. The
table gives the supply at which BIAS_RDY rose and the worst line error on
each ramp, printed by ``make slow-ramp`` (``signoff sim
benches/slow_ramp.toml slow_ramp --corner CORNER`` and ``signoff sim
benches/crossings.toml slow_ramp --corner CROSSING``) on commit 7b0a51d.
BIAS_RDY rose once on every ramp.

=============  ==============  ===============  ==============  ===============
Corner         1 ms: release   1 ms: line (mV)  10 ms: release  10 ms: line (mV)
=============  ==============  ===============  ==============  ===============
tt             2.28 V          0.16             2.27 V          0.11
ss_hot         2.26 V          0.10             2.24 V          0.08
ss_cold        2.45 V          0.10             2.44 V          0.08
ff_cold        2.28 V          0.25             2.27 V          0.17
ff_hot         2.10 V          0.10             2.09 V          0.15
ff_hot_low     2.10 V          0.10             2.09 V          0.15
ss_cold_bcs    2.59 V          0.10             2.58 V          0.09
ff_hot_wcs     1.94 V          0.34             1.93 V          0.31
=============  ==============  ===============  ==============  ===============

The startup bench's own ramps (1 us, 100 us, and a ramp that pauses at
2.65 V for 40 us and resumes at 5 mV/us) run in CI at the five corners.
In the CI run of commit 7b0a51d BIAS_RDY rose during the pause at every
corner, and the worst line error after it was 0.53 mV (PMOS line, ff_cold).

3. Misses
=========

No figure above misses a row. Every hold-timing row of section 1.1 is met
at the three crossings on the RC-timed clock generator, and the step stays
inside the 0.60 to 1.60 V of main_function at the three crossings.
The release bench (no row) stops at ff_cold in its paused ramp (design
notes 2.26, signoff/pending release_ff_cold); the crossings above ran it
through.
