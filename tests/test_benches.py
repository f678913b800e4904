# ------------------------------------------------------------------------------
# test_benches.py   bench behaviour on a patched copy of the project
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess

from conftest import CASES, ROOT


def project_copy(folder):
    for part in ("circuit", "benches", "signoff"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    return folder


def apply_patch(folder, name):
    with open(os.path.join(CASES, name)) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=handle, check=True)


def test_noise_bench_at_code_zero_gives_no_figure(tmp_path):
    folder = project_copy(str(tmp_path))
    apply_patch(folder, "noise_code_zero.patch")
    run = subprocess.run(["signoff", "sim", "signoff/blechop.toml", "noise", "--corner", "tt"],
                         cwd=folder, capture_output=True, text=True, timeout=1800)
    report = run.stdout + run.stderr
    assert "noise tt" in report, report
    assert "vn_uvrms=" not in report and "vn_uvrms =" not in report, report
    with open(os.path.join(folder, "build/signoff/blechop.sim.noise/spec/noise/tt/post.log")) as handle:
        post = handle.read()
    assert "no figure: operating point" in post, post
