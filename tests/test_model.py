# ------------------------------------------------------------------------------
# test_model.py   known answers for the model and its bench
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_raw

sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 156.25e-9
STEP_TB = "blechop_model_step_tb"
STEP_SOURCES = ("blechop_model.sv", "blechop_model_step_tb.sv")
CLOCKS = model_bench.ZERO_CLOCKS + model_bench.PLUS_CLOCKS


def run_step(folder, name, copies=1, **parameters):
    """Clock means of the step testbench, [copy, clock], and the ripple signs."""
    output = model_bench.icarus(str(folder), STEP_TB, STEP_SOURCES, dict(parameters, COPIES=copies),
                                str(folder / f"{name}.txt"))
    return output


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------

def settled_means(tmp_path, plus, **parameters):
    path = run_step(tmp_path, "long", PLUS_CLOCKS=plus, **parameters)
    table = np.loadtxt(path)
    return table[:, 4], table[:, 2], table[:, 3]


def test_settled_mean_is_dc_gain_times_duty(tmp_path):
    # the clock mean of a linear RC in periodic steady state is R times the mean current
    means, codes, _ = settled_means(tmp_path, 300, I_UNIT=25e-6, R_FB=18e3, T_HOLD=22e-9, T_EXCESS=30e-9)
    assert np.all(codes[-10:] == 1)
    expected = 2 * 25e-6 * 18e3 * (1 - 22e-9 / PERIOD)
    assert means[-1] == pytest.approx(expected, rel=1e-6)


def test_negative_code_and_zero_code(tmp_path):
    folder = tmp_path
    means, _, _ = settled_means(folder, 40)
    assert np.all(means[:model_bench.ZERO_CLOCKS] == 0)
    assert means[-1] > 1.0


def test_first_clock_after_step_follows_delay(tmp_path):
    # with T_EXCESS the current of the first +1 clock starts at 20 + 27 ns,
    # and it integrates 2*I/C*(s - 47 ns) to first order
    means, _, _ = settled_means(tmp_path, 4, T_EXCESS=27e-9)
    first = means[model_bench.ZERO_CLOCKS]
    span = PERIOD - 47e-9
    linear = 2 * 30e-6 / 40e-12 * span ** 2 / 2 / PERIOD
    assert first == pytest.approx(linear, rel=0.08)
    means_late, _, _ = settled_means(tmp_path, 4, T_EXCESS=54e-9)
    assert means_late[model_bench.ZERO_CLOCKS] < 0.75 * first


def test_ripple_sign_and_offset(tmp_path):
    means, codes, signs = settled_means(tmp_path, 300, V_RIPPLE=1e-3, V_OFFSET=-2e-3)
    settled = 2 * 30e-6 * 20e3 * (1 - 20e-9 / PERIOD)
    tail = slice(-8, None)
    assert np.all(np.abs(signs[tail]) == 1)
    np.testing.assert_allclose(means[tail], settled - 2e-3 + 1e-3 * signs[tail], atol=1e-7)
    # chopping is off for the first two clocks
    assert signs[0] == 0 and signs[1] == 0 and means[0] == pytest.approx(-2e-3)


def test_noise_per_clock_sigma(tmp_path):
    means, _, _ = settled_means(tmp_path, 4000, V_NOISE=10e-6, T_EXCESS=0.0)
    settled = means[-3000:]
    sigma = np.std(settled - np.mean(settled))
    expected = 10e-6 * math.sqrt(6.4e6 / (2 * 19980))
    assert sigma == pytest.approx(expected, rel=0.06)


# ------------------------------------------------------------------------------
# Delay fit and ripple
# ------------------------------------------------------------------------------

def test_delay_fit_recovers_delay_and_ripple(tmp_path):
    grid, signs = model_bench.read_step(run_step(tmp_path, "grid", copies=61, T_EXCESS=0.0), 61)
    truth, _ = model_bench.read_step(run_step(tmp_path, "truth", T_EXCESS=23.4e-9), 1)
    # transistor stand-in: 1 % more gain, offset and ripple
    transistor = 1.01 * truth[0] + 0.5e-3 + 0.2e-3 * signs
    excess = model_bench.fit_excess(transistor, grid, signs)
    assert excess == pytest.approx(23.4e-9, abs=0.2e-9)
    ripple = model_bench.ripple_of(transistor, truth[0], signs, 0.5e-3)
    assert ripple == pytest.approx(0.2e-3, rel=0.2)
    swapped = model_bench.ripple_of(1.01 * truth[0] + 0.5e-3 - 0.2e-3 * signs, truth[0], signs, 0.5e-3)
    assert swapped == pytest.approx(-0.2e-3, rel=0.2)


