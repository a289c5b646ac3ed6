import numpy as np
import pytest

from measurements import th_post

PERIOD = 4e-9
FIRST_EDGE = 41.2e-9
COUNT = 21
BIN = 10
EDGE = 50e-12
AMPLITUDE = 0.3565


def tone_record(path, hd2_dbc=-60.0, hd3_dbc=-50.0, vdd=1.08, skip_edge=None, off_edge=0.0, detune=0.0,
                number="%.12e"):
    """Write vhd and v(strobe) as ngspice would, the strobe rising through vdd/2 at FIRST_EDGE + k PERIOD.

    vhd is a continuous tone with its second and third harmonics, plus a term that is zero at every rising
    strobe edge and 0.1 V at every falling one, so that sampling at the wrong edge spoils the answer.
    """
    edges = FIRST_EDGE + PERIOD * np.arange(-2, COUNT + 2)
    edges = edges.copy()
    if skip_edge is not None:
        edges = np.delete(edges, skip_edge + 2)
    edges[2 + COUNT // 2] += off_edge
    clock_times = np.concatenate([[0], *[[e - EDGE / 2, e + EDGE / 2, e + PERIOD / 2 - EDGE / 2, e + PERIOD / 2 + EDGE / 2]
                                         for e in edges], [edges[-1] + PERIOD]])
    clock_levels = np.concatenate([[0], np.tile([0, vdd, vdd, 0], len(edges)), [0]])
    time = np.unique(np.concatenate([clock_times, np.linspace(0, clock_times[-1], 20000)]))

    frequency = (BIN + detune) / COUNT / PERIOD
    phase = 2 * np.pi * frequency * (time - FIRST_EDGE)
    held = (AMPLITUDE * np.sin(phase + 0.3)
            + AMPLITUDE * 10 ** (hd2_dbc / 20) * np.sin(2 * (phase + 0.3) + 1.1)
            + AMPLITUDE * 10 ** (hd3_dbc / 20) * np.sin(3 * (phase + 0.3) - 0.7)
            + 0.1 * np.sin(np.pi * (time - FIRST_EDGE) / PERIOD) ** 2)
    table = np.column_stack([time, held, np.interp(time, clock_times, clock_levels)])
    np.savetxt(path, table, fmt=number, header="time vhd v(strobe)", comments="")
    return path


def run(capsys, path, *extra):
    status = th_post.main([str(path), "--column", "vhd", "--strobe", "v(strobe)", "--first", "38e-9",
                           "--period", str(PERIOD), "--count", str(COUNT), "--bin", str(BIN), *extra])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, output.err


@pytest.mark.parametrize("hd2, hd3", [(-60.0, -50.0), (-50.0, -60.0), (-45.0, -40.0)])
def test_harmonics_at_the_strobe(tmp_path, capsys, hd2, hd3):
    status, figures, _ = run(capsys, tone_record(tmp_path / "th.dat", hd2_dbc=hd2, hd3_dbc=hd3))
    assert status == 0
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.05)


def test_edges_counted_from_first(tmp_path, capsys):
    # the first edge after 38 ns is at 41.2 ns; starting one period later moves the record but not its spectrum
    status, figures, _ = run(capsys, tone_record(tmp_path / "th.dat"))
    assert status == 0
    edges = th_post.rising_edges(*np.loadtxt(tmp_path / "th.dat", skiprows=1)[:, [0, 2]].T, 38e-9)
    assert edges[0] == pytest.approx(FIRST_EDGE, abs=1e-13)
    assert np.diff(edges[:COUNT]) == pytest.approx(np.full(COUNT - 1, PERIOD), abs=1e-13)


def test_missing_edge_fails(tmp_path, capsys):
    status, figures, error = run(capsys, tone_record(tmp_path / "th.dat", skip_edge=5))
    assert status == 1 and not figures
    assert "apart" in error


def test_late_edge_fails(tmp_path, capsys):
    status, figures, error = run(capsys, tone_record(tmp_path / "th.dat", off_edge=0.2e-9))
    assert status == 1 and not figures
    assert "apart" in error


