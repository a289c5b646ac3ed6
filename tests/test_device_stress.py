import numpy as np
import pytest

from measurements import device_stress

CELLS = """* cells
.subckt cell avdd avss in out gate top well
XN1 out gate in avss sg13_lv_nmos w=1u l=0.13u
XP1 out gate top well sg13_lv_pmos w=2u l=0.13u
+ ng=2
XC1 top in cap_cmim w=5u l=5u
XR1 top out avss rppd w=1u l=4u
XW1 out avss cparasitic c=5f
C1 out top 1.2e-17
Rfloat1 top 0 1e15
.ends cell
.subckt cell avdd avss in out gate top well
XN1 out gate in avss sg13_lv_nmos w=1u l=0.13u
.ends cell
"""

DECK = """stress test
.include cells.spice
.subckt wrapper vdd in out clock well
XTH vdd 0 in out clock top well cell
.ends wrapper
vavdd avdd 0 1.2
xfront avdd inp vhp phi nwell wrapper
.control
xfront is not read here
.endc
.end
"""

NODES = ("avdd", "inp", "vhp", "phi", "nwell", "xfront.top")


def write_raw(path, time, columns, points=None, flags="real"):
    names = ["time", *(f"v({name})" for name in columns), "i(vavdd)"]
    table = np.column_stack([time, *columns.values(), np.zeros_like(time)])
    header = ["Title: stress test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def levels_record(path, spike_at=None, **levels):
    """Every node a triangle that peaks at its level at 10 ns, the same shape, so that pairs peak there too."""
    time = np.linspace(0, 20e-9, 2001)
    triangle = np.interp(time, [0, 10e-9, 20e-9], [0, 1, 0])
    values = {"avdd": 1.2, "inp": 0.3, "vhp": 0.4, "phi": 0.0, "nwell": 0.8, "xfront.top": 0.8}
    values.update({name.replace("_", "."): level for name, level in levels.items()})
    columns = {name: values[name] * triangle for name in NODES}
    if spike_at is not None:
        columns["phi"] = columns["phi"] + 5.0 * (np.abs(time - spike_at) < 0.2e-9)
    return write_raw(path, time, columns)


def run(capsys, folder, raw, deck=DECK, cells=CELLS, extra=()):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    status = device_stress.main([str(raw), "--deck", str(folder / "run.sp"), "--instance", "xfront", *extra])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in output.out.splitlines() if " = " in line)}
    listed = [line.split()[1:4] for line in output.out.splitlines() if line.startswith("stress x")]
    return status, figures, listed, output.err


def test_every_pair_through_the_hierarchy(tmp_path, capsys):
    status, figures, listed, _ = run(capsys, tmp_path, levels_record(tmp_path / "nodes.raw"), extra=["--show", "100"])
    assert status == 0
    # xp1: d vhp 0.4, g phi 0, s top 0.8, b nwell 0.8, so gs 0.8 leads; its gate-bulk counts only below
    # 0.75 of the peak, where vsg is still under 0.6 V; xn1 reaches 0.4 and xc1 0.5
    assert figures["device_stress_v"] == pytest.approx(0.8, abs=1e-9)
    assert listed[0][:2] == ["xfront.xth.xp1", "gs"]
    assert figures["oxide_stress_v"] == pytest.approx(0.8, abs=1e-9)
    assert figures["junction_stress_v"] == pytest.approx(0.4, abs=1e-9)
    pairs = {(device, pair): float(volts) for device, pair, volts in listed}
    assert pairs[("xfront.xth.xp1", "gb")] == pytest.approx(0.6, abs=0.01)
    assert pairs[("xfront.xth.xc1", "plusminus")] == pytest.approx(0.5, abs=1e-4)
    assert pairs[("xfront.xth.xn1", "db")] == pytest.approx(0.4, abs=1e-4)
    assert {device for device, _, _ in listed} == {"xfront.xth.xn1", "xfront.xth.xp1", "xfront.xth.xc1"}


def test_second_definition_is_ignored(tmp_path, capsys):
    status, _, listed, error = run(capsys, tmp_path, levels_record(tmp_path / "nodes.raw"), extra=["--show", "100"])
    assert status == 0, error
    assert {device for device, _, _ in listed} == {"xfront.xth.xn1", "xfront.xth.xp1", "xfront.xth.xc1"}
    assert len(listed) == 6 + 6 + 1


def test_gate_bulk_counts_only_without_a_channel(tmp_path, capsys):
    # the pmos gate at 0.5 V below a 0.8 V source: vsg 0.3, no channel, so the gate sees the 1.7 V well
    raw = levels_record(tmp_path / "nodes.raw", phi=0.5, nwell=1.7, vhp=0.8)
    status, figures, listed, _ = run(capsys, tmp_path, raw)
    assert status == 0
    assert figures["device_stress_v"] == pytest.approx(1.2, abs=1e-9)
    assert listed[0][:2] == ["xfront.xth.xp1", "gb"]

    # in the nmos sense the gate 1.0 V above its source inverts it above 0.6 of the peak, so its gate-bulk
    # stops at 0.6 x 1.3 V
    raw = levels_record(tmp_path / "nodes.raw", phi=1.3, nwell=1.3, xfront_top=1.3, vhp=1.3)
    status, figures, listed, _ = run(capsys, tmp_path, raw, extra=["--show", "100"])
    assert status == 0
    pairs = {(device, pair): float(volts) for device, pair, volts in listed}
    assert pairs[("xfront.xth.xn1", "gb")] == pytest.approx(0.78, abs=0.01)
    assert pairs[("xfront.xth.xn1", "gs")] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("well, pair, volts", [(-1.0, "sb", 1.8), (2.6, "db", 2.2)])
