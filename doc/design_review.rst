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
     - step_match row, whose sequence the co-simulated controller drives
       (262 clocks, 41 us); tests/test_measure.py cuts a run short, drops a
       strobe and expects no figure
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
     - make devices (doc/device_voltages.rst); the clock generator's nodes
       kicked past the rails stay in signoff/pending
       (clkgen_device_voltages), the DAC's were mended (T5)
   * - DR12
     - The kit's mismatch has no gradient, so a broken common centroid moves
       no figure.
     - minor
     - The layout fault is a wiring slip that LVS or the extracted loop
       margin catches.
     - signoff/blechop_core.toml [[fault]] tests/faults/layout_wiring_slip.patch,
       caught by LVS
   * - DR13
     - step_match runs without mismatch and then shows settling residue
       only.
     - minor
     - A DC bench of the DAC cells with fixed seeds.
     - dac_step_match and dac_headroom rows (benches/dacmatch.sp, six
       fixed seeds at each corner)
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

2. Second round
===============

The first cut was read at its landing, three of its blocks were run at
corner crossings outside CI, and one more reviewer worked through the
specification, the plan and the landed files by hand. The table gives each
failing case with the change made and the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C, 2.7 V with bcs passives the NMOS gate line ends 115 mV
       below its reference when BIAS_RDY opens the bypass, so a cell
       carries 23 uA where 40 uA is due and holds it for about a second.
       A 100 us supply ramp froze the lines at 2.3 V of supply.
     - serious
     - BIAS_RDY is held while the supply rises and trips at the reference
       gate voltage, so the bypass opens only once the lines have settled.
       Every bench refuses a figure while a line is more than 1 mV off its
       reference. Bench shunts raised from 1e10 to 1e13.
     - release and startup rows; line check in every static and clocked
       bench (tests/test_measure.py)
   * - R2
     - The common-mode return ratio at the sense inputs is -126 at DC,
       because a second path through the feedback resistors and the pair's
       tail has a gain of a few hundred.
     - serious
     - The common-mode loop is broken at the core outputs, where both paths
       meet, by voltage and current injection. Its DC return ratio and the
       second path's gain are printed.
     - cmfb_pm row (benches/cmloop.sp); tests/test_measure.py
   * - R3
     - The power-up transient stopped at ff, 105 C, 2.7 V, and a seed in the
       static frame settled at code 0 from its .ic start.
     - serious
     - Power-up at full supply with rshunt 1e13 (clocked) or 1e12 (static)
       and 1 fF shunt capacitance on every node, which removed the NaN
       stops at the Miller capacitors' internal nodes. The static latch
       still starts at code +1 by .ic, because every power-up that loaded
       the code through the latch stopped at some corner (pending).
     - every row bench at four corners; function and loop benches at the
       crossings (doc/crossings.rst)
   * - R4
     - Loop margin about 50.7 deg at ss, -40 C, 2.7 V with bcs passives.
     - minor
     - Nulling resistors 3.5 kOhm. The loop bench reads 63.8 deg at that
       crossing.
     - make crossings (core_ac); loop bench at the crossings
       (doc/crossings.rst)
   * - R5
     - Clock-generator delay nodes kicked 0.5 V past the rails at 2.7 V.
     - minor
     - Listing of the largest device voltages at ff_cold, 3.6 V, clocked.
       The fixes tried in the clock generator stopped the whole-circuit
       transient, so the kicks stay listed.
     - make devices (doc/device_voltages.rst); pending
       (clkgen_device_voltages); the DAC's part was mended (T5)
   * - R6
     - CI took 33 minutes and 231 CPU minutes, with the extracted core,
       faults and model still to come.
     - serious
     - Pattern bench at reltol 1e-3 after a tt comparison, shorter offset
       and stepmatch runs, run time of every bench printed.
     - make test (benches/run_times.py) with the CI wall time
   * - R7
     - The noise bench names its chopped devices by instance, which the
       extracted core renumbers.
     - serious
     - Chopped devices are found by the nets they touch in the run's own
       netlist.
     - noise row; tests/test_measure.py on an extracted-style netlist
   * - R8
     - A later BIAS_RDY outruns a 30 us power-up, and a line check passes
       while the bypass switches still tie each line to its reference.
     - serious
     - Every bench checks BIAS_RDY and the bypass switches off before its
       figure, and powers up for at least twice the latest release.
     - line and release checks in benches/measure.py
   * - R9
     - A slip in the drawn core's schematic alone is seen only by LVS.
     - minor
     - Circuit faults go into blocks still schematic, or into both the
       core's schematic and its layout script.
     - signoff/blechop.toml [[fault]] tests/faults/hold_resistor_slip.patch
       (clock generator, still schematic), caught by hold_width_min; the
       layout slip of DR12 is caught by LVS
   * - R10
     - The model's noise from the core alone misses the DAC, and the
       XSPICE bridges default to 1.0 V levels.
     - minor
     - The model bench takes its noise from a whole-circuit .noise, and the
       bridges get the 1.2 V logic level.
     - model bench (model/model_bench.py, V_NOISE from benches/noise.sp at
       code +1); planted DAC filter slip (tests/faults/dac_filter_slip.patch)
       caught by the noise row, which moves the model's V_NOISE; stepmatch
       bench with adc_bridge thresholds at 0.3 and 0.7 of VDIG and
       dac_bridge out_high at VDIG (design notes 5.1)

