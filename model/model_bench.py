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

ZERO_CLOCKS = 16          # code 0, then PLUS_CLOCKS of +1, then the segment (model_step.sp)
PLUS_CLOCKS = 32
SEGMENT = os.path.join(DECKS, "model_segment.txt")
OFFSET_CLOCKS = 8         # last clocks of code 0
STEP_CLOCKS = 16          # last clocks of +1
SEGMENT_FIRST = ZERO_CLOCKS + PLUS_CLOCKS
ZERO_WINDOW = slice(ZERO_CLOCKS - OFFSET_CLOCKS, ZERO_CLOCKS)
PLUS_WINDOW = slice(ZERO_CLOCKS + PLUS_CLOCKS - STEP_CLOCKS, ZERO_CLOCKS + PLUS_CLOCKS)
EXCESS_STEP = 1e-9        # delay grid of the fit, 0 to 90 ns
EXCESS_COPIES = 91
CODE_SAMPLE = 10e-9       # after each edge, inside HOLD, for the drive check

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


def icarus(folder, top, sources, parameters, output, plusargs=()):
    """Compiles and runs an Icarus testbench with the given top-level parameters."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-o", image, "-s", top]
    command += [f"-P{top}.{key}={value:.15e}" if isinstance(value, float) else f"-P{top}.{key}={value:d}"
                for key, value in parameters.items()]
    command += [os.path.join(MODEL, source) for source in sources]
    for step in (command, ["vvp", "-n", image, f"+out={output}", *plusargs]):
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


def read_codes(path):
    """Codes of a segment file, one a line, # for comments."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise MeasureError(f"{path}: {error}")
    codes = []
    for line in lines:
        if not line or line.startswith("#"):
            continue
        if line not in ("-1", "0", "1"):
            raise MeasureError(f"{path}: not a code: {line!r}")
        codes.append(int(line))
    if not codes:
        raise MeasureError(f"{path}: no code")
    return codes


def drive_codes(segment):
    """Code of every clock of the step run: 0, then +1, then the segment."""
    return np.array([0] * ZERO_CLOCKS + [1] * PLUS_CLOCKS + list(segment))


def driven_codes(time, up, dn, edges, level, sample=CODE_SAMPLE):
    """Code on UP and DN of each clock, sample after its rising edge."""
    moments = edges[:-1] + sample
    high_up = np.interp(moments, time, up) > level
    high_dn = np.interp(moments, time, dn) > level
    return np.where(high_up & ~high_dn, 1, np.where(high_dn & ~high_up, -1, 0))


def check_drive(driven, expected, name):
    """The codes that the run drove against the ones that the model is given."""
    if len(driven) != len(expected):
        raise MeasureError(f"{name}: {len(driven)} clocks driven, {len(expected)} are due")
    wrong = np.nonzero(np.asarray(driven) != np.asarray(expected))[0]
    if len(wrong):
        clock = int(wrong[0])
        raise MeasureError(f"{name}: clock {clock} drives code {int(driven[clock])}, "
                           f"the model takes {int(expected[clock])} ({len(wrong)} clocks differ)")


def transistor_run(path, expected):
    """Time, output, edges and clock means of the transistor run, after checking
    the bias lines and the code of every clock."""
    vectors = measure.read_raw(path)
    time = np.real(measure.vector(vectors, "time", path))
    edges = measure.clock_edges(time, np.real(measure.vector(vectors, "clk", path)))
    if len(edges) != len(expected) + 1:
        raise MeasureError(f"{path}: {len(edges)} rising clock edges, {len(expected) + 1} are due")
    measure.bias_released(vectors, time, edges, path)
    up = np.real(measure.vector(vectors, "up", path))
    dn = np.real(measure.vector(vectors, "dn", path))
    level = 0.5 * (np.min(up) + np.max(up))
    check_drive(driven_codes(time, up, dn, edges, level), expected, path)
    vout = np.real(measure.vector(vectors, "vout", path))
    return time, vout, edges, clock_means(time, vout, edges)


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

