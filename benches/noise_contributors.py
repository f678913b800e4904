#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_contributors.py   largest in-band noise contributors of noise runs
# ------------------------------------------------------------------------------
"""Usage: noise_contributors.py OUTPUT.rst COUNT LABEL=RUN_FOLDER [LABEL=RUN_FOLDER ...]

Reads the noise bench's run folders (run.sp and its includes, noise0.raw and
noise1.raw) and writes, for the first run and for the run with the highest
noise figure among the others, the COUNT devices with the largest in-band
output noise as reStructuredText tables. Devices between the choppers are
counted at their white floor, as the noise row counts them.
"""

import math
import os
import re
import sys
import textwrap

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BLOCKS = {"xbias": "bias", "xdac": "DAC", "xcore": "core", "xclk": "clock generator",
          "xfb": "feedback"}
RESISTOR_CELL = re.compile(r"(rppd|rsil|rhigh)$")


class ContributorError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def leaf_devices(path):
    """Every MOS and resistor instance of a deck: path to (cell, nets)."""
    _, _, instances = measure.leaf_instances(path)
    found = {where: (cell, nets) for where, cell, nets, _ in instances
             if measure.MOS_CELL.match(cell) or RESISTOR_CELL.search(cell)}
    if not found:
        raise ContributorError(f"{path}: no device")
    return found


def device_label(path, cell, nets):
    """Block, instance and, for an extracted device, the nets that name it."""
    parts = path.split(".")
    block = next((BLOCKS[part] for part in parts if part in BLOCKS), "top")
    instance = parts[-1]
    if re.fullmatch(r"x\d+", instance):
        if measure.MOS_CELL.match(cell):
            instance = f"{instance} (d {short_net(nets[0])}, g {short_net(nets[1])}, s {short_net(nets[2])})"
        else:
            instance = f"{instance} ({short_net(nets[0])} to {short_net(nets[1])})"
    return block, instance


def short_net(net):
    net = net.rsplit(".", 1)[-1]
    return "ground" if net == "0" else net


# ------------------------------------------------------------------------------
# Densities
# ------------------------------------------------------------------------------

def device_totals(vectors, devices, name):
    """Output density of each device, all its noise sources together."""
    totals = {}
    for path, (cell, _) in devices.items():
        key = f"onoise_n.{path}.n{cell}" if measure.MOS_CELL.match(cell) else f"onoise_n.{path}.nr1"
        if key not in vectors:
            raise ContributorError(f"{name}: no noise vector {key}")
        totals[path] = np.real(vectors[key])
    return totals


def state_table(run, state, devices, chopped):
    """Band RMS of every device in one static chop state and the row figure."""
    name = f"noise{state}.raw"
    vectors = measure.read_raw(os.path.join(run, name))
    frequency = np.real(measure.vector(vectors, "frequency", name))
    total = np.real(measure.vector(vectors, "onoise_spectrum", name))
    source = np.real(measure.vector(vectors, "inoise_spectrum", name))
    if np.any(source <= 0):
        raise ContributorError(f"{name}: input-referred density is not positive")
    gain = total / source
    densities = device_totals(vectors, devices, name)
    floor_gain = abs(np.interp(math.log(1e6), np.log(frequency), np.abs(gain)))
    rms = {}
    for path, density in densities.items():
        if path in chopped:
            floor = np.interp(math.log(1e6), np.log(frequency), density) / floor_gain
            density = floor * np.abs(gain)
        rms[path] = measure.band_rms(frequency, density)
    figure = measure.chopped_floor_noise(frequency, total, [densities[path] for path in chopped], gain)
    return figure, rms


def contributors(run):
    """Row figure, chop state and per-device band RMS of the worse state of a run."""
    deck = os.path.join(run, measure.RUN_DECK)
    devices = leaf_devices(deck)
    chopped = {path for path, _ in measure.chopped_devices(deck)}
    missing = chopped - set(devices)
    if missing:
        raise ContributorError(f"{deck}: chopped devices not listed: {', '.join(sorted(missing))}")
    states = [state_table(run, state, devices, chopped) for state in (0, 1)]
    state = 0 if states[0][0] >= states[1][0] else 1
    figure, rms = states[state]
    return figure, state, rms, devices, chopped


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(label, run, count):
    figure, state, rms, devices, chopped = contributors(run)
    ranked = sorted(rms.items(), key=lambda item: -item[1])[:count]
    share = sum(value ** 2 for _, value in ranked) / figure ** 2
    rows = [("Block", "Device", "Type", "uVrms", "Note")]
    for path, value in ranked:
        cell, nets = devices[path]
        block, instance = device_label(path, cell, nets)
        rows.append((block, instance, cell, f"{value * 1e6:.2f}",
                     "chopped, at its white floor" if path in chopped else ""))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [textwrap.fill(f"At {label} the noise row reads {figure * 1e6:.2f} uVrms in chop state {state}, "
                           f"the worse of the two, and the {len(ranked)} devices below carry "
                           f"{100 * share:.0f} % of its power.", 76),
             "",
             rule,
             "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(),
             rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines += [rule]
    return figure, "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4:
        raise ContributorError(__doc__)
    output, count = argv[1], int(argv[2])
    runs = []
    for item in argv[3:]:
        if "=" not in item:
            raise ContributorError(f"{item}: expected LABEL=RUN_FOLDER")
        label, folder = item.split("=", 1)
        runs.append((label, folder))
    results = [(label, folder) + table(label, folder, count) for label, folder in runs]
    first = results[0]
    chosen = [first]
    if len(results) > 1:
        chosen.append(max(results[1:], key=lambda result: result[2]))
    compared = ", ".join(label for label, _ in runs)
    intro = ("The figures are the in-band (20 Hz to 20 kHz) output noise of each device, taken from "
             f"the noise bench's own .noise vectors. The worst corner is chosen among {compared}. "
             "The extraction renumbers the core's devices, so they are named by their nets.")
    text = ["..  Generated by benches/noise_contributors.py from the noise bench's run folders",
            "..  (make noise-table). Do not edit by hand.",
            "",
            textwrap.fill(intro, 76),
            ""]
    for label, folder, _, body in chosen:
        text += [body]
    with open(output, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ContributorError, measure.MeasureError) as error:
        sys.exit(f"noise_contributors: {error}")
