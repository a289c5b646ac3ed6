import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "outifa_encoder.vvp"
SUBCIRCUIT = ROOT / "spice" / "outifa_encoder.spice"
CASE = ROOT / "tests" / "cases" / "encoder_cosim.sp"

VDD = 1.2
PERIOD = 4e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12

PROBLEMS = re.compile(r"error|mismatched|unable|cannot|failed|abort|impossible|in the past", re.IGNORECASE)


def level(count):
    return [1] * count + [0] * (63 - count)


def with_flips(count, *bits):
    pattern = level(count)
    for bit in bits:
        pattern[bit] ^= 1
    return pattern


# one row a cycle: rst_n, thermometer code, and the code it stands for
BUBBLES = [(with_flips(40, 20), 40), (with_flips(12, 30), 12), (with_flips(50, 10, 57), 50)]
LEVELS = [(level(count), count) for count in (0, 63, 1, 62, 31, 32, 17, 48, 5)]
CYCLES = ([(0, level(63), 63)] * 4 + [(1, *row) for row in LEVELS + BUBBLES]
          + [(0, *BUBBLES[-1])] * 2 + [(1, *BUBBLES[-1])] * 3)


def expected_codes():
    # input register, then output register, both cleared by rst_n at the edge
    sampled, codes = 0, []
    for reset_released, _, count in CYCLES:
        if reset_released:
            codes.append(sampled)
            sampled = count
        else:
            codes.append(0)
            sampled = 0
    return codes


def pwl(states):
    # states change on the falling clock edge, half a period from the sampling edge
    points = [(0.0, states[0])]
    for cycle, state in enumerate(states[1:], start=1):
        if state != points[-1][1]:
            start = cycle * PERIOD
            points += [(start, points[-1][1]), (start + EDGE, state)]
    return " ".join(f"{time:.6g} {state * VDD:g}" for time, state in points)


def write_stimulus(path):
    lines = [
        f"vclk dclk_source 0 pulse(0 {VDD:g} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "rclk dclk_source dclk 50",
        f"vrst rst_n_source 0 pwl({pwl([row[0] for row in CYCLES])})",
        "rrst rst_n_source rst_n 50",
    ]
    for bit in range(63):
        lines.append(f"vt{bit} t{bit}_source 0 pwl({pwl([row[1][bit] for row in CYCLES])})")
        lines.append(f"rt{bit} t{bit}_source t{bit} 50")
    path.write_text("\n".join(lines) + "\n")


def run_deck(folder):
    subprocess.run(["make", "rtl"], cwd=ROOT, check=True)
    assert VVP.is_file(), f"{VVP} was not built"

    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)

    # ngspice lowercases the .vvp path and hangs on a file it can't open, so the design is copied
    # into the run folder and its path checked there
    shutil.copytree(ROOT / "build" / "rtl", folder / "build" / "rtl")
    assert str(folder) == str(folder).lower(), f"ngspice would lowercase {folder}"
    subcircuit = SUBCIRCUIT.read_text()
    assert "$ROOT/build/rtl/outifa_encoder.vvp" in subcircuit
    (folder / "outifa_encoder.spice").write_text(subcircuit.replace("$ROOT", str(folder)))
    write_stimulus(folder / "stimulus.sp")
    shutil.copy(CASE, folder / CASE.name)

    result = subprocess.run(["ngspice", "-b", CASE.name], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    problems = [line for line in log.splitlines() if PROBLEMS.search(line)]
    assert not problems, "\n".join(problems)

    stop = float(re.search(r"^tran\s+\S+\s+(\S+)n$", CASE.read_text(), re.MULTILINE).group(1)) * 1e-9
    data = np.loadtxt(folder / "codes.txt", skiprows=1)
    assert data.ndim == 2 and data.shape[1] == 9, f"unexpected record shape {data.shape}"
    assert data[-1, 0] >= stop * 0.999, f"record ends at {data[-1, 0]:g} s"
    return data, stop


def code_at(data, time):
    volts = data[np.searchsorted(data[:, 0], time), 3:9]
    assert np.all((volts < 0.1 * VDD) | (volts > 0.9 * VDD)), f"code bits off the rails at {time:g} s: {volts}"
    return sum(1 << bit for bit in range(6) if volts[bit] > VDD / 2)


def test_encoder_cosim(tmp_path):
    data, stop = run_deck(tmp_path)
    edges = FIRST_EDGE + PERIOD * np.arange(len(CYCLES))
    assert edges[-1] + PERIOD / 4 < stop, "the transient ends before the last check"

    # every edge, so reset, latency and bubble correction are all covered
    codes = [code_at(data, edge + PERIOD / 4) for edge in edges]
    assert codes == expected_codes()
