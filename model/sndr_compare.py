import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import adc, decks, measure, ramp_post, records

SAMPLES = 128
SIGNAL_BIN = 61
SKIP = 7
HOLD = "v(xdut.phi)"


def transistors(folder):
    """Codes and hold instants of the whole converter on the coherent sine."""
    body = decks.flatten(decks.ROOT / "bench" / "sine_fast.sp")
    decks.run(folder, "sine", decks.compose(body[0], body[1:]), minutes=200)
    record = records.read(Path(folder) / "sine.dat", [ramp_post.CLOCK, *ramp_post.BITS, HOLD], scale="time")
    vdd = float(decks.environment("SIGNOFF_VDD"))
    codes = ramp_post.read_codes(record, vdd, SKIP, SAMPLES)
    # the hold starts as phi falls, which is where its negative rises
    holds = ramp_post.rising_edges(record.scale, -record[HOLD], -vdd / 2)
    holds = holds[holds > SKIP * 4e-9][:SAMPLES]
    if len(holds) < SAMPLES:
        raise ValueError(f"{len(holds)} hold edges after the pipeline has filled, {SAMPLES} needed")
    return codes, holds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sndr_compare",
                                     description="SNDR of the transistors and of the model on one coherent record.")
    parser.parse_args(argv)
    try:
        folder = Path(decks.environment("SIGNOFF_DIR"))
        with ThreadPoolExecutor(max_workers=1) as pool:
            run = pool.submit(transistors, folder / "sine")
            parameters = measure.parameters(folder / "model", mismatch=False, mode=1)
            parameters.dump(folder / "parameters.json")
            codes, holds = run.result()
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
