# ------------------------------------------------------------------------------
# conftest.py   shared helpers for the measurement tests
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")


def write_raw(path, vectors, plot="Transient Analysis"):
    """Writes vectors (the scale first) as an ngspice ASCII raw file."""
    names = list(vectors)
    points = len(vectors[names[0]])
    is_complex = any(np.iscomplexobj(vectors[name]) for name in names)
    lines = ["Title: test case", "Date: none", f"Plotname: {plot}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = vectors[name][point]
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
