#!/usr/bin/env python3
# ------------------------------------------------------------------------
# stress.py    largest terminal-pair voltage of the VB-ST cells
# ------------------------------------------------------------------------

import os
import sys

# -- Cells, devices and ratings --------------------------------------------

FIGURES = {
    "mrl_latvbst_1":  "vbst",
    "mrl_rlatvbst_1": "ret",
}

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

PAIRS = (
    ("vgs", "g", "s"),
    ("vgd", "g", "d"),
    ("vgb", "g", "b"),
    ("vds", "d", "s"),
    ("vdb", "d", "b"),
    ("vsb", "s", "b"),
)

RATING_LV      = 1.6
RATING_HV_GATE = 3.0

GROUND = ("0", "gnd")

# Element letters that carry no rated terminal pair, and dot-cards
PASSIVE = ".rcldk"


class StressError(Exception):
    def __init__(self, cells, text):
        super().__init__(f"stress: {', '.join(cells)}: {text}")


def rating(model, pair):
    if model.startswith("sg13_hv_") and pair.startswith("vg"):
        return RATING_HV_GATE
    return RATING_LV


# -- Netlist cards ---------------------------------------------------------

# Cards as (line number, words), continuations joined
def cards(path, cells):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise StressError(cells, f"cannot read {path} ({error.strerror})")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        for mark in (" $", ";"):
            if mark in line:
                line = line[:line.index(mark)]
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise StressError(cells, f"{path}:{number}: continuation with no card before it")
            found[-1][1].extend(line[1:].split())
            continue
        found.append((number, line.split()))
    return found


# Words before the parameters, or None where a parameter comes early
def positional(words):
    for index, word in enumerate(words):
        if "=" in word:
            if any("=" not in rest for rest in words[index:]):
                return None
            return words[:index]
    return words


