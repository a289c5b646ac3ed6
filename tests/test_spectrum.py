import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measurements import spectrum, th_post

ROOT = Path(__file__).resolve().parents[1]


def tone(length, signal_bin, amplitude=0.4, hd2_dbc=None, hd3_dbc=None, phase=0.3):
    """A coherent sine at the given bin, with harmonics at the given levels."""
    angle = 2 * np.pi * signal_bin * np.arange(length) / length + phase
    samples = amplitude * np.sin(angle)
    for order, level in ((2, hd2_dbc), (3, hd3_dbc)):
        if level is not None:
            samples += amplitude * 10 ** (level / 20) * np.sin(order * angle + 0.7 * order)
    return samples


def test_harmonic_bins_fold():
    assert spectrum.harmonic_bin(2, 61, 128) == 6
    assert spectrum.harmonic_bin(3, 61, 128) == 55
    assert spectrum.harmonic_bin(3, 13, 128) == 39


def test_harmonics_at_a_folded_bin():
    result = spectrum.analyse(tone(128, 61, hd2_dbc=-50, hd3_dbc=-45), 128, 61)
    assert result.signal_power == pytest.approx(0.4 ** 2 / 2, rel=1e-9)
    assert result.hd2_dbc == pytest.approx(-50, abs=1e-6)
    assert result.hd3_dbc == pytest.approx(-45, abs=1e-6)
    assert result.sfdr_db == pytest.approx(45, abs=1e-6)
    assert result.sndr_db == pytest.approx(-10 * np.log10(10 ** -5 + 10 ** -4.5), abs=1e-6)


def test_tone_with_noise():
    length, signal_bin, amplitude, noise_rms = 4096, 1021, 0.4, 0.4 / np.sqrt(2) * 10 ** (-45 / 20)
    noise = np.random.default_rng(20240611).normal(0, noise_rms, length)
    result = spectrum.analyse(tone(length, signal_bin, amplitude, -50, -45) + noise, length, signal_bin)

    truth = -10 * np.log10(10 ** -5 + 10 ** -4.5 + noise_rms ** 2 / (amplitude ** 2 / 2))
    assert truth == pytest.approx(41.3, abs=0.1)
    assert result.sndr_db == pytest.approx(truth, abs=0.2)
    assert result.hd2_dbc == pytest.approx(-50, abs=1)
    assert result.hd3_dbc == pytest.approx(-45, abs=1)
    assert result.signal_power == pytest.approx(amplitude ** 2 / 2, rel=0.01)


def test_ideal_six_bit_quantiser():
    length, signal_bin, lsb = 128, 61, 0.8 / 64
    sine = tone(length, signal_bin, 0.4, phase=1.0)
    held = (np.clip(np.floor((sine + 0.4) / lsb), 0, 63) + 0.5) * lsb - 0.4
    result = spectrum.analyse(held, length, signal_bin)

    # least-squares sine fit in time, independent of the FFT
    angle = 2 * np.pi * signal_bin * np.arange(length) / length
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(length)])
    weights, *_ = np.linalg.lstsq(basis, held, rcond=None)
    error = held - basis @ weights
    fitted = 10 * np.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(error ** 2))

    assert result.sndr_db == pytest.approx(fitted, abs=0.01)
    assert result.sndr_db == pytest.approx(6.02 * 6 + 1.76, abs=0.5)
    assert 37 < result.sndr_db < 38

    with pytest.raises(ValueError, match="coprime"):
        spectrum.analyse(held, length, 60)
    with pytest.raises(ValueError, match="largest tone is in bin 61"):
        spectrum.analyse(held, length, 59)


def test_odd_harmonics_only():
    result = spectrum.analyse(tone(128, 61, hd3_dbc=-45), 128, 61)
    assert result.hd2_dbc == spectrum.FLOOR_DB
    assert result.hd3_dbc == pytest.approx(-45, abs=1e-6)
    assert result.sndr_db == pytest.approx(45, abs=1e-6)


def test_pure_tone_prints_at_the_floor():
    result = spectrum.analyse(tone(128, 61), 128, 61)
    assert 250 < result.sndr_db <= -spectrum.FLOOR_DB
    assert 250 < result.sfdr_db <= -spectrum.FLOOR_DB
    assert result.hd2_dbc < -250 and result.hd3_dbc < -250


