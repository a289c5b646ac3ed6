"""Writes the README's table of results from the sign-off tables of a run, and the datasheet's table of model
parameters from the parameter files that model_slow wrote in it:
python -m measurements.results_table PROJECT_FOLDER_OF_THE_RUN README.md
python -m measurements.results_table PROJECT_FOLDER_OF_THE_RUN doc/datasheet.rst --parameters NAME_OF_THE_RUN"""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from measurements import dnl_post
from model import adc, measure, model_slow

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
MODEL_BENCH = "model_slow"
PARAMETER_BEGIN = ".. begin model parameters"
PARAMETER_END = ".. end model parameters"
WIDTH = 100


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
        folder = spec_folder(run, config)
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


def spec_folder(run, config):
    return Path(run) / "build" / "signoff" / config / "spec"


def model_corners(data):
    """Corners of the rows that judge the model, in the order of their first mention."""
    corners = {}
    for row in data["spec"]:
        if row["figure"].split(".")[0] == MODEL_BENCH:
            corners.update(dict.fromkeys(row.get("corners", [])))
    if not corners:
        raise ValueError(f"no row of {CONFIGS[0]} names the corners of {MODEL_BENCH}")
    return list(corners)


def model_parameters(run, corners):
    found = {}
    for corner in corners:
        path = spec_folder(run, CONFIGS[0]) / MODEL_BENCH / corner / "parameters.json"
        if not path.is_file():
            raise ValueError(f"{path}: no parameter file of {MODEL_BENCH} at {corner}")
        found[corner] = adc.Parameters.load(path)
    return found


