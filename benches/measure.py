#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py   figures from the blechop bench waveforms
# ------------------------------------------------------------------------------
"""Reads the ASCII raw files that a bench wrote and prints its figures.

Usage: measure.py BENCH [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR. Every figure is printed as
"name = value". Anything missing, garbled or out of range raises
MeasureError, and the script then exits with status 1 and prints no figure.
"""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file (first plot), by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().split("\n")

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        flags = header.get("Flags", "real")
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no raw header")
    if index == len(lines) or count < 1 or points < 1:
        raise MeasureError(f"{path}: no variables or no points")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 2:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: no values")

    tokens = " ".join(lines[index + 1:]).split()
    is_complex = "complex" in flags
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise MeasureError(f"{path}: {len(tokens)} values where {expected} were due")

    data = np.zeros((points, count), dtype=complex if is_complex else float)
    position = 0
    for point in range(points):
        if int(tokens[position]) != point:
            raise MeasureError(f"{path}: point {point} out of order")
        position += 1
        for column in range(count):
            try:
                if is_complex:
                    real, imag = tokens[position].split(",")
                    data[point, column] = complex(float(real), float(imag))
                else:
                    data[point, column] = float(tokens[position])
            except ValueError:
                raise MeasureError(f"{path}: garbled value {tokens[position]!r}")
            position += 1
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def vector(vectors, name, path="raw"):
    """A vector by name; ngspice may have written it as v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"{path}: no vector {name}")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, linearly interpolated."""
    above = signal > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    span = signal[hits + 1] - signal[hits]
    return time[hits] + (level - signal[hits]) / span * (time[hits + 1] - time[hits])


