import argparse
import sys

import numpy as np

from measurements import records

COLUMNS = [f"d{k}" for k in range(1, 64)]


def zero_crossing(volts, difference, name):
    """Input at which a latch's differential input rises through zero, and its slope there."""
    positive = difference > 0
    changes = np.flatnonzero(positive[:-1] != positive[1:])
    if changes.size == 0:
        raise ValueError(f"{name} never crosses zero")
    if changes.size > 1:
        raise ValueError(f"{name} crosses zero {changes.size} times, near {volts[changes[0]]:.4g} and "
                         f"{volts[changes[1]]:.4g} V")
    i = changes[0]
    if positive[i]:
        raise ValueError(f"{name} crosses zero from positive to negative at {volts[i]:.4g} V")
    slope = (difference[i + 1] - difference[i]) / (volts[i + 1] - volts[i])
    return volts[i] - difference[i] / slope, slope


def find_thresholds(volts, columns):
    """Thresholds T_k and slopes d(d_k)/d(input) at them, one a column."""
    found = [zero_crossing(volts, column, name) for name, column in columns.items()]
    thresholds, slopes = np.array(found).T
    return thresholds, slopes


def average_lsb(thresholds):
    span = thresholds[-1] - thresholds[0]
    if not span > 0:
        raise ValueError(f"the last threshold lies {span * 1e3:.4g} mV above the first")
    return span / (len(thresholds) - 1)


def dnl(thresholds):
    return np.diff(thresholds) / average_lsb(thresholds) - 1


def inl(thresholds):
    lsb = average_lsb(thresholds)
    k = np.arange(len(thresholds))
    return (thresholds - (thresholds[0] + k * lsb)) / lsb


def fit_residual(thresholds):
    """Deviation of each threshold from the least-squares straight line against k."""
    k = np.arange(1, len(thresholds) + 1)
    slope, intercept = np.polyfit(k, thresholds, 1)
    return thresholds - (intercept + slope * k)


def figures(volts, columns):
    thresholds, slopes = find_thresholds(volts, columns)
    steps = dnl(thresholds)
    worst = np.argmax(np.abs(steps))
    return {
        "dnl_max_lsb": abs(steps[worst]),
        "dnl_worst_step": worst + 1,
        "edge_dnl_lsb": np.max(np.abs(steps[[0, 1, -2, -1]])),
        "inl_max_lsb": np.max(np.abs(inl(thresholds))),
        "lsb_mv": average_lsb(thresholds) * 1e3,
        "threshold_sigma_mv": np.sqrt(np.mean(fit_residual(thresholds) ** 2)) * 1e3,
        "array_gain": np.mean(slopes),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dnl_post",
                                     description="DNL from the latch-input zero crossings of a DC sweep.")
    parser.add_argument("record")
    arguments = parser.parse_args(argv)

    try:
        record = records.read(arguments.record, COLUMNS, either_direction=True)
        if record.scale_name == "time":
            raise ValueError(f"{arguments.record} is a transient record, not a DC sweep")
        records.print_figures(figures(record.scale, {name: record[name] for name in COLUMNS}))
    except ValueError as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
