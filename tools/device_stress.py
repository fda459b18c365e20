#!/usr/bin/env python3
"""Terminal-pair stress of a cell's devices"""

import argparse
import math
import sys
from pathlib import Path

# MOS terminals are drain, gate, source, body
MOS_PAIRS = [("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2), ("gb", 1, 3), ("db", 0, 3), ("sb", 2, 3)]
BODY_PAIRS = {"gb", "db", "sb"}
RATING_CLASSES = {"gs": "oxide", "gd": "oxide", "gb": "gate_body", "db": "junction", "sb": "junction"}
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MIM_MODELS = {"cap_cmim"}
WIRE_LOADS = {"cparasitic"}
GROUND = {"0", "gnd"}


class StressError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def short_name(instance):
    """XMmain gives main, XCboot gives boot."""
    name = instance[1:]
    return (name[1:] if len(name) > 1 and name[0] in "MCmc" else name).lower()


def read_devices(text, cell):
    """Ports and devices (name, kind, nets) of one subcircuit."""
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [word.upper() for word in words[2:] if "=" not in word], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            model, nets = nodes[-1].lower(), [net.upper() for net in nodes[:-1]]
            if model in WIRE_LOADS:
                continue
            if model in MOS_MODELS and len(nets) == 4:
                devices.append((short_name(words[0]), MOS_MODELS[model], nets))
            elif model in MIM_MODELS and len(nets) == 2:
                devices.append((short_name(words[0]), "mim", nets))
            else:
                raise StressError(f"{cell}: no stress pairs for {words[0]} ({model}, {len(nets)} nets)")
        elif inside:
            raise StressError(f"{cell}: unexpected line {line!r}")
    if ports is None:
        raise StressError(f"no subcircuit {cell}")
    if inside:
        raise StressError(f"subcircuit {cell} has no .ends")
    if not devices:
        raise StressError(f"subcircuit {cell} has no devices")
    return ports, devices


def read_instance(text, instance):
    """Bench nets and subcircuit name of one instance line."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == instance.lower():
            nodes = [word for word in words[1:] if "=" not in word]
            return [net.lower() for net in nodes[:-1]], nodes[-1]
    raise StressError(f"no instance {instance} in the bench")


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}")
    if not lines:
        raise StressError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise StressError(f"{path}: header {lines[0]!r} is not time and unique vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StressError(f"{path} line {number} is not numbers: {line!r}")
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise StressError(f"{path} line {number} does not fit the header: {line!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise StressError(f"{path} holds fewer than two points")
    return columns


def net_voltages(net, ports, bench_nets, instance, waves):
    if net in ports:
        bench = bench_nets[ports.index(net)]
        if bench in GROUND:
            return [0.0] * len(waves["time"])
        vector = f"v({bench})"
    else:
        vector = f"v({instance}.{net})".lower()
    if vector not in waves:
        raise StressError(f"the waves lack {vector} (net {net})")
    return waves[vector]


def largest(first, second, time):
    """Largest absolute difference and its time."""
    index = max(range(len(time)), key=lambda point: abs(first[point] - second[point]))
    return abs(first[index] - second[index]), time[index]


def stress(devices, ports, bench_nets, instance, waves, apart=()):
    """Figures (name, value) and (device, pair, value, time) of each pair's largest voltage."""
    time = waves["time"]
    figures, moments = [], []
    groups = {"avdd": 0.0, **{net.lower(): 0.0 for net in apart}}
    rated = {"terminal": 0.0, "oxide": 0.0, "nmos_ds": 0.0, "pmos_ds": 0.0,
             "gate_body": 0.0, "junction": 0.0, "mim": 0.0}

    for name, kind, nets in devices:
        voltages = [net_voltages(net, ports, bench_nets, instance, waves) for net in nets]
        pairs = [("", 0, 1)] if kind == "mim" else MOS_PAIRS
        worst = 0.0
        for pair, first, second in pairs:
            value, when = largest(voltages[first], voltages[second], time)
            label = f"{name}_{pair}" if pair else name
            moments.append((name, pair or "plates", value, when))
            if pair:
                figures.append((f"vmax_{label}_v", value))
            rating = RATING_CLASSES.get(pair) or ("mim" if kind == "mim" else f"{kind}_ds")
            rated[rating] = max(rated[rating], value)
            if pair in BODY_PAIRS:
                continue
            worst = max(worst, value)
            touching = [net.lower() for net in (nets[first], nets[second]) if net in apart]
            group = touching[0] if touching else "avdd"
            groups[group] = max(groups[group], value)
        figures.append((f"vmax_{name}_v", worst))
        rated["terminal"] = max(rated["terminal"], worst)

    # summarize by supply group and by rating
    figures += [(f"vmax_{group}_pairs_v", value) for group, value in groups.items()]
    figures += [(f"vmax_{label}_v", value) for label, value in rated.items()]
    figures.append(("vbody_max_v", max(rated["gate_body"], rated["junction"])))
    return figures, moments


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest voltage between every terminal pair of a cell's devices.")
    parser.add_argument("run", help="run folder holding the deck, the cells and the waves")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--cells", default="cells.spice")
    parser.add_argument("--waves", default="nodes.txt")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--apart", action="append", default=[],
                        help="port on the second supply, whose pairs are summed up apart")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        deck = (run / args.deck).read_text()
        cells = (run / args.cells).read_text()
    except OSError as error:
        print(f"device_stress: error: {error}", file=sys.stderr)
        return 2
    try:
        bench_nets, cell = read_instance(deck, args.instance)
        ports, devices = read_devices(cells, cell)
        if len(bench_nets) != len(ports):
            raise StressError(f"{args.instance} has {len(bench_nets)} nets, {cell} has {len(ports)} ports")
        waves = read_waves(run / args.waves)
        figures, moments = stress(devices, ports, bench_nets, args.instance, waves,
                                  [net.upper() for net in args.apart])
    except StressError as error:
        print(f"device_stress: error: {error}", file=sys.stderr)
        return 2

    # name the worst pair of each device
    for name, _, _ in devices:
        found = [moment for moment in moments if moment[0] == name]
        _, pair, value, when = max(found, key=lambda moment: moment[2])
        print(f"device_stress: {name} worst {pair} {value:.4f} V at {when * 1e9:.2f} ns", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