def read_cells(path):
    cells = list(FIGURES)
    subckts = {}
    current = None
    for number, words in cards(path, cells):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StressError([current["name"]], f"{path}:{number}: subckt inside a subckt")
            if len(words) < 2:
                raise StressError(cells, f"{path}:{number}: .subckt with no name")
            name = words[1].lower()
            ports = [port.lower() for port in (positional(words[2:]) or [])]
            current = {"name": name, "ports": ports, "devices": [], "calls": []}
            subckts[name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            head = positional(words)
            if head is None or len(head) < 3:
                raise StressError([current["name"]], f"{path}:{number}: cannot read device line: {' '.join(words)}")
            model = head[-1].lower()
            nodes = [node.lower() for node in head[1:-1]]
            if model in MODELS:
                if len(nodes) != 4:
                    raise StressError([current["name"]],
                                      f"{path}:{number}: {head[0]} has {len(nodes)} nodes, not d g s b")
                current["devices"].append({"name": head[0], "model": model,
                                           "nodes": dict(zip("dgsb", nodes))})
            else:
                current["calls"].append((number, head[0], model, words))
        elif current is not None and keyword[0] not in PASSIVE:
            raise StressError([current["name"]], f"{path}:{number}: cannot read line: {' '.join(words)}")
    if current is not None:
        raise StressError([current["name"]], f"{path}: subckt {current['name']} has no .ends")

    # Each cell flat, with devices
    for cell in cells:
        if cell not in subckts:
            raise StressError([cell], f"no subckt {cell} in {path}")
        subckt = subckts[cell]
        for number, name, model, words in subckt["calls"]:
            if model in subckts:
                raise StressError([cell], f"{path}:{number}: {name} calls subckt {model}, and only flat cells are read")
            raise StressError([cell], f"{path}:{number}: cannot read device line, no model {model}: {' '.join(words)}")
        if not subckt["devices"]:
            raise StressError([cell], f"subckt {cell} in {path} has no device line")
    return {cell: subckts[cell] for cell in cells}


def read_instances(path, subckts):
    cells = list(FIGURES)
    instances = {cell: [] for cell in cells}
    block = None
    for number, words in cards(path, cells):
        keyword = words[0].lower()
        if keyword in (".subckt", ".control"):
            block = keyword
        elif keyword in (".ends", ".endc"):
            block = None
        elif block is None and keyword[0] == "x":
            head = positional(words)
            if head is None or len(head) < 2:
                named = [word.lower() for word in words if word.lower() in instances]
                if named:
                    raise StressError(named, f"{path}:{number}: cannot read instance line: {' '.join(words)}")
                continue
            cell = head[-1].lower()
            if cell not in instances:
                continue
            nodes = [node.lower() for node in head[1:-1]]
            ports = subckts[cell]["ports"]
            if len(nodes) != len(ports):
                raise StressError([cell], f"{path}:{number}: {head[0]} has {len(nodes)} nodes for {len(ports)} ports")
            instances[cell].append({"name": head[0].lower(), "ports": dict(zip(ports, nodes))})
    for cell in cells:
        if not instances[cell]:
            raise StressError([cell], f"no instance of {cell} in {path}")
    return instances


# -- Waveforms -------------------------------------------------------------

# First plot of an ngspice ASCII raw file, by lower-case vector name
def read_raw(path):
    cells = list(FIGURES)
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise StressError(cells, f"no waveforms: cannot read {path} ({error.strerror})")

    # Header
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise StressError(cells, f"{path} is not an ngspice raw file with variable and point counts")
    if header.get("flags", "").lower() != "real":
        raise StressError(cells, f"{path} holds flags '{header.get('flags', '')}', not a real ASCII plot")
    if count < 2 or points < 1:
        raise StressError(cells, f"{path} holds {count} variables and {points} points")

    # Variable names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise StressError(cells, f"{path}: cannot read variable line '{line.strip()}'")
        names.append(words[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise StressError(cells, f"{path}: the variable list does not end in 'Values:'")

    # Values, one point after the other, up to the next plot
    body = []
    for line in lines[index + 1:]:
        if line[:1].isalpha():
            break
        body.append(line)
    words = " ".join(body).split()
    if len(words) != points * (count + 1):
        raise StressError(cells, f"{path} holds {len(words)} numbers, not {points * (count + 1)}")
    columns = [[] for _ in names]
    try:
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError(f"point {row[0]} where {point} was due")
            for column, word in zip(columns, row[1:]):
                column.append(float(word))
    except ValueError as error:
        raise StressError(cells, f"{path}: cannot read the values ({error})")
    if names[0] != "time":
        raise StressError(cells, f"{path}: the first variable is {names[0]}, not time")
    return dict(zip(names, columns))


def waveform(vectors, instance, node, cell):
    top = instance["ports"].get(node)
    name = top if top is not None else f"{instance['name']}.{node}"
    if name in GROUND or node in GROUND:
        return None
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise StressError([cell], f"node {node} of {instance['name']} ({name}) has no waveform")


# -- Largest pair voltages -------------------------------------------------

def stress(subckts, instances, vectors):
    time = vectors["time"]
    zero = [0.0] * len(time)
    rows = []
    for cell, subckt in subckts.items():
        for instance in instances[cell]:
            for device in subckt["devices"]:
                levels = {}
                for terminal, node in device["nodes"].items():
                    wave = waveform(vectors, instance, node, cell)
                    levels[terminal] = zero if wave is None else wave
                for pair, first, second in PAIRS:
                    difference = [abs(a - b) for a, b in zip(levels[first], levels[second])]
                    at = max(range(len(time)), key=difference.__getitem__)
                    rows.append({"cell": cell, "instance": instance["name"], "device": device,
                                 "pair": pair, "volts": difference[at], "time": time[at],
                                 "rating": rating(device["model"], pair)})
    return rows


def describe(row):
    nodes = " ".join(f"{terminal}={node}" for terminal, node in row["device"]["nodes"].items())
    return (f"{row['cell']:<16} {row['instance']:<22} {row['device']['name']:<8} {row['device']['model']:<14}"
            f" {row['pair']:<4} {row['volts']:8.4f} {row['rating']:6.1f} {1e9 * row['time']:8.3f}  {nodes}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StressError(list(FIGURES), "SIGNOFF_DIR is not set")
    subckts = read_cells(os.path.join(folder, "cells.spice"))
    instances = read_instances(os.path.join(folder, "run.sp"), subckts)
    vectors = read_raw(os.path.join(folder, "stress.raw"))
    rows = stress(subckts, instances, vectors)

    # Report of the worst pairs
    title = (f"{'cell':<16} {'instance':<22} {'device':<8} {'model':<14} {'pair':<4} {'volts':>8}"
             f" {'rating':>6} {'time_ns':>8}  nodes")
    report = ["# Worst pair of each cell", title]
    figures = []
    for cell, prefix in FIGURES.items():
        own = [row for row in rows if row["cell"] == cell]
        worst = max(own, key=lambda row: row["volts"])
        share = max(own, key=lambda row: row["volts"] / row["rating"])
        report.append(describe(worst))
        figures.append(f"{prefix}_max_v = {worst['volts']:.6g}")
        figures.append(f"{prefix}_rating_pct = {100 * share['volts'] / share['rating']:.6g}")
    report += ["", "# Worst pair of each instance", title]
    for cell in FIGURES:
        for instance in instances[cell]:
            own = [row for row in rows if row["instance"] == instance["name"]]
            report.append(describe(max(own, key=lambda row: row["volts"])))
    with open(os.path.join(folder, "stress_worst.txt"), "w") as stream:
        stream.write("\n".join(report) + "\n")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except StressError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
