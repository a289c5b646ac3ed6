import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import adc, decks, measure
from measurements import ramp_post, records

SAMPLES = 128
SIGNAL_BIN = 61
SKIP = 7
PERIOD = 4e-9
HOLD = "v(xdut.phi)"
# The record runs in parts side by side, each with its own start-up of SKIP periods, so that the
# comparison ends with the ramps rather than last in CI.
SEGMENTS = 4


def segment_body(start, count):
    """The sine deck for samples start to start + count - 1 of the record: the same source advanced
    by start periods, so that the segment's counted samples are those of the whole record."""
    body = decks.flatten(decks.ROOT / "bench" / "sine_fast.sp")
    found = [i for i, line in enumerate(body) if line.startswith(".param") and "nsamp=" in line]
    if len(found) != 1:
        raise decks.SimulationError("the sine deck has no single .param line that sets nsamp")
    line = body[found[0]]
    phase = (360.0 * SIGNAL_BIN * start / SAMPLES) % 360.0
    for name, value in (("nsamp", str(count)), ("phase", f"{phase:g}")):
        line, hits = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
        if hits != 1:
            raise decks.SimulationError(f"the sine deck's .param line sets {name} {hits} times, once expected")
    body[found[0]] = line
    return body


def transistors(folder, start, count):
    """Codes and hold instants, on the record's time scale, of one segment of the coherent sine."""
    body = segment_body(start, count)
    decks.run(folder, "sine", decks.compose(body[0], body[1:]), minutes=120)
    record = records.read(Path(folder) / "sine.dat", [ramp_post.CLOCK, *ramp_post.BITS, HOLD], scale="time")
    vdd = float(decks.environment("SIGNOFF_VDD"))
    codes = ramp_post.read_codes(record, vdd, SKIP, count)
    # the hold starts as phi falls, which is where its negative rises
    holds = ramp_post.rising_edges(record.scale, -record[HOLD], -vdd / 2)
    holds = holds[holds > SKIP * PERIOD][:count]
    if len(holds) < count:
        raise ValueError(f"{len(holds)} hold edges after the pipeline has filled, {count} needed")
    return codes, holds + start * PERIOD


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sndr_compare",
                                     description="SNDR of the transistors and of the model on one coherent record.")
    parser.parse_args(argv)
    try:
        folder = Path(decks.environment("SIGNOFF_DIR"))
        length = SAMPLES // SEGMENTS
        with ThreadPoolExecutor(max_workers=SEGMENTS) as pool:
            runs = [pool.submit(transistors, folder / f"sine{part}", part * length, length)
                    for part in range(SEGMENTS)]
            parameters = measure.parameters(folder / "model", mismatch=False, mode=1)
            parameters.dump(folder / "parameters.json")
            found = [run.result() for run in runs]
        codes = np.concatenate([part[0] for part in found])
        holds = np.concatenate([part[1] for part in found])
        np.savetxt(folder / "codes.txt", codes, fmt="%d")
        transistor = adc.sndr_db(codes, SIGNAL_BIN)
        model = adc.sndr(parameters, seed=0, count=SAMPLES, signal_bin=SIGNAL_BIN, mismatch=False, noise=False,
                         instants=holds)
        records.print_figures({
            "sndr_transistor_db": transistor,
            "sndr_model_db": model,
            "delta_db": abs(model - transistor),
        })
    except (ValueError, OSError, decks.SimulationError) as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
