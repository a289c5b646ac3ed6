import argparse
import re
import sys
from pathlib import Path

from layout.merge_extracted import MOS, base, logical_lines, value
from measurements import records

# the tails of the preamps at odd positions; the end dummies' inputs are tied apart from the ladder
TAIL = re.compile(r"^xp(\d*[13579])_tail[ab]$")
PREAMPS = 32


def read_raw(path):
    """Node voltages of an operating point written by ngspice's write with filetype=ascii."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise records.RecordError(f"{path}: no such operating point") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise records.RecordError(f"{path}: not an ascii raw file") from None
    if points != 1:
        raise records.RecordError(f"{path}: {points} points, one operating point expected")
    names = [line.split()[1] for line in lines[start:start + count]]
    fields = " ".join(lines[values:]).split()
    if len(fields) != count + 1:
        raise records.RecordError(f"{path}: {len(fields) - 1} values for {count} variables")
    voltages = {}
    for name, field in zip(names, fields[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match.group(1).lower()] = float(field)
    return voltages


def subcircuit(netlist, cell):
    """Ports, resistors and MOS devices of one subcircuit."""
    ports, resistors, devices = None, [], []
    for line in logical_lines(Path(netlist).read_text()):
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            continue
        if ports is None:
            continue
        if fields[0] == ".ends":
            break
        if fields[0][0] == "r":
            resistors.append((fields[1], fields[2], value(fields[3])))
        elif fields[0][0] == "x" and len(fields) > 5 and MOS.match(fields[5]):
            params = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
            if "w" not in params:
                raise records.RecordError(f"{netlist}: {fields[0]} has no width")
            devices.append({"name": fields[0], "nets": fields[1:5], "model": fields[5], "w": value(params["w"])})
    if ports is None:
        raise records.RecordError(f"{netlist}: no subcircuit {cell}")
    return ports, resistors, devices


def instance_nets(deck, instance, ports):
    """The deck's nets on the ports of one instance."""
    for line in logical_lines(Path(deck).read_text()):
        fields = line.lower().split()
        if fields and fields[0] == instance:
            if len(fields) != len(ports) + 2:
                raise records.RecordError(f"{deck}: {instance} has {len(fields) - 2} nets for {len(ports)} ports")
            return dict(zip(ports, fields[1:-1]))
    raise records.RecordError(f"{deck}: no instance {instance}")


def figures(voltages, ports, resistors, devices, nets, instance):
    def volts(node):
        if node in nets:
            node = nets[node]
            return 0.0 if node == "0" else voltages[node]
        return voltages[f"{instance}.{node}"]

    # worst pieces of each rail, against its pin
    pieces = {rail: [node for node in {n for r in resistors for n in r[:2]} | set(ports) if base(node) == rail]
              for rail in ("avdd", "avss")}
    for rail, found in pieces.items():
        if len(found) < 2:
            raise records.RecordError(f"{rail} has no wiring resistance in the netlist, so no drop can be measured")
    avdd = max(volts("avdd") - volts(node) for node in pieces["avdd"])
    avss = max(volts(node) - volts("avss") for node in pieces["avss"])

    # each tail's current from the wiring at its own source piece, summed over both tails of a preamp,
    # whose drains move apart with the input while their sum stays put
    incident = {}
    for first, second, ohms in resistors:
        incident.setdefault(first, []).append((second, ohms))
        incident.setdefault(second, []).append((first, ohms))
    terminals = {}
    for device in devices:
        for node in device["nets"][:3]:
            terminals[node] = terminals.get(node, 0) + 1
    preamps = {}
    for device in devices:
        drain, gate, source, _ = device["nets"]
        ends = sorted([base(drain), base(source)])
        tail = TAIL.match(ends[1])
        if base(gate) != "ibn" or "nmos" not in device["model"] or ends[0] != "avss" or not tail:
            continue
        rail = drain if base(drain) == "avss" else source
        if terminals[rail] != 1 or rail not in incident:
            raise records.RecordError(f"the avss piece {rail} of {device['name']} is shared or has no wiring, "
                                      "so its current can't be read")
        current = sum((volts(rail) - volts(other)) / ohms for other, ohms in incident[rail])
        total, width = preamps.get(tail.group(1), (0.0, 0.0))
        preamps[tail.group(1)] = (total + current, width + device["w"])
    if len(preamps) != PREAMPS:
        raise records.RecordError(f"tails of {len(preamps)} preamps found, {PREAMPS} expected")
    densities = [total / width for total, width in preamps.values()]
    mean = sum(densities) / len(densities)
    return {
        "rail_drop_mv": (avdd + avss) * 1e3,
        "avdd_drop_mv": avdd * 1e3,
        "avss_rise_mv": avss * 1e3,
        "tail_spread_pct": (max(densities) - min(densities)) / mean * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="supply_post",
                                     description="Rail drop and tail-current spread of the array at its operating point.")
    parser.add_argument("folder", help="the run's folder, with run.sp, cells.spice and op.raw")
    parser.add_argument("--cell", default="outifa_preamp_array")
    parser.add_argument("--instance", default="xarray")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    try:
        ports, resistors, devices = subcircuit(folder / "cells.spice", arguments.cell)
        nets = instance_nets(folder / "run.sp", arguments.instance, ports)
        found = figures(read_raw(folder / "op.raw"), ports, resistors, devices, nets, arguments.instance)
        records.print_figures(found)
    except (records.RecordError, KeyError, OSError, ValueError) as error:
        return records.fail("supply_post", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
