import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measurements import dnl_post

ROOT = Path(__file__).resolve().parents[1]
LSB = 12.5e-3
GAIN = 3.1
K = np.arange(1, 64)
IDEAL = (K - 32) * LSB


def dnl_record(path, thresholds, sweep=np.linspace(-0.45, 0.45, 451), columns=None, number="%.12e"):
    """Write a DC sweep with d_k = GAIN * (v - T_k), and any column replaced by the given function of v."""
    table = {"v-sweep": sweep}
    for k, threshold in zip(K, thresholds):
        table[f"d{k}"] = GAIN * (sweep - threshold)
    for name, column in (columns or {}).items():
        table[name] = column(sweep)
    np.savetxt(path, np.column_stack(list(table.values())), fmt=number, header=" ".join(table), comments="")
    return path


def with_steps(errors):
    """Ideal thresholds with step k widened by errors[k] LSB."""
    widths = np.full(62, LSB)
    for step, error in errors.items():
        widths[step - 1] += error * LSB
    return IDEAL[0] + np.concatenate([[0], np.cumsum(widths)])


def run(capsys, record):
    status = dnl_post.main([str(record)])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    return status, figures, output.err


def test_ideal_array(tmp_path, capsys):
    status, figures, _ = run(capsys, dnl_record(tmp_path / "dc.txt", IDEAL))
    assert status == 0
    assert figures["dnl_max_lsb"] < 1e-6
    assert figures["inl_max_lsb"] < 1e-6
    assert figures["lsb_mv"] == pytest.approx(12.5, abs=1e-5)
    assert figures["threshold_sigma_mv"] < 1e-6
    assert figures["array_gain"] == pytest.approx(GAIN, abs=1e-5)


@pytest.mark.parametrize("errors, worst", [
    ({20: 0.4, 45: -0.3}, 20),
    ({20: -0.3, 45: 0.4}, 45),
    ({10: -0.45, 50: 0.3}, 10),
    ({10: 0.3, 50: -0.45}, 50),
])
def test_worst_step(tmp_path, capsys, errors, worst):
    status, figures, _ = run(capsys, dnl_record(tmp_path / "dc.txt", with_steps(errors)))
    assert status == 0

    # the average LSB takes up the sum of the step errors
    lsb = 1 + sum(errors.values()) / 62
    assert figures["lsb_mv"] == pytest.approx(12.5 * lsb, rel=1e-5)
    assert figures["dnl_worst_step"] == worst
    assert figures["dnl_max_lsb"] == pytest.approx(abs((1 + errors[worst]) / lsb - 1), abs=1e-5)

    k = np.arange(63)
    drift = np.array([sum(error for step, error in errors.items() if step <= i) for i in k])
    assert figures["inl_max_lsb"] == pytest.approx(np.max(np.abs((drift + k - k * lsb) / lsb)), abs=1e-5)


def test_step_values():
    steps = dnl_post.dnl(with_steps({20: 0.4, 45: -0.3}))
    lsb = 1 + 0.1 / 62
    assert steps[19] == pytest.approx(1.4 / lsb - 1, abs=1e-9)
    assert steps[44] == pytest.approx(0.7 / lsb - 1, abs=1e-9)
    assert steps[0] == pytest.approx(1 / lsb - 1, abs=1e-9)


def test_threshold_out_of_order(tmp_path, capsys):
    thresholds = IDEAL.copy()
    thresholds[30] = IDEAL[29] - 0.5 * LSB
    thresholds[31] = IDEAL[31] - LSB
    assert dnl_post.dnl(thresholds)[28:32] == pytest.approx([0, -1.5, 0.5, 1], abs=1e-9)

    status, figures, _ = run(capsys, dnl_record(tmp_path / "dc.txt", thresholds))
    assert status == 0
    assert figures["dnl_max_lsb"] == pytest.approx(1.5, abs=1e-5)
    assert figures["dnl_worst_step"] == 30


def test_threshold_sigma(tmp_path, capsys):
    # a pattern even about k = 32 with zero mean is orthogonal to the straight line, so it is the residual itself
    pattern = (K - 32.0) ** 2
    pattern -= pattern.mean()
    offsets = 2e-3 * pattern / np.sqrt(np.mean(pattern ** 2))

    status, figures, _ = run(capsys, dnl_record(tmp_path / "dc.txt", IDEAL + offsets))
    assert status == 0
    assert figures["threshold_sigma_mv"] == pytest.approx(2.0, abs=1e-5)
    assert dnl_post.fit_residual(IDEAL + offsets) == pytest.approx(offsets, abs=1e-12)


