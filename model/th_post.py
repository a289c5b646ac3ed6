import argparse
import sys

from math import gcd

import numpy as np
from scipy.optimize import minimize_scalar

from model import records, spectrum

# Strobe edges may wander from the nominal period by this fraction before the record is refused.
PERIOD_TOLERANCE = 0.02


def sample(time, values, first, period, count):
    """Values at first + i * period for i = 0..count-1, by linear interpolation."""
    instants = first + period * np.arange(count)
    outside = np.flatnonzero((instants < time[0]) | (instants > time[-1]))
    if outside.size:
        raise ValueError(f"sample {outside[0]} at {instants[outside[0]]:.6g} s lies outside the record "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(instants, time, values)


def rising_edges(time, clock, after):
    """Instants at which clock rises through the middle of its swing, from the instant after on."""
    middle = (clock.min() + clock.max()) / 2
    if not clock.max() - clock.min() > 0:
        raise ValueError("the strobe never moves")
    below = clock < middle
    starts = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (middle - clock[starts]) / (clock[starts + 1] - clock[starts])
    edges = time[starts] + fraction * (time[starts + 1] - time[starts])
    return edges[edges >= after]


def strobed(time, values, clock, first, period, count):
    """Values at the first count rising strobe edges from first on, which must come one period apart."""
    edges = rising_edges(time, clock, first)
    if edges.size < count:
        raise ValueError(f"{edges.size} strobe edges after {first:.6g} s, {count} needed")
    edges = edges[:count]
    spacing = np.diff(edges)
    wrong = np.flatnonzero(np.abs(spacing - period) > PERIOD_TOLERANCE * period)
    if wrong.size:
        raise ValueError(f"strobe edges {wrong[0]} and {wrong[0] + 1} lie {spacing[wrong[0]]:.6g} s apart, "
                         f"not {period:.6g} s")
    return np.interp(edges, time, values)


def tone_bin(samples, signal_bin, harmonic_bins):
    """Frequency in bins, within half a bin of signal_bin, of the sine that fits the record best.

    A short record puts the folded third harmonic in the bin next to the signal, where it would pull a fit
    of the sine alone off its bin, so the harmonics are fitted with it at their own bins.
    """
    index = np.arange(len(samples))
    fixed = [np.ones(len(samples))]
    for harmonic in harmonic_bins:
        angle = 2 * np.pi * harmonic * index / len(samples)
        fixed += [np.sin(angle), np.cos(angle)]

    def residual(frequency):
        angle = 2 * np.pi * frequency * index / len(samples)
        basis = np.column_stack([*fixed, np.sin(angle), np.cos(angle)])
        weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return np.sum((samples - basis @ weights) ** 2)

    found = minimize_scalar(residual, bounds=(signal_bin - 0.5, signal_bin + 0.5), method="bounded",
                            options={"xatol": 1e-6})
    return found.x


def analyse(samples, length, signal_bin):
    """HD2, HD3 and SNDR of a coherent record, with no window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != length:
        raise ValueError(f"the record holds {samples.size} samples, not {length}")
    if not np.all(np.isfinite(samples)):
        raise ValueError(f"sample {np.flatnonzero(~np.isfinite(samples))[0]} is not a finite number")
    if not 0 < signal_bin < length / 2:
        raise ValueError(f"signal bin {signal_bin} lies outside 1 to {(length - 1) // 2}")
    if gcd(signal_bin, length) != 1:
        raise ValueError(f"signal bin {signal_bin} is not coprime with {length}, so the record is not coherent")
    harmonics = {spectrum.harmonic_bin(order, signal_bin, length) for order in (2, 3)}
    if len(harmonics) < 2 or signal_bin in harmonics or 0 in harmonics:
        raise ValueError(f"the harmonics of bin {signal_bin} fold onto each other, the signal or DC in {length} samples")

    power = spectrum.bin_powers(samples)
    signal = power[signal_bin]
    largest = int(np.argmax(power[1:])) + 1
    if signal == 0 or largest != signal_bin:
        raise ValueError(f"the largest tone is in bin {largest}, not in the signal bin {signal_bin}")
    offset = tone_bin(samples, signal_bin, sorted(harmonics)) - signal_bin
    if abs(offset) > spectrum.BIN_TOLERANCE:
        raise ValueError(f"the tone lies {offset:+.4f} of a bin from bin {signal_bin}, so the record is not coherent")

    rest = power.copy()
    rest[[0, signal_bin]] = 0
    return {"hd2_dbc": spectrum.decibels(power[spectrum.harmonic_bin(2, signal_bin, length)] / signal),
            "hd3_dbc": spectrum.decibels(power[spectrum.harmonic_bin(3, signal_bin, length)] / signal),
            "sndr_th_db": -spectrum.decibels(rest.sum() / signal)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="th_post",
                                     description="Distortion of the held output of a coherent T/H record.")
    parser.add_argument("record")
    parser.add_argument("--column", required=True, help="held output, such as vhd")
    parser.add_argument("--strobe", help="sample at the rising edges of this column rather than at fixed instants")
    parser.add_argument("--first", type=float, required=True,
                        help="first sampling instant in seconds, or with --strobe the time from which edges count")
    parser.add_argument("--period", type=float, required=True, help="sampling period in seconds")
    parser.add_argument("--count", type=int, required=True, help="samples in the record, N")
    parser.add_argument("--bin", type=int, required=True, help="signal bin, coprime with N")
    arguments = parser.parse_args(argv)
    if not arguments.period > 0 or arguments.count < 1:
        parser.error("--period must be positive and --count at least 1")

    columns = [arguments.column] + ([arguments.strobe] if arguments.strobe else [])
    try:
        record = records.read(arguments.record, columns, scale="time")
        if arguments.strobe:
            held = strobed(record.scale, record[arguments.column], record[arguments.strobe], arguments.first,
                           arguments.period, arguments.count)
        else:
            held = sample(record.scale, record[arguments.column], arguments.first, arguments.period, arguments.count)
        records.print_figures(analyse(held, arguments.count, arguments.bin))
    except ValueError as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