def test_ideal_quantiser_has_no_even_harmonics():
    # sampled half a sample off the zero crossings, so the quantised record is exactly odd
    lsb = 0.8 / 64
    sine = tone(128, 61, 0.4 * 10 ** (-1 / 20), phase=np.pi * 61 / 128)
    held = (np.clip(np.floor((sine + 0.4) / lsb), 0, 63) + 0.5) * lsb - 0.4
    result = spectrum.analyse(held, 128, 61)
    assert result.hd2_dbc == spectrum.FLOOR_DB
    assert 37.5 < result.sndr_db < 38.5


def off_bin(length, frequency):
    return 0.4 * np.sin(2 * np.pi * frequency * np.arange(length) / length + 0.3)


@pytest.mark.parametrize("frequency", [61.45, 61.3, 60.9, 61.01, 61.003])
def test_tone_off_its_bin_is_refused(frequency):
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.analyse(off_bin(128, frequency), 128, 61)


@pytest.mark.parametrize("frequency, signal_bin", [(59, 61), (63, 61), (61, 59)])
def test_tone_at_another_bin_is_refused(frequency, signal_bin):
    with pytest.raises(ValueError, match=f"largest tone is in bin {frequency}"):
        spectrum.analyse(off_bin(128, frequency), 128, signal_bin)


@pytest.mark.parametrize("samples, length, signal_bin, message", [
    (tone(127, 61), 128, 61, "127 samples"),
    (tone(128, 61), 128, 62, "coprime"),
    (tone(128, 61), 128, 64, "outside 1 to 63"),
    (tone(128, 61), 128, 0, "outside 1 to 63"),
    (tone(128, 61), 128, 67, "outside 1 to 63"),
    (np.where(np.arange(128) == 5, np.nan, tone(128, 61)), 128, 61, "sample 5"),
    (np.where(np.arange(128) == 9, np.inf, tone(128, 61)), 128, 61, "sample 9"),
])
def test_refused(samples, length, signal_bin, message):
    with pytest.raises(ValueError, match=message):
        spectrum.analyse(samples, length, signal_bin)


def th_record(path, first, period, length, signal_bin, hd2_dbc, hd3_dbc, steps_per_period=97):
    """A continuous sine on a time grid that does not line up with the sampling instants."""
    time = np.linspace(first - 0.37 * period, first + length * period, length * steps_per_period)
    frequency = signal_bin / (length * period)
    angle = 2 * np.pi * frequency * (time - first) + 0.3
    held = 0.4 * np.sin(angle)
    held += 0.4 * 10 ** (hd2_dbc / 20) * np.sin(2 * angle + 1.4)
    held += 0.4 * 10 ** (hd3_dbc / 20) * np.sin(3 * angle + 2.1)
    np.savetxt(path, np.column_stack([time, 0.8 + 0 * time, held]), fmt="%.12e", header="time vcm vhd", comments="")
    return path


def run_th(capsys, record, first, period=4e-9, count=128, signal_bin=61, column="vhd"):
    status = th_post.main([str(record), "--column", column, "--first", str(first), "--period", str(period),
                           "--count", str(count), "--bin", str(signal_bin)])
    output = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    return status, figures, output.err


def test_held_output(tmp_path, capsys):
    record = th_record(tmp_path / "th.txt", 3e-9, 4e-9, 128, 61, hd2_dbc=-60, hd3_dbc=-40)
    status, figures, _ = run_th(capsys, record, 3e-9)
    assert status == 0
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(-60, abs=0.2)
    assert figures["sndr_th_db"] == pytest.approx(-10 * np.log10(1e-4 + 1e-6), abs=0.05)


def test_instants_outside_the_record(tmp_path, capsys):
    record = th_record(tmp_path / "th.txt", 3e-9, 4e-9, 128, 61, hd2_dbc=-60, hd3_dbc=-40)
    for first, period in ((1e-9, 4e-9), (3e-9, 4.04e-9), (3e-9, 8e-9)):
        status, figures, error = run_th(capsys, record, first, period)
        assert status != 0 and figures == {} and "outside the record" in error

    status, figures, error = run_th(capsys, record, 3e-9, column="v(vhd)")
    assert status != 0 and figures == {} and "no column v(vhd)" in error


def test_sample_record_from_the_command_line():
    done = subprocess.run([sys.executable, "-m", "measurements.th_post", "tests/cases/th.txt", "--column", "vhd",
                           "--first", "2e-9", "--period", "4e-9", "--count", "128", "--bin", "61"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert list(figures) == ["hd2_dbc", "hd3_dbc", "sndr_th_db"]
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.01)
