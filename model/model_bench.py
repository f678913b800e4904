#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py   model parameters, step agreement and SNR
# ------------------------------------------------------------------------------
"""Usage: model_bench.py [RUN_FOLDER]

Runs the block simulations of one corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
takes the model's parameters from them, runs blechop_model in Icarus over the
same drive and prints "name = value" lines. Any failed run or unreadable
result exits with status 1 and prints no figure.
"""

import contextlib
import io
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS = os.path.join(ROOT, "model", "decks")
MODEL = os.path.join(ROOT, "model")

# ------------------------------------------------------------------------------
# Drive and windows
# ------------------------------------------------------------------------------

ZERO_CLOCKS = 16          # code 0, then PLUS_CLOCKS of +1 (model_step.sp)
PLUS_CLOCKS = 32
OFFSET_CLOCKS = 8         # last clocks of code 0
STEP_CLOCKS = 16          # last clocks of +1
FIT_FIRST = ZERO_CLOCKS - OFFSET_CLOCKS
EXCESS_STEP = 1e-9        # delay grid of the fit, from 0
EXCESS_COPIES = 61

# ------------------------------------------------------------------------------
# SNR record
# ------------------------------------------------------------------------------

RECORD = 1 << 19
CYCLES = 79               # sine periods in the record, 964 Hz
AMPLITUDE = 0.5           # of the unit code
CLOCK = 6.4e6
BAND = (20.0, 20e3)
DC_BINS = 3               # Hann window: DC and its two neighbours
SIGNAL_BINS = 3           # either side of the signal bin

SPICE_ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                          r"interrupted due to error|timestep too small|no such command|"
                          r"unable to open input file|undefined parameter", re.I | re.M)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck_text(path, header, netlist):
    """A deck with the corner's header and cells, and every project include written in."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    body = [lines[0], f'.include "{header}"'] + inline(netlist) + inline_lines(lines[1:])
    return "\n".join(body) + "\n"


def inline(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        return inline_lines(handle.read().split("\n"))


def inline_lines(lines):
    """Project includes (relative to the root) written in, so the deck stands alone."""
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            name = words[1].strip("'\"")
            if not os.path.isabs(name):
                out += inline(os.path.join(ROOT, name))
                continue
        out.append(line)
    return out


def spice(folder, name, header, netlist):
    """Writes deck NAME in its own folder as run.sp and runs ngspice there."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(os.path.join(DECKS, name), header, netlist))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    found = SPICE_ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}); see {folder}/run.log")
    return folder