3. Cases from a second plan review
==================================

Two cases were found by reading the plan and the specification. Each was
run as stated below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Opposite chop edges fall during the hold one-shot's RC ramp. 2.6 mV
       of coupling makes HOLD 46 ps longer on alternate clocks, and the
       alternating DAC charge folds modulator noise near 3.2 MHz into the
       band, about 16 uVrms. No row saw it.
     - serious
     - Project rows on the HOLD width on even and odd clocks, through a
       package supply impedance, and on the placement of every chop edge
       inside its HOLD window.
     - holdtiming rows (benches/holdtiming.sp)
   * - C2
     - The chop-state flip-flop is bistable at .op, so a static bench could
       measure one chop state twice.
     - serious
     - With CHOP_EN low both latches of the flip-flop are transparent, so
       the state follows CHOP_SEL. Each static bench refuses a figure when
       a phase is off the rail of the requested state.
     - loop, cmloop, openloop and noise benches; tests/test_benches.py
       (CHOP_SEL held at 0)

4. Third round
==============

The built specification was read again at a design review, and a few
cases were run outside CI: the noise bench at the corner crossings, the
startup bench with a 1 ms supply ramp, the device voltage listing and a
modulator stream through the whole circuit and the model. The table gives
every case of the round, with the change made and the row, test or run
that covers each. Where a case is still open, signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ff, 105 C, 2.7 V with bcs passives the noise row reads 24.6 uVrms
       against 16, and 14.8 uVrms at ff, 105 C, 3.6 V with wcs. The
       PMOS-line pseudo-resistor's gate-source voltage is the difference of
       two unrelated bias voltages, so its corner rises to about 20 Hz and
       lets the beta multiplier's noise through.
     - serious
     - Each pseudo-resistor's gate comes from a diode replica on its own
       source and well at 50 to 85 nA, so its conductance holds at 29 to
       96 pS and the corner at 0.15 to 0.5 Hz (design notes 2.14 to 2.17).
       The fifth corner ff_hot joins the limits.
     - noise row at five corners and at the three crossings of ``make
       crossings`` (doc/crossings.rst); contributor table of the datasheet
       from ``make noise-table``
   * - T11
     - With the repaired filter the DAC filter slip (XMRN drawn 20 um long)
       raises the corner only to a few hertz, and the noise row passes at
       11.45 uVrms (tt) and 11.91 (ff_hot).
     - moderate
     - The slip now draws XMRP's gate on the NMOS line's replica node, so
       the PMOS line's corner rises to 50 to 630 Hz. The noise row read
       47.98 uVrms at tt, 38.62 at ff_hot and 32.78 at ss_cold_bcs on a
       patched copy before it was filed.
     - [[fault]] dac_filter_slip in signoff/blechop.toml, fails spec:noise
   * - T5
     - At ff_cold, 3.6 V the DAC's level-shifter loads let the input edge
       couple through to a lightly loaded node: up_a falls 0.41 V below
       ground, the decode stacks' inner nodes rise 0.37 V past VDD, and the
       switch gates go 0.26 V below ground. The clock generator's part is
       mended with its RC delays.
     - moderate
     - Level-shifter and driver loads are short switches in series with
       long devices whose gates sit on a rail, with keepers and an input
       cascode; the decode has no floating stack nodes; buffers keep the
       data swing off the storage nodes (design notes 2.19 to 2.22).
     - make devices at ff_cold and at the crossing ff_hot_wcs
       (doc/device_voltages.rst): no DAC or bias node more than 0.1 V
       outside the rails
   * - T14
     - With the startup bench's slow ramp lengthened to 1 ms, BIAS_RDY rises
       at 2.10 to 2.37 V while the supply is still rising. The references
       move on with the supply and the filtered lines stay, so 160 us after
       the ramp the NMOS line is 36 mV low at tt and 124 mV at ff, 105 C,
       2.7 V with bcs passives, and a cell runs near 18 % low for about a
       second. The slope detector does not see a slow ramp.
     - serious
     - The release is made valid at any supply above the trip: both
       beta-multiplier mirrors and the DAC's PMOS reference mirror are
       cascoded, the monitor trips against a replica of the chain's
       headroom, and the PMOS line is routed over a VDD shield (design
       notes 2.24 to 2.30). The ready delay is halved, so the startup row
       keeps its margin.
     - startup row at five corners, whose bench gains a ramp that pauses at
       2.65 V for 40 us and resumes at 5 mV/us, with every line judged
       while BIAS_RDY is high; slow_ramp bench (1 ms and 10 ms) outside CI
       by ``make slow-ramp`` (doc/crossings.rst); release bench at ff_cold
       open in signoff/pending
   * - T2
     - Every clocked bench and the model bench add 10 fF from every node to
       ground. At tt the step reads 1.0139 V with them and 1.0330 V with
       1 fF, and HOLD lengthens from 20.50 to 23.50 ns (29.23 ns at
       ss_hot in the model's run).
     - serious
     - The clock generator's HOLD no longer depends on node load: 10 fF on
       every node moves it by 0.25 ns at tt and 1 fF by 0.03 ns (design
       notes 3.10). Every node of the block carries estimated wiring. The
       benches still need the 10 fF shunts to power up at ff_cold; four
       ways without them were tried (design notes 4.25).
     - holdtiming rows at five corners and three crossings; open in
       signoff/pending (hold_width_node_shunts)
   * - T3
     - One mismatch draw in six fails to power up at ff_cold, and the
       clocked and static benches force the DAC latch by .ic.
     - serious
     - The clock generator holds HOLD high and chopping off until
       BIAS_RDY, so the latch loads the code on UP and DN through the
       power-up and the chop state follows CHOP_SEL. No bench or model
       deck carries .ic (design notes 4.23). Some power-ups still stop
       in ngspice at regenerative edges (a level shifter's pair, the
       ready trigger), and the fix of design notes 4.29 moved the stops
       rather than removing them (design notes 4.30).
     - noise, loop and cmloop rows, whose operating-point check refuses a
       wrong code; [[fault]] start_hold_slip fails spec:noise; offset and
       noise rows open in signoff/pending while power-ups stop
   * - T4
     - HOLD is set by parasitic-sized charge: 10 fF per node moves it by
       3 ns, and it is 15.18 ns at ss_cold_bcs and 27.61 ns at ff_hot_wcs.
     - serious
     - Every delay is an rppd and cap_cmim RC between minimum-length
       buffers, and HOLD ends when a gated comparator sees the ramp pass
       0.4 VDD from matched rppd units (design notes 3.7, 3.8, 3.10).
     - holdtiming rows at five corners and three crossings
       (doc/crossings.rst); [[fault]] hold_resistor_slip fails
       spec:hold_width_min
   * - T5 (clock generator)
     - q_dly1 swings from -0.69 to 4.07 V at ff_cold, 3.6 V, and 103 of
       316 devices exceed the supply by more than 50 mV.
     - moderate
     - The long-channel chain is gone with the RC delays, and the
       level-shifter loads follow the DAC's pattern. stack_m still rises
       0.47 V above VDD and seven nodes leave the rails by 0.11 to
       0.17 V (design notes 3.11).
     - devices bench at ff_cold and ff_hot_wcs; open in signoff/pending
       (clkgen_device_voltages)
   * - T6
     - The pattern bench averages 32 clocks where the specification asks
       for 64.
     - minor
     - 64 clocks after 36 of settling; 20 clocks of settling moved the tt
       error from 0.0182 % to 0.0280 % (design notes 4.24).
     - pattern row at four corners
   * - T7
     - ``make sim`` stops on a fresh clone because it does not build the
       core's layout.
     - minor
     - The target builds the layout first.
     - ``make sim`` on a fresh clone
   * - T8
     - CI takes 250 to 283 CPU minutes, past a 2-core machine's limit.
     - moderate
     - KLU with a 1 ns step cap took the tt function run from 398 to 221 s
       and moved the step by 0.014 %, but KLU stopped at ff_cold before
       (design notes 4.5) and was not run at every corner; trtol 10
       stopped at tt.
     - open in signoff/pending (ci_time)
   * - T9
     - The model samples the code at the CLK edge, one clock before the
       DAC conducts it, and its step testbench hides the lag; the
       wrong-way kick at each code change is not modelled.
     - serious
     - The model latches the code T_HOLD after the edge, its testbenches
       drive each code 3 ns after the edge, and a kick term is fitted on
       the bench's own transistor step (design notes 6.4, 6.5).
     - model_stream_residual row on a 32-clock modulator segment at four
       corners; kick size and duration in the datasheet
   * - T10
     - The new runs push the CPU estimate past 300 minutes.
     - moderate
     - The modulator segment follows the step windows in the same run,
       and the new fault aims at the static noise row.
     - open in signoff/pending (ci_time)
   * - T12
     - benches/dacmatch.sp reads the DAC cells by instance name, which
       extraction renumbers.
     - moderate
     - Taken with the drawn DAC: currents at ports, or devices picked by
       their nets.
     - not built; the DAC is still a schematic
   * - T13
     - Under a layout fault a bench that probes an unlabelled inner net
       errors at every corner and would count as a catch.
     - moderate
     - Taken with the drawn DAC and clock generator: every probed inner
       net labelled in the block's top cell.
     - not built; the DAC and the clock generator are still schematics
