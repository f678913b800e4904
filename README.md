# blechop

blechop is the first reconstruction stage of a three-level sigma-delta audio
DAC: a chopper-stabilized continuous-time lossy integrator at transistor
level in IHP SG13G2. A cascoded 30 uA current DAC with a 20 ns hold drives
the summing nodes of a fully differential folded-cascode amplifier with a
class-AB output, Miller compensation, continuous-time CMFB and 3.2 MHz
voltage chopping. Each side feeds back through 20 kOhm in parallel with
40 pF, which sets a 200 kHz pole and a nominal step of 1.05 V from code 0 to
code +1. It works from 2.7 to 3.6 V and from -40 to 105 C, with sg13_hv MOS
(sg13_lv MOS only in the inverters on VDIG that take the logic pins), rppd and
rsil resistors and cap_cmim. A test-mode controller in
SystemVerilog (blechop_ctrl) passes the modulator's codes in normal
operation and steps the IP through codes 0, +1, 0 and -1 with chopping off
and then on for a tester, and a SystemVerilog real-number model
(blechop_model) gives the output from the code with parameters taken from
block runs at each corner.

## 1. Block diagram

```
 tm_en, up_in, dn_in, chop_in ──► blechop_ctrl ──► strobe, tm_done (tester)
                                      │
                                      ▼
 CLK, CHOP_EN, CHOP_SEL ──► blechop_clkgen ──► PH1 PH1B PH2 PH2B ───────────┐
 (VDIG logic)                     └──────────► HOLD HOLDB ──┐              │
                                                            ▼              ▼
 UP, DN ───────────────────────────────────────────► blechop_dac ─► SUMP, SUMN ─► blechop_core ─► OUTP, OUTN
 (VDIG logic)      blechop_bias ─► IB_DAC, IB_CORE, VCM, VDUMP, BIAS_RDY      ▲                 │
                                                          blechop_fb (20k ∥ 40p) └─────────────────┘
```

The code is +1 for UP, -1 for DN and 0 for neither or both. Code +1 makes
OUTP - OUTN positive. On each rising CLK edge the DAC dumps all four cells
for 20 ns while its code latch is open, and every chop edge falls inside
that window.

## 2. Results

