# blechop

blechop is the first reconstruction stage of a three-level sigma-delta audio
DAC: a chopper-stabilized continuous-time lossy integrator at transistor
level in IHP SG13G2. A cascoded 30 uA current DAC with a 20 ns hold drives
the summing nodes of a fully differential folded-cascode amplifier with a
class-AB output, Miller compensation, continuous-time CMFB and 3.2 MHz
voltage chopping. Each side feeds back through 20 kOhm in parallel with
40 pF, which sets a 200 kHz pole and a nominal step of 1.05 V from code 0 to
code +1. It works from 2.7 to 3.6 V and from -40 to 105 C, with sg13_hv MOS,
rppd and rsil resistors and cap_cmim.

## 1. Block diagram

```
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

The table gives each row of the specification with its figure at the
typical corner and its worst figure over the four corners (tt; ss_hot and
ss_cold at 2.7 V; ff_cold at 3.6 V). Every figure is from the schematic with
estimated wire loads; no block is drawn yet. The runs are
`signoff sim signoff/blechop.toml BENCH --corner tt` for the tt column and
`signoff run signoff/blechop.toml` for the corner column. Rows that are not
met or not built are listed, with their reasons, in
[signoff/pending](signoff/pending).

| row | limit | tt | worst corner | view |
|---|---|---|---|---|
| main_function_typ (function.step_v) | 1.00 to 1.10 V | 1.038 V | tt only | schematic |
| main_function (function.step_v) | 0.60 to 1.60 V | 1.038 V | see pending | schematic |
| power (function.power_mw) | at most 4 mW | 1.92 mW | tt only | schematic |
| loop_pm (loop.pm_deg) | at least 50 deg | 68.4 deg | see pending | schematic |
| open_loop_gain (openloop.gain_db), stretch | at least 70 dB | 103.6 dB | see pending | schematic |
| noise (noise.vn_uvrms) | at most 16 uVrms | 10.7 uVrms | see pending | schematic |
| cmfb_pm, offset, pattern, step_match, startup | see the specification | pending | pending | |
| model_agreement, model_snr, logic and flow rows | see the specification | not built | | |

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
Python 3 with numpy and pytest, GNU make and patch, and `signoff`, the
project's sign-off command, which must be installed. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list.

| command | what it does |
|---|---|
| `make sim` | runs the function bench at tt and prints the step and the supply power |
| `make test` | runs the measurement tests, then `signoff run signoff/blechop.toml`, then prints signoff/pending |
| `make bench BENCH=loop CORNER=ss_hot` | runs one bench at one corner |

A whole `make test` takes about an hour on 8 cores. `.ci/run` installs the
packages and calls `make test`.

## 5. Files

| folder | contents |
|---|---|
| circuit/ | one subcircuit a file: blechop_bias, blechop_dac, blechop_core, blechop_clkgen, blechop_fb and the top level blechop |
| benches/ | ngspice decks for every row, the block benches and measure.py, which computes the figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | measurement tests with their cases |
| doc/ | design_review.rst (plan review) and design_notes.rst (failures met and their fixes) |
