import argparse
import sys
from pathlib import Path

import numpy as np

from model import adc, decks, front, measure
from measurements import records

DRAWS = 64
FIRST_SEED = 1


def threshold_sigma(parameters):
    """Threshold sigma of a latch on its own preamp: averaged preamp offsets and the latch's own."""
    response = np.asarray(parameters.response)
    own = response[len(response) // 2 % 2::2]
    return np.hypot(parameters.sigma_pre_v * np.sqrt(np.sum(own**2)),
                    parameters.sigma_latch_v / parameters.array_gain)


def span_error(parameters):
    levels = parameters.thresholds_v
    return (levels[-1] - levels[0]) / (adc.LSB * (adc.LATCHES - 1)) - 1


def front_harmonics(parameters):
    """HD2 and HD3 of the front end's polynomial at the model's input level."""
    amplitude = adc.FULL_SCALE * 10**(adc.LEVEL_DBFS / 20) * parameters.front_gain
    return front.harmonic_dbc(parameters.front_a2_per_v, parameters.front_a3_per_v2, amplitude)


def summary(parameters, results):
    hd2, hd3 = front_harmonics(parameters)
    return {
        "sndr_db": float(np.median(results)),
        "sndr_p10_db": float(np.percentile(results, 10)),
        "draws": len(results),
        "sigma_pre_mv": parameters.sigma_pre_v * 1e3,
        "sigma_latch_mv": parameters.sigma_latch_v * 1e3,
        "threshold_sigma_mv": threshold_sigma(parameters) * 1e3,
        "array_gain": parameters.array_gain,
        "span_error_pct": span_error(parameters) * 100,
        "hysteresis_mv": parameters.hysteresis_v * 1e3,
        "noise_estimate_uv": parameters.noise_v * 1e6,
        "th_pole_mhz": parameters.th_pole_hz / 1e6,
        "front_gain": parameters.front_gain,
        "front_hd2_dbc": hd2,
        "front_hd3_dbc": hd3,
        "hold_capacitance_pf": parameters.hold_capacitance_f * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_slow",
                                     description="Model SNDR at this corner, fast mode, from block simulations.")
    parser.add_argument("--parameters", help="take the parameters from this file rather than simulating them")
    arguments = parser.parse_args(argv)
    try:
        if arguments.parameters:
            parameters = adc.Parameters.load(arguments.parameters)
        else:
            folder = Path(decks.environment("SIGNOFF_DIR"))
            parameters = measure.parameters(folder, mismatch=True, mode=1)
            parameters.dump(folder / "parameters.json")
        seeds = range(FIRST_SEED, FIRST_SEED + DRAWS)
        results = [adc.sndr(parameters, seed) for seed in seeds]
        if not arguments.parameters:
            median = seeds[int(np.argsort(results)[DRAWS // 2])]
            np.savetxt(folder / "codes.txt", adc.record(parameters, median), fmt="%d",
                       header=f"model codes, seed {median}, the median SNDR of {DRAWS} draws")
        records.print_figures(summary(parameters, results))
    except (ValueError, OSError, decks.SimulationError) as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
