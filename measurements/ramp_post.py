import argparse
import os
import sys

import numpy as np

from measurements import records

CLOCK = "v(dclk)"
BITS = [f"v(code{bit})" for bit in range(6)]


def supply(vdd_option):
    """The supply level that the bits swing to, from signoff's corner if there is one."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        if vdd_option is None:
            raise ValueError("no supply level: SIGNOFF_VDD is unset and --vdd is not given")
        vdd = vdd_option
    else:
        try:
            vdd = float(text)
        except ValueError:
            raise ValueError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not vdd > 0:
        raise ValueError(f"supply level {vdd} is not positive")
    return vdd


def rising_edges(time, clock, level):
    """Instants at which the clock rises through the level, by linear interpolation."""
    above = clock > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_codes(record, vdd, skip, count):
    """Codes read halfway through each dclk period, after the first skip periods."""
    time = record["time"]
    edges = rising_edges(time, record[CLOCK], vdd / 2)
    periods = max(len(edges) - 1, 0)
    if periods < skip + count:
        raise ValueError(f"truncated record: {periods} complete dclk periods, {skip + count} needed")
    instants = ((edges[:-1] + edges[1:]) / 2)[skip:skip + count]

    codes = np.zeros(count, dtype=int)
    for bit, name in enumerate(BITS):
        volts = np.interp(instants, time, record[name])
        garbled = np.flatnonzero((volts > 0.2 * vdd) & (volts < 0.8 * vdd))
        if garbled.size:
            first = garbled[0]
            raise ValueError(f"garbled record: {name} is {volts[first]:.3f} V at {instants[first]:.4g} s "
                             f"(period {skip + first})")
        codes += (volts > vdd / 2).astype(int) << bit
    return codes


def figures(codes):
    return {
        "codes_seen": len(np.unique(codes)),
        "first_code": codes[0],
        "last_code": codes[-1],
        "reversals": np.count_nonzero(np.diff(codes) < 0),
        "samples": len(codes),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ramp_post", description="Codes of a ramp record, read once a dclk period.")
    parser.add_argument("record")
    parser.add_argument("--skip", type=int, required=True, help="periods to ignore (reset and pipeline)")
    parser.add_argument("--count", type=int, required=True, help="codes to take")
    parser.add_argument("--vdd", type=float, help="supply level in volts, where SIGNOFF_VDD is unset")
    parser.add_argument("--codes-out", help="file for the codes, one a line")
    arguments = parser.parse_args(argv)
    if arguments.skip < 0 or arguments.count < 1:
        parser.error("--skip must be at least 0 and --count at least 1")

    try:
        vdd = supply(arguments.vdd)
        record = records.read(arguments.record, [CLOCK, *BITS], scale="time")
        codes = read_codes(record, vdd, arguments.skip, arguments.count)
        if arguments.codes_out:
            with open(arguments.codes_out, "w") as out:
                out.writelines(f"{code}\n" for code in codes)
        records.print_figures(figures(codes))
    except (ValueError, OSError) as error:
        return records.fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