def icarus(folder, top, sources, parameters, output):
    """Compiles and runs an Icarus testbench with the given top-level parameters."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-o", image, "-s", top]
    command += [f"-P{top}.{key}={value:.15e}" if isinstance(value, float) else f"-P{top}.{key}={value:d}"
                for key, value in parameters.items()]
    command += [os.path.join(MODEL, source) for source in sources]
    for step in (command, ["vvp", "-n", image, f"+out={output}"]):
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or re.search(r"(?i)\b(error|fatal)\b", done.stdout + done.stderr):
            raise MeasureError(f"{top}: {os.path.basename(step[0])} failed: "
                               f"{(done.stdout + done.stderr).strip()[-400:]}")
    return output


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def dac_unit(path):
    """Unit current from the differential currents at codes +1 and -1."""
    vectors = measure.read_raw(path)
    keys = ("vdd", "rdy", "rdyb", "linen", "linep", "i_sump", "i_sumn")
    means = {code: measure.code_means(vectors, path, code, keys) for code in (1, -1)}
    for code in (1, -1):
        measure.released(means[code], f"{path} code {code}")
    # pulled from SUMP plus pushed into SUMN, halved
    differential = {code: 0.5 * (means[code]["i_sump"] + means[code]["i_sumn"]) for code in (1, -1)}
    unit = 0.5 * (differential[1] - differential[-1])
    if differential[1] <= 0 or differential[-1] >= 0:
        raise MeasureError(f"{path}: code +1 gives {differential[1] * 1e6:.3g} uA and -1 "
                           f"{differential[-1] * 1e6:.3g} uA, so a sign is wrong")
    return unit


def feedback(path, low=10.0):
    """Resistance at low frequency and capacitance from the pole, mean of both sides."""
    vectors = measure.read_raw(path)
    frequency = np.real(measure.vector(vectors, "frequency", path))
    results = []
    for side in ("yp", "yn"):
        admittance = measure.vector(vectors, side, path)
        conductance = np.interp(low, frequency, np.real(admittance))
        if conductance <= 0:
            raise MeasureError(f"{path}: conductance of {side} is not positive")
        ratio = np.imag(admittance) / np.real(admittance)
        above = np.nonzero(ratio >= 1.0)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"{path}: no pole of {side} inside the sweep")
        index = above[0]
        fraction = (1.0 - ratio[index - 1]) / (ratio[index] - ratio[index - 1])
        pole = math.exp(math.log(frequency[index - 1])
                        + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1])))
        resistance = 1.0 / conductance
        results.append((resistance, 1.0 / (2 * math.pi * pole * resistance)))
    return tuple(np.mean(results, axis=0))


def hold_width(path, clocks=4):
    """HOLD width, mean of both chop directions, and the hold that the DAC's
    charge shows: the static current against the mean over the last clocks."""
    vectors = measure.read_raw(path)
    time = np.real(measure.vector(vectors, "time", path))
    supply = np.real(measure.vector(vectors, "supply", path))
    phases = {key: np.real(measure.vector(vectors, key, path)) for key in ("ph1", "ph1b", "ph2", "ph2b")}
    clock = np.real(measure.vector(vectors, "clk", path))
    timing = measure.hold_timing(time, clock, np.real(measure.vector(vectors, "hold", path)), phases,
                                 0.5 * float(np.median(supply)), pairs=2)
    width = 0.5 * (timing["hold_even"] + timing["hold_odd"])

    edges = measure.clock_edges(time, clock)
    if len(edges) < clocks + 1:
        raise MeasureError(f"{path}: {len(edges)} rising clock edges, {clocks + 1} are needed")
    keys = ("supply", "rdy", "rdyb", "linen", "linep", "i_sump", "i_sumn")
    static = {key: measure.window_mean(time, np.real(measure.vector(vectors, key, path)),
                                       time[0], edges[0] - 5e-9) for key in keys}
    static["vdd"] = static["supply"]
    measure.released(static, f"{path} before the first edge")
    current = 0.5 * (np.real(measure.vector(vectors, "i_sump", path)) + np.real(measure.vector(vectors, "i_sumn", path)))
    still = 0.5 * (static["i_sump"] + static["i_sumn"])
    if still <= 0:
        raise MeasureError(f"{path}: static current {still * 1e6:.3g} uA, code +1 is not held")
    clocked = measure.window_mean(time, current, edges[-clocks - 1], edges[-1])
    period = (edges[-1] - edges[-clocks - 1]) / clocks
    return width, period * (1 - clocked / still)


def clock_means(time, signal, edges):
    return np.array([measure.window_mean(time, signal, start, stop)
                     for start, stop in zip(edges[:-1], edges[1:])])


def transistor_means(path):
    """Clock means of the transistor step, after checking the bias lines."""
    vectors = measure.read_raw(path)
    time = np.real(measure.vector(vectors, "time", path))
    edges = measure.clock_edges(time, np.real(measure.vector(vectors, "clk", path)))
    if len(edges) != ZERO_CLOCKS + PLUS_CLOCKS + 1:
        raise MeasureError(f"{path}: {len(edges)} rising clock edges, "
                           f"{ZERO_CLOCKS + PLUS_CLOCKS + 1} are due")
    measure.bias_released(vectors, time, edges, path)
    return clock_means(time, np.real(measure.vector(vectors, "vout", path)), edges)


def noise_floor(folder):
    """In-band output noise as the noise row takes it, the worse chop state."""
    with contextlib.redirect_stdout(io.StringIO()):
        figures = measure.bench_noise(folder)
    values = [value for name, value in figures if name == "vn_uvrms"]
    if len(values) != 2:
        raise MeasureError(f"{folder}: {len(values)} chop states of noise, 2 are due")
    return max(values) * 1e-6


# ------------------------------------------------------------------------------
# Model outputs
# ------------------------------------------------------------------------------

def read_step(path, copies):
    """Clock means of the step testbench: array [copy, clock], codes and ripple signs."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}")
    clocks = ZERO_CLOCKS + PLUS_CLOCKS
    if table.shape != (clocks * copies, 5):
        raise MeasureError(f"{path}: {table.shape[0]} lines of {table.shape[1]} fields, "
                           f"{clocks * copies} of 5 are due")
    means = np.full((copies, clocks), np.nan)
    codes = np.zeros(clocks)
    signs = np.zeros(clocks)
    for clock, copy, code, sign, mean in table:
        means[int(copy), int(clock)] = mean
        codes[int(clock)] = code
        signs[int(clock)] = sign
    if not np.all(np.isfinite(means)):
        raise MeasureError(f"{path}: a clock is missing")
    expected = np.where(np.arange(clocks) < ZERO_CLOCKS, 0, 1)
    if np.any(codes != expected):
        raise MeasureError(f"{path}: the codes are not {ZERO_CLOCKS} of 0 and {PLUS_CLOCKS} of +1")
    return means, signs


