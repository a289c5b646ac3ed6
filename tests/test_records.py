import re

import pytest

from measurements import records

GOOD = """ time            v(dclk)         d17
 0.00000000e+00  0.00000000e+00 -5.00000000e-01
 1.00000000e-09  6.00000000e-01 -2.50000000e-01
 2.00000000e-09  1.20000000e+00  2.50000000e-01
"""


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    record = records.read(write(tmp_path, GOOD), ["v(dclk)", "d17"], rows=3, scale="time")
    assert record.scale_name == "time"
    assert list(record) == ["time", "v(dclk)", "d17"]
    assert list(record.scale) == [0, 1e-9, 2e-9]
    assert list(record["d17"]) == [-0.5, -0.25, 0.25]


def test_dc_sweep_scale(tmp_path):
    record = records.read(write(tmp_path, "v-sweep d1\n-0.1 -0.2\n0.1 0.2\n"), ["d1"])
    assert record.scale_name == "v-sweep"
    assert list(record.scale) == [-0.1, 0.1]


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (GOOD.split("\n", 1)[1], "no header"),
    (GOOD.replace("6.00000000e-01", "6.0000000Oe-01"), "line 3: '6.0000000Oe-01' in column v(dclk) is not a finite"),
    (GOOD.replace("6.00000000e-01", "nan"), "line 3: 'nan'"),
    (GOOD.replace("-2.50000000e-01", "inf"), "line 3: 'inf'"),
    (GOOD[:-20] + "\n", "line 4: 2 fields under 3 column names"),
    (GOOD.replace(" 2.00000000e-09", " 1.00000000e-09"), "line 4: the scale time does not increase"),
    (GOOD.replace(" 2.00000000e-09", " 0.50000000e-09"), "line 4: the scale time does not increase"),
    (GOOD.replace("d17", "v(dclk)"), "v(dclk) appears twice"),
    (GOOD.replace("d17", "d18"), "no column d17"),
    (GOOD.replace("time", "v-sweep"), "the scale is v-sweep, not time"),
    ("\n".join(GOOD.splitlines()[:3]) + "\n", "2 rows, at least 3 needed"),
    (GOOD[:-9], "the last line has no line end"),
    (GOOD[:-1], "the last line has no line end"),
])
def test_bad_record_fails(tmp_path, text, message):
    with pytest.raises(records.RecordError, match=re.escape(message)):
        records.read(write(tmp_path, text), ["v(dclk)", "d17"], rows=3, scale="time")


def test_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such record"):
        records.read(tmp_path / "absent.txt")


def test_figures_print_only_when_all_are_finite(capsys):
    records.print_figures({"codes_seen": 64, "lsb_mv": 12.5})
    assert capsys.readouterr().out == "codes_seen = 64\nlsb_mv = 12.5\n"

    with pytest.raises(records.RecordError, match="sndr_th_db"):
        records.print_figures({"hd2_dbc": -60.0, "sndr_th_db": float("inf")})
    assert capsys.readouterr().out == ""
