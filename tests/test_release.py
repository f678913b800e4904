# ------------------------------------------------------------------------------
# test_release.py   BIAS_RDY release time and held gate-line error
# ------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from conftest import write_raw

import measure

RAMPS = {"step": 10e-9, "fast": 1e-6, "slow": 100e-6}


def write_release(folder, release, line=(0.2e-3, -0.3e-3), ramps=RAMPS, stuck=None, pause=True):
    for ramp, length in ramps.items():
        time = np.linspace(0, 160e-6, 3201)
        supply = 3.3 * np.minimum(time / length, 1.0)
        ready = np.where(time > length + release[ramp], supply, 0.0)
        if ramp == stuck:
            ready = np.zeros_like(time)
        vectors = {"time": time, "vdd": supply, "rdy": ready, "rdyb": supply - ready,
                   "linen": np.full_like(time, line[0]), "linep": np.full_like(time, line[1])}
        write_raw(os.path.join(folder, f"release_{ramp}.raw"), vectors)
    if pause:
        write_pause(folder, release.get("pause", 16e-6), line)


def write_pause(folder, release, line=(0.2e-3, -0.3e-3), level=2.6, drift=None):
    time = np.linspace(0, 220e-6, 4401)
    supply = np.interp(time, [0, 100e-6, 140e-6, 200e-6, 1], [0, level, level, 3.3, 3.3])
    ready = np.where(time > 100e-6 + release, supply, 0.0)
    linen = np.full_like(time, line[0])
    linep = np.full_like(time, line[1])
    if drift:
        # a held line that follows the supply away from its reference
        (linen if drift[0] == "linen" else linep)[:] += drift[1] * (supply - level) / (3.3 - level)
    vectors = {"time": time, "vdd": supply, "rdy": ready, "rdyb": supply - ready,
               "linen": linen, "linep": linep}
    write_raw(os.path.join(folder, "release_pause.raw"), vectors)


def figures(folder):
    return dict(measure.bench_release(str(folder)))


def test_release_counts_from_ramp_end(tmp_path):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6})
    result = figures(tmp_path)
    assert result["release_step_us"] == pytest.approx(18, abs=0.06)
    assert result["release_fast_us"] == pytest.approx(17, abs=0.06)
    assert result["release_slow_us"] == pytest.approx(14, abs=0.06)
    assert result["line_n_mv"] == pytest.approx(0.2)
    assert result["line_p_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("line, worst", [((0.4e-3, -0.1e-3), 0.4), ((-0.1e-3, 0.4e-3), 0.4)])
def test_line_error_is_a_magnitude(tmp_path, line, worst):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6}, line=line)
    result = figures(tmp_path)
    assert max(result["line_n_mv"], result["line_p_mv"]) == pytest.approx(worst)


def test_release_during_the_ramp_fails(tmp_path):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": -30e-6})
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_early_rise_that_falls_again_fails(tmp_path):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6})
    path = os.path.join(tmp_path, "release_slow.raw")
    vectors = measure.read_raw(path)
    time = vectors["time"]
    vectors["rdy"][(time > 60e-6) & (time < 70e-6)] = 3.3
    write_raw(path, vectors)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_no_release_fails(tmp_path):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6}, stuck="fast")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("line", [(1.2e-3, 0.0), (0.0, -1.2e-3)])
def test_line_off_its_reference_fails(tmp_path, line):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6}, line=line)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_pause_release_counts_from_the_pause(tmp_path):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6, "pause": 12e-6})
    result = figures(tmp_path)
    assert result["release_pause_us"] == pytest.approx(12, abs=0.1)
    assert result["release_pause_vdd"] == pytest.approx(2.6, abs=2e-3)
    assert result["line_pause_n_mv"] == pytest.approx(0.2)
    assert result["line_pause_p_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("drift", [("linen", -1.5e-3), ("linep", 1.5e-3)])
def test_pause_line_that_follows_the_supply_fails(tmp_path, drift):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6})
    write_pause(tmp_path, 16e-6, drift=drift)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_pause_below_the_trip_fails(tmp_path):
    # BIAS_RDY rises only once the supply is full, so the pause proves nothing
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6})
    write_pause(tmp_path, 100e-6)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_missing_pause_fails(tmp_path):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6, "slow": 14e-6}, pause=False)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_missing_ramp_fails(tmp_path):
    write_release(tmp_path, {"step": 18e-6, "fast": 17e-6}, ramps={"step": 10e-9, "fast": 1e-6})
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


