import argparse
import sys

import numpy as np
from scipy import stats

from model import adc, model_slow
from measurements import records

FIRST = 24
LAST = 40


def clocked_thresholds(codes, low, step):
    """Input at which the code first reaches k, halfway between the two samples around it."""
    codes = np.asarray(codes)
    found = []
    for k in range(FIRST, LAST + 1):
        reached = np.flatnonzero(codes >= k)
        if reached.size == 0 or reached[0] == 0:
            raise ValueError(f"code {k} is not crossed inside the ramp")
        found.append(low + (reached[0] - 0.5) * step)
    return np.array(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="threshold_check",
                                     description="Threshold sigma of clocked ramps, a mismatch seed each, against the model's.")
    parser.add_argument("parameters", help="parameters.json of a model_slow run at the same corner")
    parser.add_argument("codes", nargs="+", help="codes of bench/threshold_ramp.sp, one a line, a file a seed")
    parser.add_argument("--low", type=float, default=-0.11)
    parser.add_argument("--step", type=float, default=1.25e-3)
    arguments = parser.parse_args(argv)
    try:
        parameters = adc.Parameters.load(arguments.parameters)
        k = np.arange(FIRST, LAST + 1)
        residuals = []
        reversals = 0
        slopes = []
        for path in arguments.codes:
            codes = np.loadtxt(path, dtype=int)
            levels = clocked_thresholds(codes, arguments.low, arguments.step)
            slope, intercept = np.polyfit(k, levels, 1)
            residuals.append(levels - (slope * k + intercept))
            slopes.append(slope)
            reversals += int(np.count_nonzero(np.diff(codes) < 0))
        dof = len(arguments.codes) * (len(k) - 2)
        variance = np.sum(np.square(residuals)) / dof - arguments.step**2 / 12
        measured = np.sqrt(max(variance, 0.0))
        low, high = (measured * np.sqrt(dof / stats.chi2.ppf(q, dof)) for q in (0.975, 0.025))
        records.print_figures({
            "seeds": len(arguments.codes),
            "latches": len(k),
            "reversals": reversals,
            "lsb_mv": float(np.mean(slopes)) * 1e3,
            "threshold_sigma_clocked_mv": measured * 1e3,
            "interval_low_mv": low * 1e3,
            "interval_high_mv": high * 1e3,
            "threshold_sigma_model_mv": model_slow.threshold_sigma(parameters) * 1e3,
        })
    except (ValueError, OSError) as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