def window_mean(time, signal, start, stop):
    """Time average of a piecewise-linear signal from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return area / (stop - start)


def clock_edges(time, clock):
    level = 0.5 * (np.min(clock) + np.max(clock))
    edges = crossings(time, clock, level, rising=True)
    if len(edges) < 2:
        raise MeasureError("no clock")
    return edges


def segment_window(time, mark, edges, label, clocks):
    """The last whole clocks of the segment where the mark equals label."""
    if clocks % 2:
        raise MeasureError("a window must span an even number of clocks")
    inside = np.abs(mark - label) < 0.25
    if not np.any(inside):
        raise MeasureError(f"segment {label} is missing")
    # The first contiguous run only: a later label ramp can pass through this
    # label at a single sample.
    begin = int(np.argmax(inside))
    if np.all(inside[begin:]):
        raise MeasureError(f"segment {label} runs to the end of the run, so it may be cut short")
    end = begin + int(np.argmax(~inside[begin:])) - 1
    first, last = time[begin], time[end]
    owned = edges[(edges >= first) & (edges <= last)]
    if len(owned) < clocks + 1:
        raise MeasureError(f"segment {label} holds {max(len(owned) - 1, 0)} whole clocks, "
                           f"{clocks} are needed")
    return owned[-clocks - 1], owned[-1]


def segment_mean(time, signal, mark, edges, label, clocks):
    start, stop = segment_window(time, mark, edges, label, clocks)
    return window_mean(time, signal, start, stop)


def settle_time(time, signal, final, tolerance, start):
    """Time after start from which the signal stays within tolerance of final."""
    if not time[0] <= start <= time[-1]:
        raise MeasureError("settling start is outside the run")
    outside = np.abs(signal - final) > tolerance
    outside &= time >= start
    if outside[-1]:
        raise MeasureError("the signal has not settled by the end of the run")
    if not np.any(outside):
        return 0.0
    return time[len(outside) - 1 - np.argmax(outside[::-1])] - start


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain T (T > 0 at DC)."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the loop is not negative")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to one")
    cross = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    lower, upper = cross - 1, cross
    fraction = (math.log(magnitude[lower])) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    log_frequency = math.log(frequency[lower]) + fraction * (math.log(frequency[upper]) - math.log(frequency[lower]))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    return math.exp(log_frequency), 180.0 + math.degrees(crossing_phase)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def band_rms(frequency, density, low=20.0, high=20e3):
    """RMS of a one-sided density (V/rtHz) over the band, trapezoidal on power."""
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError("the noise sweep does not cover the band")
    grid = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def chopped_floor_noise(frequency, total, chopped, gain, floor_frequency=1e6, low=20.0, high=20e3):
    """In-band noise with the chopped devices counted at their white floor.

    total is the output density, chopped the output densities of the devices
    between the choppers, gain the noise gain from the amplifier input to the
    output. Each chopped density is referred to the input at floor_frequency
    and brought back to the output with the in-band gain.
    """
    if frequency[-1] < floor_frequency:
        raise MeasureError("the noise sweep ends below the white-floor frequency")
    power = total ** 2
    floor_gain = abs(np.interp(math.log(floor_frequency), np.log(frequency), np.abs(gain)))
    for density in chopped:
        floor = np.interp(math.log(floor_frequency), np.log(frequency), density) / floor_gain
        power = power - density ** 2 + (floor * np.abs(gain)) ** 2
    if np.any(power < -1e-30):
        raise MeasureError("a device contributes more than the total")
    return band_rms(frequency, np.sqrt(np.maximum(power, 0.0)), low, high)


# ------------------------------------------------------------------------------
# Operating point of the static benches
# ------------------------------------------------------------------------------

DAC_RATIO = 1.0          # cell current over IB_DAC
LINE_TOLERANCE = 1e-3    # DAC gate line against its reference, V
RAIL_FRACTION = 0.05     # phases and ready flags against their rails
POINT_NAMES = ("vdd", "vout", "ibdac", "rfb", "ph1", "ph1b", "ph2", "ph2b",
               "bias_rdy", "rdyb", "vbn_error", "vbp_error")


def static_point(run, state):
    """Checks the operating point a static bench wrote in one chop state, and prints it."""
    name = f"op{state}.raw"
    point = read_raw(os.path.join(run, name))
    value = {key: float(np.real(vector(point, key, name))[0]) for key in POINT_NAMES}
    for key in POINT_NAMES[1:]:
        print(f"op{state}_{key} = {value[key]:.6g}")

    problems = []
    expected = 2 * DAC_RATIO * value["ibdac"] * value["rfb"]
    if value["ibdac"] <= 0 or abs(value["vout"] - expected) > 0.1 * abs(expected):
        problems.append(f"differential output {value['vout']:.4g} V where {expected:.4g} V "
                        "(code +1) is due")
    vdd = value["vdd"]
    high = ("ph1", "ph2b") if state == 0 else ("ph2", "ph1b")
    for key in ("ph1", "ph1b", "ph2", "ph2b"):
        rail = vdd if key in high else 0.0
        if abs(value[key] - rail) > RAIL_FRACTION * vdd:
            problems.append(f"{key} at {value[key]:.3g} V in chop state {state}, off its rail")

    # BIAS_RDY asserted and both gate-line bypass switches off
    if value["bias_rdy"] < (1 - RAIL_FRACTION) * vdd or value["rdyb"] > RAIL_FRACTION * vdd:
        problems.append(f"BIAS_RDY at {value['bias_rdy']:.3g} V and its complement at "
                        f"{value['rdyb']:.3g} V, so the gate-line bypass is on")
    for key in ("vbn_error", "vbp_error"):
        if abs(value[key]) > LINE_TOLERANCE:
            problems.append(f"DAC gate line {key[:3]} {value[key] * 1e3:.3g} mV off its reference")
    if problems:
        raise MeasureError(f"operating point in chop state {state}: " + "; ".join(problems))
    return value


def static_points(run):
    """Checks both chop states, and names every fault of either."""
    problems = []
    for state in (0, 1):
        try:
            static_point(run, state)
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("; ".join(problems))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

FUNCTION_CLOCKS = 16
OFFSET_CLOCKS = 16
OFFSET_DRIFT = 5e-6      # greatest difference of the window's two halves, V
PATTERN_CLOCKS = 64
STEPMATCH_CLOCKS = 8
STEPMATCH_SEGMENTS = 8   # 0 +1 0 -1, chopping off then on
PERIOD = 156.25e-9


def bias_released(vectors, time, edges, name="tran.raw"):
    """Checks that the DAC gate lines are released and settled while clocked.

    From the first to the last clock edge BIAS_RDY must be high, the bypass
    switches off (rdyb low) and each filtered line within LINE_TOLERANCE of its
    reference. Returns the worst line difference in V.
    """
    inside = (time >= edges[0]) & (time <= edges[-1])
    supply = np.real(vector(vectors, "supply", name))[inside]
    ready = np.real(vector(vectors, "ready", name))[inside]
    ready_low = np.real(vector(vectors, "rdyb", name))[inside]
    lines = [np.real(vector(vectors, line, name))[inside] for line in ("nline", "pline")]
    if np.any(ready < (1 - RAIL_FRACTION) * supply):
        raise MeasureError(f"BIAS_RDY falls to {np.min(ready):.3g} V while clocked")
    if np.any(ready_low > RAIL_FRACTION * supply):
        raise MeasureError(f"a gate-line bypass switch conducts while clocked (rdyb {np.max(ready_low):.3g} V)")
    worst = max(float(np.max(np.abs(line))) for line in lines)
    if worst > LINE_TOLERANCE:
        raise MeasureError(f"a DAC gate line is {worst * 1e3:.3g} mV off its reference")
    return worst


def tran(run, name="tran.raw"):
    vectors = read_raw(os.path.join(run, name))
    time = np.real(vector(vectors, "time", name))
    edges = clock_edges(time, np.real(vector(vectors, "clk", name)))
    print(f"line_mv = {bias_released(vectors, time, edges, name) * 1e3:.6g}")
    return vectors, time, edges


def bench_function(run):
    vectors, time, edges = tran(run)
    mark = vector(vectors, "mark")
    vout = vector(vectors, "vout")
    zero = segment_mean(time, vout, mark, edges, 1, FUNCTION_CLOCKS)
    plus = segment_mean(time, vout, mark, edges, 2, FUNCTION_CLOCKS)
    power = segment_mean(time, vector(vectors, "power"), mark, edges, 2, FUNCTION_CLOCKS)
    return [("vout_code0_v", zero), ("vout_code1_v", plus),
            ("step_v", plus - zero), ("power_mw", power * 1e3)]


def bench_pattern(run):
    means = []
    for name in ("paired.raw", "alternating.raw"):
        vectors, time, edges = tran(run, name)
        means.append(segment_mean(time, vector(vectors, "vout", name), vector(vectors, "mark", name),
                                  edges, 1, PATTERN_CLOCKS))
    paired, alternating = means
    step = paired + alternating
    if step <= 0:
        raise MeasureError("pattern means are not positive")
    return [("mean_paired_v", paired), ("mean_alternating_v", alternating),
            ("error_pct", abs(paired - alternating) / step * 100)]


def strobe_windows(time, strobe, edges, clocks, count, level):
    """Windows of the last whole clocks of each strobed segment.

    The strobe is high for the last clock of a segment, so the segment ends at
    the clock edge that precedes the strobe's fall. Exactly count strobes,
    each one clock wide, must be seen.
    """
    if clocks % 2:
        raise MeasureError("a window must span an even number of clocks")
    rises = crossings(time, strobe, level, rising=True)
    falls = crossings(time, strobe, level, rising=False)
    if len(rises) != count or len(falls) != count:
        raise MeasureError(f"{len(rises)} strobes rise and {len(falls)} fall, {count} are needed")
    windows = []
    for rise, fall in zip(rises, falls):
        end = int(np.searchsorted(edges, fall)) - 1
        if end < clocks or not edges[end - 1] < rise < edges[end] < fall:
            raise MeasureError(f"the strobe from {rise:.4g} to {fall:.4g} s is not one whole clock "
                               f"after {clocks} clocks")
        windows.append((edges[end - clocks], edges[end]))
    return windows


def bench_stepmatch(run):
    vectors, time, edges = tran(run)
    level = 0.5 * np.max(np.real(vector(vectors, "clk")))
    vout = vector(vectors, "vout")
    chop = np.real(vector(vectors, "en_s"))
    done = np.real(vector(vectors, "done"))
    windows = strobe_windows(time, np.real(vector(vectors, "strobe")), edges, STEPMATCH_CLOCKS,
                             STEPMATCH_SEGMENTS, level)

    # chopping off for the first four segments, on for the last four
    for index, (start, stop) in enumerate(windows):
        inside = (time >= start) & (time <= stop)
        if not np.all((chop[inside] > level) == (index >= STEPMATCH_SEGMENTS // 2)):
            raise MeasureError(f"segment {index + 1} has the wrong chop state")
    done_rise = crossings(time, done, level, rising=True)
    if len(done_rise) != 1 or not windows[-1][1] <= done_rise[0] < windows[-1][1] + PERIOD:
        raise MeasureError("tm_done does not rise once, at the end of the last segment")

    figures = []
    for state, segments in (("off_", windows[:4]), ("", windows[4:])):
        zero_before, plus, zero_after, minus = (
            window_mean(time, vout, start, stop) for start, stop in segments)
        step_up = plus - zero_before
        step_down = zero_after - minus
        if step_up <= 0 or step_down <= 0:
            raise MeasureError(f"a step has the wrong sign ({step_up:.4g}, {step_down:.4g} V)")
        mean_step = 0.5 * (step_up + step_down)
        figures += [(f"{state}step_up_v", step_up), (f"{state}step_down_v", step_down),
                    (f"{state}mismatch_pct", abs(step_up - step_down) / mean_step * 100),
                    (f"{state}step_v", mean_step)]
    return figures


def bench_offset(run):
    vectors, time, edges = tran(run)
    vout = vector(vectors, "vout")
    start, stop = segment_window(time, vector(vectors, "mark"), edges, 1, OFFSET_CLOCKS)
    middle = edges[np.argmin(np.abs(edges - 0.5 * (start + stop)))]
    drift = window_mean(time, vout, middle, stop) - window_mean(time, vout, start, middle)
    print(f"drift_uv = {drift * 1e6:.6g}")

    # A start off code 0 or a slow line still shows as a drift inside the window.
    if abs(drift) > OFFSET_DRIFT:
        raise MeasureError(f"the output moves by {drift * 1e6:.3g} uV across the window")
    return [("vos_mv", abs(window_mean(time, vout, start, stop)) * 1e3)]


def loop_sweep(run, state, name):
    path = f"{name}{state}.raw"
    vectors = read_raw(os.path.join(run, path))
    return vectors, np.real(vector(vectors, "frequency", path)), path


def bench_loop(run):
    static_points(run)
    figures = []
    for state in (0, 1):
        vectors, frequency, path = loop_sweep(run, state, "loop")
        ugf, margin = phase_margin(frequency, vector(vectors, "loopgain", path))
        figures += [("ugf_mhz", ugf / 1e6), ("pm_deg", margin)]
    return figures


def bench_openloop(run):
    static_points(run)
    figures = []
    for state in (0, 1):
        vectors, frequency, path = loop_sweep(run, state, "loop")
        gain = vector(vectors, "gain", path)
        if frequency[0] > 10.0:
            raise MeasureError(f"{path}: the sweep starts at {frequency[0]:.3g} Hz, above the gain plateau")
        figures.append(("gain_db", 20 * math.log10(abs(gain[0]))))
    return figures


CORE_CM_TOLERANCE = 0.1      # output common mode against VCM, V
CORE_DM_TOLERANCE = 0.01     # differential output in unity feedback, V
CORE_FOLLOW_TOLERANCE = 1e-3 # inputs against the outputs through the loop break, V


def core_point(run, state):
    """Refuse an operating point that is not the unity-feedback one."""
    path = f"corepoint{state}.raw"
    vectors = read_raw(os.path.join(run, path))
    outp, outn, inp, inn, vcm = (float(np.real(vector(vectors, name, path)[0]))
                                 for name in ("outp", "outn", "inp", "inn", "vcm"))
    follow = abs(inp - outn) + abs(inn - outp)
    if follow > CORE_FOLLOW_TOLERANCE:
        raise MeasureError(f"{path}: inputs miss the outputs by {follow * 1e3:.2f} mV, not an operating point")
    if abs((outp + outn) / 2 - vcm) > CORE_CM_TOLERANCE:
        raise MeasureError(f"{path}: output common mode {(outp + outn) / 2:.3f} V against VCM {vcm:.3f} V")
    if abs(outp - outn) > CORE_DM_TOLERANCE:
        raise MeasureError(f"{path}: differential output {outp - outn:.4f} V in unity feedback")


def bench_coregain(run):
    figures = []
    for state in (0, 1):
        core_point(run, state)
        vectors, frequency, path = loop_sweep(run, state, "coregain")
        gain = vector(vectors, "gain", path)
        if frequency[0] > 10.0:
            raise MeasureError(f"{path}: the sweep starts at {frequency[0]:.3g} Hz, above the gain plateau")
        ugf, margin = phase_margin(frequency, gain)
        figures += [("gain_db", 20 * math.log10(abs(gain[0]))), ("ugf_mhz", ugf / 1e6), ("pm_deg", margin)]
    return figures


# ------------------------------------------------------------------------------
# Common-mode loop
# ------------------------------------------------------------------------------

def double_injection(voltage_ratio, current_ratio):
    """Return ratio from a voltage and a current injection at one break
    (Middlebrook's double injection).

    voltage_ratio is -v_x / v_y under series voltage injection and
    current_ratio is i_x / i_y under shunt current injection, where x is the
    side that drives the break (the core outputs) and y the side that senses
    it, and i_x, i_y flow from the break into each side.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def cm_injections(voltage_run, current_run, sense_run=None):
    """Common-mode return ratio at the core outputs, optionally with the CMFB held.

    Each run is a dict of the complex vectors vx, vy, vs (core side, load side,
    sense inputs) and ix, iy. With sense_run (series injection at the sense
    inputs alone), the sense run is subtracted from the other two so that the
    sense inputs see no signal, which holds the CMFB path.
    """
    voltage, current = dict(voltage_run), dict(current_run)
    if sense_run is not None:
        for run in (voltage, current):
            scale = run["vs"] / sense_run["vs"]
            for key in ("vx", "vy", "ix", "iy"):
                run[key] = run[key] - scale * sense_run[key]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = double_injection(-voltage["vx"] / voltage["vy"], current["ix"] / current["iy"])
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("the injections give no finite return ratio")
    return ratio


CM_VECTORS = ("vx", "vy", "vs", "ix", "iy")


def cm_run(run, name):
    vectors = read_raw(os.path.join(run, name))
    frequency = np.real(vector(vectors, "frequency", name))
    return frequency, {key: vector(vectors, key, name) for key in CM_VECTORS}


def bench_cmloop(run):
    static_points(run)
    figures = []
    for state in (0, 1):
        frequency, voltage = cm_run(run, f"cmv{state}.raw")
        runs = [voltage]
        for name in (f"cmi{state}.raw", f"cms{state}.raw"):
            other, vectors = cm_run(run, name)
            if len(other) != len(frequency) or np.any(other != frequency):
                raise MeasureError(f"{name}: another frequency grid")
            runs.append(vectors)
        voltage, current, sense = runs
        loop_gain = cm_injections(voltage, current)
        second = cm_injections(voltage, current, sense)
        ugf, margin = phase_margin(frequency, loop_gain)
        figures += [("return_dc", float(np.real(loop_gain[0]))),
                    ("second_path_dc", float(np.real(second[0]))),
                    ("ugf_mhz", ugf / 1e6), ("pm_deg", margin)]
    return figures


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

RUN_DECK = "run.sp"
CORE_CELL = "blechop_core"
MOS_CELL = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
CHOPPED_GATES = {"gatea", "gateb"}
CHOPPED_CHANNELS = {"gatea", "gateb", "folda", "foldb"}


def netlist_cards(path, title=True):
    """Cards of a SPICE deck in lower case, continuations joined, without
    comments or control blocks. Includes with a relative path are read from
    the deck's folder. Absolute ones (the kit's models) are skipped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().lower().splitlines()
    if title:
        lines = lines[1:]

    cards = []
    for line in lines:
        line = re.split(r";|\s\$\s", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}: continuation without a card")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    joined = []
    control = False
    for card in cards:
        card = re.sub(r"\s*=\s*", "=", card)
        if card.startswith(".control"):
            control = True
        elif card.startswith(".endc"):
            control = False
        elif control:
            continue
        elif card.startswith(".include") or card.startswith(".inc "):
            name = card.split(None, 1)[1].strip("'\"")
            if not os.path.isabs(name):
                joined += netlist_cards(os.path.join(os.path.dirname(path), name), title=False)
        else:
            joined.append(card)
    return joined


def parse_netlist(path):
    """Subcircuits (name to ports and instances) and the top-level instances."""
    cells = {}
    stack = [(None, None, [])]
    for card in netlist_cards(path):
        tokens = card.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{path}: subcircuit without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            stack.append((tokens[1], ports, []))
        elif tokens[0] == ".ends":
            if len(stack) == 1:
                raise MeasureError(f"{path}: .ends without .subckt")
            name, ports, instances = stack.pop()
            cells[name] = (ports, instances)
        elif tokens[0].startswith("x"):
            fields = [token for token in tokens[1:] if "=" not in token]
            if not fields:
                raise MeasureError(f"{path}: instance {tokens[0]} names no subcircuit")
            stack[-1][2].append((tokens[0], fields[:-1], fields[-1]))
    if len(stack) != 1:
        raise MeasureError(f"{path}: subcircuit {stack[-1][0]} is not closed")
    return cells, stack[0][2]


def leaf_instances(path):
    """Subcircuits, core instances and every instance below them in a deck.

    Each leaf instance (one whose cell the deck does not define) is given as
    its path, its cell, its nets and whether it lies inside the core. Nets
    inside the core keep the core's own names, nets elsewhere are resolved to
    the outermost name. Net pieces of an RC extraction (NET__2) count as
    their net.
    """
    cells, top = parse_netlist(path)
    found = []
    cores = []

    def walk(instances, resolve, prefix, in_core):
        for name, nodes, cell in instances:
            where = f"{prefix}.{name}" if prefix else name
            if cell in cells:
                ports, children = cells[cell]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{path}: {where} has {len(nodes)} nodes for the "
                                       f"{len(ports)} ports of {cell}")
                if cell == CORE_CELL:
                    cores.append(where)
                    walk(children, lambda net: net, where, True)
                else:
                    outer = dict(zip(ports, (resolve(node) for node in nodes)))
                    walk(children, lambda net, outer=outer, where=where: outer.get(net, f"{where}.{net}"),
                         where, in_core)
            else:
                nets = [re.sub(r"__\d+$", "", resolve(node)) for node in nodes]
                found.append((where, cell, nets, in_core))

    walk(top, lambda net: net, "", False)
    return cells, cores, found


def chopped_devices(path):
    """Paths and cells of the MOS devices between the choppers in a deck.

    A device of the core is chopped if its gate is on a chopped input node
    (GATEA, GATEB), or its drain or source is on one of those or on a folding
    node between the choppers (FOLDA, FOLDB). That takes in the input pair,
    the top sources, both choppers and every finger and dummy on those nets,
    whatever the devices are called.
    """
    cells, cores, instances = leaf_instances(path)
    if CORE_CELL not in cells:
        raise MeasureError(f"{path}: no subcircuit {CORE_CELL}")
    if not cores:
        raise MeasureError(f"{path}: no instance of {CORE_CELL}")
    found = []
    touched = set()
    for where, cell, nets, in_core in instances:
        if not (in_core and MOS_CELL.match(cell)):
            continue
        if len(nets) < 4:
            raise MeasureError(f"{path}: device {where} has {len(nets)} nodes")
        drain, gate, source = nets[:3]
        gates = {gate} & CHOPPED_GATES
        channels = {drain, source} & CHOPPED_CHANNELS
        if gates or channels:
            found.append((where, cell))
            touched.update(gates, channels)
    missing = CHOPPED_CHANNELS - touched
    if missing:
        raise MeasureError(f"{path}: no device touches {', '.join(sorted(missing))}")
    return found


def device_density(vectors, path, cell, name):
    """Output density of one MOS instance, all its noise sources together."""
    key = f"onoise_n.{path}.n{cell}"
    if key not in vectors:
        raise MeasureError(f"{name}: no noise of device {path}")
    return np.real(vectors[key])


def bench_noise(run):
    static_points(run)
    devices = chopped_devices(os.path.join(run, RUN_DECK))
    figures = []
    for state in (0, 1):
        name = f"noise{state}.raw"
        vectors = read_raw(os.path.join(run, name))
        frequency = np.real(vector(vectors, "frequency", name))
        total = np.real(vector(vectors, "onoise_spectrum", name))
        chopped = [device_density(vectors, path, cell, name) for path, cell in devices]
        source = np.real(vector(vectors, "inoise_spectrum", name))
        if np.any(source <= 0):
            raise MeasureError("input-referred density is not positive")
        gain = total / source
        figures += [("vn_full_uvrms", band_rms(frequency, total) * 1e6),
                    ("vn_uvrms", chopped_floor_noise(frequency, total, chopped, gain) * 1e6)]
    return figures


LINE_TOLERANCE = 1e-3    # DAC gate line against its reference, V


def released(values, where):
    """Checks that BIAS_RDY is high, the bypass open and both gate lines on their references."""
    supply = values["vdd"]
    if values["rdy"] < 0.9 * supply or values["rdyb"] > 0.1 * supply:
        raise MeasureError(f"{where}: BIAS_RDY is {values['rdy']:.3g} V and rdyb {values['rdyb']:.3g} V, "
                           f"so the gate-line bypass is not open")
    for key in ("linen", "linep"):
        if abs(values[key]) > LINE_TOLERANCE:
            raise MeasureError(f"{where}: gate line {key} is {values[key] * 1e3:.3g} mV off its reference")


STARTUP_SIGNALS = ("ibias", "icell", "icellp", "vcm_out")
STARTUP_CHECKS = ("vdd", "rdy", "rdyb", "linen", "linep")
SUPPLY_STEP = 1e-3       # supply rise that still counts as rising, V
SWITCH_KICK = 1e-6       # BIAS_RDY edge to the first judged line sample, s


def first_release(vectors, name):
    """Rises of BIAS_RDY and the worst gate-line errors while it is high from the first on.

    The bypass closes again while BIAS_RDY is low, which the bias does after a
    supply dip or a fast rise. Its switches kick the reference nodes by a few millivolts for
    some nanoseconds at each BIAS_RDY edge, so the lines are judged only
    farther than SWITCH_KICK from every edge.
    """
    time = np.real(vector(vectors, "time", name))
    supply = np.real(vector(vectors, "vdd", name))
    ready = np.real(vector(vectors, "rdy", name))
    level = 0.5 * supply[-1]
    rises = crossings(time, ready, level, rising=True)
    if len(rises) == 0:
        raise MeasureError(f"{name}: BIAS_RDY never rises")
    edges = np.sort(np.concatenate((rises, crossings(time, ready, level, rising=False))))
    nearest = np.min(np.abs(time[:, None] - edges[None, :]), axis=1)
    judged = (time > rises[0]) & (ready > level) & (nearest > SWITCH_KICK)
    if not np.any(judged):
        raise MeasureError(f"{name}: BIAS_RDY is never high for {SWITCH_KICK * 1e6:.3g} us")
    worst = {}
    for key in ("linen", "linep"):
        error = np.abs(np.real(vector(vectors, key, name)))
        worst[key] = float(np.max(error[judged]))
        if worst[key] > LINE_TOLERANCE:
            late = time[judged][np.argmax(error[judged])]
            raise MeasureError(f"{name}: gate line {key} is {worst[key] * 1e3:.3g} mV off its reference "
                               f"at {late * 1e6:.4g} us, with BIAS_RDY high")
    return rises, worst


def rise_end(time, supply, moment, name):
    """When the supply last rose before the moment, to within SUPPLY_STEP."""
    level = np.interp(moment, time, supply) - SUPPLY_STEP
    below = np.nonzero((time <= moment) & (supply < level))[0]
    if len(below) == 0:
        raise MeasureError(f"{name}: the supply never rose before {moment * 1e6:.3g} us")
    index = below[-1]
    span = supply[index + 1] - supply[index]
    return time[index] + (level - supply[index]) / span * (time[index + 1] - time[index])


def release_figures(vectors, name, label):
    """Release time from the end of the rise it follows, the supply then and the held line errors."""
    time = np.real(vector(vectors, "time", name))
    supply = np.real(vector(vectors, "vdd", name))
    rises, worst = first_release(vectors, name)
    rise = rises[0]
    stop = rise_end(time, supply, rise, name)
    return [(f"release_{label}_us", (rise - stop) * 1e6),
            (f"release_{label}_vdd", float(np.interp(rise, time, supply))),
            (f"line_{label}_n_mv", worst["linen"] * 1e3),
            (f"line_{label}_p_mv", worst["linep"] * 1e3),
            (f"rises_{label}", len(rises))]


def paused_release(run, name):
    """Figures of the paused ramp, which must release below full supply and hold the lines after."""
    vectors = read_raw(os.path.join(run, name))
    last = {key: float(np.real(vector(vectors, key, name))[-1]) for key in STARTUP_CHECKS}
    released(last, name)
    supply = np.real(vector(vectors, "vdd", name))
    figures = release_figures(vectors, name, "pause")
    if dict(figures)["release_pause_vdd"] > supply[-1] - 2 * SUPPLY_STEP:
        raise MeasureError(f"{name}: BIAS_RDY rose only at full supply, so the pause shows nothing")
    return figures


def bench_startup(run):
    reference = read_raw(os.path.join(run, "op.raw"))
    final = {name: float(np.real(vector(reference, name, "op.raw"))[0])
             for name in STARTUP_SIGNALS + STARTUP_CHECKS}
    if final["ibias"] < 1e-6:
        raise MeasureError(f"the operating point has {final['ibias']:.3g} A of bias, the zero-current state")
    released(final, "op.raw")
    figures = [("op_ibias_ua", final["ibias"] * 1e6), ("op_icell_ua", final["icell"] * 1e6),
               ("op_icellp_ua", final["icellp"] * 1e6)]
    for ramp in ("fast", "slow"):
        name = f"startup_{ramp}.raw"
        vectors = read_raw(os.path.join(run, name))
        time = np.real(vector(vectors, "time", name))
        supply = np.real(vector(vectors, "vdd", name))
        reached = np.nonzero(supply >= (1 - 1e-6) * supply[-1])[0]
        ramp_end = time[reached[0]]
        last = {key: float(np.real(vector(vectors, key, name))[-1]) for key in STARTUP_CHECKS}
        released(last, name)

        # The start-up ends at the last rise of BIAS_RDY, which opens the bypass.
        rises = crossings(time, np.real(vector(vectors, "rdy", name)), 0.5 * supply[-1], rising=True)
        if len(rises) == 0:
            raise MeasureError(f"{name}: BIAS_RDY never rises")
        release = rises[-1] - ramp_end
        settle = max(settle_time(time, np.real(vector(vectors, key, name)), final[key],
                                 0.01 * abs(final[key]), ramp_end)
                     for key in STARTUP_SIGNALS)
        _, worst = first_release(vectors, name)
        figures.append((f"release_{ramp}_us", release * 1e6))
        figures.append(("settle_us", max(settle, release) * 1e6))
        figures.append((f"line_{ramp}_n_mv", worst["linen"] * 1e3))
        figures.append((f"line_{ramp}_p_mv", worst["linep"] * 1e3))

    return figures + paused_release(run, "startup_pause.raw")


def bench_release(run):
    figures = []
    worst = {"linen": 0.0, "linep": 0.0}
    for ramp in ("step", "fast", "slow"):
        name = f"release_{ramp}.raw"
        vectors = read_raw(os.path.join(run, name))
        time = np.real(vector(vectors, "time", name))
        supply = np.real(vector(vectors, "vdd", name))
        ramp_end = time[np.nonzero(supply >= (1 - 1e-6) * supply[-1])[0][0]]
        last = {key: float(np.real(vector(vectors, key, name))[-1]) for key in STARTUP_CHECKS}
        released(last, name)
        rises = crossings(time, np.real(vector(vectors, "rdy", name)), 0.5 * supply[-1], rising=True)
        if len(rises) == 0:
            raise MeasureError(f"{name}: BIAS_RDY never rises")
        if rises[0] < ramp_end:
            raise MeasureError(f"{name}: BIAS_RDY rose at {rises[0] * 1e6:.3g} us, "
                               f"before the supply stopped rising at {ramp_end * 1e6:.3g} us")
        _, held = first_release(vectors, name)
        figures.append((f"release_{ramp}_us", (rises[-1] - ramp_end) * 1e6))
        for key in worst:
            worst[key] = max(worst[key], abs(last[key]), held[key])
    figures.append(("line_n_mv", worst["linen"] * 1e3))
    figures.append(("line_p_mv", worst["linep"] * 1e3))
    return figures + paused_release(run, "release_pause.raw")


SLOW_RAMPS = ("1ms", "10ms")


def bench_slow_ramp(run):
    figures = []
    for ramp in SLOW_RAMPS:
        name = f"slow_ramp_{ramp}.raw"
        vectors = read_raw(os.path.join(run, name))
        time = np.real(vector(vectors, "time", name))
        supply = np.real(vector(vectors, "vdd", name))
        last = {key: float(np.real(vector(vectors, key, name))[-1]) for key in STARTUP_CHECKS}
        released(last, name)
        rises, worst = first_release(vectors, name)
        figures += [(f"rdy_{ramp}_us", rises[0] * 1e6),
                    (f"rdy_{ramp}_vdd", float(np.interp(rises[0], time, supply))),
                    (f"last_{ramp}_us", rises[-1] * 1e6),
                    (f"line_{ramp}_n_mv", worst["linen"] * 1e3),
                    (f"line_{ramp}_p_mv", worst["linep"] * 1e3),
                    (f"rises_{ramp}", len(rises))]
    return figures


DAC_CODES = {"0": 0, "p1": 1, "m1": -1}
DAC_CELLS = ("np", "nn", "pp", "pn")     # device type, then the P or N side


def code_means(vectors, name, label, keys):
    """Time averages of the vectors over the longest run of samples where the mark equals label."""
    time = np.real(vector(vectors, "time", name))
    mark = np.real(vector(vectors, "mark", name))
    inside = np.abs(mark - label) < 0.25
    if not np.any(inside):
        raise MeasureError(f"{name}: window of code {label} is missing")
    # A ramp between other labels passes through this one at a sample or two,
    # so the longest contiguous run is the window.
    edges = np.diff(np.concatenate(([0], inside.astype(int), [0])))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
    longest = int(np.argmax(stops - starts))
    begin, end = starts[longest], stops[longest]
    if begin == 0 or end == len(inside) - 1:
        raise MeasureError(f"{name}: window of code {label} touches the end of the run")
    if end - begin < 10:
        raise MeasureError(f"{name}: window of code {label} holds {end - begin + 1} samples")
    return {key: window_mean(time, np.real(vector(vectors, key, name)), time[begin], time[end])
            for key in keys}


def bench_dacmatch(run):
    name = "dacmatch.raw"
    vectors = read_raw(os.path.join(run, name))
    keys = ("vdd", "rdy", "rdyb", "linen", "linep", "i_sump", "i_sumn")
    keys += tuple(f"i_{cell}" for cell in DAC_CELLS)
    keys += tuple(f"{kind}_{cell}{part}" for kind in ("vds", "sat") for cell in DAC_CELLS for part in ("", "c"))
    means = {code: code_means(vectors, name, label, keys) for code, label in DAC_CODES.items()}
    for code in DAC_CODES:
        released(means[code], f"{name} code {code}")

    # Differential current: pulled from SUMP plus pushed into SUMN, halved.
    differential = {code: 0.5 * (means[code]["i_sump"] + means[code]["i_sumn"]) for code in DAC_CODES}
    up = differential["p1"] - differential["0"]
    down = differential["0"] - differential["m1"]
    if up <= 0 or down <= 0:
        raise MeasureError(f"{name}: steps of {up * 1e6:.3g} uA and {down * 1e6:.3g} uA have the wrong sign")

    figures = []
    for code in ("p1", "m1"):
        for cell in DAC_CELLS:
            figures.append((f"cell_{cell}_{code}_ua", means[code][f"i_{cell}"] * 1e6))
        figures.append((f"i_sump_{code}_ua", means[code]["i_sump"] * 1e6))
        figures.append((f"i_sumn_{code}_ua", means[code]["i_sumn"] * 1e6))
    figures.append(("step_p1_ua", up * 1e6))
    figures.append(("step_m1_ua", down * 1e6))
    figures.append(("step_mismatch_pct", abs(up - down) / (0.5 * (up + down)) * 100))

    # headroom of each cell and its cascode, VDS - VDSAT
    least = math.inf
    for code in ("p1", "m1"):
        for cell in DAC_CELLS:
            for part in ("", "c"):
                margin = means[code][f"vds_{cell}{part}"] - means[code][f"sat_{cell}{part}"]
                figures.append((f"sat_{cell}{part}_{code}_mv", margin * 1e3))
                least = min(least, margin)
    figures.append(("sat_min_mv", least * 1e3))
    return figures


# ------------------------------------------------------------------------------
# Clock generator timing
# ------------------------------------------------------------------------------

HOLD_PAIRS = 4            # clock pairs averaged for the alternation
HOLD_SKIP = 2             # power-up edge and the edge that enables chopping
HOLD_BEFORE = 3e-9        # edge window around each rising CLK edge
HOLD_AFTER = 40e-9


def single_crossing(time, signal, level, rising, start, stop, label):
    hits = crossings(time, signal, level, rising)
    hits = hits[(hits > start) & (hits < stop)]
    if len(hits) != 1:
        edge = "rises" if rising else "falls"
        raise MeasureError(f"{label} {edge} {len(hits)} times in the window from {start * 1e9:.2f} ns")
    return hits[0]


def hold_timing(time, clock, hold, phases, level, pairs=HOLD_PAIRS):
    """HOLD width per chop direction, gap and chop edge placement.

    phases maps ph1, ph1b, ph2 and ph2b to their waveforms, level is the
    threshold of the VDD lines. Even clocks are those on which PH1 rises.
    Times come back in seconds.
    """
    edges = clock_edges(time, clock)[HOLD_SKIP:]
    edges = edges[(edges - HOLD_BEFORE >= time[0]) & (edges + HOLD_AFTER <= time[-1])]
    if len(edges) < 2 * pairs:
        raise MeasureError(f"{len(edges)} complete clocks after the first {HOLD_SKIP}, "
                           f"{2 * pairs} are needed")
    widths = {"ph1": [], "ph2": []}
    gaps, leads, lags, falls = [], [], [], []
    for edge in edges[-2 * pairs:]:
        start, stop = edge - HOLD_BEFORE, edge + HOLD_AFTER
        rise = single_crossing(time, hold, level, True, start, stop, "HOLD")
        fall = single_crossing(time, hold, level, False, start, stop, "HOLD")
        old = "ph1" if np.interp(start, time, phases["ph1"]) > level else "ph2"
        new = "ph2" if old == "ph1" else "ph1"
        old_fall = single_crossing(time, phases[old], level, False, start, stop, old.upper())
        old_back = single_crossing(time, phases[old + "b"], level, True, start, stop, old.upper() + "B")
        new_rise = single_crossing(time, phases[new], level, True, start, stop, new.upper())
        new_back = single_crossing(time, phases[new + "b"], level, False, start, stop, new.upper() + "B")
        chops = (old_fall, old_back, new_rise, new_back)
        widths[new].append(fall - rise)
        gaps.append(new_rise - old_fall)
        leads.append(min(chops) - rise)
        lags.append(fall - max(chops))
        falls.append(fall - edge)
    if len(widths["ph1"]) != pairs or len(widths["ph2"]) != pairs:
        raise MeasureError("the chop state did not alternate from clock to clock")
    even, odd = np.mean(widths["ph1"]), np.mean(widths["ph2"])
    every = widths["ph1"] + widths["ph2"]
    return {"hold_even": even, "hold_odd": odd, "alternation": abs(even - odd),
            "hold_min": min(every), "hold_max": max(every),
            "gap_min": min(gaps), "gap_max": max(gaps),
            "lead": min(leads), "lag": min(lags), "fall": min(falls)}


def bench_holdtiming(run):
    name = "holdtiming.raw"
    vectors = read_raw(os.path.join(run, name))
    time = np.real(vector(vectors, "time", name))
    supply = np.real(vector(vectors, "supply", name))
    if np.min(supply) <= 0:
        raise MeasureError(f"{name}: supply not positive")
    phases = {key: np.real(vector(vectors, key, name)) for key in ("ph1", "ph1b", "ph2", "ph2b")}
    timing = hold_timing(time, np.real(vector(vectors, "clk", name)),
                         np.real(vector(vectors, "hold", name)), phases, 0.5 * float(np.median(supply)))
    figures = [(f"{key}_ns", timing[key] * 1e9) for key in
               ("hold_even", "hold_odd", "hold_min", "hold_max", "gap_min", "gap_max", "lead", "lag", "fall")]
    figures.insert(2, ("alternation_ps", timing["alternation"] * 1e12))
    return figures


BENCHES = {
    "function": bench_function,
    "pattern": bench_pattern,
    "stepmatch": bench_stepmatch,
    "offset": bench_offset,
    "loop": bench_loop,
    "cmloop": bench_cmloop,
    "openloop": bench_openloop,
    "coregain": bench_coregain,
    "noise": bench_noise,
    "startup": bench_startup,
    "dacmatch": bench_dacmatch,
    "release": bench_release,
    "slow_ramp": bench_slow_ramp,
    "holdtiming": bench_holdtiming,
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    run = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not run:
        print("measure.py: no run folder", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](run)
    except (MeasureError, OSError) as error:
        print(f"measure.py: {arguments[0]}: no figure: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
