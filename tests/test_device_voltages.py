# ------------------------------------------------------------------------------
# test_device_voltages.py   known answers for the device voltage listing
# ------------------------------------------------------------------------------
import os

import numpy as np
import pytest

import device_voltages

DECK = """* run at ff, 3.6 V, -40 C
.temp -40
.param vdd=3.6
.param vdig=1.32
.include cells.spice
VVDD vdd 0 {vdd}
XIP vdd 0 in out top
.control
run
.endc
"""

CELLS = """.subckt inv VDD VSS A Y
XMN  Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP  Y A VDD VDD sg13_hv_pmos w=1u
+    l=0.45u ng=1  ; wide
XC   Y VSS cap_cmim w=8u l=8u
.ends inv
.subckt top VDD VSS IN OUT
X1   VDD VSS IN mid inv
X2   VDD VSS mid OUT inv
.ends top
"""


def write_binary_raw(path, vectors, cut=0):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data[:len(data) - cut])


def write_run(folder, mid_low=-0.5, cut=0, drop=None, out_high=3.6, extra=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(CELLS)
    time = np.linspace(0, 10e-9, 11)
    vectors = {"time": time, "v(vdd)": np.full_like(time, 3.6),
               "v(in)": np.where(time < 5e-9, 3.6, 0.0),
               "v(xip.mid)": np.where(time < 5e-9, 0.0, 3.6),
               "v(out)": np.where(time < 5e-9, 3.6, 0.0)}
    vectors["v(xip.mid)"][5] = mid_low
    vectors["v(out)"][2] = out_high
    vectors.update(extra or {})
    if drop:
        del vectors[drop]
    write_binary_raw(os.path.join(folder, "devices.raw"), vectors, cut)


def rows(folder):
    lines = device_voltages.netlist_lines(str(folder), "run.sp")
    devices = device_voltages.flatten(lines)
    vectors = device_voltages.read_binary_raw(os.path.join(folder, "devices.raw"))
    return {row[0]: row for row in device_voltages.peaks(devices, vectors)}


def test_flatten_maps_ports_through_two_levels(tmp_path):
    write_run(tmp_path)
    devices = device_voltages.flatten(device_voltages.netlist_lines(str(tmp_path), "run.sp"))
    nets = {path: terminals for path, _, _, _, terminals in devices}
    assert sorted(nets) == ["xip.x1.xmn", "xip.x1.xmp", "xip.x2.xmn", "xip.x2.xmp"]
    assert nets["xip.x1.xmn"] == {"d": "xip.mid", "g": "in", "s": "0", "b": "0"}
    assert nets["xip.x2.xmp"] == {"d": "out", "g": "xip.mid", "s": "vdd", "b": "vdd"}


def test_continued_line_keeps_its_length(tmp_path):
    write_run(tmp_path)
    devices = device_voltages.flatten(device_voltages.netlist_lines(str(tmp_path), "run.sp"))
    sizes = {path: (width, length) for path, _, width, length, _ in devices}
    assert sizes["xip.x1.xmp"] == ("1u", "0.45u")


def test_kick_below_ground_shows_on_the_next_gate(tmp_path):
    write_run(tmp_path, mid_low=-0.5)
    table = rows(tmp_path)
    # PMOS of the second inverter: gate kicked to -0.5 V, source at 3.6 V
    assert table["xip.x2.xmp"][4] == pytest.approx(4.1)
    assert table["xip.x2.xmn"][4] == pytest.approx(3.6)
    # driving inverter: its drain at -0.5 V against its PMOS source
    assert table["xip.x1.xmp"][5] == pytest.approx(4.1)
    assert table["xip.x1.xmn"][6] == pytest.approx(3.6)


def test_rail_to_rail_and_beyond_are_told_apart(tmp_path):
    run = tmp_path / "ff_cold"
    write_run(run, mid_low=-0.5)
    output = os.path.join(tmp_path, "listing.rst")
    assert device_voltages.main([output, str(run)]) == 0
    with open(output) as handle:
        text = handle.read()
    row = next(entry for entry in text.splitlines() if entry.startswith("ff_cold (VDD 3.6 V"))
    # devices, rail to rail, beyond the supply, nodes outside
    assert row.split(")")[1].split()[:4] == ["4", "2", "2", "1"]
    assert "top 0.50 V (mid)" in row
    line = next(entry for entry in text.splitlines() if entry.startswith("xip.x2.xmp"))
    assert "4.10" in line and "beyond the supply" in line


def test_missing_node_fails(tmp_path):
    write_run(tmp_path, drop="v(xip.mid)")
    with pytest.raises(device_voltages.ListingError):
        rows(tmp_path)


def test_cut_raw_fails(tmp_path):
    write_run(tmp_path, cut=8)
    with pytest.raises(device_voltages.ListingError):
        rows(tmp_path)


def nodes(folder):
    lines = device_voltages.netlist_lines(str(folder), "run.sp")
    instances = {}
    device_voltages.flatten(lines, instances)
    vectors = device_voltages.read_binary_raw(os.path.join(folder, "devices.raw"))
    return instances, device_voltages.outside_rails(vectors, instances)


def test_instances_carry_their_cell(tmp_path):
    write_run(tmp_path)
    instances, _ = nodes(tmp_path)
    assert instances == {"xip": "top", "xip.x1": "inv", "xip.x2": "inv"}


def test_node_below_vss_is_listed_with_its_block(tmp_path):
    write_run(tmp_path, mid_low=-0.5)
    _, rows = nodes(tmp_path)
    assert [row[0] for row in rows] == ["xip.mid"]
    name, cell, lowest, highest, excursion, side = rows[0]
    assert cell == "top" and side == "below VSS"
    assert lowest == pytest.approx(-0.5) and highest == pytest.approx(3.6)
    assert excursion == pytest.approx(0.5)


def test_node_above_vdd_is_listed_against_the_supply(tmp_path):
    # the supply is 3.6 V, so 3.85 V is 0.25 V above it, not 3.85 V
    write_run(tmp_path, mid_low=0.0, out_high=3.85)
    _, rows = nodes(tmp_path)
    assert [row[0] for row in rows] == ["out"]
    assert rows[0][1] == "deck" and rows[0][5] == "above VDD"
    assert rows[0][4] == pytest.approx(0.25)


def test_small_kick_and_model_nodes_are_not_listed(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    inner = np.full_like(time, -2.0)
    write_run(tmp_path, mid_low=-0.09, extra={"v(n.xip.x1.xmn.nsg13_hv_nmos#gp)": inner,
                                              "v(xip.x1.xr1.dt)": np.full_like(time, 4.5)})
    _, rows = nodes(tmp_path)
    assert rows == []


def test_nodes_are_ordered_largest_first(tmp_path):
    write_run(tmp_path, mid_low=-0.3, out_high=3.8)
    _, rows = nodes(tmp_path)
    assert [row[0] for row in rows] == ["xip.mid", "out"]
    write_run(tmp_path, mid_low=-0.15, out_high=4.0)
    _, rows = nodes(tmp_path)
    assert [row[0] for row in rows] == ["out", "xip.mid"]


def test_worst_of_each_block_in_both_orders():
    small = ("a.x", "dac", -0.2, 3.6, 0.2, "below VSS")
    large = ("a.y", "dac", 0.0, 3.9, 0.3, "above VDD")
    other = ("b.z", "bias", -0.15, 3.6, 0.15, "below VSS")
    for rows in ([small, large, other], [large, small, other]):
        worst = device_voltages.worst_by_cell(rows)
        assert worst == {"dac": large, "bias": other}


def test_two_corners_are_listed_apart(tmp_path):
    write_run(tmp_path / "ff_cold", mid_low=-0.5)
    write_run(tmp_path / "ff_hot_wcs", mid_low=-0.2)
    output = os.path.join(tmp_path, "listing.rst")
    assert device_voltages.main([output, str(tmp_path / "ff_cold"), str(tmp_path / "ff_hot_wcs")]) == 0
    with open(output) as handle:
        text = handle.read()
    assert "3. ff_cold" in text and "4. ff_hot_wcs" in text and "5. Every device" in text
    every = text.split("5. Every device")[1]
    line = next(entry for entry in every.splitlines() if entry.startswith("xip.x2.xmp "))
    assert line.split()[-2:] == ["4.10", "3.80"]


def test_missing_run_writes_nothing(tmp_path):
    output = os.path.join(tmp_path, "listing.rst")
    assert device_voltages.main([output, str(tmp_path / "ff_cold")]) == 1
    assert not os.path.exists(output)


def test_one_missing_corner_of_two_writes_nothing(tmp_path):
    write_run(tmp_path / "ff_cold")
    output = os.path.join(tmp_path, "listing.rst")
    assert device_voltages.main([output, str(tmp_path / "ff_cold"), str(tmp_path / "ff_hot_wcs")]) == 1
    assert not os.path.exists(output)


def test_raw_without_supply_fails(tmp_path):
    write_run(tmp_path, drop="v(vdd)")
    with pytest.raises(device_voltages.ListingError):
        nodes(tmp_path)
