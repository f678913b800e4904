# ------------------------------------------------------------------------------
# test_measure.py   known answers for the bench measurements
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil

import numpy as np
import pytest

import measure
from conftest import CASES, ROOT, write_raw

PERIOD = 156.25e-9


# ------------------------------------------------------------------------------
# Synthetic clocked runs
# ------------------------------------------------------------------------------

def clocked_run(levels, clocks_each, ripple=0.02, tail_clocks=2, points_per_clock=40):
    """A run of segments 1..n at the given output levels, with chop ripple."""
    total = len(levels) * clocks_each + tail_clocks + 1
    sample = np.arange(total * points_per_clock + 1)
    time = sample * PERIOD / points_per_clock
    number = sample // points_per_clock
    clock = np.where(sample % points_per_clock < points_per_clock // 2, 1.2, 0.0)
    mark = np.zeros_like(time)
    vout = np.zeros_like(time)
    for index, level in enumerate(levels):
        inside = (number >= 1 + index * clocks_each) & (number < 1 + (index + 1) * clocks_each)
        mark[inside] = index + 1
        vout[inside] = level
    # chop ripple: a square wave of two clocks, which whole even windows cancel
    vout += ripple * np.where(number % 2 == 0, 1.0, -1.0)
    settled = {"supply": np.full_like(time, 3.3), "ready": np.full_like(time, 3.3),
               "rdyb": np.zeros_like(time), "nline": np.full_like(time, 2e-4),
               "pline": np.full_like(time, -3e-4)}
    return {"time": time, "clk": clock, "mark": mark, "vout": vout} | settled


def run_bench(tmp_path, bench, vectors, name="tran.raw"):
    write_raw(os.path.join(tmp_path, name), vectors)
    return dict(getattr(measure, f"bench_{bench}")(str(tmp_path)))


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_raw_round_trip(tmp_path):
    path = os.path.join(tmp_path, "a.raw")
    write_raw(path, {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([1.5, -2.0, 3.25])})
    vectors = measure.read_raw(path)
    assert list(vectors["v(a)"]) == [1.5, -2.0, 3.25]


def test_raw_complex(tmp_path):
    path = os.path.join(tmp_path, "a.raw")
    write_raw(path, {"frequency": np.array([1.0, 10.0]) + 0j, "loopgain": np.array([3 - 4j, 1j])},
              plot="AC Analysis")
    assert measure.read_raw(path)["loopgain"][0] == 3 - 4j


@pytest.mark.parametrize("case", ["raw_truncated.txt", "raw_bad_value.txt", "raw_no_header.txt",
                                  "raw_empty.txt"])
def test_raw_garbled_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(os.path.join(CASES, case))


def test_raw_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(os.path.join(tmp_path, "absent.raw"))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(time, signal, 1.0, rising=True) == pytest.approx([0.5])
    assert measure.crossings(time, signal, 1.0, rising=False) == pytest.approx([2.5])


def test_window_mean_ramp_on_uneven_grid():
    time = np.array([0.0, 0.1, 0.5, 2.0, 4.0])
    assert measure.window_mean(time, 3 * time, 1.0, 3.0) == pytest.approx(6.0)


def test_window_mean_outside_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)


def test_segment_window_is_last_whole_clocks():
    run = clocked_run([0.0, 1.0], 20)
    edges = measure.clock_edges(run["time"], run["clk"])
    start, stop = measure.segment_window(run["time"], run["mark"], edges, 2, 8)
    assert (stop - start) == pytest.approx(8 * PERIOD, rel=1e-3)
    assert stop == pytest.approx(40 * PERIOD - PERIOD / 80, abs=PERIOD / 200)


def test_segment_ignores_a_later_ramp_through_its_label():
    run = clocked_run([0.0, 1.0, 2.0], 20)
    last = np.nonzero(run["mark"] == 3)[0][-1]
    run["mark"][last + 1] = 2.0
    run["vout"][last + 1] = 50.0
    edges = measure.clock_edges(run["time"], run["clk"])
    start, stop = measure.segment_window(run["time"], run["mark"], edges, 2, 8)
    assert stop < 41 * PERIOD
    assert measure.segment_mean(run["time"], run["vout"], run["mark"], edges, 2, 8) == pytest.approx(
        1.0, abs=1e-9)


def test_segment_too_short_fails():
    run = clocked_run([0.0, 1.0], 6)
    edges = measure.clock_edges(run["time"], run["clk"])
    with pytest.raises(measure.MeasureError):
        measure.segment_window(run["time"], run["mark"], edges, 2, 8)


def test_odd_window_fails():
    run = clocked_run([0.0, 1.0], 20)
    edges = measure.clock_edges(run["time"], run["clk"])
    with pytest.raises(measure.MeasureError):
        measure.segment_window(run["time"], run["mark"], edges, 2, 7)


def test_settle_time():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1.0 - np.exp(-np.maximum(time - 1e-6, 0) / 1e-6)
    settle = measure.settle_time(time, signal, 1.0, 0.01, 1e-6)
    assert settle == pytest.approx(math.log(100) * 1e-6, rel=1e-3)


def test_unsettled_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0.5, 0.01, 0.0)


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------

def two_pole_loop(dc_gain, first_pole, second_pole):
    frequency = np.logspace(0, 9, 901)
    s = 1j * frequency
    return frequency, dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def test_phase_margin_two_poles():
    frequency, gain = two_pole_loop(1e4, 100.0, 1e6)
    ugf, margin = measure.phase_margin(frequency, gain)
    # |T| = 1 where (f/100) * sqrt(1 + (f/1e6)^2) = 1e4
    expected_ugf = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected_margin = 180 - 90 - math.degrees(math.atan(expected_ugf / 1e6))
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_phase_margin_sees_halved_second_pole():
    frequency, gain = two_pole_loop(1e4, 100.0, 0.5e6)
    _, margin = measure.phase_margin(frequency, gain)
    assert margin < 45


def test_positive_feedback_fails():
    frequency, gain = two_pole_loop(1e4, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -gain)