SLOW_RAMPS = {"1ms": 1e-3, "10ms": 10e-3}


def write_slow_ramp(folder, trip=2.3, line=(0.2e-3, -0.3e-3), drift=None, stuck=None, ramps=SLOW_RAMPS):
    for ramp, length in ramps.items():
        time = np.linspace(0, length + 200e-6, 4001)
        supply = 3.3 * np.minimum(time / length, 1.0)
        ready = np.where(supply > trip, supply, 0.0)
        if ramp == stuck:
            ready = np.zeros_like(time)
        linen = np.full_like(time, line[0])
        linep = np.full_like(time, line[1])
        if drift and ramp == drift[0]:
            # a held line that the moving reference leaves, back on it by the end
            bump = drift[2] * np.sin(np.pi * np.clip((supply - trip) / (3.3 - trip), 0, 1))
            (linen if drift[1] == "linen" else linep)[:] += bump
        vectors = {"time": time, "vdd": supply, "rdy": ready, "rdyb": supply - ready,
                   "linen": linen, "linep": linep}
        write_raw(os.path.join(folder, f"slow_ramp_{ramp}.raw"), vectors)


def slow_figures(folder):
    return dict(measure.bench_slow_ramp(str(folder)))


def test_slow_ramp_release_point(tmp_path):
    write_slow_ramp(tmp_path, trip=2.3)
    result = slow_figures(tmp_path)
    assert result["rdy_1ms_us"] == pytest.approx(2.3 / 3.3 * 1e3, rel=2e-3)
    assert result["rdy_10ms_us"] == pytest.approx(2.3 / 3.3 * 1e4, rel=2e-3)
    assert result["rdy_1ms_vdd"] == pytest.approx(2.3, abs=5e-3)
    assert result["line_1ms_n_mv"] == pytest.approx(0.2)
    assert result["line_10ms_p_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("line", [(0.7e-3, -0.2e-3), (0.2e-3, -0.7e-3)])
def test_slow_ramp_lines_kept_apart(tmp_path, line):
    write_slow_ramp(tmp_path, line=line)
    result = slow_figures(tmp_path)
    assert result["line_1ms_n_mv"] == pytest.approx(abs(line[0]) * 1e3)
    assert result["line_1ms_p_mv"] == pytest.approx(abs(line[1]) * 1e3)


@pytest.mark.parametrize("drift", [("1ms", "linen", 1.5e-3), ("10ms", "linep", -1.5e-3),
                                   ("1ms", "linep", 1.5e-3)])
def test_slow_ramp_line_left_behind_fails(tmp_path, drift):
    write_slow_ramp(tmp_path, drift=drift)
    with pytest.raises(measure.MeasureError):
        slow_figures(tmp_path)


def test_slow_ramp_small_drift_passes(tmp_path):
    write_slow_ramp(tmp_path, drift=("1ms", "linen", 0.5e-3))
    assert slow_figures(tmp_path)["line_1ms_n_mv"] == pytest.approx(0.7, abs=0.01)


def test_slow_ramp_without_release_fails(tmp_path):
    write_slow_ramp(tmp_path, stuck="10ms")
    with pytest.raises(measure.MeasureError):
        slow_figures(tmp_path)


def test_slow_ramp_missing_run_fails(tmp_path):
    write_slow_ramp(tmp_path, ramps={"1ms": 1e-3})
    with pytest.raises(measure.MeasureError):
        slow_figures(tmp_path)


def test_slow_ramp_counts_each_release(tmp_path):
    write_slow_ramp(tmp_path, trip=2.3)
    path = os.path.join(tmp_path, "slow_ramp_1ms.raw")
    vectors = measure.read_raw(path)
    supply = vectors["vdd"]
    for low, high in ((2.5, 2.52), (2.9, 2.92)):
        dropped = (supply > low) & (supply < high)
        vectors["rdy"][dropped] = 0.0
        vectors["linen"][dropped] = 4e-3
    write_raw(path, vectors)
    result = slow_figures(tmp_path)
    assert result["rises_1ms"] == 3
    assert result["rises_10ms"] == 1
    assert result["rdy_1ms_us"] == pytest.approx(2.3 / 3.3 * 1e3, rel=2e-3)
    assert result["last_1ms_us"] == pytest.approx(2.92 / 3.3 * 1e3, rel=2e-3)
    assert result["line_1ms_n_mv"] == pytest.approx(0.2)
