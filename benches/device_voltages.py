#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# device_voltages.py   peak terminal voltages of every MOS device
# ------------------------------------------------------------------------------
"""Usage: device_voltages.py OUTPUT.rst RUN_FOLDER [RUN_FOLDER ...]

Reads the netlist of each devices run (run.sp and the files it includes from
the run folder, which is named after its corner) and its binary raw file
devices.raw. Writes, for every corner, the nodes outside the rails and the
largest |VGS|, |VDS| and |VGD| of every MOS device as reStructuredText.
"""

import os
import re
import sys
import textwrap

import numpy as np

MOS = {"sg13_hv_nmos": "hv nmos", "sg13_hv_pmos": "hv pmos",
       "sg13_lv_nmos": "lv nmos", "sg13_lv_pmos": "lv pmos"}
RATING = 3.3              # hv MOS operating voltage of the kit
ABOVE_RAIL = 0.05         # beyond the supply by more than this is a kick
OUTSIDE = 0.1             # a node this far outside VSS or VDD is listed


class ListingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist_lines(folder, name, seen=None):
    """Logical lines of a deck and of the local files it includes, lower case."""
    seen = seen if seen is not None else set()
    path = os.path.join(folder, name)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise ListingError(f"{path}: missing")
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text.strip())
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and not os.path.isabs(words[1].strip("'\"")):
            result += netlist_lines(folder, words[1].strip("'\""), seen)
        else:
            result.append(line.lower())
    return result


