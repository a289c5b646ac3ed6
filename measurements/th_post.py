import argparse
import sys

import numpy as np

from model import decks
from measurements import records, spectrum

# Strobe edges may wander from the nominal period by this fraction before the record is refused.
PERIOD_TOLERANCE = 0.02


def sample(time, values, first, period, count):
    """Values at first + i * period for i = 0..count-1, by linear interpolation."""
    instants = first + period * np.arange(count)
    outside = np.flatnonzero((instants < time[0]) | (instants > time[-1]))
    if outside.size:
        raise ValueError(f"sample {outside[0]} at {instants[outside[0]]:.6g} s lies outside the record "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(instants, time, values)


def rising_edges(time, clock, after):
    """Instants at which clock rises through the middle of its swing, from the instant after on."""
    middle = (clock.min() + clock.max()) / 2
    if not clock.max() - clock.min() > 0:
        raise ValueError("the strobe never moves")
    below = clock < middle
    starts = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (middle - clock[starts]) / (clock[starts + 1] - clock[starts])
    edges = time[starts] + fraction * (time[starts + 1] - time[starts])
    return edges[edges >= after]


def strobed(time, values, clock, first, period, count):
    """Values at the first count rising strobe edges from first on, which must come one period apart."""
    edges = rising_edges(time, clock, first)
    if edges.size < count:
        raise ValueError(f"{edges.size} strobe edges after {first:.6g} s, {count} needed")
    edges = edges[:count]
    spacing = np.diff(edges)
    wrong = np.flatnonzero(np.abs(spacing - period) > PERIOD_TOLERANCE * period)
    if wrong.size:
        raise ValueError(f"strobe edges {wrong[0]} and {wrong[0] + 1} lie {spacing[wrong[0]]:.6g} s apart, "
                         f"not {period:.6g} s")
    return np.interp(edges, time, values)


def analyse(samples, length, signal_bin):
    """HD2, HD3 and SNDR of a coherent record, with the second and third harmonics fitted in its bin check."""
    tone = spectrum.analyse(samples, length, signal_bin, fitted_orders=(2, 3))
    return {"hd2_dbc": tone.hd2_dbc, "hd3_dbc": tone.hd3_dbc, "sndr_th_db": tone.sndr_db}


# Terminals of each model, and the pairs whose peak voltage counts as stress. Wiring estimates are not devices.
TERMINALS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"), "cap_cmim": ("plus", "minus")}
PAIRS = {"sg13_lv_nmos": (("g", "s"), ("g", "d"), ("d", "s")),
         "sg13_lv_pmos": (("g", "s"), ("g", "d"), ("d", "s")),
         "cap_cmim": (("plus", "minus"),)}
WIRING = {"cparasitic"}


class Netlist:
    """Subcircuits and top-level instances of a deck, names in lower case as ngspice keeps them."""

    def __init__(self, lines):
        self.cells = {}
        self.top = []
        cell = None
        for line in joined(lines):
            fields = line.lower().split()
            if fields[0] == ".subckt":
                if cell is not None:
                    raise ValueError(f"subcircuit {fields[1]} opens inside {cell}")
                cell = fields[1]
                self.cells[cell] = ([field for field in fields[2:] if "=" not in field and field != "params:"], [])
            elif fields[0] == ".ends":
                if cell is None:
                    raise ValueError(".ends outside a subcircuit")
                cell = None
            elif fields[0][0] == "x":
                (self.cells[cell][1] if cell is not None else self.top).append(instance(fields))
        if cell is not None:
            raise ValueError(f"subcircuit {cell} has no .ends")

    def find(self, target):
        """Hierarchical names of every instance of target, with the node name behind each of its ports."""
        found = []

        def descend(instances, path, outer):
            for name, nodes, model in instances:
                if model not in self.cells:
                    continue
                ports, inner = self.cells[model]
                if len(ports) != len(nodes):
                    raise ValueError(f"{path}{name} connects {len(nodes)} nodes to the {len(ports)} ports of {model}")
                mapping = dict(zip(ports, (outer(node) for node in nodes)))
                prefix = f"{path}{name}."
                local = lambda node, mapping=mapping, prefix=prefix: node_name(node, mapping, prefix)
                if model == target:
                    found.append((f"{path}{name}", local))
                else:
                    descend(inner, prefix, local)

        descend(self.top, "", lambda node: node)
        return found


def joined(lines):
    """Lines without comments, continuation lines joined to the line before them."""
    kept = []
    for line in lines:
        line = line.split("$")[0].rstrip()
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


def instance(fields):
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional:
        raise ValueError(f"instance {fields[0]} names no subcircuit")
    return fields[0], positional[:-1], positional[-1]


def node_name(node, mapping, prefix):
    if node == "0":
        return "0"
    return mapping.get(node, prefix + node)


def devices(netlist, cell):
    """(name, model, terminals by name) for every device of cell; an unknown model is refused."""
    if cell not in netlist.cells:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    listed = []
    for name, nodes, model in netlist.cells[cell][1]:
        if model in WIRING:
            continue
        if model not in TERMINALS:
            raise ValueError(f"{cell} holds {name} of model {model}, whose terminal pairs are unknown")
        if len(nodes) != len(TERMINALS[model]):
            raise ValueError(f"{name} of {cell} has {len(nodes)} terminals, {model} has {len(TERMINALS[model])}")
        listed.append((name, model, dict(zip(TERMINALS[model], nodes))))
    if not listed:
        raise ValueError(f"{cell} holds no device")
    return listed


def stress(record, netlist, cell, after):
    """Peak voltage across every terminal pair of every device of the one instance of cell, from after on.

    Returns (volts, device, pair, time) for every pair, largest first.
    """
    found = netlist.find(cell)
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} instances of {cell}, one expected")
    path, resolve = found[0]
    window = record.scale >= after
    if np.count_nonzero(window) < 2:
        raise ValueError(f"the record ends before {after:.6g} s")
    time = record.scale[window]

    def waveform(node):
        name = resolve(node)
        if name == "0":
            return np.zeros_like(time)
        column = f"v({name})"
        if column not in record:
            raise ValueError(f"the record has no column {column}")
        return record[column][window]

    peaks = []
    for name, model, terminals in devices(netlist, cell):
        for first, second in PAIRS[model]:
            across = np.abs(waveform(terminals[first]) - waveform(terminals[second]))
            worst = int(np.argmax(across))
            peaks.append((float(across[worst]), f"{path}.{name}", first + second, float(time[worst])))
    return sorted(peaks, reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="th_post",
                                     description="Distortion of the held output of a coherent T/H record.")
    parser.add_argument("record")
    parser.add_argument("--column", required=True, help="held output, such as vhd")
    parser.add_argument("--strobe", help="sample at the rising edges of this column rather than at fixed instants")
    parser.add_argument("--first", type=float, required=True,
                        help="first sampling instant in seconds, or with --strobe the time from which edges count")
    parser.add_argument("--period", type=float, required=True, help="sampling period in seconds")
    parser.add_argument("--count", type=int, required=True, help="samples in the record, N")
    parser.add_argument("--bin", type=int, required=True, help="signal bin, coprime with N")
    parser.add_argument("--stress", help="node record of the deck, for the peak voltages of the T/H's devices")
    parser.add_argument("--deck", help="the deck that wrote the node record, with its included netlists")
    parser.add_argument("--cell", default="outifa_th", help="subcircuit whose devices are checked")
    parser.add_argument("--stress-from", type=float, default=5e-9, help="start of the stress window in seconds")
    arguments = parser.parse_args(argv)
    if bool(arguments.stress) != bool(arguments.deck):
        parser.error("--stress and --deck go together")
    if not arguments.period > 0 or arguments.count < 1:
        parser.error("--period must be positive and --count at least 1")

    columns = [arguments.column] + ([arguments.strobe] if arguments.strobe else [])
    try:
        record = records.read(arguments.record, columns, scale="time")
        if arguments.strobe:
            held = strobed(record.scale, record[arguments.column], record[arguments.strobe], arguments.first,
                           arguments.period, arguments.count)
        else:
            held = sample(record.scale, record[arguments.column], arguments.first, arguments.period, arguments.count)
        figures = analyse(held, arguments.count, arguments.bin)
        if arguments.stress:
            netlist = Netlist(decks.flatten(arguments.deck))
            peaks = stress(records.read(arguments.stress, scale="time"), netlist, arguments.cell.lower(),
                           arguments.stress_from)
            figures["bootstrap_peak_v"] = peaks[0][0]
        records.print_figures(figures)
        if arguments.stress:
            for volts, device, pair, instant in peaks[:6]:
                print(f"stress {device} {pair} {volts:.4f} V at {instant * 1e9:.3f} ns")
    except (OSError, ValueError, decks.SimulationError) as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