def test_too_few_edges_fails(tmp_path, capsys):
    path = tone_record(tmp_path / "th.dat")
    status = th_post.main([str(path), "--column", "vhd", "--strobe", "v(strobe)", "--first", "80e-9",
                           "--period", str(PERIOD), "--count", str(COUNT), "--bin", str(BIN)])
    output = capsys.readouterr()
    assert status == 1 and not output.out
    assert "strobe edges" in output.err


def test_truncated_record_fails(tmp_path, capsys):
    path = tone_record(tmp_path / "th.dat")
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rstrip("\n")[:-3])
    status, figures, error = run(capsys, path)
    assert status == 1 and not figures


def test_garbled_number_fails(tmp_path, capsys):
    path = tone_record(tmp_path / "th.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, error = run(capsys, path)
    assert status == 1 and not figures
    assert "not a finite number" in error


def test_missing_record_fails(tmp_path, capsys):
    status, figures, error = run(capsys, tmp_path / "absent.dat")
    assert status == 1 and not figures
    assert "no such record" in error


def test_missing_strobe_column_fails(tmp_path, capsys):
    path = tone_record(tmp_path / "th.dat")
    path.write_text(path.read_text().replace("v(strobe)", "v(clock)", 1))
    status, figures, error = run(capsys, path)
    assert status == 1 and not figures
    assert "no column v(strobe)" in error


@pytest.mark.parametrize("detune", [0.02, -0.02])
def test_tone_off_its_bin_fails(tmp_path, capsys, detune):
    status, figures, error = run(capsys, tone_record(tmp_path / "th.dat", detune=detune))
    assert status == 1 and not figures
    assert "not coherent" in error


CELL = """.subckt outifa_th avdd avss in out clock
XM1 out gate in avss sg13_lv_nmos w=1u l=0.13u $ switch
XM2 avdd gate top top sg13_lv_pmos w=1u l=0.13u
XC1 top in cap_cmim w=5u l=5u
XW1 gate avss cparasitic c=5f
.ends outifa_th
"""

DECK = """stress test
.include cells.spice
.subckt wrapper vdd in out clock
XTH vdd 0 in out clock outifa_th
.ends wrapper
xfront avdd inp vhp phi wrapper
.end
"""


def node_record(path, spike_at=None, **peaks):
    """Nodes of the deck above as ngspice names them, each a triangle peaking at 10 ns at its level."""
    time = np.linspace(0, 20e-9, 2001)
    triangle = np.interp(time, [0, 10e-9, 20e-9], [0, 1, 0])
    levels = {"v(avdd)": 1.2, "v(inp)": 0.3, "v(vhp)": 0.4, "v(phi)": 0.0,
              "v(xfront.xth.gate)": 0.5, "v(xfront.xth.top)": 0.8}
    levels.update(peaks)
    columns = {name: level * triangle for name, level in levels.items()}
    if spike_at is not None:
        columns["v(xfront.xth.gate)"] = columns["v(xfront.xth.gate)"] + 5.0 * (np.abs(time - spike_at) < 0.2e-9)
    names = list(columns)
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="%.12e",
               header="time " + " ".join(names), comments="")
    return path


def stress_run(capsys, folder, nodes, cell=CELL, deck=DECK, start="5e-9"):
    (folder / "cells.spice").write_text(cell)
    (folder / "deck.sp").write_text(deck)
    status = th_post.main([str(tone_record(folder / "th.dat")), "--column", "vhd", "--strobe", "v(strobe)",
                           "--first", "38e-9", "--period", str(PERIOD), "--count", str(COUNT), "--bin", str(BIN),
                           "--stress", str(nodes), "--deck", str(folder / "deck.sp"), "--stress-from", start])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in output.out.splitlines() if " = " in line)}
    notes = [line for line in output.out.splitlines() if line.startswith("stress ")]
    return status, figures, notes, output.err


def test_stress_takes_every_pair_through_the_hierarchy(tmp_path, capsys):
    status, figures, notes, _ = stress_run(capsys, tmp_path, node_record(tmp_path / "nodes.dat"))
    assert status == 0
    # xm2: d=avdd 1.2, g=gate 0.5, s=top 0.8, so gd 0.7 is its worst; xm1: g 0.5, s inp 0.3, d vhp 0.4;
    # xc1 top 0.8 against inp 0.3; avdd against ground is no pair of any device
    assert figures["bootstrap_peak_v"] == pytest.approx(0.7, abs=1e-9)
    assert notes[0].split()[1:3] == ["xfront.xth.xm2", "gd"]
    assert "xfront.xth.xw1" not in " ".join(notes)


