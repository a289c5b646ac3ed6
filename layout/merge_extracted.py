#!/usr/bin/env python3

import argparse
import fnmatch
import re

MOS = re.compile(r"^sg13_\w*[np]mos\w*$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def spice(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or not MOS.match(fields[5]):
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            return None
        key, text = item.split("=", 1)
        params[key.lower()] = text
    if "m" in params and value(params["m"]) != 1:
        return None
    return {"name": fields[0], "nets": fields[1:5], "model": fields[5], "params": params}


def orient(device):
    # drain and source are interchangeable, so fingers drawn the other way round join the same group
    drain, gate, source, bulk = device["nets"]
    if drain > source:
        device["nets"] = [source, gate, drain, bulk]
        params = device["params"]
        for first, second in (("ad", "as"), ("pd", "ps")):
            if first in params or second in params:
                params[first], params[second] = params.get(second, "0"), params.get(first, "0")
    return device


def base(node):
    """The net that a piece of wiring belongs to: Magic names the pieces of net n as n__*."""
    return node.split("__", 1)[0]


def reduce_wiring(lines, kept):
    """Shorts the wiring resistance of every net but those kept (names or patterns), so that each
    other net becomes one node under its own name. Resistors within a kept net stay as extracted; capacitors follow their
    nodes, and those left across one node are dropped."""
    def keeps(name):
        return any(fnmatch.fnmatchcase(base(name), pattern) for pattern in kept)

    def node(name):
        return name if keeps(name) else base(name)

    reduced = []
    stats = {"shorted": 0, "dropped_caps": 0}
    for line in lines:
        fields = line.split()
        if not fields or line[0] in "*.+":
            reduced.append(line)
            continue
        kind = line[0].lower()
        if kind == "r":
            if "0" in fields[1:3]:
                # a floating net's tie to ground
                reduced.append(" ".join([fields[0], node(fields[1]), node(fields[2]), *fields[3:]]))
                continue
            if base(fields[1]) != base(fields[2]):
                raise ValueError(f"resistor {fields[0]} joins two nets, {fields[1]} and {fields[2]}")
            if not keeps(fields[1]):
                stats["shorted"] += 1
                continue
            reduced.append(line)
        elif kind == "c":
            first, second = node(fields[1]), node(fields[2])
            if first == second:
                stats["dropped_caps"] += 1
                continue
            reduced.append(" ".join([fields[0], first, second, *fields[3:]]))
        elif kind == "x":
            nets = fields[1:]
            params = [i for i, item in enumerate(nets) if "=" in item]
            model = (params[0] if params else len(nets)) - 1
            mapped = [node(name) for name in nets[:model]]
            if MOS.match(nets[model]):
                # the bulk carries no current, so it goes to the net's own node
                mapped[3] = base(mapped[3])
            reduced.append(" ".join([fields[0], *mapped, *nets[model:]]))
        else:
            raise ValueError(f"unknown element in the extracted netlist: {line}")
    return reduced, stats


def key(device):
    fixed = tuple(sorted((k, v) for k, v in device["params"].items() if k not in SUMMED))
    return (device["model"].lower(), tuple(device["nets"]), fixed)


def merge(text, kept=None):
    lines = logical_lines(text)
    stats = {"mos_in": 0, "dropped": 0, "mos_out": 0, "cap_f": 0.0, "caps": 0, "resistors": 0}
    if kept is not None:
        lines, reduction = reduce_wiring(lines, kept)
        stats.update(reduction)
    groups = {}
    order = []

    for line in lines:
        if line[:1] in "rR":
            stats["resistors"] += 1
        if line[:1] in "cC":
            fields = line.split()
            if len(fields) >= 4:
                stats["caps"] += 1
                stats["cap_f"] += value(fields[3])
        device = parse_mos(line)
        if device is None:
            order.append(line)
            continue
        stats["mos_in"] += 1
        if len({base(net) for net in device["nets"]}) == 1:
            stats["dropped"] += 1
            continue
        device = orient(device)
        group = key(device)
        if group not in groups:
            groups[group] = []
            order.append(group)
        groups[group].append(device)

    output = []
    for entry in order:
        if isinstance(entry, str):
            output.append(entry)
            continue
        members = groups[entry]
        first = members[0]
        params = dict(first["params"])
        # psp scales with the width of one finger, so the merged device keeps the drawn finger count
        fingers = sum(round(value(m["params"].get("ng", "1"))) for m in members)
        if fingers > 1:
            params["ng"] = str(fingers)
        for name in SUMMED:
            if name in params:
                total = sum(value(m["params"].get(name, "0")) for m in members)
                unit = "p" if name in ("ad", "as") else "u"
                params[name] = spice(total, unit)
        fields = [first["name"], *first["nets"], first["model"]]
        fields += [f"{k}={v}" for k, v in params.items()]
        output.append(" ".join(fields))
        stats["mos_out"] += 1
    return "\n".join(output) + "\n", stats


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", help="Magic's extracted netlist")
    parser.add_argument("target", help="merged netlist to write")
    parser.add_argument("--keep", nargs="+", metavar="NET",
                        help="nets or name patterns whose wiring resistance stays; every other net's is shorted")
    args = parser.parse_args()

    with open(args.source) as handle:
        text, stats = merge(handle.read(), None if args.keep is None else set(args.keep))
    with open(args.target, "w") as handle:
        handle.write(text)

    print(f"{args.target}: {stats['mos_in']} MOS in, {stats['dropped']} shorted dummies dropped, "
          f"{stats['mos_out']} MOS out, {stats['caps']} capacitors of {stats['cap_f'] * 1e15:.1f} fF kept, "
          f"{stats['resistors']} resistors kept")
    if args.keep is not None:
        print(f"{stats['shorted']} resistors shorted, {stats['dropped_caps']} capacitors within one node dropped")


if __name__ == "__main__":
    main()
