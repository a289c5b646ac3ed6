import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import decks, front, slices
from measurements import dnl_post, records, th_post
from model.adc import Parameters

BENCH = decks.ROOT / "bench"
SOURCE_RESISTANCE = 50.0
OFFSET_PREAMP = 31
OFFSET = 4e-3
SLICES = 24
SLICE_CYCLES = 12
MISMATCH_SEED = 7001
NOISE_BAND = (1e3, 20e9)
PERIOD = 4e-9
# 15 of 32 puts the third harmonic in bin 13 and the second in bin 2, clear of the tone
FRONT_SAMPLES = 32
FRONT_BIN = 15
FRONT_SETTLE = 2
# the latch inputs lie inside the front end that the T/H bench shares with the converter
FRONT_INSTANCE = "xfront"
FRONT_NODES = [front.probe(node, FRONT_INSTANCE) for node in front.NODES]


def corner_temperature():
    return float(decks.environment("SIGNOFF_TEMP"))


def front_body():
    """The T/H bench's lines with a longer coherent tone, whose harmonics fold away from it, and with the
    latch inputs written out at the end of the run."""
    body = decks.flatten(BENCH / "th.sp")
    tone = [i for i, line in enumerate(body) if line.startswith(".param") and re.search(r"\bfin=", line)]
    runs = [i for i, line in enumerate(body) if line.split()[:1] == ["tran"]]
    saves = [i for i, line in enumerate(body) if line.split()[:1] == ["save"]]
    ends = [i for i, line in enumerate(body) if line.strip() == ".endc"]
    for name, found in (("sets fin", tone), ("runs tran", runs), ("saves nodes", saves), ("ends .control", ends)):
        if len(found) != 1:
            raise decks.SimulationError(f"{len(found)} lines of the T/H deck {name}, one expected")
    body[tone[0]] = re.sub(r"\bfin=\S+", f"fin={{250meg*{FRONT_BIN}/{FRONT_SAMPLES}}}", body[tone[0]])
    fields = body[runs[0]].split()
    fields[2] = f"{front_first(body) + (FRONT_SAMPLES + 1) * PERIOD:g}"
    body[runs[0]] = " ".join(fields)
    if not any(line.split()[:1] == [FRONT_INSTANCE] and line.split()[-1] == "outifa_front" for line in body):
        raise decks.SimulationError(f"the T/H deck has no front end {FRONT_INSTANCE} of outifa_front")
    body[saves[0]] += " " + " ".join(FRONT_NODES)
    body.insert(ends[0], "wrdata front.dat v(strobe) " + " ".join(FRONT_NODES))
    return body


def front_first(body):
    """Time from which the record's strobes count: the tone's start, then FRONT_SETTLE periods."""
    found = [float(match) for line in body
             for match in re.findall(r"^vinpsine\s.*\bsin\(\s*0\s+\S+\s+\S+\s+([0-9.]+)n\s*\)", line)]
    if len(found) != 1:
        raise decks.SimulationError("the T/H deck has no single sine source vinpsine with a start time in ns")
    return found[0] * 1e-9 + FRONT_SETTLE * PERIOD


def th_run(folder):
    """Track bandwidth and hold capacitance from the T/H bench on the chip's own clock stack, and the
    latch inputs at each strobe of its tone."""
    body = front_body()
    log = decks.run(folder, "th", decks.compose(body[0], body[1:]))
    record = records.read(Path(folder) / "front.dat", ["v(strobe)", *FRONT_NODES], scale="time")
    # strobed() of the time scale itself gives the edges, checked one period apart
    edges = th_post.strobed(record.scale, record.scale, record["v(strobe)"], front_first(body), PERIOD,
                            FRONT_SAMPLES)
    bandwidth = decks.figure(log, "track_bw_mhz") * 1e6
    ron = decks.figure(log, "ron_p_080")
    return {
        "th_pole_hz": bandwidth,
        "hold_capacitance_f": 1 / (2 * np.pi * bandwidth * (ron + SOURCE_RESISTANCE)),
        "latch_inputs": front.latch_inputs(record, edges, FRONT_INSTANCE),
        "amplitude_v": 2 * deck_parameter(body, "amplitude"),
    }


def front_distortion(run, thresholds, slopes):
    """Gain and polynomial of the front end, from the tone's values where the decisions are made."""
    values = front.decision_values(run["latch_inputs"], thresholds, slopes)
    return front.polynomial(values, FRONT_BIN, run["amplitude_v"])


def deck_parameter(body, name):
    found = re.findall(rf"\b{name}=([0-9.e+-]+)", "\n".join(line for line in body if line.startswith(".param")))
    if len(found) != 1:
        raise decks.SimulationError(f"the deck sets {name} {len(found)} times, once expected")
    return float(found[0])


def array_body():
    """The array's dc deck, with a finer sweep than the sign-off's."""
    body = decks.flatten(BENCH / "array_dc.sp")
    sweep = [i for i, line in enumerate(body) if line.startswith("dc vdiff")]
    if len(sweep) != 1:
        raise decks.SimulationError("the array deck has no single dc sweep of vdiff to refine")
    body[sweep[0]] = "dc vdiff -0.42 0.42 1m"
    return body


