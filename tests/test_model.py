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


def run_step(folder, name, copies=1, segment=None, **parameters):
    """Output file of the step testbench, with the segment file if given."""
    plusargs = [f"+segment={segment}"] if segment else []
    output = model_bench.icarus(str(folder), STEP_TB, STEP_SOURCES, dict(parameters, COPIES=copies),
                                str(folder / f"{name}.txt"), plusargs)
    return output


def segment_file(folder, codes, name="segment.txt"):
    path = folder / name
    path.write_text("# test segment\n" + "".join(f"{code}\n" for code in codes))
    return str(path)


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
    segment = model_bench.read_codes(model_bench.SEGMENT)
    expected = model_bench.drive_codes(segment)
    path = model_bench.SEGMENT
    grid, signs = model_bench.read_step(run_step(tmp_path, "grid", copies=61, segment=path, T_EXCESS=0.0),
                                        61, expected)
    truth, _ = model_bench.read_step(run_step(tmp_path, "truth", segment=path, T_EXCESS=23.4e-9), 1, expected)
    # transistor stand-in: 1 % more gain, offset and ripple
    transistor = 1.01 * truth[0] + 0.5e-3 + 0.2e-3 * signs
    excess = model_bench.fit_excess(transistor, grid, signs)
    assert excess == pytest.approx(23.4e-9, abs=0.2e-9)
    ripple = model_bench.ripple_of(transistor, truth[0], signs, 0.5e-3)
    assert ripple == pytest.approx(0.2e-3, rel=0.2)
    swapped = model_bench.ripple_of(1.01 * truth[0] + 0.5e-3 - 0.2e-3 * signs, truth[0], signs, 0.5e-3)
    assert swapped == pytest.approx(-0.2e-3, rel=0.2)


def test_delay_fit_at_grid_end_fails(tmp_path):
    path = model_bench.SEGMENT
    expected = model_bench.drive_codes(model_bench.read_codes(path))
    grid, signs = model_bench.read_step(run_step(tmp_path, "grid", copies=5, segment=path, T_EXCESS=0.0),
                                        5, expected)
    truth, _ = model_bench.read_step(run_step(tmp_path, "truth", segment=path, T_EXCESS=40e-9), 1, expected)
    with pytest.raises(MeasureError):
        model_bench.fit_excess(truth[0], grid, signs)


def test_step_of_windows():
    # the segment after the +1 clocks does not enter the step
    means = np.zeros(CLOCKS + 32)
    means[:model_bench.ZERO_CLOCKS] = 0.2e-3
    means[model_bench.ZERO_CLOCKS:CLOCKS] = 1.05
    means[model_bench.ZERO_CLOCKS:CLOCKS - model_bench.STEP_CLOCKS] = 0.5
    means[CLOCKS:] = -0.3
    assert model_bench.step_of(means) == pytest.approx(1.05 - 0.2e-3)
    assert model_bench.step_of(-means) == pytest.approx(-(1.05 - 0.2e-3))
    with pytest.raises(MeasureError):
        model_bench.step_of(means[:CLOCKS - 1])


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
# Code timing
# ------------------------------------------------------------------------------

def test_model_takes_the_code_of_its_own_clock(tmp_path):
    # a code driven 3 ns after an edge belongs to the clock that the edge starts
    codes = [0, 1, 1, -1, 0, -1, 1, 0]
    expected = model_bench.drive_codes(codes)
    means, _ = model_bench.read_step(run_step(tmp_path, "own", segment=segment_file(tmp_path, codes)),
                                     1, expected)
    shifted = np.concatenate(([expected[0]], expected[:-1]))
    with pytest.raises(MeasureError):
        model_bench.read_step(str(tmp_path / "own.txt"), 1, shifted)


def test_code_after_the_hold_belongs_to_the_next_clock(tmp_path):
    # the latch closes as HOLD falls, so a code that arrives later waits a clock
    codes = [0, 1, -1, 0]
    table = np.loadtxt(run_step(tmp_path, "late", segment=segment_file(tmp_path, codes),
                                SKEW=25.0, T_HOLD=20e-9))
    taken = table[:, 2]
    expected = model_bench.drive_codes(codes)
    np.testing.assert_array_equal(taken[1:], expected[:-1])


def test_first_plus_clock_mean_follows_the_drive(tmp_path):
    # the model with no excess delay conducts 2 I from the end of the hold of
    # the first +1 clock, so its mean is 2 I/C (T - T_HOLD)^2 / 2 / T to first order
    table = np.loadtxt(run_step(tmp_path, "first", PLUS_CLOCKS=2, T_EXCESS=0.0))
    first = table[model_bench.ZERO_CLOCKS, 4]
    span = PERIOD - 20e-9
    assert first == pytest.approx(2 * 30e-6 / 40e-12 * span ** 2 / 2 / PERIOD, rel=0.1)
    assert table[model_bench.ZERO_CLOCKS - 1, 4] == 0


