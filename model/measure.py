import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import decks, dnl_post, records, slices, spectrum, th_post
from model.adc import Parameters, LSB

BENCH = decks.ROOT / "bench"
SOURCE_RESISTANCE = 50.0
OFFSET_PREAMP = 31
OFFSET = 4e-3
SLICES = 24
SLICE_CYCLES = 12
MISMATCH_SEED = 7001
NOISE_BAND = (1e3, 20e9)


def corner_temperature():
    return float(decks.environment("SIGNOFF_TEMP"))


def th_record(folder):
    """Track bandwidth, on-resistance and distortion from the T/H bench on the chip's own clock stack."""
    body = decks.flatten(BENCH / "th.sp")
    log = decks.run(folder, "th", decks.compose(body[0], body[1:]))
    record = records.read(Path(folder) / "th.dat", ["vhd", "v(strobe)"], scale="time")
    held = th_post.strobed(record.scale, record["vhd"], record["v(strobe)"], 43.5e-9, 4e-9, 21)
    tone = harmonics(held, 10)
    bandwidth = decks.figure(log, "track_bw_mhz") * 1e6
    ron = decks.figure(log, "ron_p_080")
    hold_capacitance = 1 / (2 * np.pi * bandwidth * (ron + SOURCE_RESISTANCE))
    return {
        "th_pole_hz": bandwidth,
        "th_hd2_dbc": tone["hd2_dbc"],
        "th_hd3_dbc": tone["hd3_dbc"],
        "th_amplitude_v": 2 * deck_parameter(body, "amplitude"),
        "hold_capacitance_f": hold_capacitance,
    }


def deck_parameter(body, name):
    found = re.findall(rf"\b{name}=([0-9.e+-]+)", "\n".join(line for line in body if line.startswith(".param")))
    if len(found) != 1:
        raise decks.SimulationError(f"the deck sets {name} {len(found)} times, once expected")
    return float(found[0])


def harmonics(held, signal_bin):
    """HD2 and HD3 from the bins of the held record. The tone is not fitted: the source and the strobe
    share the bench's clock, and strobed() has checked the strobe period, so the record is coherent,
    while a fit to 21 distorted samples can wander past the spectrum's tolerance."""
    length = len(held)
    power = spectrum.bin_powers(np.asarray(held) - np.mean(held))
    largest = int(np.argmax(power[1:])) + 1
    if largest != signal_bin:
        raise decks.SimulationError(f"the largest tone of the held record is in bin {largest}, not {signal_bin}")
    signal = power[signal_bin]
    return {f"hd{order}_dbc": spectrum.decibels(power[spectrum.harmonic_bin(order, signal_bin, length)] / signal)
            for order in (2, 3)}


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
    """Span error, gain and the averaging response h(n) of the array, from one preamp offset."""
    netlist = decks.environment("SIGNOFF_NETLIST")
    plain, slopes = array_thresholds(folder, "array", netlist)
    shifted, _ = array_thresholds(folder, "array_offset",
                                  with_preamp_offset(netlist, folder, OFFSET_PREAMP, OFFSET))
    span = plain[-1] - plain[0]
    response = (shifted - plain) / OFFSET
    centre = OFFSET_PREAMP - 1
    return {
        "span_error": span / (62 * LSB) - 1,
        "array_gain": float(np.median(slopes[16:47])),
        "response": [float(value) for value in response[centre - 12:centre + 13]],
    }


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
        th = pool.submit(th_record, folder / "th")
        rest = []
        if mismatch:
            rest.append(pool.submit(slice_mismatch, folder / "slices", mode))
        found = {}
        nominal = slice_nominal(folder / "slice", mode)
        found.update(nominal)
        found.update(array_response(folder / "array"))
        if mismatch:
            found.update(comparator_noise(folder / "noise", mode, nominal["slice_gain"]))
        for future in rest:
            found.update(future.result())
        found.update(th.result())
    found["temperature_k"] = corner_temperature() + 273.15
    if not mismatch:
        found.update({"sigma_pre_v": 0.0, "sigma_latch_v": 0.0, "noise_v": 0.0, "slices": 0})
    return Parameters.checked(found)
