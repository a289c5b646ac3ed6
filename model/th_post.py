import argparse
import sys

import numpy as np

from model import records, spectrum


def sample(time, values, first, period, count):
    """Values at first + i * period for i = 0..count-1, by linear interpolation."""
    instants = first + period * np.arange(count)
    outside = np.flatnonzero((instants < time[0]) | (instants > time[-1]))
    if outside.size:
        raise ValueError(f"sample {outside[0]} at {instants[outside[0]]:.6g} s lies outside the record "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(instants, time, values)


def figures(tone):
    return {"hd2_dbc": tone.hd2_dbc, "hd3_dbc": tone.hd3_dbc, "sndr_th_db": tone.sndr_db}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="th_post",
                                     description="Distortion of the held output of a coherent T/H record.")
    parser.add_argument("record")
    parser.add_argument("--column", required=True, help="held output, such as vhd")
    parser.add_argument("--first", type=float, required=True, help="first sampling instant in seconds")
    parser.add_argument("--period", type=float, required=True, help="sampling period in seconds")
    parser.add_argument("--count", type=int, required=True, help="samples in the record, N")
    parser.add_argument("--bin", type=int, required=True, help="signal bin, coprime with N")
    arguments = parser.parse_args(argv)
    if not arguments.period > 0 or arguments.count < 1:
        parser.error("--period must be positive and --count at least 1")

    try:
        record = records.read(arguments.record, [arguments.column], scale="time")
        held = sample(record.scale, record[arguments.column], arguments.first, arguments.period, arguments.count)
        records.print_figures(figures(spectrum.analyse(held, arguments.count, arguments.bin)))
    except ValueError as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