def instance(words):
    """Nodes, cell and parameters of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return plain[:-1], plain[-1], params


def flatten(lines, instances=None):
    """Every MOS device as (path, kind, w, l, {d, g, s, b: net}).

    instances, when given, receives the cell of every subcircuit instance by
    its path (xip.xopen.xdac: blechop_dac)."""
    cells, top = {}, []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (cells[current][1] if current else top).append(words)
        elif words[0] == ".control":
            break
    if not top:
        raise ListingError("no instance at the top of the deck")

    devices = []

    def expand(body, prefix, nets):
        for words in body:
            nodes, cell, params = instance(words)
            path = prefix + words[0]
            mapped = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
            if cell in MOS:
                if len(mapped) != 4:
                    raise ListingError(f"{path}: {len(mapped)} terminals")
                devices.append((path, MOS[cell], params.get("w", "?"), params.get("l", "?"),
                                dict(zip("dgsb", mapped))))
            elif cell in cells:
                if instances is not None:
                    instances[path] = cell
                ports, inner = cells[cell]
                if len(ports) != len(mapped):
                    raise ListingError(f"{path}: {len(mapped)} nodes on {cell} of {len(ports)} ports")
                expand(inner, path + ".", dict(zip(ports, mapped)))

    expand(top, "", {})
    if not devices:
        raise ListingError("no MOS device in the deck")
    return devices


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_binary_raw(path):
    """Real vectors of an ngspice binary raw file (first plot), by lower-case node name."""
    if not os.path.isfile(path):
        raise ListingError(f"{path}: missing")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ListingError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").split("\n")
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split("\t")[2] if len(entry.split("\t")) > 2 else ""
                     for entry in header[index + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ListingError(f"{path}: no raw header")
    if "complex" in fields.get("Flags", ""):
        raise ListingError(f"{path}: complex data")
    names = names[:count]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) < 8 * count * points:
        raise ListingError(f"{path}: cut short")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ListingError(f"{path}: value not finite")
    vectors = {}
    for column, name in enumerate(names):
        name = name.lower()
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = values[:, column]
    return vectors


def peaks(devices, vectors):
    """Largest |VGS|, |VDS| and |VGD| of each device."""
    zero = np.zeros_like(vectors["time"])
    table = []
    for path, kind, width, length, nets in devices:
        wave = {}
        for terminal, net in nets.items():
            if net == "0":
                wave[terminal] = zero
            elif net in vectors:
                wave[terminal] = vectors[net]
            else:
                raise ListingError(f"{path}: node {net} not in the raw file")
        table.append((path, kind, width, length,
                      float(np.max(np.abs(wave["g"] - wave["s"]))),
                      float(np.max(np.abs(wave["d"] - wave["s"]))),
                      float(np.max(np.abs(wave["g"] - wave["d"])))))
    return table


def outside_rails(vectors, instances, supply_node="vdd"):
    """Every circuit node more than OUTSIDE below VSS or above VDD.

    Returns (node, cell, lowest, highest, excursion) rows, largest first. The
    cell is that of the deepest instance whose path prefixes the node, so a
    net between blocks belongs to the level that wires them. Model-internal
    nodes (with #), the kit resistors' thermal nodes (.dt, in kelvin) and
    branch currents are skipped."""
    if supply_node not in vectors:
        raise ListingError(f"no {supply_node} in the raw file")
    supply = vectors[supply_node]
    rows = []
    for name, wave in vectors.items():
        if name == "time" or "#" in name or name.startswith("i(") or name == supply_node:
            continue
        if name.endswith(".dt"):
            continue
        below = -float(np.min(wave))
        above = float(np.max(wave - supply))
        excursion = max(below, above)
        if excursion <= OUTSIDE:
            continue
        parts = name.split(".")
        cell = "deck"
        for depth in range(len(parts) - 1, 0, -1):
            prefix = ".".join(parts[:depth])
            if prefix in instances:
                cell = instances[prefix]
                break
        rows.append((name, cell, float(np.min(wave)), float(np.max(wave)), excursion,
                     "below VSS" if below >= above else "above VDD"))
    rows.sort(key=lambda row: (-row[4], row[0]))
    return rows


def worst_by_cell(rows):
    """Largest excursion of each cell, from outside_rails rows."""
    worst = {}
    for row in rows:
        if row[1] not in worst or row[4] > worst[row[1]][4]:
            worst[row[1]] = row
    return worst


# ------------------------------------------------------------------------------
# Listing
# ------------------------------------------------------------------------------

def corner_of(lines):
    text = {"temp": "?", "vdd": "?", "vdig": "?"}
    for line in lines:
        words = line.split()
        if words[0] == ".temp":
            text["temp"] = words[1]
        elif words[0] == ".param" and "=" in line:
            key, _, value = "".join(words[1:]).partition("=")
            if key in text:
                text[key] = value
    return text


def remark(worst, supply):
    if worst > supply + ABOVE_RAIL:
        return f"{worst - supply:.2f} V beyond the supply"
    if worst > RATING:
        return "rail to rail"
    return ""


class Corner:
    """One devices run: its name, conditions, device table and nodes outside the rails."""

    def __init__(self, run):
        self.run = run
        self.name = os.path.basename(os.path.normpath(run))
        lines = netlist_lines(run, "run.sp")
        instances = {}
        devices = flatten(lines, instances)
        vectors = read_binary_raw(os.path.join(run, "devices.raw"))
        if "time" not in vectors:
            raise ListingError(f"{run}: devices.raw has no time")
        self.table = peaks(devices, vectors)
        self.nodes = outside_rails(vectors, instances)
        self.conditions = corner_of(lines)
        if "?" in self.conditions.values():
            raise ListingError(f"{run}: run.sp gives no temperature or supply")
        self.supply = float(self.conditions["vdd"])
        self.span = float(vectors["time"][-1] - vectors["time"][0])
        with open(os.path.join(run, "run.sp")) as handle:
            header = handle.readline().lower()
        self.passives = next((word for word in ("bcs", "wcs", "typ") if f"res {word}" in header), "")

    def describe(self):
        text = (f"{self.name} (VDD {self.conditions['vdd']} V, VDIG {self.conditions['vdig']} V, "
                f"{self.conditions['temp']} C")
        return text + (f", {self.passives} passives)" if self.passives else ")")


def write_listing(path, corners):
    names = " and ".join(corner.name for corner in corners)
    supplies = " and ".join(f"{supply:g}" for supply in sorted({corner.supply for corner in corners}))
    paragraphs = {
        "intro": "The listing gives, at each corner, the circuit nodes that leave the rails and "
                 "the largest magnitude of VGS, VDS and VGD of every MOS device of the whole "
                 "circuit, taken over the devices bench (benches/devices.sp), clocked with "
                 "chopping on through every change between the codes +1, 0 and -1 after the "
                 f"power-up operating point. It is generated at {names} by ``make devices`` "
                 f"(benches/device_voltages.py) from the runs in "
                 f"{', '.join(corner.run for corner in corners)}, and is not "
                 "edited by hand.",
        "rating": "The kit rates its thick-oxide (hv) MOS for a 3.3 V supply (the SG13G2 "
                  "process kit's overview, device list). Its hv MOS model parameters "
                  "carry safe-operating-area limits of 3.0 V for VGS, VGD, VGB and VDS, which the "
                  "model checks only when SWSOA is set, and it is off by default. A gate that "
                  f"swings from rail to rail sees the full supply, {supplies} V here. This is "
                  "above the 3.3 V rating and is the exception that the datasheet records.",
        "summary": "The table gives, for each corner, the devices that see more than 3.3 V but "
                   "no more than the supply (rail to rail), the devices that see more than the "
                   f"supply by over {ABOVE_RAIL * 1e3:.0f} mV, and the worst node of each block "
                   f"among the nodes more than {OUTSIDE:g} V outside the rails.",
    }
    fill = {key: textwrap.fill(text, 78, break_on_hyphens=False) for key, text in paragraphs.items()}
    lines = ["=======================", "blechop device voltages", "=======================", "",
             fill["intro"], "", "1. Ratings", "==========", "", fill["rating"], "",
             "2. Summary", "==========", "", fill["summary"], ""]
    summary = []
    for corner in corners:
        rail = [row for row in corner.table if RATING < max(row[4:]) <= corner.supply + ABOVE_RAIL]
        beyond = [row for row in corner.table if max(row[4:]) > corner.supply + ABOVE_RAIL]
        worst = worst_by_cell(corner.nodes)
        cells = ", ".join(f"{cell} {row[4]:.2f} V ({row[0].split('.')[-1]})"
                          for cell, row in sorted(worst.items(), key=lambda item: -item[1][4]))
        summary.append((corner.describe(), str(len(corner.table)), str(len(rail)), str(len(beyond)),
                        str(len(corner.nodes)), cells or "none"))
    lines += grid(("corner", "devices", "rail to rail", "beyond supply", "nodes outside",
                   "worst node outside the rails, by block"), summary)
    lines.append("")

    for number, corner in enumerate(corners, start=3):
        title = f"{number}. {corner.name}"
        lines += [title, "=" * len(title), ""]
        text = (f"The run at {corner.describe()} lasts {corner.span * 1e9:.0f} ns. ")
        if corner.nodes:
            text += (f"The table lists the {len(corner.nodes)} nodes more than {OUTSIDE:g} V "
                     "outside the rails, largest first, with the block that holds each.")
        else:
            text += f"No node is more than {OUTSIDE:g} V outside the rails."
        lines += [textwrap.fill(text, 78, break_on_hyphens=False), ""]
        if corner.nodes:
            lines += grid(("node", "block", "lowest (V)", "highest (V)", "outside (V)", "side"),
                          [(row[0], row[1], f"{row[2]:.2f}", f"{row[3]:.2f}", f"{row[4]:.2f}", row[5])
                           for row in corner.nodes])
            lines.append("")
        beyond = sorted((row for row in corner.table if max(row[4:]) > corner.supply + ABOVE_RAIL),
                        key=lambda row: -max(row[4:]))
        if beyond:
            lines += ["The next table lists the devices beyond the supply, largest first.", ""]
            lines += table_rst(beyond, corner.supply)
            lines.append("")

    number = len(corners) + 3
    title = f"{number}. Every device"
    lines += [title, "=" * len(title), "",
              "The table lists the largest of VGS, VDS and VGD of every MOS device at each "
              "corner,", "in netlist order.", ""]
    rows = []
    for index, row in enumerate(corners[0].table):
        entry = [row[0], row[1], row[2], row[3]]
        for corner in corners:
            other = corner.table[index]
            if other[0] != row[0]:
                raise ListingError(f"{corner.name}: device {other[0]} where {row[0]} is expected")
            entry.append(f"{max(other[4:]):.2f}")
        rows.append(entry)
    lines += grid(("device", "type", "W", "L") + tuple(f"{corner.name} (V)" for corner in corners),
                  rows)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def grid(header, body):
    widths = [max(len(header[column]), *(len(entry[column]) for entry in body))
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(entry, widths)).rstrip() for entry in body]
    lines.append(rule)
    return lines


def table_rst(rows, supply):
    header = ("device", "type", "W", "L", "VGS (V)", "VDS (V)", "VGD (V)", "note")
    body = [(row[0], row[1], row[2], row[3], f"{row[4]:.2f}", f"{row[5]:.2f}", f"{row[6]:.2f}",
             remark(max(row[4:]), supply)) for row in rows]
    return grid(header, body)


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    output, runs = arguments[0], arguments[1:]
    try:
        corners = [Corner(run) for run in runs]
        if len({corner.name for corner in corners}) != len(corners):
            raise ListingError("two runs of the same corner")
        write_listing(output, corners)
    except ListingError as error:
        print(f"device_voltages.py: no listing: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        print(f"{corner.name}: {len(corner.table)} devices, {len(corner.nodes)} nodes outside the rails")
    print(f"listing in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