The table gives every row with its worst figure at each corner (tt at
3.3 V and 27 C; ss_hot and ss_cold at 2.7 V, 105 C and -40 C; ff_cold at
3.6 V and -40 C; ff_hot at 2.7 V and 105 C). The pattern, step match,
test-mode step and model rows run at the first four. The figures come from
the CI run of commit 7b0a51d on a clean clone (`make test`): `signoff run
signoff/blechop_core.toml`, which printed SIGNOFF PASS (zero DRC errors in
the kit's KLayout deck, an LVS match, and the core gain row on the
extracted core), and `signoff run signoff/blechop.toml`, which printed
SIGNOFF OPEN because the offset row is open. The supply power and the
hold-timing rows come instead from runs on commit c71d0ea, whose circuit is
the one shipped: `signoff sim signoff/blechop.toml function --corner tt`
(the bench of `make sim`) and `signoff sim signoff/blechop.toml holdtiming
--corner CORNER` at each corner. In the whole-circuit benches the core is
the extracted one (wiring capacitance, parasitics "c") and the bias, DAC,
clock generator and feedback network are schematics; signoff prints "met on
the schematic" for these rows because those four blocks are not drawn. The
last column says what each figure comes from. The benches put 10 fF from
every node to ground for convergence, which lowered the tt step from
1.033 V to 1.014 V when it was measured (design notes 4.21).
Rows that are not met, and parts not yet built, are listed with their
reasons in [signoff/pending](signoff/pending).

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|
| step, tt (main_function_typ) | 1.00 to 1.10 V | 1.013 V | - | - | - | - | whole circuit, core extracted |
| step (main_function) | 0.60 to 1.60 V | 1.013 V | 0.902 | 0.995 | 1.184 | 1.117 | whole circuit, core extracted |
| supply power (power) | at most 4 mW (tt) | 2.60 mW | - | - | - | - | whole circuit, core extracted |
| loop phase margin (loop_pm) | at least 50 deg | 80.1 deg | 73.1 | 76.6 | 82.8 | 70.3 | whole circuit, core extracted |
| common-mode loop phase margin (cmfb_pm) | at least 45 deg | 70.2 deg | 67.8 | 71.5 | 71.7 | 64.5 | whole circuit, core extracted |
| output noise (noise) | at most 16 uVrms | 9.31 uVrms | 10.05 | 9.12 | 8.71 | 9.74 | whole circuit, core extracted, .noise estimate |
| residual offset, worst of 6 seeds (offset) | at most 1.5 mV | 0.310 mV | 0.323 | 0.312 | 0.179 (4 of 6; samples 4 and 5 stopped) | - | whole circuit, core extracted |
| pattern error (pattern) | at most 0.2 % | 0.012 % | 0.028 | 0.023 | 0.013 | - | whole circuit, core extracted |
| step match, test mode (step_match) | at most 2 % | 0.0024 % | 0.0032 | 0.0015 | 0.0014 | - | whole circuit, core extracted, controller co-simulated |
| test-mode step (step_reported) | reported | 1.014 V | 0.904 | 0.996 | 1.184 | - | whole circuit, core extracted, controller co-simulated |
| start-up settling (startup) | at most 20 us | 11.0 us | 15.4 | 12.1 | 7.6 | 9.4 | whole circuit, core extracted |
| open-loop gain, stretch (open_loop_gain) | at least 70 dB | 103.6 dB | 97.3 | 103.3 | 106.0 | 88.7 | whole circuit, core extracted |
| model step against transistors (model_agreement) | at most 2 % | 0.39 % | 0.58 | 0.40 | 0.31 | - | model against whole circuit, core extracted |
| model SNR, stretch (model_snr) | at least 95 dB | 91.0 dB | 89.6 | 91.0 | 92.4 | - | model |
| controller testbench failures (logic_bench) | 0 | 0 | - | - | - | - | RTL and model, Icarus |
| controller unknown outputs after reset (logic_reset) | 0 | 0 | - | - | - | - | RTL, Icarus |
| controller setup slack (flow_setup) | at least 0 ns | 4.165 ns | - | - | - | - | routed, slow and fast, 5 % derate |
| controller hold slack (flow_hold) | at least 0 ns | 0.125 ns | - | - | - | - | routed, slow and fast, 5 % derate |
| controller route violations (flow_route) | 0 | 0 | - | - | - | - | routed |
| core open-loop gain (core_gain, blechop_core) | at least 70 dB | 120.2 dB | 114.8 | 120.2 | 120.8 | 113.8 | core alone, extracted |
| DAC step-current match, 6 seeds (dac_step_match) | at most 2 % | 0.067 % | 0.061 | 0.078 | 0.071 | 0.055 | DAC, schematic |
| DAC least VDS - VDSAT, 6 seeds (dac_headroom) | at least 0 mV | 149 mV | 158 | 124 | 144 | 189 | DAC, schematic |
| HOLD width, even against odd clocks (hold_alternation) | at most 20 ps | 0.29 ps | 0.02 | 0.11 | 0.07 | 0.82 | clock generator, schematic |
| HOLD width, least (hold_width_min) | at least 16 ns | 20.52 ns | 25.40 | 24.52 | 16.55 | 17.37 | clock generator, schematic |
| HOLD width, greatest (hold_width_max) | at most 26 ns | 20.52 ns | 25.40 | 24.52 | 16.55 | 17.37 | clock generator, schematic |
| chop gap, least (chop_gap_min) | at least 3 ns | 5.12 ns | 6.62 | 6.28 | 4.06 | 4.71 | clock generator, schematic |
| chop gap, greatest (chop_gap_max) | at most 9 ns | 5.12 ns | 6.62 | 6.28 | 4.06 | 4.71 | clock generator, schematic |
| old phase falls after HOLD rises (hold_lead) | at least 1 ns | 2.58 ns | 3.89 | 3.14 | 1.90 | 2.64 | clock generator, schematic |
| HOLD falls after new phase rises (hold_lag) | at least 8 ns | 12.59 ns | 14.74 | 14.90 | 10.33 | 9.78 | clock generator, schematic |
| HOLD falls after CLK (hold_fall) | at least 14 ns | 22.38 ns | 28.34 | 26.88 | 17.88 | 19.57 | clock generator, schematic |

On the RC-timed clock generator the 10 fF node shunts of the clocked
benches lengthen HOLD by 0.25 ns at tt (20.520 ns without them and
20.767 ns with them, design notes 3.10), and the holdtiming rows are judged
without them. The clocked figures and the model parameters of the CI run of
commit 7b0a51d were taken with the earlier clock generator, whose HOLD the
shunts lengthened from 20.50 ns to 23.50 ns at tt (29.23 ns at ss_hot,
design notes 6.1). signoff/pending lists the shunts as
hold_width_node_shunts. The corner crossings are recorded in
[doc/crossings.rst](doc/crossings.rst), and the model's parameters at each
corner in doc/datasheet.rst section 10.

The drawn core (layout/blechop_core.py, 282.0 um by 193.2 um) is pictured
below; doc/datasheet.rst section 8 describes its matching.

