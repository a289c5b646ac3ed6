"""The wide-line spacing check (layout/wide_spacing.py) on the drawn array and on two drawn cases.

It stands in for the kit's wide-line rules, whose deck passes two facing wide lines (signoff/pending).
The cases are drawn here into a temporary GDS: two 30 um TopMetal2 lines 100 um long, 4 um apart
(one pair under TM2.bR) and 5 um apart (none).
"""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ARRAY = ROOT / "build" / "layout" / "outifa_preamp_array.gds"
SCRIPT = ROOT / "layout" / "wide_spacing.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"
RULES = ["M1.e", "M1.f"] + [f"M{n}.{r}" for n in range(2, 6) for r in "ef"] + ["TM2.bR"]

DRAW = """
import sys, klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
tm2 = layout.layer(134, 0)
gap = float(sys.argv[2])
top.shapes(tm2).insert(db.DBox(0, 0, 100, 30))
top.shapes(tm2).insert(db.DBox(0, 30 + gap, 100, 60 + gap))
layout.write(sys.argv[1])
"""


def run(gds, topcell):
    result = subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), str(gds), topcell],
                            capture_output=True, text=True, cwd=ROOT)
    counts = {}
    for line in result.stdout.splitlines():
        if line.startswith("  at "):
            continue
        rule, _, rest = line.partition(": ")
        assert rest.endswith(" pairs"), f"unparsed line: {line!r}"
        counts[rule] = int(rest.split()[0])
    assert list(counts) == RULES, result.stdout + result.stderr
    return result.returncode, counts


def draw(tmp_path, gap):
    gds = tmp_path / f"case_{gap}.gds"
    subprocess.run([KLAYOUT_PYTHON, "-c", DRAW, str(gds), str(gap)], check=True)
    return gds


def test_array_keeps_wide_lines_apart():
    assert ARRAY.exists(), "the array's layout is not built (make layout)"
    code, counts = run(ARRAY, "outifa_preamp_array")
    assert code == 0 and not any(counts.values()), counts


@pytest.mark.parametrize("gap, pairs", [(4.0, 1), (5.0, 0)])
def test_two_wide_topmetal2_lines(tmp_path, gap, pairs):
    code, counts = run(draw(tmp_path, gap), "case")
    assert counts["TM2.bR"] == pairs
    assert code == (1 if pairs else 0)
