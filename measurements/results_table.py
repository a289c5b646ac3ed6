"""Writes the README's table of results from the sign-off tables of a run:
python -m measurements.results_table PROJECT_FOLDER_OF_THE_RUN README.md"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("outifa", "outifa_preamp_array")
HEADER = "| Row | Limit | Worst | Unit | Where | Netlist | Status |"
DRAWN = "outifa_preamp_array"
PARASITICS = {"c": "C", "rc": "RC"}
# the project's own merged netlists, by what their wiring holds
EXTRACTED = {"build/layout/outifa_preamp_array.merged.spice": "C",
             "build/layout/outifa_preamp_array.rc.spice": "RC"}
LOGIC = {"encoder_bench": "RTL in Icarus", "encoder_flow": "routed encoder, stock flow"}
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def load(config):
    """The configuration with its included limits, spec rows and benches together."""
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    limits = tomllib.loads((ROOT / data["include"]).read_text())
    for key in ("spec", "bench", "cell"):
        data[key] = limits.get(key, []) + data.get(key, [])
    return data


def deck_cells(deck, seen=None):
    """Every subcircuit name that a deck or the files it includes instantiate or define."""
    seen = set() if seen is None else seen
    path = Path(deck).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text()
    return text + "".join(deck_cells(path.parent / name, seen) for name in INCLUDE.findall(text))


def drawn_parasitics(data):
    library = data.get("library", {})
    for entry in [*(cell for cell in data["cell"] if cell.get("name") == DRAWN), library]:
        if entry is library and DRAWN not in library.get("cells", []):
            continue
        if entry.get("layout"):
            if entry.get("extracted"):
                return EXTRACTED[entry["extracted"]]
            return PARASITICS[entry.get("parasitics", "c")]
    return None


def netlist(data, bench_name):
    """What a bench simulates: the schematic blocks, with the drawn array's extraction where it holds it."""
    if bench_name in LOGIC:
        return LOGIC[bench_name]
    bench = next(b for b in data["bench"] if b["name"] == bench_name)
    if "deck" in bench:
        holds_array = DRAWN in deck_cells(ROOT / bench["deck"])
    else:
        holds_array = DRAWN in bench.get("cell", [])
    parasitics = drawn_parasitics(data)
    if holds_array and parasitics:
        return f"schematic, extracted array ({parasitics})"
    return "schematic"


def status(text):
    return text.replace(" on the schematic", "").replace(" on the extracted netlist", "")


def rows(run):
    """Row, limit, worst, unit, where, netlist and status of every row of each configuration's table."""
    found = []
    for config in CONFIGS:
        data = load(config)
        specs = {row["name"]: row for row in data["spec"]}
        folder = Path(run) / "build" / "signoff" / config / "spec"
        with open(folder / "values.csv", newline="") as handle:
            names = list(dict.fromkeys(line["row"] for line in csv.DictReader(handle)))
        lines = [line for line in (folder / "table.md").read_text().splitlines()[2:] if line.startswith("|")]
        if len(names) != len(lines):
            raise ValueError(f"{folder}: {len(lines)} table rows against {len(names)} rows in values.csv")
        for name, line in zip(names, lines):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            row = specs[name]
            if cells[0].replace("\\|", "|") != row.get("about", name):
                raise ValueError(f"{folder}: the table row {cells[0]!r} is not row {name}")
            bench = row["figure"].split(".")[0]
            found.append("| " + " | ".join(cells[:5] + [netlist(data, bench), status(cells[7])]) + " |")
    return found


def main(run, readme):
    table = "\n".join([HEADER, "|---|---|---|---|---|---|---|", *rows(run)])
    text = Path(readme).read_text()
    start = text.index("| Row | Limit | Worst | Unit | Where |")
    end = text.index("\n\n", start)
    Path(readme).write_text(text[:start] + table + text[end:])


if __name__ == "__main__":
    main(*sys.argv[1:])