def test_delay_fit_at_grid_end_fails(tmp_path):
    grid, signs = model_bench.read_step(run_step(tmp_path, "grid", copies=5, T_EXCESS=0.0), 5)
    truth, _ = model_bench.read_step(run_step(tmp_path, "truth", T_EXCESS=40e-9), 1)
    with pytest.raises(MeasureError):
        model_bench.fit_excess(truth[0], grid, signs)


def test_step_of_windows():
    means = np.zeros(CLOCKS)
    means[:model_bench.ZERO_CLOCKS] = 0.2e-3
    means[model_bench.ZERO_CLOCKS:] = 1.05
    means[model_bench.ZERO_CLOCKS:CLOCKS - model_bench.STEP_CLOCKS] = 0.5
    assert model_bench.step_of(means) == pytest.approx(1.05 - 0.2e-3)
    assert model_bench.step_of(-means) == pytest.approx(-(1.05 - 0.2e-3))


def test_read_step_refuses_garbled(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 0 0 0 1.0\n1 0 0 0 x\n")
    with pytest.raises(MeasureError):
        model_bench.read_step(str(path), 1)
    with pytest.raises(MeasureError):
        model_bench.read_step(str(tmp_path / "missing.txt"), 1)
    lines = [f"{clock} 0 {int(clock >= model_bench.ZERO_CLOCKS)} 0 0.0" for clock in range(CLOCKS - 1)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_bench.read_step(str(path), 1)


# ------------------------------------------------------------------------------
# SNR
# ------------------------------------------------------------------------------

def synthetic_record(noise_rms, amplitude=0.5, count=1 << 16, cycles=37, seed=3):
    """A sine with white noise whose rms over 20 Hz to 20 kHz is noise_rms."""
    clock = 6.4e6
    generator = np.random.default_rng(seed)
    sigma = noise_rms * math.sqrt(clock / (2 * 19980))
    samples = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    return samples + 0.01 + generator.normal(0, sigma, count)


def test_snr_known_noise():
    expected = 20 * math.log10(0.5 / math.sqrt(2) / 10e-6)
    assert model_bench.snr(synthetic_record(10e-6), cycles=37) == pytest.approx(expected, abs=0.4)


def test_snr_falls_6db_with_twice_the_noise():
    low = model_bench.snr(synthetic_record(10e-6), cycles=37)
    high = model_bench.snr(synthetic_record(20e-6), cycles=37)
    assert low - high == pytest.approx(6.02, abs=0.5)


def test_snr_signal_bin_matters():
    # the wrong signal bin puts the sine into the noise
    assert model_bench.snr(synthetic_record(10e-6), cycles=41) < 10


def test_snr_refuses_bad_records(tmp_path):
    record = synthetic_record(10e-6)
    record[100] = np.nan
    with pytest.raises(MeasureError):
        model_bench.snr(record, cycles=37)
    with pytest.raises(MeasureError):
        model_bench.snr(record[:100], cycles=37)
    path = tmp_path / "snr.txt"
    path.write_text("0.1\n0.2\n")
    with pytest.raises(MeasureError):
        model_bench.read_record(str(path))
    with pytest.raises(MeasureError):
        model_bench.read_record(str(tmp_path / "missing.txt"))


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def dac_raw(path, plus, minus):
    """Currents (pulled from SUMP, pushed into SUMN) in windows marked 1 and -1."""
    time = np.linspace(0, 10e-6, 201)
    mark = np.full_like(time, 9.0)
    mark[(time > 2e-6) & (time < 4e-6)] = 1
    mark[(time > 6e-6) & (time < 8e-6)] = -1
    i_sump = np.where(mark == 1, plus[0], np.where(mark == -1, minus[0], 0.0))
    i_sumn = np.where(mark == 1, plus[1], np.where(mark == -1, minus[1], 0.0))
    vectors = {"time": time, "vdd": np.full_like(time, 3.3), "mark": mark,
               "rdy": np.full_like(time, 3.3), "rdyb": np.zeros_like(time),
               "linen": np.zeros_like(time), "linep": np.zeros_like(time),
               "i_sump": i_sump, "i_sumn": i_sumn}
    write_raw(path, vectors)
    return path


def test_dac_unit_current(tmp_path):
    path = dac_raw(str(tmp_path / "dac.raw"), (31e-6, 29e-6), (-28e-6, -30e-6))
    assert model_bench.dac_unit(path) == pytest.approx(29.5e-6)


def test_dac_unit_refuses_swapped_codes(tmp_path):
    path = dac_raw(str(tmp_path / "dac.raw"), (-30e-6, -30e-6), (30e-6, 30e-6))
    with pytest.raises(MeasureError):
        model_bench.dac_unit(path)


def feedback_raw(path, resistance, capacitance, sides=("yp", "yn")):
    frequency = np.logspace(0, 8, 321)
    admittance = 1 / resistance + 2j * np.pi * frequency * capacitance
    vectors = {"frequency": frequency.astype(complex)}
    vectors.update({side: admittance for side in sides})
    write_raw(path, vectors, plot="AC Analysis")
    return path


def test_feedback_resistance_and_capacitance(tmp_path):
    resistance, capacitance = model_bench.feedback(feedback_raw(str(tmp_path / "fb.raw"), 21e3, 38e-12))
    assert resistance == pytest.approx(21e3, rel=1e-6)
    assert capacitance == pytest.approx(38e-12, rel=2e-3)


def test_feedback_refuses_missing_side(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.feedback(feedback_raw(str(tmp_path / "fb.raw"), 20e3, 40e-12, sides=("yp",)))


def test_missing_or_garbled_raw_fails():
    with pytest.raises(MeasureError):
        model_bench.feedback(os.path.join(CASES, "raw_truncated.txt"))
    with pytest.raises(MeasureError):
        model_bench.dac_unit(os.path.join(CASES, "raw_no_header.txt"))
    with pytest.raises(MeasureError):
        model_bench.hold_width(os.path.join(CASES, "does_not_exist.raw"))


def test_bench_without_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main([str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def hold_raw(path, even, odd, unit=30e-6):
    """Clock generator run whose DAC current stops while HOLD is high."""
    from test_holdtiming import SUPPLY, clkgen_run
    vectors = clkgen_run(clocks=8, even=even, odd=odd)
    current = unit * (1 - vectors["hold"] / SUPPLY)
    vectors.update(i_sump=current, i_sumn=current, rdy=np.full_like(current, SUPPLY),
                   rdyb=np.zeros_like(current), linen=np.zeros_like(current), linep=np.zeros_like(current))
    write_raw(path, vectors)
    return path


def test_hold_width_and_charge(tmp_path):
    width, charge = model_bench.hold_width(hold_raw(str(tmp_path / "hold.raw"), 21e-9, 24e-9))
    assert width == pytest.approx(22.5e-9, abs=1e-12)
    assert charge == pytest.approx(22.5e-9, abs=0.05e-9)


def test_hold_refuses_reversed_current(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.hold_width(hold_raw(str(tmp_path / "hold.raw"), 20e-9, 20e-9, unit=-30e-6))


@pytest.mark.parametrize("states", [(9.0, 12.0), (12.0, 9.0)])
def test_noise_takes_the_worse_chop_state(monkeypatch, states):
    figures = [("vn_full_uvrms", 30.0), ("vn_uvrms", states[0]), ("vn_full_uvrms", 31.0), ("vn_uvrms", states[1])]
    monkeypatch.setattr(model_bench.measure, "bench_noise", lambda folder: figures)
    assert model_bench.noise_floor("unused") == pytest.approx(12e-6)


def test_noise_needs_both_chop_states(monkeypatch):
    monkeypatch.setattr(model_bench.measure, "bench_noise", lambda folder: [("vn_uvrms", 9.0)])
    with pytest.raises(MeasureError):
        model_bench.noise_floor("unused")
