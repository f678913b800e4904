# ------------------------------------------------------------------------------
# test_benches.py   bench behaviour on a patched copy of the project
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess

from conftest import CASES, ROOT


def project_copy(folder):
    """A copy of the project to patch. The benches run on the view that
    signoff/blechop.toml names: the extracted core, so the drawn core's GDS
    (make layout, which make measure-tests runs first) comes along and the
    copy extracts it again. A missing GDS fails the test."""
    for part in ("circuit", "benches", "signoff", "layout"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    gds = os.path.join(ROOT, "build", "gds")
    assert os.path.isfile(os.path.join(gds, "blechop_core.gds")), "no build/gds/blechop_core.gds: run make layout"
    shutil.copytree(gds, os.path.join(folder, "build", "gds"))
    return folder


def apply_patch(folder, name):
    with open(os.path.join(CASES, name)) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=handle, check=True)


def simulate(folder, bench):
    run = subprocess.run(["signoff", "sim", "signoff/blechop.toml", bench, "--corner", "tt"],
                         cwd=folder, capture_output=True, text=True, timeout=1800)
    report = run.stdout + run.stderr
    assert f"{bench} tt" in report, report
    with open(os.path.join(folder, f"build/signoff/blechop.sim.{bench}/spec/{bench}/tt/post.log")) as handle:
        return report, handle.read()


# Both tests run at tt only, to keep CI short.

def test_noise_bench_at_code_zero_gives_no_figure(tmp_path):
    folder = project_copy(str(tmp_path))
    apply_patch(folder, "noise_code_zero.patch")
    report, post = simulate(folder, "noise")
    assert "vn_uvrms=" not in report and "vn_uvrms =" not in report, report
    assert "no figure: operating point in chop state 0: differential output" in post, post


def test_loop_bench_with_chop_select_stuck_gives_no_figure(tmp_path):
    folder = project_copy(str(tmp_path))
    apply_patch(folder, "loop_chop_select_stuck.patch")
    report, post = simulate(folder, "loop")
    assert "pm_deg=" not in report and "pm_deg =" not in report, report
    assert "in chop state 1, off its rail" in post, post
