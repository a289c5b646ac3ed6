import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measurements import records

# Terminals of each kit device, in the order of its subcircuit, and the pairs that count as stress.
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
TERMINALS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
             "cap_cmim": ("plus", "minus"), "rppd": ("1", "2", "bn")}
MOS_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("d", "b"), ("s", "b"))
JUNCTION_PAIRS = {"db", "sb"}
PAIRS = {"sg13_lv_nmos": MOS_PAIRS, "sg13_lv_pmos": MOS_PAIRS, "cap_cmim": (("plus", "minus"),),
         # poly over field oxide, with no thin oxide of its own
         "rppd": ()}

# The wire load of the kit, an ideal capacitor. Bare R and C elements come from extraction (wiring
# capacitance and the 1e15 ohm ties of floating nets) and hold no oxide either.
WIRING_MODELS = {"cparasitic"}
WIRING_ELEMENTS = {"r", "c"}

# A channel counts as inverted only where the gate is this far past either end of it, in the device's
# own sense. It lies above the kit's largest thresholds (0.50 V NMOS, 0.47 V PMOS at the shortest
# length), so gate-bulk is counted at every instant at which a channel may be missing.
INVERSION_V = 0.6

LIMIT_V = 1.32
SPICE_INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)


class Netlist:
    """Subcircuits and top-level elements of a deck, in lower case as ngspice keeps them. The first
    definition of a subcircuit wins, as in ngspice, which the sign-off uses to put extracted cells first."""

    def __init__(self, lines):
        self.cells = {}
        self.top = []
        cell = None
        body = None
        control = False
        for line in joined(lines):
            fields = line.lower().split()
            keyword = fields[0]
            if keyword in (".control", ".endc"):
                control = keyword == ".control"
            elif control:
                continue
            elif keyword == ".subckt":
                if cell is not None:
                    raise ValueError(f"subcircuit {fields[1]} opens inside {cell}")
                cell = fields[1]
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
                body = []
                if cell not in self.cells:
                    self.cells[cell] = (ports, body)
            elif keyword == ".ends":
                if cell is None:
                    raise ValueError(".ends outside a subcircuit")
                cell = None
            elif keyword.startswith(".") or keyword == "end":
                continue
            else:
                (body if cell is not None else self.top).append(fields)
        if cell is not None:
            raise ValueError(f"subcircuit {cell} has no .ends")

    def devices(self, instance):
        """(hierarchical name, model, terminal nodes) of every leaf device under one top-level instance."""
        found = [fields for fields in self.top if fields[0] == instance]
        if len(found) != 1:
            raise ValueError(f"the deck holds {len(found)} top-level instances named {instance}, one expected")
        listed = []

        def descend(fields, path, outer):
            name, nodes, model = split_instance(fields)
            hierarchical = path + name
            if model in TERMINALS:
                if len(nodes) != len(TERMINALS[model]):
                    raise ValueError(f"{hierarchical} has {len(nodes)} terminals, {model} has {len(TERMINALS[model])}")
                listed.append((hierarchical, model, dict(zip(TERMINALS[model], (outer(node) for node in nodes)))))
                return
            if model in WIRING_MODELS:
                return
            if model not in self.cells:
                raise ValueError(f"{hierarchical} is of model {model}, which is neither a subcircuit nor a known device")
            ports, inner = self.cells[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{hierarchical} connects {len(nodes)} nodes to the {len(ports)} ports of {model}")
            mapping = dict(zip(ports, (outer(node) for node in nodes)))
            prefix = hierarchical + "."
            local = lambda node: node_name(node, mapping, prefix)
            for element in inner:
                letter = element[0][0]
                if letter == "x":
                    descend(element, prefix, local)
                elif letter not in WIRING_ELEMENTS:
                    raise ValueError(f"{prefix}{element[0]} in {model} is an element whose terminal pairs are unknown")

        descend(found[0], "", lambda node: node)
        if not listed:
            raise ValueError(f"{instance} holds no device")
        return listed


def joined(lines):
    """Lines without comments, continuation lines joined to the line before them."""
    kept = []
    for line in lines:
        line = line.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not kept:
                raise ValueError("a continuation line opens the netlist")
            kept[-1] += " " + stripped[1:]
        else:
            kept.append(stripped)
    return kept


def split_instance(fields):
    positional = [field for field in fields[1:] if "=" not in field and field != "params:"]
    if not positional:
        raise ValueError(f"instance {fields[0]} names no subcircuit")
    return fields[0], positional[:-1], positional[-1]


def node_name(node, mapping, prefix):
    if node in ("0", "gnd"):
        return "0"
    return mapping.get(node, prefix + node)


def read_deck(path, seen=frozenset()):
    """Lines of a deck with its .include files inlined. The kit's .lib sections are not followed, since
    its devices are leaves here."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: can't be read ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        match = SPICE_INCLUDE.match(line.strip())
        if match:
            lines += read_deck(path.parent / match.group(1).strip("'\""), seen | {path})
        else:
            lines.append(line)
    return lines


class Raw:
    """Node voltages of a binary ngspice raw file, by node name, as read-only views into the file."""

    def __init__(self, path):
        path = Path(path)
        try:
            data = path.read_bytes()
        except OSError as error:
            raise ValueError(f"{path}: can't be read ({error.strerror})") from None
        marker = data.find(b"Binary:\n")
        if marker < 0:
            raise ValueError(f"{path}: not a binary raw file")
        header = data[:marker].decode(errors="replace").splitlines()
        fields = {}
        variables = None
        for number, line in enumerate(header):
            if line.startswith("Variables:"):
                variables = number + 1
                break
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
        if variables is None or fields.get("flags", "").split()[:1] != ["real"]:
            raise ValueError(f"{path}: no list of real variables")
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise ValueError(f"{path}: no count of variables and points") from None
        names = [line.split()[1].lower() for line in header[variables:variables + count] if line.split()]
        if len(names) != count:
            raise ValueError(f"{path}: {len(names)} variable names, {count} announced")
        start = marker + len(b"Binary:\n")
        if len(data) - start != 8 * count * points:
            raise ValueError(f"{path}: {len(data) - start} bytes of data, {8 * count * points} expected "
                             f"for {count} variables at {points} points")
        table = np.frombuffer(data, dtype="<f8", offset=start).reshape(points, count)
        if names[0] != "time" or points < 2 or np.any(np.diff(table[:, 0]) <= 0):
            raise ValueError(f"{path}: no rising time scale")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{path}: a value is not finite")
        self.time = table[:, 0]
        self.columns = {name: index for index, name in enumerate(names)}
        self.table = table
        self.path = path

    def node(self, name, window):
        if name == "0":
            return np.zeros(np.count_nonzero(window))
        column = self.columns.get(f"v({name})")
        if column is None:
            raise ValueError(f"{self.path}: no node {name}")
        return self.table[window, column]


def stress(raw, devices, start):
    """Peak voltage over every counted pair of every device from start on.

    Returns (volts, device, pair, time) for each pair, largest first.
    """
    window = raw.time >= start
    if np.count_nonzero(window) < 2:
        raise ValueError(f"the record ends before {start:.6g} s")
    time = raw.time[window]
    cache = {}

    def wave(node):
        if node not in cache:
            cache[node] = raw.node(node, window)
        return cache[node]

    peaks = []
    for name, model, terminals in devices:
        for first, second in PAIRS[model]:
            across = np.abs(wave(terminals[first]) - wave(terminals[second]))
            worst = int(np.argmax(across))
            peaks.append((float(across[worst]), name, first + second, float(time[worst])))
        if model in MOS:
            gate, drain, source, bulk = (wave(terminals[key]) for key in "gdsb")
            if MOS[model] == "n":
                inverted = gate - np.minimum(drain, source) > INVERSION_V
            else:
                inverted = np.maximum(drain, source) - gate > INVERSION_V
            across = np.where(inverted, 0.0, np.abs(gate - bulk))
            worst = int(np.argmax(across))
            peaks.append((float(across[worst]), name, "gb", float(time[worst])))
    return sorted(peaks, key=lambda peak: (-peak[0], peak[1], peak[2]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="device_stress",
                                     description="Largest voltage across any terminal pair of any device of the given "
                                                 "instances, from a binary raw file of their nodes.")
    parser.add_argument("raw", help="binary raw file of every node of the instances")
    parser.add_argument("--deck", required=True, help="the deck that the run simulated, with its included cells")
    parser.add_argument("--instance", action="append", required=True, help="top-level instance to check, repeatable")
    parser.add_argument("--from", dest="start", type=float, default=5e-9, help="start of the window in seconds")
    parser.add_argument("--limit", type=float, default=LIMIT_V, help="pairs above this are listed")
    parser.add_argument("--show", type=int, default=10, help="pairs listed, largest first")
    arguments = parser.parse_args(argv)

    try:
        netlist = Netlist(read_deck(arguments.deck))
        devices = [device for instance in arguments.instance for device in netlist.devices(instance.lower())]
        peaks = stress(Raw(arguments.raw), devices, arguments.start)
        over = sorted({device for volts, device, _, _ in peaks if volts > arguments.limit})
        junctions = [volts for volts, _, pair, _ in peaks if pair in JUNCTION_PAIRS]
        rest = [volts for volts, _, pair, _ in peaks if pair not in JUNCTION_PAIRS]
        figures = {"device_stress_v": peaks[0][0]}
        if junctions and rest:
            figures["junction_stress_v"] = junctions[0]
            figures["oxide_stress_v"] = rest[0]
        records.print_figures(figures)
        counted = sum(len(PAIRS[model]) + (model in MOS) for _, model, _ in devices)
        print(f"stress: {len(devices)} devices, {counted} pairs, {len(over)} devices above {arguments.limit:g} V")
        for volts, device, pair, instant in peaks[:arguments.show]:
            print(f"stress {device} {pair} {volts:.4f} V at {instant * 1e9:.3f} ns")
    except (OSError, ValueError) as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