![drawn core](doc/plots/blechop_core_layout.png)

## 3. Ports

The top level, circuit/blechop.spice, has these ports.

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog supply and ground |
| VDIG | supply | 1.08 to 1.32 V | logic level of the inputs |
| CLK | input | VDIG | 6.4 MHz bench clock |
| CHOP_EN | input | VDIG | chopping on, sampled on CLK |
| CHOP_SEL | input | VDIG | static chop state while CHOP_EN is low |
| UP, DN | input | VDIG | DAC code, settled by CLK + 5 ns |
| OUTP, OUTN | output | about VDD/2 | differential output, for a load of 10 kOhm and 10 pF each |

## 4. Tools and commands

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng library for d_cosim),
Yosys with its slang frontend, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with numpy and pytest (matplotlib only for the
plots), KLayout's Python module klayout.db (`$PYTHON_EXE`, else `python3`),
GNU make and patch, and `signoff`, the project's sign-off command, which
must be installed. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list.

A fresh machine needs two commands: `make sim` runs the main job and
`make test` passes the tests. The other targets are listed below.

| command | what it does |
|---|---|
| `make sim` | runs the function bench at tt and prints the step and the supply power |
| `make test` | builds the drawn core (`make layout`), runs the measurement and bench tests, then `signoff run signoff/blechop_core.toml` (DRC, LVS and the core gain row on the extracted core) and `signoff run signoff/blechop.toml` (every row, with the core extracted), then prints each bench's run time and signoff/pending |
| `make model CORNER=tt` | runs the model bench at one corner: block runs, its own transistor step, the model's step and SNR |
| `make logic` | runs the controller's self-checking testbench and reset test in Icarus |
| `make flow` | takes the controller through the kit's stock OpenROAD flow in build/flow and prints slack and route violations |
| `make layout` | writes build/gds/blechop_core.gds from layout/blechop_core.py (klayout.db and the kit's PCells); GDS is never committed |
| `make layout-plot` | draws doc/plots/blechop_core_layout.png from that GDS |
| `make bench BENCH=loop CORNER=ss_hot` | runs one bench at one corner |
| `make crossings` | runs the block, start-up, release, loop, noise, hold-timing and function benches at the three corner crossings of benches/crossings.toml, outside CI (doc/crossings.rst) |
| `make devices` | lists the nodes outside the rails and the largest VGS, VDS and VGD of every device at ff_cold and at the crossing ff_hot_wcs, clocked, into doc/device_voltages.rst, outside CI |
| `make slow-ramp` | runs the slow-ramp bench (bias and DAC, supply ramps of 1 ms and 10 ms) at the five corners and the three crossings, outside CI (doc/crossings.rst) |
| `make noise-table` | runs the noise bench at the five corners and the three crossings and writes doc/noise_contributors.rst, the largest contributors at tt and at the worst of them, outside CI |

A whole `make test` took 41.3 minutes of wall time and 291.1 CPU minutes on 8 cores in the CI run of commit 4331dee, which printed the same figures as that of commit 7b0a51d (53.6 and 379.4 minutes), with bench minutes from benches/run_times.py on its folders of offset 69.4 in 24 runs, stepmatch 59.6, pattern 39.1, startup 27.5, function 22.8 and model 21.2, over the 30-minute aim and the 200-minute budget (signoff/pending, ci_time).
`.ci/run` installs the packages, checks for the tools and the klayout module, and calls `make test`.

## 5. Files

| folder | contents |
|---|---|
| circuit/ | one subcircuit a file: blechop_bias, blechop_dac, blechop_core, blechop_clkgen, blechop_fb, and the top level blechop with its open variant blechop_open for the static benches |
| benches/ | ngspice decks for every row, the block benches, the crossings configuration, measure.py, which computes the figures, and run_times.py |
| rtl/ | blechop_ctrl.sv, the test-mode controller |
| tb/ | the controller's testbench, reset test and their runner, and the wrapper that co-simulates it in ngspice |
| model/ | blechop_model.sv, the modulator and testbenches that drive it, the model bench and its decks |
| flow/ | the stock OpenROAD flow configuration of the controller, its constraints, run and timing scripts |
| layout/ | blechop_core.py, the klayout.db script that draws the core, and plot_layout.py, which draws its picture |
| signoff/ | the two configurations (blechop_core for the drawn core alone, blechop for the whole circuit), the locked limits and the pending list |
| tests/ | measurement and bench tests with their cases, and the planted faults (tests/faults) that the configurations apply to a copy |
| doc/ | datasheet.rst, model.rst, flow.rst, design_review.rst (plan review), design_notes.rst (failures met and their fixes), crossings.rst and device_voltages.rst, and the plots with their script |
