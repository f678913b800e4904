# ------------------------------------------------------------------------------
# test_logic.py   controller testbench runner and its figures
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "tb"))
import run_logic


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def project_copy(folder, parts=("tb", "rtl", "model")):
    """A copy of the logic sources. The controller testbench needs the
    model, so a missing model/blechop_model.sv fails the tests that run it."""
    if "model" in parts:
        assert os.path.isfile(os.path.join(ROOT, "model", "blechop_model.sv")), "no model/blechop_model.sv"
    for part in parts:
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    return folder


def apply_patch(folder, name):
    with open(os.path.join(CASES, name)) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=handle, check=True)


def run_copy(folder):
    """Exit status and output of the copy's own runner, with a relative run folder."""
    run = subprocess.run([sys.executable, os.path.join("tb", "run_logic.py"), "run"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    return run.returncode, run.stdout, run.stderr


# Figure lines

def test_figure_known_answer():
    assert run_logic.figure(case("logic_bench_fail.log"), "failures") == 3
    assert run_logic.figure(case("logic_reset_pass.log"), "unknown_outputs") == 0


def test_figure_missing_fails():
    with pytest.raises(run_logic.LogicError):
        run_logic.figure(case("logic_reset_pass.log"), "failures")
    with pytest.raises(run_logic.LogicError):
        run_logic.figure("", "unknown_outputs")


def test_figure_garbled_fails():
    for name in ("failures", "unknown_outputs"):
        with pytest.raises(run_logic.LogicError):
            run_logic.figure(case("logic_garbled.log"), name)


def test_figure_printed_twice_fails():
    with pytest.raises(run_logic.LogicError):
        run_logic.figure(case("logic_twice.log"), "unknown_outputs")


# Whole runs on copies

def reset_test(folder):
    """unknown_outputs of the reset test, compiled from the copy's sources."""
    subprocess.run(["iverilog", "-g2012", "-s", "blechop_ctrl_reset_tb", "-o", "reset.vvp",
                    "tb/blechop_ctrl_reset_tb.sv", "rtl/blechop_ctrl.sv"], cwd=folder, check=True)
    run = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True, check=True)
    return run_logic.figure(run.stdout, "unknown_outputs")


def test_reset_test_counts_a_register_that_reset_misses(tmp_path):
    folder = project_copy(str(tmp_path), parts=("tb", "rtl"))
    assert reset_test(folder) == 0
    apply_patch(folder, "ctrl_chop_sel_not_reset.patch")
    assert reset_test(folder) == 8


def test_both_benches_pass_on_the_controller(tmp_path):
    status, out, err = run_copy(project_copy(str(tmp_path)))
    assert status == 0, err
    assert out.splitlines() == ["failures = 0", "unknown_outputs = 0"], out


def test_bench_counts_an_early_strobe(tmp_path):
    folder = project_copy(str(tmp_path))
    apply_patch(folder, "ctrl_strobe_early.patch")
    status, out, err = run_copy(folder)
    assert status == 0, err
    failures = run_logic.figure(out, "failures")
    assert failures > 0, out
    with open(os.path.join(folder, "run", "blechop_ctrl_tb.log")) as handle:
        log = handle.read()
    assert "strobe 1, expected 0" in log and "strobe 0, expected 1" in log, log


def test_missing_model_gives_no_figure(tmp_path):
    folder = project_copy(str(tmp_path), parts=("tb", "rtl"))
    status, out, err = run_copy(folder)
    assert status == 1 and out == "", out
    assert "blechop_model.sv: missing" in err, err


def test_compile_error_gives_no_figure(tmp_path):
    folder = project_copy(str(tmp_path))
    with open(os.path.join(folder, "rtl", "blechop_ctrl.sv"), "a") as handle:
        handle.write("module broken (\n")
    status, out, err = run_copy(folder)
    assert status == 1 and out == "", out
    assert "iverilog" in err, err