def with_preamp_offset(netlist, folder, preamp, offset):
    """A copy of the array netlist in which the tap input device of one preamp sees an offset source."""
    tap = f"tap{preamp}"
    pattern = re.compile(rf"^(x\S+\s+op{preamp}\s+){tap}(\s+xp{preamp}_taila\s)", re.IGNORECASE)
    lines = Path(netlist).read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if pattern.match(line)]
    if len(hits) != 1:
        raise decks.SimulationError(f"{len(hits)} tap input devices of preamp {preamp} in {netlist}, one expected")
    lines[hits[0]] = pattern.sub(rf"\g<1>{tap}_offset\g<2>", lines[hits[0]])
    lines.insert(hits[0] + 1, f"voffset {tap}_offset {tap} dc {offset:g}")
    copy = Path(folder) / "cells_offset.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def array_thresholds(folder, name, netlist):
    body = array_body()
    deck = decks.compose(body[0], body[1:]).replace(decks.environment("SIGNOFF_NETLIST"), str(netlist))
    run_folder = Path(folder) / name
    decks.run(run_folder, name, deck)
    record = records.read(run_folder / "dc.dat", dnl_post.COLUMNS, scale="v-sweep", either_direction=True)
    columns = {column: record[column] for column in dnl_post.COLUMNS}
    return dnl_post.find_thresholds(record.scale, columns)


def array_response(folder):
    """Nominal thresholds, gain and the averaging response h(n) of the array, from one preamp offset,
    with the DC slopes of every latch."""
    netlist = decks.environment("SIGNOFF_NETLIST")
    plain, slopes = array_thresholds(folder, "array", netlist)
    shifted, _ = array_thresholds(folder, "array_offset",
                                  with_preamp_offset(netlist, folder, OFFSET_PREAMP, OFFSET))
    response = (shifted - plain) / OFFSET
    centre = OFFSET_PREAMP - 1
    return {
        "thresholds_v": [float(value) for value in plain],
        "array_gain": float(np.median(slopes[16:47])),
        "response": [float(value) for value in response[centre - 12:centre + 13]],
    }, plain, slopes


def slice_mismatch(folder, mode):
    """Preamp and latch offsets of many slices drawn with the kit's mismatch, at one fixed seed."""
    body = decks.inline(slices.deck(SLICES, SLICE_CYCLES, mode), BENCH)
    deck = decks.compose("model slices with mismatch", body, mismatch_seed=MISMATCH_SEED)
    found = np.array(slices.parse(decks.run(folder, "slices", deck), SLICES, SLICE_CYCLES))
    crossing, gain, switching = found.T
    if np.any(gain <= 0):
        raise decks.SimulationError("a slice has no positive gain at its crossing")
    latch = (switching - crossing) * gain
    return {
        "sigma_pre_v": float(np.std(crossing, ddof=1)),
        "sigma_latch_v": float(np.std(latch, ddof=1)),
        "slices": SLICES,
    }


def slice_body(mode):
    """The slice bench's lines in the given mode."""
    body = decks.flatten(BENCH / "slice_offset.sp")
    return [f".param mode={mode}" if line.startswith(".param mode=") else line for line in body]


def slice_nominal(folder, mode):
    """Hysteresis and gain of one slice without mismatch, from the slice bench."""
    body = slice_body(mode)
    log = decks.run(folder, "slice", decks.compose(body[0], body[1:]))
    return {
        "hysteresis_v": decks.figure(log, "hysteresis_mv") * 1e-3,
        "slice_gain": decks.figure(log, "slice_gain"),
    }


def comparator_noise(folder, mode, slice_gain):
    """Input-referred noise of one slice's preamp at its crossing, from .noise: an estimate, because the
    latch itself is clocked and its own noise can't be had from a small-signal analysis."""
    body = slice_body(mode)
    start = next(i for i, line in enumerate(body) if line.startswith(".control"))
    low, high = NOISE_BAND
    control = [
        ".control",
        "set num_threads=1",
        "noise v(outp,outn) vstep dec 20 " + f"{low:g} {high:g}",
        "setplot noise2",
        "print onoise_total",
        ".endc",
    ]
    body = [line for line in body[:start] if not line.startswith(".options")]
    steps = [i for i, line in enumerate(body) if line.startswith("vstep ")]
    if len(steps) != 1:
        raise decks.SimulationError("the slice deck has no single input source vstep")
    body[steps[0]] = "vstep vd centre dc 0 ac 1"
    log = decks.run(folder, "noise", decks.compose(body[0], body[1:] + control))
    total = decks.figure(log, "onoise_total")
    return {"noise_v": total / slice_gain}


def parameters(folder, mismatch=True, mode=1):
    """Every model parameter at this corner, from the block decks, two at a time."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        th = pool.submit(th_run, folder / "th")
        rest = []
        if mismatch:
            rest.append(pool.submit(slice_mismatch, folder / "slices", mode))
        found = {}
        nominal = slice_nominal(folder / "slice", mode)
        found.update(nominal)
        response, thresholds, slopes = array_response(folder / "array")
        found.update(response)
        if mismatch:
            found.update(comparator_noise(folder / "noise", mode, nominal["slice_gain"]))
        for future in rest:
            found.update(future.result())
        run = th.result()
    found["th_pole_hz"] = run["th_pole_hz"]
    found["hold_capacitance_f"] = run["hold_capacitance_f"]
    found.update(front_distortion(run, thresholds, slopes))
    found["temperature_k"] = corner_temperature() + 273.15
    if not mismatch:
        found.update({"sigma_pre_v": 0.0, "sigma_latch_v": 0.0, "noise_v": 0.0, "slices": 0})
    return Parameters.checked(found)
