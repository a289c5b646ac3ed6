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