def test_bulk_junctions_either_sign(tmp_path, capsys, well, pair, volts):
    status, figures, listed, _ = run(capsys, tmp_path, levels_record(tmp_path / "nodes.raw", nwell=well))
    assert status == 0
    assert figures["device_stress_v"] == pytest.approx(volts, abs=1e-9)
    assert listed[0][:2] == ["xfront.xth.xp1", pair]
    assert figures["junction_stress_v"] == pytest.approx(volts, abs=1e-9)
    assert figures["oxide_stress_v"] < volts - 0.2


TWO_CAPACITORS = """.subckt cell avdd avss in out gate top well
XC1 top in cap_cmim w=5u l=5u
XC2 out in cap_cmim w=5u l=5u
.ends cell
"""


@pytest.mark.parametrize("first, second", [(0.9, 1.4), (1.4, 0.9)])
def test_worst_of_two_in_either_order(tmp_path, capsys, first, second):
    raw = levels_record(tmp_path / "nodes.raw", inp=0.0, xfront_top=first, vhp=second)
    status, figures, listed, _ = run(capsys, tmp_path, raw, cells=TWO_CAPACITORS)
    assert status == 0
    assert figures["device_stress_v"] == pytest.approx(1.4, abs=1e-9)
    assert listed[0][0] == ("xfront.xth.xc1" if first > second else "xfront.xth.xc2")
    assert float(listed[1][2]) == pytest.approx(0.9, abs=1e-4)


def test_window_skips_the_start(tmp_path, capsys):
    raw = levels_record(tmp_path / "nodes.raw", spike_at=2e-9)
    status, figures, _, _ = run(capsys, tmp_path, raw)
    assert status == 0 and figures["device_stress_v"] == pytest.approx(0.8, abs=1e-9)
    status, figures, _, _ = run(capsys, tmp_path, raw, extra=["--from", "1e-9"])
    assert status == 0 and figures["device_stress_v"] > 4.5


def test_missing_node_fails(tmp_path, capsys):
    raw = levels_record(tmp_path / "nodes.raw")
    raw.write_bytes(raw.read_bytes().replace(b"v(xfront.top)", b"v(xfront.tip)", 1))
    status, figures, _, error = run(capsys, tmp_path, raw)
    assert status == 1 and not figures
    assert "no node xfront.top" in error


@pytest.mark.parametrize("damage", ["cut", "points", "flags", "nan"])
def test_garbled_raw_fails(tmp_path, capsys, damage):
    raw = levels_record(tmp_path / "nodes.raw")
    data = raw.read_bytes()
    if damage == "cut":
        raw.write_bytes(data[:-8])
    elif damage == "points":
        raw.write_bytes(data.replace(b"No. Points: 2001", b"No. Points: 2000"))
    elif damage == "flags":
        raw.write_bytes(data.replace(b"Flags: real", b"Flags: complex"))
    else:
        raw.write_bytes(data[:-16] + np.array([np.nan, 0.0]).tobytes())
    status, figures, _, error = run(capsys, tmp_path, raw)
    assert status == 1 and not figures and error


def test_missing_raw_and_deck_fail(tmp_path, capsys):
    status, figures, _, _ = run(capsys, tmp_path, tmp_path / "absent.raw")
    assert status == 1 and not figures
    raw = levels_record(tmp_path / "nodes.raw")
    status, figures, _, _ = run(capsys, tmp_path, raw, deck=DECK.replace("cells.spice", "absent.spice"))
    assert status == 1 and not figures


@pytest.mark.parametrize("cells, word", [(CELLS.replace("cap_cmim", "cap_rfcmim", 1), "cap_rfcmim"),
                                         (CELLS.replace("C1 out top", "D1 out top", 1), "d1"),
                                         (CELLS.replace("XN1 out gate in avss sg13", "XN1 out gate in sg13", 1),
                                          "terminals")])
def test_unknown_device_fails(tmp_path, capsys, cells, word):
    status, figures, _, error = run(capsys, tmp_path, levels_record(tmp_path / "nodes.raw"), cells=cells)
    assert status == 1 and not figures
    assert word in error


@pytest.mark.parametrize("deck", [DECK.replace("xfront avdd", "xother avdd"),
                                  DECK.replace("xfront avdd inp vhp phi nwell wrapper",
                                               "xfront avdd inp vhp phi nwell wrapper\nxfront avdd inp vhp phi nwell wrapper")])
def test_needs_one_instance(tmp_path, capsys, deck):
    status, figures, _, error = run(capsys, tmp_path, levels_record(tmp_path / "nodes.raw"), deck=deck)
    assert status == 1 and not figures
    assert "one expected" in error
