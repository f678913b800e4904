# ------------------------------------------------------------------------------
# test_run_times.py   known answers for the bench run-time listing
# ------------------------------------------------------------------------------
import os

import pytest

import run_times


def fake_run(folder, bench, corner, start, seconds, log="run.log"):
    path = os.path.join(folder, "spec", bench, corner)
    os.makedirs(path)
    for name, stamp in ((log + ".cmd", start), (log, start + seconds)):
        with open(os.path.join(path, name), "w") as handle:
            handle.write("x\n")
        os.utime(os.path.join(path, name), (stamp, stamp))


def test_runs_are_summed_by_bench(tmp_path):
    fake_run(tmp_path, "offset", "tt", 1000.0, 120.0)
    fake_run(tmp_path, "offset", "ss_hot", 1000.0, 60.0)
    fake_run(tmp_path, "loop", "tt", 2000.0, 30.0)
    times = run_times.run_times(str(tmp_path))
    assert sorted(times["offset"]) == [60.0, 120.0]
    assert times["loop"] == [30.0]


def test_command_bench_is_timed(tmp_path):
    fake_run(tmp_path, "model", "tt", 1000.0, 300.0, log="command.log")
    fake_run(tmp_path, "loop", "tt", 2000.0, 30.0)
    times = run_times.run_times(str(tmp_path))
    assert times["model"] == [300.0]
    assert times["loop"] == [30.0]


def test_command_without_log_fails(tmp_path):
    fake_run(tmp_path, "model", "tt", 1000.0, 300.0, log="command.log")
    os.remove(os.path.join(tmp_path, "spec", "model", "tt", "command.log"))
    with pytest.raises(ValueError):
        run_times.run_times(str(tmp_path))


def test_listing_is_in_minutes(tmp_path, capsys):
    fake_run(tmp_path, "offset", "tt", 1000.0, 120.0)
    fake_run(tmp_path, "loop", "tt", 1000.0, 30.0)
    assert run_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "offset               1       2.0       2.0" in out
    assert "all runs                     2.5" in out


def test_run_without_log_fails(tmp_path):
    fake_run(tmp_path, "offset", "tt", 1000.0, 120.0)
    os.remove(os.path.join(tmp_path, "spec", "offset", "tt", "run.log"))
    with pytest.raises(ValueError):
        run_times.run_times(str(tmp_path))


def test_folder_without_runs_fails(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
