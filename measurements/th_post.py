import argparse
import sys

import numpy as np

from measurements import records, spectrum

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


def analyse(samples, length, signal_bin):
    """HD2, HD3 and SNDR of a coherent record, with the second and third harmonics fitted in its bin check."""
    tone = spectrum.analyse(samples, length, signal_bin, fitted_orders=(2, 3))
    return {"hd2_dbc": tone.hd2_dbc, "hd3_dbc": tone.hd3_dbc, "sndr_th_db": tone.sndr_db}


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
        figures = analyse(held, arguments.count, arguments.bin)
        records.print_figures(figures)
    except (OSError, ValueError) as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
