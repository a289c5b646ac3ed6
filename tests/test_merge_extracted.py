import subprocess
import sys
from pathlib import Path

import pytest

from layout import merge_extracted

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "extracted_rc.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def test_fingers_of_one_device_merge_into_one():
    text, stats = merge_extracted.merge(
        "X0 a g b s sg13_lv_nmos w=8u l=1u ad=2p as=1p\n"
        "X1 b g a s sg13_lv_nmos w=8u l=1u ad=1p as=2p\n")
    merged = devices(text)
    assert len(merged) == 1
    assert "w=16u" in merged[0] and "ng=2" in merged[0]
    assert "ad=4p" in merged[0] and "as=2p" in merged[0]
    assert stats["mos_in"] == 2 and stats["mos_out"] == 1


def test_capacitance_only_netlist_drops_shorted_dummies():
    text, stats = merge_extracted.merge("X0 avss avss avss avss sg13_lv_nmos w=8u l=1u\nC0 a 0 2f\n")
    assert devices(text) == []
    assert stats["dropped"] == 1 and stats["cap_f"] == pytest.approx(2e-15)


def test_kept_nets_keep_their_resistance():
    text, stats = merge_extracted.merge(CASE.read_text(), kept={"avss", "avdd", "ibn"})
    resistors = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("R")}
    assert sorted(resistors) == ["Rw0", "Rw1", "Rw2", "Rw3", "Rw4"]
    assert resistors["Rw1"] == ["Rw1", "avss", "avss__a1xt1", "5.0"]
    assert stats["shorted"] == 8


def test_other_nets_become_one_node_and_fingers_merge():
    text, stats = merge_extracted.merge(CASE.read_text(), kept={"avss", "avdd", "ibn"})
    found = devices(text)
    pair = [fields for fields in found if "l=0.5u" in fields]
    assert len(pair) == 1
    assert pair[0][1:5] == ["out", "inp", "tail", "avss"]
    assert "w=16u" in pair[0] and "ng=2" in pair[0]
    tails = [fields for fields in found if fields[2].startswith("ibn")]
    assert len(tails) == 2
    assert {fields[1] for fields in tails} == {"avss__a1xt0", "avss__a1xt1"}
    assert {fields[3] for fields in tails} == {"tail"}
    assert all(fields[4] == "avss" for fields in tails)
    assert ["X5", "out", "avdd", "avss", "rppd", "l=25.6u", "w=1u"] in found
    assert stats["dropped"] == 1


def test_capacitors_follow_their_nodes():
    text, stats = merge_extracted.merge(CASE.read_text(), kept={"avss", "avdd", "ibn"})
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert ["C1", "out", "0", "2f"] in capacitors
    assert ["C2", "tail", "avss__a1xt0", "3f"] in capacitors
    assert stats["dropped_caps"] == 1


def test_a_resistor_between_two_nets_is_refused():
    with pytest.raises(ValueError, match="joins two nets"):
        merge_extracted.merge("Rw0 a__1 b__2 3.0\n", kept={"a"})


def test_command_line_writes_the_reduced_netlist(tmp_path):
    target = tmp_path / "reduced.spice"
    result = subprocess.run([sys.executable, "layout/merge_extracted.py", str(CASE), str(target),
                             "--keep", "avss", "avdd", "ibn"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "5 resistors kept" in result.stdout
    assert target.read_text().startswith("* two tail fingers")


def test_command_line_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "layout/merge_extracted.py", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_patterns_keep_every_net_they_match():
    text, stats = merge_extracted.merge(CASE.read_text(), kept={"avss", "avdd", "ibn", "t*l"})
    resistors = sorted(line.split()[0] for line in text.splitlines() if line.startswith("R"))
    assert resistors == ["Rw0", "Rw1", "Rw2", "Rw3", "Rw4", "Rw5", "Rw6", "Rw7"]
    pair = [fields for fields in devices(text) if "l=0.5u" in fields]
    assert len(pair) == 2
    assert stats["shorted"] == 5
