#!/usr/bin/env python3

import argparse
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


def key(device):
    fixed = tuple(sorted((k, v) for k, v in device["params"].items() if k not in SUMMED))
    return (device["model"].lower(), tuple(device["nets"]), fixed)


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    stats = {"mos_in": 0, "dropped": 0, "mos_out": 0, "cap_f": 0.0, "caps": 0}

    for line in lines:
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
        if len(set(device["nets"])) == 1:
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
    args = parser.parse_args()

    with open(args.source) as handle:
        text, stats = merge(handle.read())
    with open(args.target, "w") as handle:
        handle.write(text)

    print(f"{args.target}: {stats['mos_in']} MOS in, {stats['dropped']} shorted dummies dropped, "
          f"{stats['mos_out']} MOS out, {stats['caps']} capacitors of {stats['cap_f'] * 1e15:.1f} fF kept")


if __name__ == "__main__":
    main()