def middle(values):
    return values[len(values) // 2]


def ktc_noise(parameters):
    """kT/C noise of the differential held sample, both hold nodes, as the model draws it."""
    return math.sqrt(2 * adc.BOLTZMANN * parameters.temperature_k / parameters.hold_capacitance_f)


def front_cell(parameters):
    hd2, hd3 = model_slow.front_harmonics(parameters)
    return (f"{parameters.front_gain:.3f}, {hd2:.1f} dBc, {hd3:.1f} dBc "
            f"(a3 {parameters.front_a3_per_v2:+.2f} per square volt)")


def threshold_cell(parameters):
    levels = parameters.thresholds_v
    inl = max(abs(value) for value in dnl_post.inl(levels))
    return f"{model_slow.span_error(parameters) * 100:.2f}%, INL {inl:.2f} LSB"


TONE_MHZ = adc.CLOCK_HZ * measure.FRONT_BIN / measure.FRONT_SAMPLES / 1e6
PARAMETER_ROWS = [
    ("sigma_pre, preamp crossing sigma",
     f"{measure.SLICES} slices side by side, kit mismatch models, seed {measure.MISMATCH_SEED}, DC sweep",
     lambda p: f"{p.sigma_pre_v * 1e3:.2f} mV"),
    ("sigma_latch, at the latch input",
     f"the same slices, switching point bisected in {measure.SLICE_CYCLES} clocked decisions, preamp part removed",
     lambda p: f"{p.sigma_latch_v * 1e3:.2f} mV"),
    ("threshold sigma of a latch",
     "sigma_pre through h(n), and sigma_latch over the array gain",
     lambda p: f"{model_slow.threshold_sigma(p) * 1e3:.2f} mV"),
    ("h(0) and array gain",
     f"array DC deck, extracted, {measure.OFFSET * 1e3:g} mV on one tap input of preamp {measure.OFFSET_PREAMP}",
     lambda p: f"h(0) {middle(p.response):.2f}, gain {p.array_gain:.2f}"),
    ("nominal thresholds, span error and INL",
     "the same deck without the offset",
     threshold_cell),
    ("hysteresis, slice gain",
     "the slice bench without mismatch",
     lambda p: f"{p.hysteresis_v * 1e3:.2f} mV, {p.slice_gain:.2f}"),
    ("T/H pole",
     "the T/H bench on the chip's own clock stack, 20 mV step",
     lambda p: f"{p.th_pole_hz / 1e6:.0f} MHz"),
    ("front-end gain, HD2, HD3 at the latch inputs",
     f"the same bench with a {measure.FRONT_SAMPLES}-sample tone in bin {measure.FRONT_BIN} ({TONE_MHZ:.1f} MHz, "
     f"{adc.LEVEL_DBFS:g} dBFS), each strobe's latch inputs referred to the input through the array's DC "
     "thresholds and slopes",
     front_cell),
    ("hold capacitance",
     "from the T/H pole and on-resistance behind 50 ohm",
     lambda p: f"{p.hold_capacitance_f * 1e12:.2f} pF"),
    ("kT/C noise, both hold nodes",
     "sqrt(2kT/C) at the corner's temperature",
     lambda p: f"{ktc_noise(p) * 1e6:.1f} uV"),
    ("comparator noise (estimate)",
     f"``.noise`` of one slice preamp, {measure.NOISE_BAND[0] / 1e3:g} kHz to {measure.NOISE_BAND[1] / 1e9:g} GHz, "
     "input-referred",
     lambda p: f"{p.noise_v * 1e6:.0f} uV"),
]


def list_row(cells):
    lines = []
    for index, cell in enumerate(cells):
        lead = "   * - " if index == 0 else "     - "
        lines += textwrap.wrap(cell, WIDTH, initial_indent=lead, subsequent_indent=" " * 7, break_on_hyphens=False)
    return lines


def parameter_table(run, name):
    """The datasheet's parameter block, markers included, from the run's model_slow parameter files."""
    if not name.strip():
        raise ValueError("the run that wrote the parameter files must be named")
    corners = model_corners(load(CONFIGS[0]))
    found = model_parameters(run, corners)
    text = (f"Every parameter is simulated at the corner by the command bench ``{MODEL_BENCH}`` on the sign-off "
            f"netlists, with the extracted array. The figures are those of its parameter files in {name} "
            f"(``{MODEL_BENCH}/CORNER/parameters.json``):")
    lines = [
        f"{PARAMETER_BEGIN}, generated by",
        "   ``python -m measurements.results_table RUN doc/datasheet.rst --parameters NAME``",
        "",
        *textwrap.wrap(text, WIDTH, break_on_hyphens=False),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        *list_row(["Parameter", f"Bench inside ``{MODEL_BENCH}``", *corners]),
    ]
    for label, bench, cell in PARAMETER_ROWS:
        lines += list_row([label, bench, *(cell(found[corner]) for corner in corners)])
    return "\n".join([*lines, "", PARAMETER_END])


def replace_block(text, begin, end, block):
    starts = [match.start() for match in re.finditer(rf"^{re.escape(begin)}\b", text, re.MULTILINE)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} lines open with {begin!r}, one expected")
    stop = text.find(end, starts[0])
    if stop < 0:
        raise ValueError(f"no {end!r} after {begin!r}")
    return text[:starts[0]] + block + text[stop + len(end):]


def write_results(run, readme):
    table = "\n".join([HEADER, "|---|---|---|---|---|---|---|", *rows(run)])
    text = Path(readme).read_text()
    start = text.index("| Row | Limit | Worst | Unit | Where |")
    end = text.index("\n\n", start)
    Path(readme).write_text(text[:start] + table + text[end:])


def write_parameters(run, datasheet, name):
    text = Path(datasheet).read_text()
    Path(datasheet).write_text(replace_block(text, PARAMETER_BEGIN, PARAMETER_END, parameter_table(run, name)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results_table", description="Tables of a sign-off run for the documents.")
    parser.add_argument("run", help="project folder of the run, which holds build/signoff")
    parser.add_argument("target", help="README.md, or the datasheet with --parameters")
    parser.add_argument("--parameters", metavar="NAME",
                        help="write the model's parameter table, naming the run as NAME in the text")
    arguments = parser.parse_args(argv)
    if arguments.parameters is None:
        write_results(arguments.run, arguments.target)
    else:
        write_parameters(arguments.run, arguments.target, arguments.parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main())
