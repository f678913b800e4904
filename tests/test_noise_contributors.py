# ------------------------------------------------------------------------------
# test_noise_contributors.py   known answers for the noise contributor table
# ------------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

import measure
import noise_contributors
from conftest import write_raw
from test_measure import run_folder

FLOOR_CORNER = 1e5


def write_noise_run(folder, scale=1.0, drop=None):
    """Two chop states with known device densities; state 1 is 10 % louder."""
    deck = run_folder(folder, "core_extracted_flat.spice")
    chopped = [path for path, _ in measure.chopped_devices(deck)]
    frequency = np.logspace(1, math.log10(2e6), 200)
    for state in (0, 1):
        level = scale * (1.0 + 0.1 * state)
        densities = {"xopen.xcore.x6.nsg13_hv_nmos": level * 30e-9 * np.sqrt(1e4 / frequency),
                     "xopen.xcore.x18.nr1": np.full_like(frequency, level * 20e-9),
                     "xopen.xm9.nsg13_hv_nmos": np.full_like(frequency, level * 5e-9)}
        for path in chopped:
            cell = "sg13_hv_pmos" if path.split(".")[-1] in ("x7", "x8", "x10", "x12", "x13", "x14") \
                else "sg13_hv_nmos"
            densities[f"{path}.n{cell}"] = level * 6e-9 * np.sqrt(1 + FLOOR_CORNER / frequency)
        for path, _ in noise_contributors.leaf_devices(deck).items():
            if not any(key.startswith(path + ".") for key in densities):
                cell = noise_contributors.leaf_devices(deck)[path][0]
                suffix = "nr1" if "rppd" in cell else f"n{cell}"
                densities[f"{path}.{suffix}"] = np.full_like(frequency, 1e-12)
        total = np.sqrt(sum(density ** 2 for density in densities.values()))
        vectors = {"frequency": frequency, "inoise_spectrum": total, "onoise_spectrum": total}
        vectors.update({f"onoise_n.{key}": value for key, value in densities.items() if key != drop})
        write_raw(os.path.join(folder, f"noise{state}.raw"), vectors, plot="Noise Spectral Density Curves")
    return frequency


def test_ranking_and_floor(tmp_path):
    frequency = write_noise_run(tmp_path)
    figure, state, rms, _, chopped = noise_contributors.contributors(str(tmp_path))
    assert state == 1
    assert rms["xopen.xcore.x6"] == pytest.approx(measure.band_rms(frequency, 1.1 * 30e-9 * np.sqrt(1e4 / frequency)))
    assert rms["xopen.xcore.x18"] == pytest.approx(1.1 * 20e-9 * math.sqrt(20e3 - 20), rel=1e-6)
    floor = 1.1 * 6e-9 * math.sqrt(1 + FLOOR_CORNER / 1e6)
    assert rms["xopen.xcore.x0"] == pytest.approx(floor * math.sqrt(20e3 - 20), rel=2e-3)
    assert "xopen.xcore.x0" in chopped and "xopen.xcore.x6" not in chopped
    assert figure ** 2 == pytest.approx(sum(value ** 2 for value in rms.values()), rel=2e-3)


def test_table_names_extracted_devices_by_nets(tmp_path):
    write_noise_run(tmp_path)
    _, text = noise_contributors.table("tt", str(tmp_path), 3)
    lines = text.splitlines()
    assert "x6 (d tail, g vbn, s vss)" in lines[6]
    assert "x18 (sensep to cmsense)" in lines[7]
    assert len([line for line in lines if line.startswith("core")]) == 3


def test_worst_run_is_chosen(tmp_path):
    quiet, loud = tmp_path / "quiet", tmp_path / "loud"
    quiet.mkdir()
    loud.mkdir()
    write_noise_run(str(quiet))
    write_noise_run(str(loud), scale=1.5)
    output = tmp_path / "table.rst"
    noise_contributors.main(["", str(output), "4", f"tt={quiet}", f"ss_hot={quiet}", f"ff_hot={loud}"])
    text = output.read_text()
    assert "At tt the noise row" in text and "At ff_hot the noise row" in text
    assert "At ss_hot the noise row" not in text


def test_missing_device_vector_fails(tmp_path):
    write_noise_run(tmp_path, drop="xopen.xcore.x18.nr1")
    with pytest.raises(noise_contributors.ContributorError):
        noise_contributors.contributors(str(tmp_path))


def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise_contributors.contributors(str(tmp_path))
