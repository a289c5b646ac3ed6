import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measurements import ramp_post

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 4e-9
EDGE = 0.05 * PERIOD
HIGH = 0.7 * PERIOD
CODE_DELAY = 0.2 * PERIOD
RAMP = [i // 2 for i in range(128)]


def ramp_record(path, codes, vdd=1.2, garble=None, number="%.9e"):
    """Write dclk and code bits as ngspice would, with one row at every corner of the waveforms.

    Code i appears CODE_DELAY after rising edge i and holds until CODE_DELAY after the next one. The clock is high
    for 0.7 of a period, so the midpoints between falling edges land on code transitions.
    """
    rising = PERIOD * (0.5 + np.arange(len(codes) + 1))
    end = rising[-1] + 0.6 * PERIOD

    clock_times = np.concatenate([[0], *[[r - EDGE / 2, r + EDGE / 2, r + HIGH - EDGE / 2, r + HIGH + EDGE / 2]
                                         for r in rising], [end]])
    clock_levels = np.concatenate([[0], np.tile([0, vdd, vdd, 0], len(rising)), [0]])
    code_times = np.concatenate([[0], *[[r + CODE_DELAY - EDGE / 2, r + CODE_DELAY + EDGE / 2]
                                        for r in rising[:-1]], [end]])
    middles = rising[:-1] + PERIOD / 2
    time = np.unique(np.concatenate([clock_times, code_times, middles]))

    columns = {"time": time, "v(dclk)": np.interp(time, clock_times, clock_levels)}
    held = [0, *codes]
    for bit in range(6):
        levels = [vdd * (held[0] >> bit & 1)]
        for before, after in zip(held[:-1], held[1:]):
            levels += [vdd * (before >> bit & 1), vdd * (after >> bit & 1)]
        levels.append(vdd * (held[-1] >> bit & 1))
        columns[f"v(code{bit})"] = np.interp(time, code_times, levels)

    if garble:
        period, bit, fraction = garble
        columns[f"v(code{bit})"][np.searchsorted(time, middles[period])] = fraction * vdd

    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt=number, header=" ".join(names), comments="")
    return path


def run(capsys, *arguments):
    status = ramp_post.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, output.err


@pytest.fixture(autouse=True)
def no_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def test_known_ramp(tmp_path, capsys):
    record = ramp_record(tmp_path / "ramp.txt", RAMP)
    status, figures, _ = run(capsys, record, "--skip", 0, "--count", 128, "--vdd", 1.2)
    assert status == 0
    assert figures == {"codes_seen": 64, "first_code": 0, "last_code": 63, "reversals": 0, "samples": 128}


def test_reset_prefix_is_skipped(tmp_path, capsys):
    record = ramp_record(tmp_path / "ramp.txt", [0] * 4 + RAMP)
    out = tmp_path / "codes.txt"
    status, figures, _ = run(capsys, record, "--skip", 4, "--count", 128, "--vdd", 1.2, "--codes-out", out)
    assert status == 0
    assert figures == {"codes_seen": 64, "first_code": 0, "last_code": 63, "reversals": 0, "samples": 128}
    assert [int(line) for line in out.read_text().split()] == RAMP


def test_prefix_counted_changes_the_answer(tmp_path, capsys):
    record = ramp_record(tmp_path / "ramp.txt", [0] * 4 + RAMP)
    status, figures, _ = run(capsys, record, "--skip", 0, "--count", 128, "--vdd", 1.2)
    assert status == 0
    assert figures["codes_seen"] == 62 and figures["last_code"] == 61


def test_one_reversal(tmp_path, capsys):
    codes = list(RAMP)
    codes[61], codes[62] = codes[62], codes[61]
    record = ramp_record(tmp_path / "ramp.txt", codes)
    status, figures, _ = run(capsys, record, "--skip", 0, "--count", 128, "--vdd", 1.2)
    assert status == 0
    assert figures["reversals"] == 1 and figures["codes_seen"] == 64


def test_codes_are_read_mid_period(tmp_path):
    codes = [0] * 4 + RAMP
    record = ramp_post.records.read(ramp_record(tmp_path / "ramp.txt", codes))
    assert list(ramp_post.read_codes(record, 1.2, 4, 128)) == RAMP

    # read at the rising edges, the encoder still shows the previous code
    edges = ramp_post.rising_edges(record["time"], record["v(dclk)"], 0.6)
    at_edges = sum((np.interp(edges, record["time"], record[f"v(code{bit})"]) > 0.6).astype(int) << bit
                   for bit in range(6))
    assert list(at_edges[5:133]) == codes[4:132]
    assert list(at_edges[4:132]) != RAMP

    # periods taken between falling edges put the reading instant on a code transition
    inverted = dict(record, **{"v(dclk)": 1.2 - record["v(dclk)"]})
    with pytest.raises(ValueError, match="garbled"):
        ramp_post.read_codes(inverted, 1.2, 4, 128)


def test_truncated_record_fails(tmp_path, capsys):
    record = ramp_record(tmp_path / "ramp.txt", [0] * 4 + RAMP)
    status, figures, error = run(capsys, record, "--skip", 4, "--count", 129, "--vdd", 1.2)
    assert status != 0 and figures == {} and "truncated" in error

    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    status, figures, error = run(capsys, record, "--skip", 4, "--count", 128, "--vdd", 1.2)
    assert status != 0 and figures == {} and "truncated" in error

    record.write_text("\n".join(lines)[:-30])
    status, figures, error = run(capsys, record, "--skip", 4, "--count", 128, "--vdd", 1.2)
    assert status != 0 and figures == {} and "cut short" in error

    record.write_text("\n".join(lines)[:-30] + "\n")
    status, figures, error = run(capsys, record, "--skip", 4, "--count", 128, "--vdd", 1.2)
    assert status != 0 and figures == {} and "fields" in error


@pytest.mark.parametrize("fraction, garbled", [(0.25, True), (0.75, True), (0.15, False), (0.85, False)])
def test_garbled_bit(tmp_path, capsys, fraction, garbled):
    record = ramp_record(tmp_path / "ramp.txt", RAMP, garble=(70, 3, fraction))
    status, figures, error = run(capsys, record, "--skip", 0, "--count", 128, "--vdd", 1.2)
    if garbled:
        assert status != 0 and figures == {} and "v(code3)" in error
    else:
        assert status == 0


def test_supply_from_corner(tmp_path, capsys, monkeypatch):
    record = ramp_record(tmp_path / "ramp.txt", RAMP, vdd=1.08)
    status, _, error = run(capsys, record, "--skip", 0, "--count", 128)
    assert status != 0 and "SIGNOFF_VDD" in error

    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    status, figures, _ = run(capsys, record, "--skip", 0, "--count", 128, "--vdd", 2.4)
    assert status == 0 and figures["codes_seen"] == 64

    monkeypatch.setenv("SIGNOFF_VDD", "2.16")
    status, figures, _ = run(capsys, record, "--skip", 0, "--count", 128)
    assert status != 0 and figures == {}


def test_sample_record_from_the_command_line():
    done = subprocess.run([sys.executable, "-m", "measurements.ramp_post", "tests/cases/ramp.txt", "--skip", "2",
                           "--count", "8", "--vdd", "1.2"], cwd=ROOT, capture_output=True, text=True,
                          env={name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["codes_seen = 8", "first_code = 0", "last_code = 63", "reversals = 0",
                                        "samples = 8"]