def test_stress_counts_negative_voltages(tmp_path, capsys):
    status, figures, notes, _ = stress_run(capsys, tmp_path, node_record(tmp_path / "nodes.dat", **{"v(inp)": -1.0}))
    assert status == 0
    # xc1 now holds 1.8 V, ahead of xm1 (gate-source 1.5 V, drain-source 1.4 V)
    assert figures["bootstrap_peak_v"] == pytest.approx(1.8, abs=1e-9)
    assert notes[0].split()[1:3] == ["xfront.xth.xc1", "plusminus"]


def test_stress_grounded_port_reads_zero(tmp_path, capsys):
    # avss is tied to ground in the wrapper, so the gate-source voltage of xm1 is its gate alone
    cell = CELL.replace("XM1 out gate in avss", "XM1 out gate avss avss")
    status, figures, notes, _ = stress_run(capsys, tmp_path, node_record(tmp_path / "nodes.dat",
                                                                         **{"v(xfront.xth.gate)": 1.1}), cell=cell)
    assert status == 0
    assert figures["bootstrap_peak_v"] == pytest.approx(1.1, abs=1e-9)
    assert notes[0].split()[1:3] == ["xfront.xth.xm1", "gs"]


def test_stress_window_skips_the_start(tmp_path, capsys):
    nodes = node_record(tmp_path / "nodes.dat", spike_at=2e-9)
    status, figures, _, _ = stress_run(capsys, tmp_path, nodes)
    assert status == 0 and figures["bootstrap_peak_v"] == pytest.approx(0.7, abs=1e-9)
    status, figures, _, _ = stress_run(capsys, tmp_path, nodes, start="1e-9")
    assert status == 0 and figures["bootstrap_peak_v"] > 5


def test_stress_missing_node_fails(tmp_path, capsys):
    path = node_record(tmp_path / "nodes.dat")
    path.write_text(path.read_text().replace("v(xfront.xth.top)", "v(xfront.xth.bottom)", 1))
    status, figures, _, error = stress_run(capsys, tmp_path, path)
    assert status == 1 and not figures
    assert "no column v(xfront.xth.top)" in error


def test_stress_unknown_device_fails(tmp_path, capsys):
    cell = CELL.replace("cap_cmim", "cap_rfcmim")
    status, figures, _, error = stress_run(capsys, tmp_path, node_record(tmp_path / "nodes.dat"), cell=cell)
    assert status == 1 and not figures
    assert "cap_rfcmim" in error


def test_stress_needs_one_instance(tmp_path, capsys):
    deck = DECK.replace("xfront avdd inp vhp phi wrapper", "xfront avdd inp vhp phi wrapper\nxother avdd inp vhp phi wrapper")
    status, figures, _, error = stress_run(capsys, tmp_path, node_record(tmp_path / "nodes.dat"), deck=deck)
    assert status == 1 and not figures
    assert "2 instances" in error


def test_stress_missing_deck_fails(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CELL)
    status = th_post.main([str(tone_record(tmp_path / "th.dat")), "--column", "vhd", "--strobe", "v(strobe)",
                           "--first", "38e-9", "--period", str(PERIOD), "--count", str(COUNT), "--bin", str(BIN),
                           "--stress", str(node_record(tmp_path / "nodes.dat")), "--deck", str(tmp_path / "absent.sp")])
    output = capsys.readouterr()
    assert status == 1 and not output.out


def test_committed_bench_saves_every_node_of_the_cell():
    from model import decks
    netlist = th_post.Netlist(decks.flatten(decks.ROOT / "bench" / "th.sp"))
    (path, resolve), = netlist.find("outifa_th")
    text = (decks.ROOT / "bench" / "th.sp").read_text()
    written = next(line for line in text.splitlines() if line.startswith("wrdata th_nodes.dat")).split()[2:]
    for _, _, terminals in th_post.devices(netlist, "outifa_th"):
        for node in terminals.values():
            name = resolve(node)
            assert name == "0" or f"v({name})" in written
