import numpy as np
import pytest

from model import front

LSB = 0.0125
THRESHOLDS = (np.arange(1, 64) - 32) * LSB


def tone(count, signal_bin, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + phase)


@pytest.mark.parametrize("a2, a3", [(0.05, -0.4), (-0.05, 0.4)])
def test_polynomial_returns_gain_and_coefficients_of_either_sign(a2, a3):
    x = tone(32, 15, 0.3565 * 0.95)
    y = 0.01 + x + a2 * x**2 + a3 * x**3
    fit = front.polynomial(y, 15, 0.3565)
    assert fit["front_gain"] == pytest.approx(0.95, rel=1e-6)
    assert fit["front_a2_per_v"] == pytest.approx(a2, rel=1e-6)
    assert fit["front_a3_per_v2"] == pytest.approx(a3, rel=1e-6)


def test_harmonics_of_the_fitted_polynomial_match_the_spectrum():
    x = tone(32, 15, 0.33)
    y = x + 0.02 * x**2 - 0.3 * x**3
    fit = front.polynomial(y, 15, 0.3565)
    amplitude = 0.3565 * fit["front_gain"]
    hd2, hd3 = front.harmonic_dbc(fit["front_a2_per_v"], fit["front_a3_per_v2"], amplitude)
    power = np.abs(np.fft.rfft(y)) ** 2
    assert hd2 == pytest.approx(10 * np.log10(power[2] / power[15]), abs=0.05)
    assert hd3 == pytest.approx(10 * np.log10(power[13] / power[15]), abs=0.05)
    assert hd3 == pytest.approx(20 * np.log10(0.3 * 0.33**2 / 4), abs=0.3)


@pytest.mark.parametrize("count, signal_bin", [(21, 10), (32, 16), (32, 8), (32, 17)])
def test_records_whose_harmonics_fold_onto_the_tone_or_each_other_are_refused(count, signal_bin):
    with pytest.raises(ValueError):
        front.polynomial(tone(count, signal_bin, 0.3), signal_bin, 0.3565)


def linear_inputs(values, gain=3.0, thresholds=THRESHOLDS):
    return gain * (np.asarray(values)[:, None] - thresholds[None, :])


def test_decision_values_return_the_input_through_each_latch_threshold_and_slope():
    values = np.array([-0.3561, -0.0031, 0.0, 0.1234, 0.3801])
    thresholds = THRESHOLDS + 0.002 * np.sin(np.arange(63))
    slopes = np.full(63, 3.0) + 0.1 * np.cos(np.arange(63))
    inputs = (values[:, None] - thresholds[None, :]) * slopes[None, :]
    assert front.decision_values(inputs, thresholds, slopes) == pytest.approx(values, abs=1e-12)
    # the same inputs read against thresholds 4 mV high give values 4 mV high
    assert front.decision_values(inputs, thresholds + 4e-3, slopes) == pytest.approx(values + 4e-3, abs=1e-12)


def test_decision_values_refuse_inputs_that_are_no_thermometer():
    inputs = linear_inputs([0.1, -0.2])
    bumped = inputs.copy()
    bumped[0, 50] = 0.05
    with pytest.raises(ValueError, match="sample 0"):
        front.decision_values(bumped, THRESHOLDS, np.full(63, 3.0))
    with pytest.raises(ValueError, match="wrong way"):
        front.decision_values(-inputs, THRESHOLDS, np.full(63, 3.0))
    with pytest.raises(ValueError, match="outside"):
        front.decision_values(linear_inputs([0.5]), THRESHOLDS, np.full(63, 3.0))
    with pytest.raises(ValueError):
        front.decision_values(inputs, THRESHOLDS[:-1], np.full(62, 3.0))
    with pytest.raises(ValueError):
        front.decision_values(inputs, THRESHOLDS, -np.full(63, 3.0))


def test_latch_inputs_pair_the_outputs_of_the_interpolating_array():
    assert front.LATCH_INPUTS[0] == ("v(op1)", "v(on1)")
    assert front.LATCH_INPUTS[1] == ("v(op1)", "v(on3)")
    assert front.LATCH_INPUTS[61] == ("v(op61)", "v(on63)")
    assert front.LATCH_INPUTS[62] == ("v(op63)", "v(on63)")
    assert len(front.NODES) == 64


def test_a_record_with_a_gap_is_refused():
    y = tone(32, 15, 0.3)
    y[7] = np.nan
    with pytest.raises(ValueError):
        front.polynomial(y, 15, 0.3565)
    with pytest.raises(ValueError):
        front.polynomial(np.vstack([y, y]), 15, 0.3565)


def test_probe_inside_an_instance():
    assert front.probe("v(op1)", "xfront") == "v(xfront.op1)"
    assert front.probe("v(on63)") == "v(on63)"