def test_loop_below_one_fails():
    frequency, gain = two_pole_loop(0.5, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, gain)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_band_rms_white_and_flicker():
    frequency = np.logspace(0, 7, 701)
    white = np.full_like(frequency, 10e-9)
    assert measure.band_rms(frequency, white) == pytest.approx(10e-9 * math.sqrt(19980), rel=1e-3)
    flicker = 1e-6 / np.sqrt(frequency)
    assert measure.band_rms(frequency, flicker) == pytest.approx(1e-6 * math.sqrt(math.log(1000)),
                                                                 rel=1e-3)


def test_band_not_covered_fails():
    frequency = np.logspace(2, 7, 101)
    with pytest.raises(measure.MeasureError):
        measure.band_rms(frequency, np.ones_like(frequency))


def test_chopped_device_counts_at_white_floor():
    frequency = np.logspace(1, 7, 601)
    other = np.full_like(frequency, 20e-9)
    chopped = 5e-9 * np.sqrt(1 + 1e5 / frequency)
    total = np.sqrt(other ** 2 + chopped ** 2)
    gain = np.ones_like(frequency) * (1 + 0j)
    result = measure.chopped_floor_noise(frequency, total, [chopped], gain)
    floor = 5e-9 * math.sqrt(1 + 0.1)
    assert result == pytest.approx(math.sqrt(20e-9 ** 2 + floor ** 2) * math.sqrt(19980), rel=1e-3)


def test_chopped_floor_follows_gain():
    frequency = np.logspace(1, 7, 601)
    chopped = np.full_like(frequency, 5e-9)
    gain = np.where(frequency < 1e5, 2.0, 1.0) + 0j
    chopped_at_output = chopped * np.abs(gain)
    result = measure.chopped_floor_noise(frequency, chopped_at_output, [chopped_at_output], gain)
    assert result == pytest.approx(10e-9 * math.sqrt(19980), rel=1e-3)


# ------------------------------------------------------------------------------
# Benches on synthetic runs
# ------------------------------------------------------------------------------