def drive_waveform(codes, shift=0, skew=3e-9, first=40.5e-9, step=0.1e-9):
    """CLK, UP and DN of a run whose code k changes skew after edge k + shift."""
    clocks = len(codes)
    time = np.arange(0, first + clocks * PERIOD + 10e-9, step)
    phase = (time - first) % PERIOD
    clock = np.where((time >= first) & (phase < PERIOD / 2), 1.2, 0.0)
    index = np.floor((time - first - skew) / PERIOD).astype(int) - shift
    code = np.array([codes[k] if 0 <= k < clocks else 0 for k in index])
    up = np.where(code == 1, 1.2, 0.0)
    dn = np.where(code == -1, 1.2, 0.0)
    return time, clock, up, dn


@pytest.mark.parametrize("shift", [0, 1])
def test_drive_check_catches_a_one_clock_shift(shift):
    codes = [0, 0, 1, 1, 0, -1, 1, -1, 0]
    time, clock, up, dn = drive_waveform(codes, shift=shift)
    edges = model_bench.measure.clock_edges(time, clock)
    driven = model_bench.driven_codes(time, up, dn, edges, 0.6)
    assert len(driven) == len(codes)
    if shift == 0:
        model_bench.check_drive(driven, codes, "run")
    else:
        with pytest.raises(MeasureError):
            model_bench.check_drive(driven, codes, "run")


def test_drive_check_refuses_a_short_run():
    with pytest.raises(MeasureError):
        model_bench.check_drive([0, 1], [0, 1, 1], "run")


def test_segment_files_agree():
    # the deck's sources and the model's codes come from one generator
    import make_segment
    codes = model_bench.read_codes(model_bench.SEGMENT)
    assert codes == make_segment.segment()
    assert len(codes) >= 24
    assert {(a, b) for a, b in zip(codes, codes[1:]) if a != b} >= {(0, 1), (1, 0), (0, -1), (-1, 0)}
    text = open(os.path.join(ROOT, "model", "decks", "model_drive.inc")).read()
    assert f".param segment_clocks = {len(codes)}" in text