def read_step(path, copies, expected=None):
    """Clock means of the step testbench: array [copy, clock] and ripple signs.
    The codes that the model took must be the expected ones, by default the
    step alone."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}")
    expected = drive_codes([]) if expected is None else np.asarray(expected)
    clocks = len(expected)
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
    if np.any(codes != expected):
        clock = int(np.nonzero(codes != expected)[0][0])
        raise MeasureError(f"{path}: the model took code {int(codes[clock])} in clock {clock}, "
                           f"{int(expected[clock])} was driven")
    return means, signs


def step_of(means):
    """Mean of the last +1 clocks against the last code-0 clocks."""
    if len(means) < ZERO_CLOCKS + PLUS_CLOCKS:
        raise MeasureError(f"{len(means)} clock means, the step needs {ZERO_CLOCKS + PLUS_CLOCKS}")
    return np.mean(means[PLUS_WINDOW]) - np.mean(means[ZERO_WINDOW])


def fit_excess(transistor, models, signs, first=SEGMENT_FIRST, step=EXCESS_STEP):
    """Delay of the model copy (copy i has i*step) that best matches the
    transistor clock means from clock first on, gain, level and ripple free.
    The least residual is refined by a parabola through its neighbours."""
    clocks = slice(first, len(transistor))
    if len(transistor) - first < 8:
        raise MeasureError(f"delay fit over {len(transistor) - first} clocks")
    residuals = []
    for model in models:
        basis = np.column_stack((model[clocks], np.ones(len(transistor) - first), signs[clocks]))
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
    window = PLUS_WINDOW
    if np.any(signs[window] == 0) or abs(np.sum(signs[window])) > 0:
        raise MeasureError("the ripple window does not alternate evenly")
    return float(np.mean(signs[window] * (transistor[window] - model[window] - offset)))


def stream_residual(transistor, model, step, first=SEGMENT_FIRST):
    """RMS of the clock-by-clock difference from clock first on, in % of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(transistor) != len(model) or len(transistor) - first < 1:
        raise MeasureError(f"residual of {len(transistor)} against {len(model)} clock means from clock {first}")
    if not step > 0:
        raise MeasureError(f"step {step:.4g} V is not positive")
    difference = transistor[first:] - model[first:]
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a clock mean of the segment is not finite")
    return 100 * math.sqrt(float(np.mean(difference ** 2))) / step


def kick(time, vout, edges, clock=ZERO_CLOCKS, reference=2):
    """Wrong-way excursion (V) and its duration (s) of the clock that steps
    from code 0 to +1. The output of the clock reference clocks earlier (code
    0, same chop phase) is taken off, which leaves the response to the code
    alone. The duration is the span around the deepest point over which that
    response stays below zero."""
    if clock < reference or clock + 1 >= len(edges):
        raise MeasureError(f"no clock {clock} with {reference} clocks before it")
    period = edges[clock + 1] - edges[clock]
    offsets = np.linspace(0.0, period, 2001)
    response = (np.interp(edges[clock] + offsets, time, vout)
                - np.interp(edges[clock - reference] + offsets, time, vout))
    if not np.all(np.isfinite(response)):
        raise MeasureError("the output around the step is not finite")
    deepest = int(np.argmin(response))
    if response[deepest] >= 0:
        return 0.0, 0.0
    below = response < 0
    start = deepest
    while start > 0 and below[start - 1]:
        start -= 1
    stop = deepest
    while stop < len(offsets) - 1 and below[stop + 1]:
        stop += 1
    if stop == len(offsets) - 1:
        raise MeasureError("the output stays on the wrong side for the whole clock")

    # crossings by linear interpolation
    def crossing(index):
        low, high = response[index], response[index + 1]
        return offsets[index] + (offsets[index + 1] - offsets[index]) * low / (low - high)
    begin = crossing(start - 1) if start > 0 else 0.0
    end = crossing(stop)
    return float(-response[deepest]), float(end - begin)


def kick_shape(offsets, hold, rise):
    """Kick of unit peak, rise after HOLD falls (model's V_KICK and T_KICK)."""
    after = np.clip(offsets - hold, 0.0, None) / rise
    return after * np.exp(1.0 - after)