def step_of(means):
    """Mean of the last +1 clocks against the last code-0 clocks."""
    zero = np.mean(means[ZERO_CLOCKS - OFFSET_CLOCKS:ZERO_CLOCKS])
    plus = np.mean(means[-STEP_CLOCKS:])
    return plus - zero


def fit_excess(transistor, models, signs, step=EXCESS_STEP):
    """Delay of the model copy (copy i has i*step) that best matches the
    transistor clock means from FIT_FIRST on, gain, level and ripple free.
    The least residual is refined by a parabola through its neighbours."""
    clocks = slice(FIT_FIRST, len(transistor))
    residuals = []
    for model in models:
        basis = np.column_stack((model[clocks], np.ones(len(transistor) - FIT_FIRST), signs[clocks]))
        _, error, rank, _ = np.linalg.lstsq(basis, transistor[clocks], rcond=None)
        if rank < 3:
            raise MeasureError("delay fit: model, level and ripple are not independent")
        residuals.append(float(error[0]) if len(error) else 0.0)
    best = int(np.argmin(residuals))
    if best == 0 or best == len(residuals) - 1:
        raise MeasureError(f"delay fit: least residual at the end of the grid ({best * step * 1e9:.3g} ns)")
    low, middle, high = residuals[best - 1:best + 2]
    curvature = low - 2 * middle + high
    shift = 0.5 * (low - high) / curvature if curvature > 0 else 0.0
    return (best + shift) * step


def ripple_of(transistor, model, signs, offset):
    """Alternating part of the transistor's excess over the model, settled +1 window."""
    window = slice(len(transistor) - STEP_CLOCKS, len(transistor))
    if np.any(signs[window] == 0) or abs(np.sum(signs[window])) > 0:
        raise MeasureError("the ripple window does not alternate evenly")
    return float(np.mean(signs[window] * (transistor[window] - model[window] - offset)))