def test_read_codes_refuses_garbled(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# codes\n0\n2\n")
    with pytest.raises(MeasureError):
        model_bench.read_codes(str(path))
    path.write_text("# only a comment\n")
    with pytest.raises(MeasureError):
        model_bench.read_codes(str(path))
    with pytest.raises(MeasureError):
        model_bench.read_codes(str(tmp_path / "missing.txt"))


# ------------------------------------------------------------------------------
# Segment residual and kick
# ------------------------------------------------------------------------------

def test_stream_residual_known_answer():
    first = model_bench.SEGMENT_FIRST
    model = np.linspace(0.0, 1.0, first + 32)
    transistor = model.copy()
    # the step part differs, which must not count
    transistor[:first] += 0.1
    transistor[first:] += 5e-3 * np.where(np.arange(32) % 2, 1.0, -1.0)
    assert model_bench.stream_residual(transistor, model, 1.0) == pytest.approx(0.5, rel=1e-9)
    assert model_bench.stream_residual(transistor, model, 0.5) == pytest.approx(1.0, rel=1e-9)
    transistor[first:] = model[first:] + 2e-3
    assert model_bench.stream_residual(transistor, model, 1.0) == pytest.approx(0.2, rel=1e-9)


def test_stream_residual_refuses_bad_input():
    first = model_bench.SEGMENT_FIRST
    model = np.zeros(first + 32)
    transistor = model.copy()
    transistor[first + 3] = np.nan
    with pytest.raises(MeasureError):
        model_bench.stream_residual(transistor, model, 1.0)
    with pytest.raises(MeasureError):
        model_bench.stream_residual(model[:-1], model, 1.0)
    with pytest.raises(MeasureError):
        model_bench.stream_residual(model, model, -1.0)
    with pytest.raises(MeasureError):
        model_bench.stream_residual(model[:first], model[:first], 1.0)


def kick_run(dips, glitch=20e-3, step=0.05e-9):
    """Output of a step run: alternating chop glitches after every edge, and
    triangular dips (start after the edge, width, depth) in the step clock."""
    clocks = model_bench.ZERO_CLOCKS + 4
    edges = 40.5e-9 + PERIOD * np.arange(clocks + 1)
    time = np.arange(0, edges[-1] + 10e-9, step)
    vout = np.zeros_like(time)
    for clock, edge in enumerate(edges[:-1]):
        inside = (time >= edge) & (time < edge + 5e-9)
        vout[inside] += glitch * (1 if clock % 2 else -1) * np.sin(np.pi * (time[inside] - edge) / 5e-9)
    step_edge = edges[model_bench.ZERO_CLOCKS]
    ramp = np.clip((time - step_edge - 110e-9) / 40e-9, 0, 1)
    vout += 1.0 * ramp
    for start, width, depth in dips:
        offset = time - step_edge - start
        shape = np.clip(1 - np.abs(2 * offset / width - 1), 0, None)
        vout -= depth * np.where((offset >= 0) & (offset <= width), shape, 0)
    return time, vout, edges


def test_kick_known_answer():
    time, vout, edges = kick_run([(20e-9, 40e-9, 45e-3)])
    size, duration = model_bench.kick(time, vout, edges)
    assert size == pytest.approx(45e-3, rel=0.01)
    assert duration == pytest.approx(40e-9, abs=0.5e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_kick_takes_the_deeper_dip(order):
    dips = [(15e-9, 20e-9, 30e-3), (60e-9, 30e-9, 50e-3)]
    if order:
        dips = [(15e-9, 30e-9, 50e-3), (60e-9, 20e-9, 30e-3)]
    time, vout, edges = kick_run(dips)
    size, duration = model_bench.kick(time, vout, edges)
    assert size == pytest.approx(50e-3, rel=0.01)
    assert duration == pytest.approx(30e-9, abs=0.5e-9)


def test_kick_of_a_clean_step_is_zero_and_a_shift_is_seen():
    time, vout, edges = kick_run([])
    assert model_bench.kick(time, vout, edges)[0] < 1e-9
    time, vout, edges = kick_run([(20e-9, 40e-9, 45e-3)])
    assert model_bench.kick(time, vout, edges, clock=model_bench.ZERO_CLOCKS + 1)[0] < 1e-3


def test_kick_refuses_bad_output():
    time, vout, edges = kick_run([(20e-9, 40e-9, 45e-3)])
    vout[len(vout) // 2:] = np.nan
    with pytest.raises(MeasureError):
        model_bench.kick(time, vout, edges)
    with pytest.raises(MeasureError):
        model_bench.kick(time, vout, edges[:model_bench.ZERO_CLOCKS])


def test_model_kick_in_the_step_clock(tmp_path):
    # the kick of the first +1 clock is an alpha function that starts as HOLD
    # falls, so its share of the clock mean is known; settled clocks cancel
    peak, rise, hold = 30e-3, 15e-9, 20e-9
    plain = np.loadtxt(run_step(tmp_path, "plain", PLUS_CLOCKS=40, T_HOLD=hold))[:, 4]
    kicked = np.loadtxt(run_step(tmp_path, "kicked", PLUS_CLOCKS=40, T_HOLD=hold,
                                 V_KICK=peak, T_KICK=rise))[:, 4]
    length = PERIOD - hold
    area = peak * math.e * rise * (1 - math.exp(-length / rise) * (1 + length / rise))
    step = model_bench.ZERO_CLOCKS
    assert kicked[step] - plain[step] == pytest.approx(-area / PERIOD, rel=1e-6)
    np.testing.assert_allclose(kicked[:step], plain[:step], atol=1e-12)
    assert abs(kicked[-1] - plain[-1]) < 0.02 * area / PERIOD


def test_model_kick_follows_the_code_sign(tmp_path):
    codes = [0, -1, -1, 0]
    expected = model_bench.drive_codes(codes)
    segment = segment_file(tmp_path, codes)
    plain, _ = model_bench.read_step(run_step(tmp_path, "plain", segment=segment), 1, expected)
    kicked, _ = model_bench.read_step(run_step(tmp_path, "kicked", segment=segment, V_KICK=30e-3,
                                               T_KICK=15e-9), 1, expected)
    difference = kicked[0] - plain[0]
    first = model_bench.SEGMENT_FIRST
    # +1 stops at the segment's first edge, -1 starts a clock later
    assert difference[first] > 0 and difference[first + 1] > difference[first]


def step_response(offsets, hold, delay, full, tau, peak, rise):
    ramp = full * (1 - np.exp(-np.clip(offsets - hold - delay, 0, None) / tau))
    return ramp - peak * model_bench.kick_shape(offsets, hold, rise)


@pytest.mark.parametrize("peak, rise", [(30e-3, 17e-9), (15e-3, 9e-9)])
def test_fit_kick_recovers_size_and_rise(peak, rise):
    clocks = model_bench.ZERO_CLOCKS + 2
    edges = 40.5e-9 + PERIOD * np.arange(clocks + 1)
    time = np.arange(0, edges[-1] + 5e-9, 0.1e-9)
    offsets = time - edges[model_bench.ZERO_CLOCKS]
    # an alternating glitch on every clock, which the code-0 reference takes off
    phase = (time - edges[0]) % PERIOD
    glitch = 5e-3 * np.where(((time - edges[0]) // PERIOD) % 2, 1, -1) * np.exp(-phase / 3e-9)
    vout = np.where(offsets >= 0, step_response(offsets, 20e-9, 28e-9, 1.2, 0.8e-6, peak, rise), 0) + glitch
    size, found = model_bench.fit_kick(time, vout, edges, 1.2, 0.8e-6, 20e-9)
    assert size == pytest.approx(peak, rel=0.02)
    assert found == pytest.approx(rise, abs=0.6e-9)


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