def fit_kick(time, vout, edges, full, tau, hold, clock=ZERO_CLOCKS, reference=2):
    """V_KICK and T_KICK from the clock that steps from code 0 to +1: its
    response (the output less that of the code-0 clock reference clocks
    earlier) against the model's, full (1 - exp(-(s - hold - delay)/tau))
    after hold plus delay, less the kick. Delay and T_KICK are searched on
    1 ns grids (0 to 60 ns and 2 to 60 ns), V_KICK is fitted at each point."""
    if clock < reference or clock + 1 >= len(edges):
        raise MeasureError(f"no clock {clock} with {reference} clocks before it")
    offsets = np.linspace(0.0, edges[clock + 1] - edges[clock], 1001)
    response = (np.interp(edges[clock] + offsets, time, vout)
                - np.interp(edges[clock - reference] + offsets, time, vout))
    if not np.all(np.isfinite(response)):
        raise MeasureError("the output around the step is not finite")
    best = None
    for delay in np.arange(0.0, 60.5e-9, 1e-9):
        ramp = full * (1.0 - np.exp(-np.clip(offsets - hold - delay, 0.0, None) / tau))
        for rise in np.arange(2e-9, 60.5e-9, 1e-9):
            shape = kick_shape(offsets, hold, rise)
            size = float(np.dot(ramp - response, shape) / np.dot(shape, shape))
            error = float(np.sum((ramp - size * shape - response) ** 2))
            if best is None or error < best[0]:
                best = (error, size, rise)
    _, size, rise = best
    if not 2e-9 < rise < 60e-9:
        raise MeasureError(f"kick fit: rise time {rise * 1e9:.3g} ns at the end of the grid")
    return size, rise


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
#                                       over the modulator segment
#   V_OFFSET            model_step.sp   mean of the last 8 clocks of code 0, chopping on
#   V_RIPPLE            model_step.sp   alternating part of the transistors' excess over the model, last 16 +1 clocks
#   V_NOISE             noise.sp        the noise row's .noise at code +1, worse chop state
#   V_KICK, T_KICK      model_step.sp   kick of the clock that steps from code 0 to +1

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

    # whole circuit: clocked step and segment, then .noise at code +1
    segment = read_codes(SEGMENT)
    expected = drive_codes(segment)
    spice(folder["step"], "model_step.sp", header, netlist)
    time, vout, edges, transistor = transistor_run(os.path.join(folder["step"], "step.raw"), expected)
    kick_size, kick_time = kick(time, vout, edges)
    spice(folder["noise"], os.path.join(ROOT, "benches", "noise.sp"), header, netlist)
    noise = noise_floor(folder["noise"])

    # kick from the step, then the delay fit on the segment over a grid of
    # model copies, with and without the kick
    parameters = {"I_UNIT": unit, "R_FB": resistance, "C_FB": capacitance, "T_HOLD": hold}
    kick_peak, kick_rise = fit_kick(time, vout, edges, 2 * unit * resistance, resistance * capacitance, hold)
    sources = ("blechop_model.sv", "blechop_model_step_tb.sv")
    top = "blechop_model_step_tb"
    drive = [f"+segment={SEGMENT}"]
    fits = {}
    for name, kicked in (("plain", dict(parameters)),
                         ("kicked", dict(parameters, V_KICK=kick_peak, T_KICK=kick_rise))):
        grid = icarus(folder["model"], top, sources,
                      dict(kicked, T_EXCESS=0.0, COPIES=EXCESS_COPIES, EXCESS_STEP=EXCESS_STEP),
                      os.path.join(folder["model"], f"grid_{name}.txt"), drive)
        models, signs = read_step(grid, EXCESS_COPIES, expected)
        fits[name] = fit_excess(transistor, models, signs)
    parameters.update(V_KICK=kick_peak, T_KICK=kick_rise)
    excess = fits["kicked"]

    # offset and ripple against the model at that delay
    offset = float(np.mean(transistor[ZERO_WINDOW]))
    plain = icarus(folder["model"], top, sources, dict(parameters, T_EXCESS=excess),
                   os.path.join(folder["model"], "plain.txt"), drive)
    ripple = ripple_of(transistor, read_step(plain, 1, expected)[0][0], signs, offset)

    # the whole model: step, segment and SNR, and the segment without the kick
    parameters.update(T_EXCESS=excess, V_OFFSET=offset, V_RIPPLE=ripple, V_NOISE=noise)
    final = icarus(folder["model"], top, sources, parameters, os.path.join(folder["model"], "step.txt"), drive)
    model_means = read_step(final, 1, expected)[0][0]
    model_step = step_of(model_means)
    transistor_step = step_of(transistor)
    if transistor_step <= 0:
        raise MeasureError(f"transistor step {transistor_step:.4g} V is not positive")
    residual = stream_residual(transistor, model_means, transistor_step)
    unkicked = icarus(folder["model"], top, sources, dict(parameters, V_KICK=0.0, T_EXCESS=fits["plain"]),
                      os.path.join(folder["model"], "unkicked.txt"), drive)
    residual_unkicked = stream_residual(transistor, read_step(unkicked, 1, expected)[0][0], transistor_step)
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
            ("snr_db", ratio), ("stream_residual_pct", residual),
            ("kick_mv", kick_size * 1e3), ("kick_ns", kick_time * 1e9),
            ("model_kick_mv", kick_peak * 1e3), ("model_kick_rise_ns", kick_rise * 1e9),
            ("excess_unkicked_ns", fits["plain"] * 1e9), ("stream_residual_unkicked_pct", residual_unkicked)]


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