def test_function_step_and_power(tmp_path):
    run = clocked_run([0.003, 1.053], 40)
    run["power"] = np.where(run["mark"] == 2, 3.1e-3, 2.9e-3)
    figures = run_bench(tmp_path, "function", run)
    assert figures["step_v"] == pytest.approx(1.05, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(3.1, rel=1e-6)


def test_function_step_keeps_its_sign(tmp_path):
    run = clocked_run([0.0, -1.05], 40)
    run["power"] = np.full_like(run["time"], 3e-3)
    assert run_bench(tmp_path, "function", run)["step_v"] == pytest.approx(-1.05, abs=1e-6)


@pytest.mark.parametrize("paired, alternating", [(0.5270, 0.5250), (0.5250, 0.5270)])
def test_pattern_error_in_both_orders(tmp_path, paired, alternating):
    write_raw(os.path.join(tmp_path, "paired.raw"), clocked_run([paired], 70))
    figures = run_bench(tmp_path, "pattern", clocked_run([alternating], 70), "alternating.raw")
    assert figures["error_pct"] == pytest.approx(0.002 / 1.052 * 100, rel=1e-4)


def sequence_run(levels, clocks_each=32, lead_clocks=3, tail_clocks=3, chop_on=4):
    """A test-mode run: segments of levels, each strobed on its last clock."""
    run = clocked_run([0.0] * (len(levels) * clocks_each // 32 + 1), 32, ripple=0.0,
                      tail_clocks=lead_clocks + tail_clocks + len(levels) * clocks_each)
    time = run["time"]
    # clock k rises at k * PERIOD; outputs follow 2.5 ns later
    clock = np.floor((time - 2.5e-9) / PERIOD)
    vout = np.zeros_like(time)
    strobe = np.zeros_like(time)
    chop = np.zeros_like(time)
    for index, level in enumerate(levels):
        first = lead_clocks + index * clocks_each
        inside = (clock >= first) & (clock < first + clocks_each)
        vout[inside] = level
        strobe[clock == first + clocks_each - 1] = 1.2
        chop[inside] = 1.2 if index >= chop_on else 0.0
    end = lead_clocks + len(levels) * clocks_each
    chop[clock >= end] = 1.2
    done = np.where(clock >= end, 1.2, 0.0)
    return run | {"vout": vout, "strobe": strobe, "done": done, "en_s": chop}


def stepmatch_levels(up, down, off_up=1.0, off_down=1.0):
    return [0.0, off_up, 0.0, -off_down, 0.0, up, 0.0, -down]


@pytest.mark.parametrize("up, down", [(1.05, 1.02), (1.02, 1.05)])
def test_stepmatch_in_both_orders(tmp_path, up, down):
    figures = run_bench(tmp_path, "stepmatch", sequence_run(stepmatch_levels(up, down)))
    assert figures["mismatch_pct"] == pytest.approx(0.03 / 1.035 * 100, rel=1e-4)
    assert figures["step_v"] == pytest.approx(1.035, rel=1e-6)


def test_stepmatch_chopping_on_half_only(tmp_path):
    levels = stepmatch_levels(1.05, 1.05, off_up=2.1, off_down=1.05)
    figures = run_bench(tmp_path, "stepmatch", sequence_run(levels))
    assert figures["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_v"] == pytest.approx(1.05, rel=1e-9)
    assert figures["off_step_v"] == pytest.approx(1.575, rel=1e-9)


def test_stepmatch_steps_from_each_zero(tmp_path):
    levels = [0.0, 1.0, 0.0, -1.0, 0.01, 1.06, -0.02, -1.0]
    figures = run_bench(tmp_path, "stepmatch", sequence_run(levels))
    assert figures["step_up_v"] == pytest.approx(1.05, abs=1e-9)
    assert figures["step_down_v"] == pytest.approx(0.98, abs=1e-9)
    assert figures["mismatch_pct"] == pytest.approx(0.07 / 1.015 * 100, rel=1e-6)


def test_stepmatch_reads_the_last_clocks_before_the_strobe(tmp_path):
    run = sequence_run(stepmatch_levels(1.05, 1.05))
    # an unsettled start of the +1 segment, outside its last 8 clocks
    clock = np.floor((run["time"] - 2.5e-9) / PERIOD)
    run["vout"][(clock >= 3 + 5 * 32) & (clock < 3 + 5 * 32 + 22)] = 0.5
    figures = run_bench(tmp_path, "stepmatch", run)
    assert figures["step_up_v"] == pytest.approx(1.05, abs=1e-9)


def test_stepmatch_cut_short_gives_no_figure(tmp_path):
    run = sequence_run(stepmatch_levels(1.05, 1.05))
    keep = run["time"] < (3 + 7.5 * 32) * PERIOD
    cut = {name: values[keep] for name, values in run.items()}
    assert measure.main(["stepmatch", str(tmp_path)]) == 1
    write_raw(os.path.join(tmp_path, "tran.raw"), cut)
    assert measure.main(["stepmatch", str(tmp_path)]) == 1


def test_stepmatch_missing_strobe_fails(tmp_path):
    run = sequence_run(stepmatch_levels(1.05, 1.05))
    clock = np.floor((run["time"] - 2.5e-9) / PERIOD)
    run["strobe"][clock == 3 + 6 * 32 - 1] = 0.0
    with pytest.raises(measure.MeasureError, match="strobes"):
        run_bench(tmp_path, "stepmatch", run)


def test_stepmatch_wrong_chop_state_fails(tmp_path):
    run = sequence_run(stepmatch_levels(1.05, 1.05), chop_on=8)
    with pytest.raises(measure.MeasureError, match="chop state"):
        run_bench(tmp_path, "stepmatch", run)


def test_stepmatch_without_done_fails(tmp_path):
    run = sequence_run(stepmatch_levels(1.05, 1.05))
    run["done"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError, match="tm_done"):
        run_bench(tmp_path, "stepmatch", run)


def test_stepmatch_wrong_sign_fails(tmp_path):
    run = sequence_run([0.0, 1.0, 0.0, -1.0, 0.0, -1.05, 0.0, 1.05])
    with pytest.raises(measure.MeasureError, match="sign"):
        run_bench(tmp_path, "stepmatch", run)


@pytest.mark.parametrize("line", ["nline", "pline"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_unsettled_gate_line_gives_no_figure(tmp_path, line, sign):
    run = clocked_run([0.0, 1.05], 40)
    run[line] = np.where(run["time"] > 30 * PERIOD, sign * 1.2e-3, 0.0)
    with pytest.raises(measure.MeasureError, match="gate line"):
        run_bench(tmp_path, "offset", run)


def test_worst_line_is_printed(tmp_path, capsys):
    run_bench(tmp_path, "offset", clocked_run([0.0], 40))
    assert "line_mv = 0.3\n" in capsys.readouterr().out


@pytest.mark.parametrize("vector, level, text", [("ready", 1.5, "BIAS_RDY"), ("rdyb", 1.5, "bypass")])
def test_unreleased_bias_gives_no_figure(tmp_path, vector, level, text):
    run = clocked_run([0.0], 40)
    run[vector] = np.where(np.abs(run["time"] - 20 * PERIOD) < PERIOD, level, run[vector])
    with pytest.raises(measure.MeasureError, match=text):
        run_bench(tmp_path, "offset", run)


def test_missing_bias_vector_fails(tmp_path):
    run = clocked_run([0.0], 40)
    del run["rdyb"]
    with pytest.raises(measure.MeasureError, match="rdyb"):
        run_bench(tmp_path, "offset", run)


def test_offset_is_mean_over_whole_clocks(tmp_path):
    run = clocked_run([-0.0008], 40, ripple=0.05)
    assert run_bench(tmp_path, "offset", run)["vos_mv"] == pytest.approx(0.8, rel=1e-6)


def offset_ramp(slope_per_clock):
    run = clocked_run([-0.0008], 40, ripple=0.05)
    run["vout"] = run["vout"] + slope_per_clock * run["time"] / PERIOD
    return run


@pytest.mark.parametrize("slope", [0.5e-6, -0.5e-6])
def test_offset_drift_is_difference_of_halves(tmp_path, capsys, slope):
    figures = run_bench(tmp_path, "offset", offset_ramp(slope))
    assert f"drift_uv = {slope * 8e6:g}\n" in capsys.readouterr().out
    assert figures["vos_mv"] == pytest.approx(0.8 - slope * 32e3, abs=2e-5)


@pytest.mark.parametrize("slope", [1e-6, -1e-6])
def test_offset_still_settling_gives_no_figure(tmp_path, slope):
    with pytest.raises(measure.MeasureError, match="moves by"):
        run_bench(tmp_path, "offset", offset_ramp(slope))


def test_offset_start_off_code_zero_gives_no_figure(tmp_path):
    run = clocked_run([0.0003], 40)
    run["vout"] = run["vout"] + 1.1 * np.exp(-run["time"] / 0.8e-6)
    with pytest.raises(measure.MeasureError, match="moves by"):
        run_bench(tmp_path, "offset", run)


# ------------------------------------------------------------------------------
# Static operating point
# ------------------------------------------------------------------------------

def write_point(folder, state, vout, ph1=3.3, ph2=0.0, rfb=20e3, **changes):
    values = {"vdd": 3.3, "vout": vout, "ibdac": 30e-6, "rfb": rfb,
              "ph1": ph1, "ph1b": 3.3 - ph1, "ph2": ph2, "ph2b": 3.3 - ph2,
              "bias_rdy": 3.3, "rdyb": 0.0, "vbn_error": 0.2e-3, "vbp_error": -0.3e-3}
    values.update(changes)
    write_raw(os.path.join(folder, f"op{state}.raw"),
              {name: np.array([value]) for name, value in values.items()}, plot="Operating Point")


def write_state_point(folder, state, **changes):
    write_point(folder, state, 1.2, ph1=3.3 * (1 - state), ph2=3.3 * state, **changes)


def test_static_point_at_code_one(tmp_path, capsys):
    write_point(tmp_path, 0, 1.15)
    measure.static_point(str(tmp_path), 0)
    assert "op0_vout = 1.15" in capsys.readouterr().out


@pytest.mark.parametrize("vout", [0.0, -1.2, 1.35])
def test_static_point_wrong_code_fails(tmp_path, vout):
    write_point(tmp_path, 0, vout)
    with pytest.raises(measure.MeasureError):
        measure.static_point(str(tmp_path), 0)


def test_static_point_follows_resistor_corner(tmp_path):
    write_point(tmp_path, 0, 1.08, rfb=18e3)
    measure.static_point(str(tmp_path), 0)
    write_point(tmp_path, 0, 1.08, rfb=22e3)
    with pytest.raises(measure.MeasureError):
        measure.static_point(str(tmp_path), 0)


def test_static_point_wrong_phase_fails(tmp_path):
    write_point(tmp_path, 1, 1.2, ph1=3.3, ph2=0.0)
    with pytest.raises(measure.MeasureError):
        measure.static_point(str(tmp_path), 1)


def test_static_point_half_phase_fails(tmp_path):
    write_point(tmp_path, 0, 1.2, ph1=2.9)
    with pytest.raises(measure.MeasureError):
        measure.static_point(str(tmp_path), 0)


@pytest.mark.parametrize("changes", [{"bias_rdy": 0.0}, {"bias_rdy": 2.9}, {"rdyb": 3.3},
                                     {"rdyb": 0.4}, {"vbn_error": 1.2e-3}, {"vbn_error": -1.2e-3},
                                     {"vbp_error": 1.2e-3}, {"vbp_error": -1.2e-3}])
def test_static_point_refuses_bypass_or_unsettled_line(tmp_path, changes):
    write_state_point(tmp_path, 0, **changes)
    with pytest.raises(measure.MeasureError):
        measure.static_point(str(tmp_path), 0)


def test_static_point_accepts_lines_within_one_millivolt(tmp_path, capsys):
    write_state_point(tmp_path, 1, vbn_error=-0.9e-3, vbp_error=0.9e-3)
    measure.static_point(str(tmp_path), 1)
    output = capsys.readouterr().out
    assert "op1_bias_rdy = 3.3" in output and "op1_vbn_error = -0.0009" in output


def test_static_points_name_faults_of_both_states(tmp_path):
    write_state_point(tmp_path, 0, vbn_error=2e-3)
    write_point(tmp_path, 1, 1.2, ph1=3.3, ph2=0.0)
    with pytest.raises(measure.MeasureError) as error:
        measure.static_points(str(tmp_path))
    assert "vbn 2 mV off its reference" in str(error.value)
    assert "in chop state 1, off its rail" in str(error.value)


def test_static_point_without_ready_flag_fails(tmp_path):
    values = {"vdd": 3.3, "vout": 1.2, "ibdac": 10e-6, "rfb": 20e3,
              "ph1": 3.3, "ph1b": 0.0, "ph2": 0.0, "ph2b": 3.3}
    write_raw(os.path.join(tmp_path, "op0.raw"),
              {name: np.array([value]) for name, value in values.items()}, plot="Operating Point")
    with pytest.raises(measure.MeasureError):
        measure.static_point(str(tmp_path), 0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_missing_run_prints_no_figure(tmp_path, capsys):
    assert measure.main(["function", str(tmp_path)]) == 1
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, re.MULTILINE)


def test_unknown_bench_is_usage_error():
    assert measure.main(["unknown"]) == 2


def test_garbled_run_prints_no_figure(tmp_path):
    shutil.copy(os.path.join(CASES, "raw_bad_value.txt"), os.path.join(tmp_path, "tran.raw"))
    assert measure.main(["function", str(tmp_path)]) == 1


def test_vector_found_under_its_type_name():
    assert measure.vector({"i(ibdac)": np.array([1.0])}, "ibdac")[0] == 1.0
    with pytest.raises(measure.MeasureError):
        measure.vector({"v(other)": np.array([1.0])}, "ibdac")


# ------------------------------------------------------------------------------
# Static benches on synthetic runs
# ------------------------------------------------------------------------------

def write_loop(folder, state, second_pole, open_loop_gain=3e4):
    write_state_point(folder, state)
    frequency, gain = two_pole_loop(1e4, 100.0, second_pole)
    write_raw(os.path.join(folder, f"loop{state}.raw"),
              {"frequency": frequency + 0j, "loopgain": gain,
               "gain": open_loop_gain / (1 + 1j * frequency / 50.0)}, plot="AC Analysis")


@pytest.mark.parametrize("poles", [(1e6, 0.5e6), (0.5e6, 1e6)])
def test_loop_bench_prints_both_states_in_either_order(tmp_path, poles):
    for state, second_pole in enumerate(poles):
        write_loop(tmp_path, state, second_pole)
    margins = [value for name, value in measure.bench_loop(str(tmp_path)) if name == "pm_deg"]
    expected = [measure.phase_margin(*two_pole_loop(1e4, 100.0, pole))[1] for pole in poles]
    assert margins == pytest.approx(expected, abs=1e-9)
    assert (margins[0] > 45 > margins[1]) == (poles[0] > poles[1])


def test_loop_bench_with_wrong_point_fails(tmp_path):
    for state in (0, 1):
        write_loop(tmp_path, state, 1e6)
        write_point(tmp_path, state, 0.0, ph1=3.3 * (1 - state), ph2=3.3 * state)
    assert measure.main(["loop", str(tmp_path)]) == 1


@pytest.mark.parametrize("gains", [(3e4, 1e4), (1e4, 3e4)])
def test_openloop_gain_from_the_loop_sweep(tmp_path, gains):
    for state, gain in enumerate(gains):
        write_loop(tmp_path, state, 1e6, open_loop_gain=gain)
    figures = [value for name, value in measure.bench_openloop(str(tmp_path)) if name == "gain_db"]
    # the sweep starts at 1 Hz, a fiftieth of the pole
    expected = [20 * math.log10(gain / math.hypot(1, 1 / 50.0)) for gain in gains]
    assert figures == pytest.approx(expected, abs=1e-6)


def test_openloop_without_gain_vector_fails(tmp_path):
    for state in (0, 1):
        write_state_point(tmp_path, state)
        frequency, gain = two_pole_loop(1e4, 100.0, 1e6)
        write_raw(os.path.join(tmp_path, f"loop{state}.raw"),
                  {"frequency": frequency + 0j, "loopgain": gain}, plot="AC Analysis")
    assert measure.main(["openloop", str(tmp_path)]) == 1


def write_core(folder, state, gain, outp=1.66, outn=1.66, vcm=1.65, inp=None, inn=None):
    inp = outn if inp is None else inp
    inn = outp if inn is None else inn
    write_raw(os.path.join(folder, f"corepoint{state}.raw"),
              {"v(outp)": np.array([outp]), "v(outn)": np.array([outn]), "v(inp)": np.array([inp]),
               "v(inn)": np.array([inn]), "v(vcm)": np.array([vcm])},
              plot="Operating Point")
    frequency, loop = two_pole_loop(gain, 10.0, 1e9)
    write_raw(os.path.join(folder, f"coregain{state}.raw"),
              {"frequency": frequency + 0j, "gain": loop}, plot="AC Analysis")


@pytest.mark.parametrize("gains", [(1e6, 1e4), (1e4, 1e6)])
def test_core_gain_in_either_order(tmp_path, gains):
    for state, gain in enumerate(gains):
        write_core(tmp_path, state, gain)
    figures = dict()
    for name, value in measure.bench_coregain(str(tmp_path)):
        figures.setdefault(name, []).append(value)
    # the sweep starts at 1 Hz, a tenth of the pole
    expected = [20 * math.log10(gain / math.hypot(1, 1 / 10.0)) for gain in gains]
    assert figures["gain_db"] == pytest.approx(expected, abs=1e-6)
    # one pole: unity gain near gain times the pole
    for ugf, gain in zip(figures["ugf_mhz"], gains):
        assert ugf == pytest.approx(gain * 10.0 / 1e6, rel=0.05)


@pytest.mark.parametrize("point", [dict(outp=1.9, outn=1.9), dict(outp=1.70, outn=1.62),
                                   dict(inp=-0.02), dict(inn=1.662)])
def test_core_gain_refuses_a_wrong_point(tmp_path, point):
    for state in (0, 1):
        write_core(tmp_path, state, 1e5, **point)
    assert measure.main(["coregain", str(tmp_path)]) == 1


def test_core_gain_without_sweep_fails(tmp_path):
    for state in (0, 1):
        write_core(tmp_path, state, 1e5)
    os.remove(os.path.join(tmp_path, "coregain1.raw"))
    assert measure.main(["coregain", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Common-mode loop on a synthetic network
# ------------------------------------------------------------------------------

# The core output (x) sinks g_out v_x + g_cmfb v_s + g_second v_y, the load
# side (y) takes g_load v_y and the sense inputs (s) take g_sense v_s. The
# probe puts v_y = v_x + v_probe and injects i_probe into y, and the sense
# source puts v_s = v_y + v_sense. The whole return ratio is
# (g_cmfb + g_second) / (g_out + g_load + g_sense), and with the CMFB held it
# is g_second / (g_out + g_load).
G_OUT, G_LOAD, G_SENSE = 1e-4, 2e-4, 2e-6
G_SECOND = -300 * (G_OUT + G_LOAD)


def cm_network(target):
    """Injection results of a network whose whole return ratio is target."""
    g_cmfb = target * (G_OUT + G_LOAD + G_SENSE) - G_SECOND
    total = G_OUT + g_cmfb + G_SECOND + G_LOAD + G_SENSE

    def solve(v_probe, i_probe, v_sense):
        # unknown v_y from the current balance at the break
        v_y = (i_probe + G_OUT * v_probe - (g_cmfb + G_SENSE) * v_sense) / total
        v_x = v_y - v_probe
        v_s = v_y + v_sense
        i_x = G_OUT * v_x + g_cmfb * v_s + G_SECOND * v_y
        return {"vx": v_x, "vy": v_y, "vs": v_s, "ix": i_x, "iy": i_probe - i_x}

    return solve(1, 0, 0), solve(0, 2, 0), solve(0, 0, 1)


def write_cm(folder, state, target, frequency):
    write_state_point(folder, state)
    for prefix, result in zip(("cmv", "cmi", "cms"), cm_network(target)):
        write_raw(os.path.join(folder, f"{prefix}{state}.raw"),
                  dict(frequency=frequency + 0j, **result), plot="AC Analysis")


def test_double_injection_recovers_return_ratio():
    frequency, target = two_pole_loop(1e4, 100.0, 1e6)
    voltage, current, _ = cm_network(target)
    tian = measure.cm_injections(voltage, current)
    assert np.allclose(tian, target, rtol=1e-9)
    # neither injection alone is right on this network
    voltage_only = -voltage["vx"] / voltage["vy"]
    current_only = current["ix"] / current["iy"]
    assert abs(voltage_only[0] / target[0] - 1) > 0.1 and abs(current_only[0] / target[0] - 1) > 0.1
    # the two runs exchanged, or the two sides of the break exchanged, give a wrong answer
    with pytest.raises(measure.MeasureError):
        measure.cm_injections(current, voltage)
    sides = measure.double_injection(1 / voltage_only, 1 / current_only)
    assert abs(sides[0] / target[0] - 1) > 0.1


def test_held_cmfb_gives_second_path():
    frequency, target = two_pole_loop(1e4, 100.0, 1e6)
    second = measure.cm_injections(*cm_network(target))
    assert np.allclose(second, G_SECOND / (G_OUT + G_LOAD), rtol=1e-9)
    assert second[0].real == pytest.approx(-300, rel=1e-9)


@pytest.mark.parametrize("poles", [(1e6, 0.4e6), (0.4e6, 1e6)])
def test_cmloop_bench_in_either_order(tmp_path, poles):
    expected = []
    for state, pole in enumerate(poles):
        frequency, target = two_pole_loop(1e4, 100.0, pole)
        write_cm(tmp_path, state, target, frequency)
        expected.append(measure.phase_margin(frequency, target)[1])
    figures = measure.bench_cmloop(str(tmp_path))
    margins = [value for name, value in figures if name == "pm_deg"]
    assert margins == pytest.approx(expected, abs=1e-6)
    assert expected[0] > expected[1] if poles[0] > poles[1] else expected[0] < expected[1]
    assert [value for name, value in figures if name == "return_dc"] == pytest.approx([1e4] * 2, rel=2e-4)
    assert [value for name, value in figures if name == "second_path_dc"] == pytest.approx([-300] * 2,
                                                                                          rel=1e-6)


def test_cmloop_known_margin():
    frequency, target = two_pole_loop(1e4, 100.0, 1e6)
    ugf, margin = measure.phase_margin(frequency, measure.cm_injections(*cm_network(target)[:2]))
    expected_ugf = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected_ugf / 1e6)), abs=0.5)


def test_cmloop_positive_feedback_gives_no_figure(tmp_path):
    frequency, target = two_pole_loop(-50.0, 100.0, 1e6)
    for state in (0, 1):
        write_cm(tmp_path, state, target, frequency)
    assert measure.main(["cmloop", str(tmp_path)]) == 1


@pytest.mark.parametrize("damage", ["missing", "garbled", "grid"])
def test_cmloop_damaged_run_gives_no_figure(tmp_path, damage):
    frequency, target = two_pole_loop(1e4, 100.0, 1e6)
    for state in (0, 1):
        write_cm(tmp_path, state, target, frequency)
    path = os.path.join(tmp_path, "cmi1.raw")
    if damage == "missing":
        os.remove(path)
    elif damage == "garbled":
        shutil.copy(os.path.join(CASES, "raw_bad_value.txt"), path)
    else:
        results = cm_network(target)[1]
        write_raw(path, dict(frequency=frequency * 1.01 + 0j, **results), plot="AC Analysis")
    assert measure.main(["cmloop", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Chopped devices from the netlist
# ------------------------------------------------------------------------------

RUN_DECK = """* run at tt
.include cells.spice
.subckt blechop_open VDD VSS INP INN OUTP OUTN PH1 PH1B PH2 PH2B
XCORE VDD VSS ib vcm PH1 PH1B PH2 PH2B INP INN OUTP OUTN OUTP OUTN
+ blechop_core
XM9 vcm vcm VSS VSS sg13_hv_nmos w=1u l=1u
.ends blechop_open
XOPEN vdd 0 sumn sump outp outn ph1 ph1b ph2 ph2b blechop_open
.control
* a control line that looks like an instance
x1 = 2
.endc
.end
"""

FLAT_CHOPPED = ["x0", "x1", "x2", "x3", "x4", "x7", "x8", "x9", "x10", "x11", "x12", "x13", "x14"]
HIERARCHICAL_CHOPPED = [f"xchopper_in_{index}.x{device}" for index in (0, 1) for device in range(4)] + [
    "xpair_quad_0.x0", "xpair_quad_0.x1", "xpair_quad_0.x3", "x1", "x2", "x3"]


def run_folder(folder, case):
    shutil.copy(os.path.join(CASES, case), os.path.join(folder, "cells.spice"))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(RUN_DECK)
    return os.path.join(folder, "run.sp")


@pytest.mark.parametrize("case, chopped", [("core_extracted_flat.spice", FLAT_CHOPPED),
                                           ("core_extracted_hier.spice", HIERARCHICAL_CHOPPED)])
def test_chopped_devices_found_by_nets(tmp_path, case, chopped):
    devices = measure.chopped_devices(run_folder(tmp_path, case))
    assert sorted(path for path, _ in devices) == sorted(f"xopen.xcore.{name}" for name in chopped)
    cells = dict(devices)
    assert cells["xopen.xcore.x1"] == "sg13_hv_pmos" if "hier" in case else "sg13_hv_nmos"


def test_schematic_core_gives_the_named_devices(tmp_path):
    shutil.copy(os.path.join(ROOT, "circuit", "blechop_core.spice"),
                os.path.join(tmp_path, "cells.spice"))
    with open(os.path.join(tmp_path, "run.sp"), "w") as handle:
        handle.write(RUN_DECK)
    devices = sorted(path.split(".")[-1] for path, _ in measure.chopped_devices(str(tmp_path / "run.sp")))
    assert devices == sorted(["xm1a", "xm1b", "xm2a", "xm2b", "xmta", "xmtb", "xso1", "xso2", "xso3",
                              "xso4"] + [f"xsi{index}{kind}" for index in range(1, 5) for kind in "np"])


def assert_netlist_fails(folder, cells):
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(RUN_DECK)
    with pytest.raises(measure.MeasureError):
        measure.chopped_devices(os.path.join(folder, "run.sp"))


def test_core_without_folding_labels_fails(tmp_path):
    with open(os.path.join(CASES, "core_extracted_flat.spice")) as handle:
        text = handle.read().replace("FOLDB", "a_10_20#")
    assert_netlist_fails(tmp_path, text)


@pytest.mark.parametrize("text", ["", ".subckt blechop_core A B\nX0 A B sg13_hv_nmos w=1u\n",
                                  "+ w=1u\n"])
def test_garbled_netlist_fails(tmp_path, text):
    assert_netlist_fails(tmp_path, text)


def test_missing_run_deck_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.chopped_devices(str(tmp_path / "run.sp"))


def write_noise(folder, state, devices, chopped_flicker_corner=1e5):
    frequency = np.logspace(1, math.log10(2e6), 200)
    chopped = 6e-9 * np.sqrt(1 + chopped_flicker_corner / frequency)
    other = np.full_like(frequency, 40e-9)
    tail = 10e-9 * np.sqrt(1e5 / frequency)
    total = np.sqrt(other ** 2 + tail ** 2 + len(devices) * chopped ** 2)
    gain = np.full_like(frequency, 1.05)
    vectors = {"frequency": frequency, "inoise_spectrum": total / gain, "onoise_spectrum": total,
               "onoise_n.xopen.xcore.x6.nsg13_hv_nmos": tail}
    for path, cell in devices:
        vectors[f"onoise_n.{path}.n{cell}"] = chopped
    write_raw(os.path.join(folder, f"noise{state}.raw"), vectors, plot="Noise Spectral Density Curves")
    floor = 6e-9 * math.sqrt(1 + chopped_flicker_corner / 1e6)
    return measure.band_rms(frequency, np.sqrt(other ** 2 + tail ** 2 + len(devices) * floor ** 2))


def test_noise_bench_floor(tmp_path):
    devices = measure.chopped_devices(run_folder(tmp_path, "core_extracted_flat.spice"))
    for state in (0, 1):
        write_state_point(tmp_path, state)
        expected = write_noise(tmp_path, state, devices)
    figures = measure.bench_noise(str(tmp_path))
    floors = [value for name, value in figures if name == "vn_uvrms"]
    assert floors == pytest.approx([expected * 1e6] * 2, rel=2e-3)
    assert all(value > floors[0] * 1.2 for name, value in figures if name == "vn_full_uvrms")


def test_noise_bench_device_without_vector_fails(tmp_path):
    devices = measure.chopped_devices(run_folder(tmp_path, "core_extracted_flat.spice"))
    for state in (0, 1):
        write_state_point(tmp_path, state)
        write_noise(tmp_path, state, devices[1:])
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(str(tmp_path))


STARTUP_FINAL = {"ibias": 30e-6, "icell": 30e-6, "icellp": 30e-6, "vcm_out": 1.65,
                 "vdd": 3.3, "rdy": 3.3, "rdyb": 0.0, "linen": 0.2e-3, "linep": -0.2e-3}


def write_startup_point(folder, **changes):
    values = dict(STARTUP_FINAL, **changes)
    write_raw(os.path.join(folder, "op.raw"), {name: np.array([value]) for name, value in values.items()},
              plot="Operating Point")


def write_startup(folder, ramp, settle_tau, release, line=0.2e-3):
    time = np.linspace(0, 160e-6, 16001)
    supply = 3.3 * np.minimum(time / ramp, 1.0)
    response = 1 - np.exp(-np.maximum(time - ramp, 0) / settle_tau)
    ready = np.where(time > ramp + release, supply, 0.0)
    vectors = {"time": time, "vdd": supply}
    for name in ("ibias", "icell", "icellp", "vcm_out"):
        vectors[name] = STARTUP_FINAL[name] * response
    vectors.update(rdy=ready, rdyb=supply - ready, linen=line * response, linep=-line * response)
    write_raw(os.path.join(folder, f"startup_{'fast' if ramp < 10e-6 else 'slow'}.raw"), vectors)


def write_startup_pause(folder, release=15e-6, line=(0.2e-3, -0.3e-3), pause=2.6, glitch=None, stuck=False):
    time = np.linspace(0, 220e-6, 22001)
    supply = np.interp(time, [0, 100e-6, 140e-6, 200e-6, 1], [0, pause, pause, 3.3, 3.3])
    ready = np.where(time > 100e-6 + release, supply, 0.0)
    if stuck:
        ready = np.zeros_like(time)
    linen = np.full_like(time, line[0])
    linep = np.full_like(time, line[1])
    if glitch:
        key, value, start = glitch
        (linen if key == "linen" else linep)[(time > start) & (time < start + 5e-6)] = value
    vectors = {"time": time, "vdd": supply, "rdy": ready, "rdyb": supply - ready,
               "linen": linen, "linep": linep}
    write_raw(os.path.join(folder, "startup_pause.raw"), vectors)


def write_startup_all(folder, **pause):
    write_startup_point(folder)
    write_startup(folder, 1e-6, 2e-6, release=3e-6)
    write_startup(folder, 100e-6, 1e-6, release=2e-6)
    write_startup_pause(folder, **pause)


def startup_figures(folder):
    return [value for name, value in measure.bench_startup(str(folder)) if name == "settle_us"]


def test_startup_settles_from_ramp_end(tmp_path):
    write_startup_point(tmp_path)
    write_startup_pause(tmp_path)
    write_startup(tmp_path, 1e-6, 2e-6, release=3e-6)
    write_startup(tmp_path, 100e-6, 1e-6, release=2e-6)
    assert startup_figures(tmp_path) == pytest.approx([2 * math.log(100), 1 * math.log(100)], rel=0.01)


def test_startup_counts_a_late_release(tmp_path):
    write_startup_point(tmp_path)
    write_startup_pause(tmp_path)
    write_startup(tmp_path, 1e-6, 2e-6, release=15e-6)
    write_startup(tmp_path, 100e-6, 1e-6, release=12e-6)
    figures = dict(measure.bench_startup(str(tmp_path)))
    assert startup_figures(tmp_path) == pytest.approx([15, 12], rel=0.01)
    assert figures["release_fast_us"] == pytest.approx(15, rel=0.01)
    assert figures["release_slow_us"] == pytest.approx(12, rel=0.01)


def test_startup_without_release_fails(tmp_path):
    write_startup_point(tmp_path)
    write_startup_pause(tmp_path)
    write_startup(tmp_path, 1e-6, 2e-6, release=200e-6)
    write_startup(tmp_path, 100e-6, 1e-6, release=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


@pytest.mark.parametrize("line", [1.5e-3, -1.5e-3])
def test_startup_line_off_its_reference_fails(tmp_path, line):
    write_startup_point(tmp_path)
    write_startup_pause(tmp_path)
    write_startup(tmp_path, 1e-6, 2e-6, release=3e-6)
    write_startup(tmp_path, 100e-6, 1e-6, release=2e-6, line=line)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


@pytest.mark.parametrize("changes", [{"rdy": 0.0}, {"rdyb": 3.3}, {"linen": 2e-3}, {"linep": -2e-3}])
def test_startup_point_with_bypass_closed_fails(tmp_path, changes):
    write_startup_point(tmp_path, **changes)
    write_startup_pause(tmp_path)
    write_startup(tmp_path, 1e-6, 2e-6, release=3e-6)
    write_startup(tmp_path, 100e-6, 1e-6, release=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


def test_startup_zero_current_point_fails(tmp_path):
    write_startup_point(tmp_path, ibias=1e-12, icell=0.0, icellp=0.0)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


def test_startup_pause_release_counts_from_the_pause(tmp_path):
    write_startup_all(tmp_path, release=15e-6)
    figures = dict(measure.bench_startup(str(tmp_path)))
    assert figures["release_pause_us"] == pytest.approx(15, abs=0.06)
    assert figures["release_pause_vdd"] == pytest.approx(2.6, abs=1e-3)
    assert figures["line_pause_n_mv"] == pytest.approx(0.2)
    assert figures["line_pause_p_mv"] == pytest.approx(0.3)
    assert sorted(value for name, value in figures.items() if name.startswith("release_")
                  and name.endswith("_us")) == pytest.approx([2, 3, 15], abs=0.06)


@pytest.mark.parametrize("line", [(0.6e-3, -0.1e-3), (0.1e-3, -0.6e-3)])
def test_startup_pause_line_figures_keep_each_line(tmp_path, line):
    write_startup_all(tmp_path, line=line)
    figures = dict(measure.bench_startup(str(tmp_path)))
    assert figures["line_pause_n_mv"] == pytest.approx(abs(line[0]) * 1e3)
    assert figures["line_pause_p_mv"] == pytest.approx(abs(line[1]) * 1e3)


def test_startup_slow_line_figure_is_the_worst_after_release(tmp_path):
    write_startup_all(tmp_path)
    figures = dict(measure.bench_startup(str(tmp_path)))
    assert figures["line_slow_n_mv"] == pytest.approx(0.2, rel=0.01)
    assert figures["line_slow_p_mv"] == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("glitch", [("linen", 1.5e-3, 170e-6), ("linep", -1.5e-3, 170e-6),
                                    ("linen", -1.5e-3, 120e-6)])
def test_startup_pause_line_leaving_its_reference_fails(tmp_path, glitch):
    # the line is back on its reference at the end, so only the held stretch shows it
    write_startup_all(tmp_path, glitch=glitch)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


def test_startup_pause_line_before_release_is_not_judged(tmp_path):
    write_startup_all(tmp_path, glitch=("linen", 5e-3, 105e-6))
    figures = dict(measure.bench_startup(str(tmp_path)))
    assert figures["line_pause_n_mv"] == pytest.approx(0.2)


def test_startup_pause_without_release_fails(tmp_path):
    write_startup_all(tmp_path, stuck=True)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


def test_startup_release_only_at_full_supply_fails(tmp_path):
    write_startup_all(tmp_path, release=120e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


def test_startup_missing_pause_fails(tmp_path):
    write_startup_point(tmp_path)
    write_startup(tmp_path, 1e-6, 2e-6, release=3e-6)
    write_startup(tmp_path, 100e-6, 1e-6, release=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


def test_startup_garbled_pause_fails(tmp_path):
    write_startup_all(tmp_path)
    path = os.path.join(tmp_path, "startup_pause.raw")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("\tlinep\t", "\tlinex\t"))
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


@pytest.mark.parametrize("delay, fails", [(0.2e-6, False), (1.5e-6, True)])
def test_startup_switch_kick_window(tmp_path, delay, fails):
    # a 3 mV kick of 0.1 us, inside or past the switch window after the release at 115 us
    write_startup_all(tmp_path)
    path = os.path.join(tmp_path, "startup_pause.raw")
    vectors = measure.read_raw(path)
    time = vectors["time"]
    vectors["linen"][(time >= 115e-6 + delay) & (time < 115.1e-6 + delay)] = -3e-3
    write_raw(path, vectors)
    if fails:
        with pytest.raises(measure.MeasureError):
            measure.bench_startup(str(tmp_path))
    else:
        assert dict(measure.bench_startup(str(tmp_path)))["line_pause_n_mv"] == pytest.approx(0.2)


def test_startup_pause_reclosed_bypass_is_not_judged(tmp_path):
    # BIAS_RDY drops for 4 us during the resumed ramp, the lines are driven
    # while it is low and kicked just after it rises again
    write_startup_all(tmp_path)
    path = os.path.join(tmp_path, "startup_pause.raw")
    vectors = measure.read_raw(path)
    time = vectors["time"]
    low = (time > 160e-6) & (time < 164e-6)
    vectors["rdy"][low] = 0.0
    vectors["rdyb"][low] = vectors["vdd"][low]
    vectors["linep"][low] = -5e-3
    vectors["linep"][(time >= 164e-6) & (time < 164.5e-6)] = 3e-3
    write_raw(path, vectors)
    figures = dict(measure.bench_startup(str(tmp_path)))
    assert figures["rises_pause"] == 2
    assert figures["release_pause_us"] == pytest.approx(15, abs=0.06)
    assert figures["line_pause_p_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("before, fails", [(0.01e-6, False), (2e-6, True)])
def test_startup_kick_before_a_fall(tmp_path, before, fails):
    # BIAS_RDY falls at 170 us; a 3 mV kick just ahead of the edge belongs to it
    write_startup_all(tmp_path)
    path = os.path.join(tmp_path, "startup_pause.raw")
    vectors = measure.read_raw(path)
    time = vectors["time"]
    low = (time >= 170e-6) & (time < 175e-6)
    vectors["rdy"][low] = 0.0
    vectors["rdyb"][low] = vectors["vdd"][low]
    vectors["linen"][(time >= 170e-6 - before - 0.01e-6) & (time < 170e-6 - before + 0.01e-6)] = 3e-3
    write_raw(path, vectors)
    if fails:
        with pytest.raises(measure.MeasureError):
            measure.bench_startup(str(tmp_path))
    else:
        assert dict(measure.bench_startup(str(tmp_path)))["line_pause_n_mv"] == pytest.approx(0.2)
