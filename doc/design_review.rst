===================
blechop plan review
===================

1. Findings
===========

The architecture was reviewed before any circuit existed, against the
specification alone, by hand calculation. Each finding below names its
failing case, its severity, the change made and the test or run that covers
it. Where the covering run is still pending, signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss_hot, code +1 static: both active cells share one reference, so the
       beta-multiplier resistor alone puts 17 uVrms at the output, over the
       16 uVrms limit.
     - serious
     - Each DAC gate line is filtered by an hv pseudo-resistor into cap_cmim
       (corner below 1 Hz), bypassed until BIAS_RDY. Cells near 1600 um2,
       feedback resistors 2 um wide.
     - noise row with blechop_bias as transistors (benches/noise.sp), the
       startup row, which includes the DAC supply current
   * - DR2
     - An rppd beta multiplier gives a step of 0.58 V at ss_cold and 1.76 V
       at the ss, bcs, 105 C crossing, outside 0.60 to 1.60 V.
     - serious
     - rsil in the beta multiplier, so the current tracks 1/R. The hold
       one-shot is timed by rppd and cap_cmim, width 16 to 26 ns.
     - main_function at every corner; crossing runs outside CI (pending);
       hold-width bench of the clock generator (benches/clkgen_block.sp)
   * - DR3
     - At ss_hot the cell overdrive reaches 0.83 V and the cell, cascode and
       switch leave saturation at 2.7 V.
     - serious
     - rsil bias and a cell overdrive of 0.5 V or less at tt.
     - function and pattern rows at ss_hot; DAC block bench prints each
       cell's saturation margin (benches/dac_block.sp)
   * - DR4
     - Ten holds of 32 clocks take 50 us, and the last strobe falls after
       the end of a 40 us bench, so step_match has no value.
     - serious
     - Sequence 0, +1, 0, -1 for each chop state, bench of 44 us, no figure
       when a segment is missing or cut short.
     - step_match row; tests/test_measure.py cuts a run short and expects no
       figure
   * - DR5
     - With HOLD low the code latch is bistable in .op, so the noise bench
       can settle at code 0 and read about 5 uVrms without its largest
       contributors. Chop state 1 cannot be reached from the inputs.
     - serious
     - CHOP_SEL sets the static chop state while CHOP_EN is low. Static
       benches set the latch with .nodeset, print their operating point and
       give no figure when the differential output is more than 10 % off
       2 x I_DAC x Rf or a phase is more than 5 % off its rail.
     - loop, cmloop, openloop and noise benches; tests/test_measure.py
       (operating-point checks) and tests/test_benches.py (noise bench with
       the latch at code 0)
   * - DR6
     - At 300 to 500 timepoints a clock and about 250 transistors, the
       planned run exceeds 30 minutes on 8 cores.
     - serious
     - Bench lengths fixed, offset at 6 seeds, faults aimed at short rows,
       simulation cost measured from the first whole-circuit run.
     - CI wall time and CPU minutes recorded with each landing
   * - DR7
     - HOLD could fall at CLK + 13 ns at ff_cold while codes changed until
       CLK + 15 ns.
     - minor
     - Codes settle by CLK + 5 ns, HOLD falls at least 14 ns after CLK,
       CHOP_EN is sampled on CLK.
     - clock generator bench (hold_fall_ns)
   * - DR8
     - 28 us of pattern settling left 0.084 % of the step at ss_hot.
     - minor
     - 6.5 time constants (36 clocks) before each 64-clock window.
     - pattern row
   * - DR9
     - A 120 us start-up run could not show a settle longer than 20 us and
       judged against its own last sample.
     - minor
     - 160 us runs, settling judged against a separate .op at full supply,
       from the end of the ramp.
     - startup row
   * - DR10
     - Loads returned to the 82 kOhm VCM divider multiply the CMFB offset by
       17.5 and cut the CMFB loop gain by 25 dB.
     - minor
     - Every bench returns its load to a bench node at VDD/2.
     - every bench's load; cmloop row
   * - DR11
     - At 3.6 V every rail-to-rail gate exceeds the kit's 3.3 V VGS.
     - minor
     - Recorded in the datasheet with the devices above 3.3 V at ff_cold.
     - pending: the listing from the ff_cold operating point
   * - DR12
     - The kit's mismatch has no gradient, so a broken common centroid moves
       no figure.
     - minor
     - The layout fault is a wiring slip that LVS or the extracted loop
       margin catches.
     - pending: layout fault
   * - DR13
     - step_match runs without mismatch and then shows settling residue
       only.
     - minor
     - A DC bench of the DAC cells with fixed seeds.
     - pending: DAC matching bench
   * - DR14
     - The hold sawtooth is 2.5 % of the step peak to peak, so a strobed
       sample is off.
     - minor
     - Every step is a mean over a whole, even number of clocks.
     - function, pattern, stepmatch and offset benches through
       benches/measure.py; tests/test_measure.py
   * - DR15
     - The sign of the step was open.
     - minor
     - Code +1 makes OUTP - OUTN positive (P-side NMOS cell sinks from SUMP,
       N-side PMOS cell sources into SUMN).
     - main_function_typ, whose minimum is 1.00 V
   * - DR16
     - Counting every amplifier device at its white floor hides the flicker
       of the unchopped sinks, cascodes, output stage and CMFB.
     - minor
     - Only the input pair, the top sources and the chopper switches count
       at their white floor.
     - noise bench, device list in benches/noise.sp
   * - DR17
     - With HOLD low the resistors carry 30 uA, not 26 uA.
     - minor
     - 2.5 uVrms budget with feedback resistors 2 um wide.
     - noise row
   * - DR18
     - Load current at code +1 and the clock generator's dynamic current
       were missing from the power budget.
     - minor
     - Budget corrected to 3.4 mW at tt.
     - power row, taken at code +1 with the next-stage load
