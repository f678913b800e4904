========================
blechop corner crossings
========================

The crossings combine the ends of the specification's ranges in ways that
the four corners do not: fast and hot at the low supply, and passives
against transistors. benches/crossings.toml defines them, and ``make
crossings`` runs the block, start-up, loop, hold-timing and function benches
at each, outside CI.

=============  =======  =====  =====  ==================  ======
Crossing       Process  VDD    Temp   Resistor, MIM cap   VDIG
=============  =======  =====  =====  ==================  ======
ff_hot_low     ff       2.7 V  105 C  bcs                 1.08 V
ss_cold_bcs    ss       2.7 V  -40 C  bcs                 1.08 V
ff_hot_wcs     ff       3.6 V  105 C  wcs                 1.32 V
=============  =======  =====  =====  ==================  ======

1. Results
==========

Every figure below was printed by ``signoff sim benches/crossings.toml BENCH
--corner CROSSING --out build/crossings/BENCH_CROSSING`` with the drawn core
extracted (the [[cell]] layout key of benches/crossings.toml) and the other
blocks on their schematics, on the circuits of commit fb205b3, which the
later commits leave unchanged. The loop, core gain and start-up benches ran
with 10 fF node shunts. The function bench ran later, on the benches of commit c245998
with its 10 fF node shunts and the extracted core (``signoff sim
benches/crossings.toml function --corner CROSSING --out
build/fx_CROSSING``).

===============================  ============  ============  ============  ==========================
Figure                           ff_hot_low    ss_cold_bcs   ff_hot_wcs    Bench
===============================  ============  ============  ============  ==========================
loop phase margin                70.3 deg      62.5 deg      80.4 deg      loop
core open-loop gain              113.83 dB     119.91 dB     115.94 dB     coregain
core alone, unity-gain margin    64.3 deg      49.2 deg      80.0 deg      coregain (not a row)
function step                    1.113 V       1.265 V       0.837 V       function
supply power, clocked            1.90 mW       1.83 mW       1.94 mW       function
start-up settling                11.22 us      9.33 us       18.86 us      startup
BIAS_RDY release (step ramp)     11.16 us      9.30 us       18.66 us      release
DAC least VDS - VDSAT            189 mV        156 mV        144 mV        dac_block
HOLD width                       18.98 ns      15.18 ns      27.61 ns      holdtiming
HOLD falls after new phase       8.84 ns       6.32 ns       17.94 ns      holdtiming
HOLD alternation                 0.013 ps      0.74 ps       0.050 ps      holdtiming
===============================  ============  ============  ============  ==========================

The core gain bench closes the core alone in unity feedback with 10 pF
loads; its margin there is not the loop's (the loop bench's 62.5 deg at
ss_cold_bcs is the row's figure) and no row binds it.

2. Misses
=========

The HOLD width leaves its 16 to 26 ns rows at ss_cold_bcs and ff_hot_wcs,
and HOLD falls less than 8 ns after the new phase at ss_cold_bcs (design
notes 3.6). signoff/pending lists it as hold_width_crossings. No other
figure above misses a row. The step stays inside the 0.60 to 1.60 V of
main_function at the three crossings, even where the HOLD width misses.
