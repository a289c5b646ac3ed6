import numpy as np
import pytest

from model import decks, measure, slices, sndr_compare, threshold_check

HEADER = """* ss_hot
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=1.08
"""

NETLIST = """.subckt outifa_latch avdd avss inp inn clk q qb
.ends outifa_latch
.subckt outifa_bias avdd avss mode ibn ibp
.ends outifa_bias
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_corner_parameters_come_after_the_deck_and_its_cells_are_dropped(corner):
    body = [".param vdd=1.2 mode=1", ".subckt outifa_bias avdd avss mode ibn ibp", "x1 a b c", ".ends",
            ".subckt helper a b", ".ends helper", "vdd avdd 0 {vdd}"]
    deck = decks.compose("title", body).splitlines()
    assert deck[0] == "title"
    last_corner = len(deck) - 1 - deck[::-1].index(".param vdd=1.08")
    assert deck.index(".param vdd=1.2 mode=1") < last_corner
    assert "x1 a b c" not in deck
    assert ".subckt helper a b" in deck
    assert deck[-1] == ".end"


def test_mismatch_header_takes_the_mismatch_sections_and_its_own_seed(corner):
    text = decks.header(mismatch_seed=42)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerMOShv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_wcs" in text
    assert "seed=42 " in text and "seed=1 " not in text
    assert decks.header() == HEADER


def test_a_header_without_sections_is_refused(corner, monkeypatch):
    (corner / "bare.spice").write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner / "bare.spice"))
    with pytest.raises(decks.SimulationError):
        decks.header(mismatch_seed=3)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(decks.SimulationError, match="SIGNOFF_HEADER"):
        decks.header()


def test_includes_are_inlined_relative_to_their_file(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "part.inc").write_text("r1 a b 1k\n.include more.inc\n")
    (tmp_path / "inner" / "more.inc").write_text("c1 a 0 1p\n")
    (tmp_path / "deck.sp").write_text("title\n.include inner/part.inc\n.end\n")
    assert decks.flatten(tmp_path / "deck.sp") == ["title", "r1 a b 1k", "c1 a 0 1p", ".end"]
    (tmp_path / "loop.sp").write_text(".include loop.sp\n")
    with pytest.raises(decks.SimulationError):
        decks.flatten(tmp_path / "loop.sp")


def test_figures_are_read_or_refused():
    log = "x = 1\nsndr = 2.5e1\nsndr = 3.0e1\nbad = nan-ish\n"
    assert decks.figure(log, "sndr") == 30.0
    with pytest.raises(decks.SimulationError):
        decks.figure(log, "gain")
    with pytest.raises(decks.SimulationError):
        decks.figure(log, "bad")


def test_slice_lines_are_read_and_a_missing_slice_fails():
    log = "slice 0 -0.0125 3.3 -0.0121\nslice 1 -0.0130 3.2 -0.0128\n"
    assert slices.parse(log, 2, 12)[1] == (-0.0130, 3.2, -0.0128)
    with pytest.raises(decks.SimulationError):
        slices.parse(log, 3, 12)
    with pytest.raises(decks.SimulationError):
        slices.parse("slice 0 -0.0125 3.3 x\n", 1, 12)


def test_a_switching_point_pinned_to_the_end_of_the_search_is_refused():
    pinned = -0.0125 + slices.SPAN * (1 - 2.0**-12)
    with pytest.raises(decks.SimulationError, match="end of the"):
        slices.parse(f"slice 0 -0.0125 3.3 {pinned}\n", 1, 12)


def test_clocked_thresholds_sit_between_the_samples_around_each_code():
    step = 1.25e-3
    levels = -0.11 + step * np.arange(176)
    codes = np.searchsorted((np.arange(1, 64) - 32) * 12.5e-3, levels, side="right")
    found = threshold_check.clocked_thresholds(codes, -0.11, step)
    ideal = (np.arange(threshold_check.FIRST, threshold_check.LAST + 1) - 32) * 12.5e-3
    assert np.all(np.abs(found - ideal) <= step / 2 + 1e-12)
    with pytest.raises(ValueError):
        threshold_check.clocked_thresholds(np.zeros(176, dtype=int), -0.11, step)


def test_a_sine_segment_starts_where_the_whole_record_stands_at_its_first_sample():
    whole = sndr_compare.segment_body(0, sndr_compare.SAMPLES)
    part = sndr_compare.segment_body(32, 32)
    line = next(line for line in part if line.startswith(".param") and "nsamp=" in line)
    assert "nsamp=32" in line.split() and "phase=90" in line.split()
    assert [a for a, b in zip(whole, part) if a != b] == [next(l for l in whole if "nsamp=" in l)]
    # 61 cycles in 128 samples: 32 samples later the tone stands a quarter cycle further on
    assert (360 * sndr_compare.SIGNAL_BIN * 32 / sndr_compare.SAMPLES) % 360 == 90


def test_the_front_record_runs_a_longer_tone_and_writes_every_latch_input():
    plain = decks.flatten(measure.BENCH / "th.sp")
    body = measure.front_body()
    changed = [(a, b) for a, b in zip(plain, body) if a != b]
    tone = next(b for a, b in changed if a.startswith(".param") and "fin=" in a)
    assert "fin={250meg*15/32}" in tone.split()
    run = next(b for a, b in changed if a.split()[:1] == ["tran"])
    # the tone starts at 42.2 ns, two periods settle, then 33 periods hold the 32 strobes
    assert float(run.split()[2]) == pytest.approx(42.2e-9 + 2 * 4e-9 + 33 * 4e-9)
    assert measure.front_first(body) == pytest.approx(50.2e-9)
    written = next(line for line in body if line.startswith("wrdata front.dat"))
    fields = written.split()
    assert "v(xfront.op63)" in fields and "v(xfront.on1)" in fields and "v(xfront.op0)" not in fields
    assert body.index(written) == body.index(".endc") - 1


def test_a_th_deck_without_its_tone_parameter_or_run_is_refused(tmp_path, monkeypatch):
    lines = decks.flatten(measure.BENCH / "th.sp")
    for broken in ([line.replace("fin=", "tone=") for line in lines],
                   [line for line in lines if not line.startswith("tran ")],
                   [line.replace("vinpsine", "vinp_sine") for line in lines],
                   [line.replace("xfront ", "xfrontend ") for line in lines]):
        (tmp_path / "th.sp").write_text("\n".join(broken) + "\n")
        monkeypatch.setattr(measure, "BENCH", tmp_path)
        with pytest.raises(decks.SimulationError):
            measure.front_body()