def test_gain_from_slopes(tmp_path, capsys):
    record = dnl_record(tmp_path / "dc.txt", IDEAL, columns={"d40": lambda v: 6.2 * (v - IDEAL[39])})
    status, figures, _ = run(capsys, record)
    assert status == 0
    assert figures["array_gain"] == pytest.approx(GAIN + 3.1 / 63, abs=1e-5)


def test_crossing_between_sweep_points():
    volts = np.array([-0.02, -0.01, 0.0, 0.01])
    threshold, slope = dnl_post.zero_crossing(volts, np.array([-0.3, -0.1, 0.3, 0.5]), "d1")
    assert threshold == pytest.approx(-0.0075)
    assert slope == pytest.approx(40)


@pytest.mark.parametrize("column, message", [
    (lambda v: GAIN * (v - 0.6), "d17 never crosses"),
    (lambda v: GAIN * ((v - IDEAL[16]) ** 2 - 0.01), "d17 crosses zero 2 times"),
    (lambda v: -GAIN * (v - IDEAL[16]), "d17 crosses zero from positive to negative"),
])
def test_bad_column_fails(tmp_path, capsys, column, message):
    status, figures, error = run(capsys, dnl_record(tmp_path / "dc.txt", IDEAL, columns={"d17": column}))
    assert status != 0 and figures == {}
    assert message in error


def test_missing_column_fails(tmp_path, capsys):
    record = dnl_record(tmp_path / "dc.txt", IDEAL)
    lines = record.read_text().splitlines()
    record.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    status, figures, error = run(capsys, record)
    assert status != 0 and figures == {} and "d63" in error


def test_transient_record_fails(tmp_path, capsys):
    record = dnl_record(tmp_path / "dc.txt", IDEAL)
    record.write_text(record.read_text().replace("v-sweep", "time", 1))
    status, figures, error = run(capsys, record)
    assert status != 0 and figures == {} and "not a DC sweep" in error


def test_sample_record_from_the_command_line():
    done = subprocess.run([sys.executable, "-m", "measurements.dnl_post", "tests/cases/dc.txt"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["dnl_max_lsb", "dnl_worst_step", "edge_dnl_lsb", "inl_max_lsb", "lsb_mv",
                             "threshold_sigma_mv", "array_gain"]
    assert figures["dnl_worst_step"] == "20"
    assert float(figures["array_gain"]) == pytest.approx(GAIN, abs=1e-4)


@pytest.mark.parametrize("errors, edge", [
    ({1: 0.2, 30: 0.45, 62: -0.1}, 0.2),
    ({1: -0.1, 30: -0.45, 62: 0.2}, 0.2),
    ({2: -0.15, 61: 0.05}, 0.15),
    ({2: 0.05, 61: -0.15}, 0.15),
])
def test_edge_dnl_takes_only_the_end_steps(tmp_path, capsys, errors, edge):
    status, figures, _ = run(capsys, dnl_record(tmp_path / "dc.txt", with_steps(errors)))
    assert status == 0
    # the average lsb moves with the inserted errors, so allow for it
    assert figures["edge_dnl_lsb"] == pytest.approx(edge, abs=0.02)
    assert figures["dnl_max_lsb"] > figures["edge_dnl_lsb"] or max(map(abs, errors.values())) == edge


def test_sweep_from_the_top_down(tmp_path, capsys):
    thresholds = with_steps({20: 0.4, 45: -0.3})
    _, rising, _ = run(capsys, dnl_record(tmp_path / "up.txt", thresholds))
    status, falling, _ = run(capsys, dnl_record(tmp_path / "down.txt", thresholds, sweep=np.linspace(0.45, -0.45, 451)))
    assert status == 0
    assert falling == pytest.approx(rising, abs=1e-9)
    assert falling["dnl_worst_step"] == 20


def test_sweep_that_turns_back_fails(tmp_path, capsys):
    sweep = np.concatenate([np.linspace(-0.45, 0.45, 451), [0.44]])
    status, figures, error = run(capsys, dnl_record(tmp_path / "dc.txt", IDEAL, sweep=sweep))
    assert status != 0 and figures == {}
    assert "does not increase" in error