def snr(samples, cycles=CYCLES, clock=CLOCK, band=BAND):
    """SNR in dB over the band, Hann window, DC and signal bins left out."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 1024 or not np.all(np.isfinite(samples)):
        raise MeasureError(f"SNR record of {count} samples, or not finite")
    if cycles <= SIGNAL_BINS or 2 * cycles >= count:
        raise MeasureError("signal bin outside the record")
    power = np.abs(np.fft.rfft(samples * np.hanning(count))) ** 2
    frequency = np.arange(len(power)) * clock / count
    inside = (frequency >= band[0]) & (frequency <= band[1])
    signal = np.zeros(len(power), dtype=bool)
    signal[cycles - SIGNAL_BINS:cycles + SIGNAL_BINS + 1] = True
    inside[:DC_BINS] = False
    if frequency[cycles] < band[0] or frequency[cycles] > band[1]:
        raise MeasureError("signal outside the band")
    noise = np.sum(power[inside & ~signal])
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return 10 * math.log10(np.sum(power[signal]) / noise)


def read_record(path):
    try:
        samples = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}")
    if samples.ndim != 1 or len(samples) != RECORD:
        raise MeasureError(f"{path}: {samples.size} clock means, {RECORD} are due")
    return samples


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# Sources of the parameters, all at the run's corner
#   I_UNIT              model_dac.sp    bias and DAC settled at codes +1 and -1, summing nodes at VDD/2
#   R_FB, C_FB          model_fb.sp     .ac of blechop_fb, resistance at 10 Hz, capacitance from the pole
#   T_HOLD              model_hold.sp   HOLD width of blechop_clkgen driving the DAC, six clocks
#   T_EXCESS            model_step.sp   delay that best aligns the model's clock means with the transistors'
#   V_OFFSET            model_step.sp   mean of the last 8 clocks of code 0, chopping on
#   V_RIPPLE            model_step.sp   alternating part of the transistors' excess over the model, last 16 +1 clocks
#   V_NOISE             noise.sp        the noise row's .noise at code +1, worse chop state

def bench(run):
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = {name: os.path.join(run, name) for name in ("dac", "fb", "hold", "step", "noise", "model")}

    # block runs
    spice(folder["dac"], "model_dac.sp", header, netlist)
    unit = dac_unit(os.path.join(folder["dac"], "dac.raw"))
    spice(folder["fb"], "model_fb.sp", header, netlist)
    resistance, capacitance = feedback(os.path.join(folder["fb"], "fb.raw"))
    spice(folder["hold"], "model_hold.sp", header, netlist)
    hold, hold_charge = hold_width(os.path.join(folder["hold"], "hold.raw"))

    # whole circuit: clocked step, then .noise at code +1
    spice(folder["step"], "model_step.sp", header, netlist)
    transistor = transistor_means(os.path.join(folder["step"], "step.raw"))
    spice(folder["noise"], os.path.join(ROOT, "benches", "noise.sp"), header, netlist)
    noise = noise_floor(folder["noise"])

    # delay fit over a grid of model copies
    parameters = {"I_UNIT": unit, "R_FB": resistance, "C_FB": capacitance, "T_HOLD": hold}
    sources = ("blechop_model.sv", "blechop_model_step_tb.sv")
    top = "blechop_model_step_tb"
    grid = icarus(folder["model"], top, sources,
                  dict(parameters, T_EXCESS=0.0, COPIES=EXCESS_COPIES, EXCESS_STEP=EXCESS_STEP),
                  os.path.join(folder["model"], "grid.txt"))
    models, signs = read_step(grid, EXCESS_COPIES)
    excess = fit_excess(transistor, models, signs)

    # offset and ripple against the model at that delay
    offset = float(np.mean(transistor[ZERO_CLOCKS - OFFSET_CLOCKS:ZERO_CLOCKS]))
    plain = icarus(folder["model"], top, sources, dict(parameters, T_EXCESS=excess),
                   os.path.join(folder["model"], "plain.txt"))
    ripple = ripple_of(transistor, read_step(plain, 1)[0][0], signs, offset)

    # the whole model: step and SNR
    parameters.update(T_EXCESS=excess, V_OFFSET=offset, V_RIPPLE=ripple, V_NOISE=noise)
    final = icarus(folder["model"], top, sources, parameters, os.path.join(folder["model"], "step.txt"))
    model_step = step_of(read_step(final, 1)[0][0])
    transistor_step = step_of(transistor)
    if transistor_step <= 0:
        raise MeasureError(f"transistor step {transistor_step:.4g} V is not positive")
    record = icarus(folder["model"], "blechop_model_snr_tb",
                    ("blechop_model.sv", "blechop_sdm2.sv", "blechop_model_snr_tb.sv"),
                    dict(parameters, RECORD=RECORD, CYCLES=CYCLES, AMPLITUDE=AMPLITUDE),
                    os.path.join(folder["model"], "snr.txt"))
    ratio = snr(read_record(record))

    return [("step_v", model_step), ("transistor_step_v", transistor_step),
            ("agreement_pct", 100 * abs(model_step - transistor_step) / transistor_step),
            ("i_unit_ua", unit * 1e6), ("r_fb_kohm", resistance * 1e-3), ("c_fb_pf", capacitance * 1e12),
            ("hold_ns", hold * 1e9), ("hold_charge_ns", hold_charge * 1e9), ("excess_ns", excess * 1e9),
            ("offset_mv", offset * 1e3), ("ripple_mv", ripple * 1e3), ("noise_uvrms", noise * 1e6),
            ("snr_db", ratio)]


def main(arguments):
    run = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not run:
        print("model_bench.py: no run folder", file=sys.stderr)
        return 2
    try:
        figures = bench(os.path.abspath(run))
    except (MeasureError, OSError) as error:
        print(f"model_bench.py: no figure: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
