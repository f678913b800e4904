#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_logic.py   controller testbench and reset test in Icarus
# ------------------------------------------------------------------------------
"""Usage: run_logic.py [RUN_FOLDER]

Compiles both testbenches with iverilog -g2012 in RUN_FOLDER ($SIGNOFF_DIR
when set, else build/logic), runs them with vvp and prints
"failures = N" and "unknown_outputs = N". A missing source, a compile or
run error or a log without exactly one readable figure line raises
LogicError, and the script then exits with status 1 and prints no figure.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# top, sources, figure
BENCHES = [
    ("blechop_ctrl_tb",
     ["tb/blechop_ctrl_tb.sv", "rtl/blechop_ctrl.sv", "model/blechop_model.sv"],
     "failures"),
    ("blechop_ctrl_reset_tb",
     ["tb/blechop_ctrl_reset_tb.sv", "rtl/blechop_ctrl.sv"],
     "unknown_outputs"),
]

# both benches finish in well under a second; this only stops a hung simulator
TIMEOUT_S = 300


class LogicError(Exception):
    pass


def figure(log, name):
    """The count on the one line "NAME = N" of a simulation log."""
    found = re.findall(rf"^{name} = (\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{len(found)} readable '{name} = N' lines in the log, expected 1")
    return int(found[0])


def execute(command, folder, log_path):
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError(f"{command[0]}: not found")
    except subprocess.TimeoutExpired:
        raise LogicError(f"{' '.join(command)}: no end after {TIMEOUT_S} s")
    with open(log_path, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{' '.join(command)}: exit status {run.returncode}, see {log_path}")
    return run.stdout


def simulate(top, sources, folder):
    """Compiles and runs one testbench; returns the simulation's output."""
    paths = [os.path.join(ROOT, source) for source in sources]
    for path in paths:
        if not os.path.isfile(path):
            raise LogicError(f"{path}: missing")
    image = os.path.join(folder, f"{top}.vvp")
    execute(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + paths, folder,
            os.path.join(folder, f"{top}.compile.log"))
    return execute(["vvp", "-n", image], folder, os.path.join(folder, f"{top}.log"))


def main(argv):
    folder = os.path.abspath(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
                             or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    try:
        figures = [(name, figure(simulate(top, sources, folder), name)) for top, sources, name in BENCHES]
    except LogicError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
