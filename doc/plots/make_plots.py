#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_plots.py   datasheet plots from sign-off run folders
# ------------------------------------------------------------------------------
"""Writes the datasheet PNGs from the raw files of a sign-off run.

Usage: make_plots.py SPEC_FOLDER

SPEC_FOLDER is build/signoff/blechop/spec of a `signoff run`, or the spec
folder of a `signoff sim`. The PNGs in doc/plots were written by this script.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import measure  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def step_plot(spec):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        path = os.path.join(spec, "function", corner, "tran.raw")
        if not os.path.isfile(path):
            continue
        vectors = measure.read_raw(path)
        axis.plot(np.real(vectors["time"]) * 1e6, np.real(measure.vector(vectors, "vout", path)), linewidth=0.6, label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title("Step from code 0 to +1, chopping on")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "function_step.png"))


def loop_plot(spec):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        path = os.path.join(spec, "loop", corner, "loop0.raw")
        if not os.path.isfile(path):
            continue
        vectors = measure.read_raw(path)
        frequency = np.real(vectors["frequency"])
        gain = vectors["loopgain"]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.8, label=corner)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Differential loop gain, chop state 0")
    magnitude.grid(True, linewidth=0.3)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "loop_gain.png"))


def test_mode_plot(spec):
    path = os.path.join(spec, "stepmatch", "tt", "tran.raw")
    vectors = measure.read_raw(path)
    time = np.real(vectors["time"]) * 1e6
    figure, (output, logic) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    output.plot(time, np.real(measure.vector(vectors, "vout", path)), linewidth=0.6)
    output.set_ylabel("OUTP - OUTN (V)")
    output.set_title("Test mode at tt, controller co-simulated")
    output.grid(True, linewidth=0.3)
    for name, offset in (("en_s", 0.0), ("strobe", 1.5), ("done", 3.0)):
        logic.plot(time, np.real(measure.vector(vectors, name, path)) + offset, linewidth=0.6)
    logic.set_yticks([0.6, 2.1, 3.6], ["CHOP_EN", "strobe", "tm_done"])
    logic.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "test_mode.png"))


def main(arguments):
    if len(arguments) != 1 or not os.path.isdir(arguments[0]):
        print("usage: make_plots.py SPEC_FOLDER", file=sys.stderr)
        return 2
    step_plot(arguments[0])
    loop_plot(arguments[0])
    test_mode_plot(arguments[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
