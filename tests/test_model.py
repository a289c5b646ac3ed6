import json
from dataclasses import asdict, replace

import numpy as np
import pytest

from model import adc, model_slow

RESPONSE = (0.01, 0.03, 0.08, 0.18, 0.28, 0.39, 0.28, 0.18, 0.08, 0.03, 0.01)


def parameters(**changes):
    values = dict(
        thresholds_v=adc.ideal_thresholds(), array_gain=3.0, response=RESPONSE, sigma_pre_v=0.0, sigma_latch_v=0.0, slices=24,
        hysteresis_v=0.0, slice_gain=3.0, noise_v=0.0, th_pole_hz=1e15, front_gain=1.0, front_a2_per_v=0.0,
        front_a3_per_v2=0.0, hold_capacitance_f=1.0, temperature_k=300.0,
    )
    values.update(changes)
    return adc.Parameters.checked(values)


def quantiser_noise(parameters_, draws, count=4096, signal_bin=1951):
    """Mean noise and distortion power over draws, relative to the signal, on a long coherent record."""
    ratios = []
    for seed in range(draws):
        sndr = adc.sndr(parameters_, seed, count=count, signal_bin=signal_bin, noise=False)
        ratios.append(10**(-sndr / 10))
    return np.mean(ratios)


def test_one_offset_returns_the_response():
    offsets = np.zeros(len(adc.PREAMPS))
    offsets[adc.PREAMPS.index(31)] = 1.0
    shifts = adc.averaged(offsets, RESPONSE)
    reach = len(RESPONSE) // 2
    assert shifts[31 - reach - 1:31 + reach] == pytest.approx(RESPONSE)
    assert np.count_nonzero(shifts) == len(RESPONSE)


def test_random_offsets_are_attenuated_by_the_sum_over_the_root_sum_square():
    rng = np.random.default_rng(5)
    own = np.asarray(RESPONSE)[1::2]
    shifts = np.array([adc.averaged(rng.normal(0, 1, len(adc.PREAMPS)), RESPONSE) for _ in range(4000)])
    attenuation = 1 / np.std(shifts[:, 20:43:2])
    assert attenuation == pytest.approx(1 / np.sqrt(np.sum(own**2)), rel=0.03)


def test_ideal_converter_gives_the_ideal_sndr():
    # a 6-bit quantiser's error is not quite uniform under a sine, which gives about 0.2 dB more than the formula
    ideal = 6.02 * adc.BITS + 1.76 - 1.0
    sndr = adc.sndr(parameters(), 0, count=4096, signal_bin=1951, mismatch=False, noise=False)
    assert sndr == pytest.approx(ideal, abs=0.3)


def test_latch_sigma_adds_its_power_to_the_quantiser():
    # a threshold moved by a small e adds e^2 / 64 of the error power of a full-scale input, so 63 of them add sigma^2
    signal = (0.4 * 10**(-1 / 20))**2 / 2
    quantiser = quantiser_noise(parameters(), draws=12)
    for sigma in (0.1 * adc.LSB, 0.15 * adc.LSB):
        noise = quantiser_noise(parameters(sigma_latch_v=sigma * 3.0), draws=12)
        by_hand = quantiser + sigma**2 / signal
        assert 10 * np.log10(noise) == pytest.approx(10 * np.log10(by_hand), abs=0.25)


def test_doubling_sigma_moves_sndr_by_the_hand_figure():
    # within the small-offset regime of the figure by hand, which overstates the power from about 0.3 LSB on
    signal = (0.4 * 10**(-1 / 20))**2 / 2
    sigma = 0.1 * adc.LSB
    once = quantiser_noise(parameters(sigma_latch_v=sigma * 3.0), draws=12)
    twice = quantiser_noise(parameters(sigma_latch_v=2 * sigma * 3.0), draws=12)
    quantiser = quantiser_noise(parameters(), draws=12)
    by_hand = 10 * np.log10((quantiser + 4 * sigma**2 / signal) / (quantiser + sigma**2 / signal))
    assert 10 * np.log10(twice / once) == pytest.approx(by_hand, abs=0.3)


def ramp_codes(hysteresis):
    slow = parameters(hysteresis_v=hysteresis)
    ramp = np.linspace(-0.41, 0.41, 8201)
    return adc.convert(slow, ramp, adc.ideal_thresholds(), np.random.default_rng(0), noise=False), ramp


def test_hysteresis_delays_a_rising_ramp_and_its_sign_swaps_the_delay():
    step = 0.82 / 8200
    plain, ramp = ramp_codes(0.0)
    later, _ = ramp_codes(1e-3)
    earlier, _ = ramp_codes(-1e-3)
    first = [np.argmax(plain >= k) for k in range(1, 64)]
    for codes, sign in ((later, 1), (earlier, -1)):
        moved = [np.argmax(codes >= k) for k in range(1, 64)]
        assert np.diff(moved) == pytest.approx(np.diff(first), abs=1)
        assert np.mean(np.subtract(moved, first)) * step == pytest.approx(sign * 1e-3, abs=step)


def by_hand(hysteresis, instants, frequency):
    """Codes with each threshold moved by the hysteresis against the side of it that the previous input lay on."""
    amplitude = 0.4 * 10**(-1 / 20)
    x = amplitude * np.sin(2 * np.pi * frequency * instants)
    levels = adc.ideal_thresholds()
    above = np.vstack([np.zeros(63, dtype=bool), x[:-1, None] > levels])
    codes = np.sum(x[:, None] > levels + np.where(above, -hysteresis, hysteresis), axis=1)
    return adc.sndr_db(codes, 61)


@pytest.mark.parametrize("hysteresis", [adc.LSB / 4, -adc.LSB / 4])
def test_hysteresis_and_its_swapped_sign_move_sndr_as_by_hand(hysteresis):
    instants, frequency = adc.coherent_instants(128, 61)
    instants = instants + 0.1e-9
    model = adc.sndr(parameters(hysteresis_v=hysteresis), 0, mismatch=False, noise=False, instants=instants)
    plain = adc.sndr(parameters(), 0, mismatch=False, noise=False, instants=instants)
    assert model == pytest.approx(by_hand(hysteresis, instants, frequency), abs=0.05)
    assert abs(model - plain) > 0.1


def test_span_error_scales_every_threshold():
    assert adc.ideal_thresholds(0.02) == pytest.approx(adc.ideal_thresholds() * 1.02)


@pytest.mark.parametrize("a3", [-0.4, 0.4])
def test_held_samples_follow_the_front_gain_and_polynomial(a3):
    p = parameters(front_gain=0.95, front_a2_per_v=0.03, front_a3_per_v2=a3)
    instants, frequency = adc.coherent_instants(128, 61)
    rng = np.random.default_rng(0)
    x = 0.3 * 0.95 * np.sin(2 * np.pi * frequency * instants)
    held = adc.held(p, instants, 0.3, frequency, rng, jitter=0, noise=False)
    assert held == pytest.approx(x + 0.03 * x**2 + a3 * x**3, abs=1e-6)


@pytest.mark.parametrize("a3", [-0.2, 0.2])
def test_third_order_adds_the_power_of_its_harmonic(a3):
    # 0.2 per square volt at 0.357 V gives HD3 of -43.9 dBc, against the tone as the third order moves it
    amplitude = 0.4 * 10**(-1 / 20)
    hd3 = (a3 * amplitude**2 / 4) / (1 + 3 * a3 * amplitude**2 / 4)
    plain = quantiser_noise(parameters(), draws=6)
    bent = quantiser_noise(parameters(front_a3_per_v2=a3), draws=6)
    assert 10 * np.log10(bent) == pytest.approx(10 * np.log10(plain + hd3**2), abs=0.5)
    assert 10 * np.log10(bent / plain) > 0.8


def test_threshold_sigma_combines_the_two_parts():
    p = parameters(sigma_pre_v=2e-3, sigma_latch_v=6e-3)
    own = np.asarray(RESPONSE)[1::2]
    expected = np.hypot(2e-3 * np.sqrt(np.sum(own**2)), 6e-3 / 3.0)
    assert model_slow.threshold_sigma(p) == pytest.approx(expected)


@pytest.mark.parametrize("name, value", [
    ("sigma_pre_v", float("nan")), ("array_gain", 0.0), ("th_pole_hz", -1.0), ("sigma_latch_v", -1e-3),
    ("front_gain", 0.0), ("front_a3_per_v2", float("inf")),
    ("thresholds_v", adc.ideal_thresholds()[::-1]), ("thresholds_v", adc.ideal_thresholds()[1:]),
    ("thresholds_v", 2 * adc.ideal_thresholds()), ("thresholds_v", "0.1"), ("response", (0.1, 0.2)), ("hold_capacitance_f", "1p"), ("slices", True),
])
def test_garbled_parameters_are_refused(name, value):
    values = asdict(parameters())
    values[name] = value
    with pytest.raises(ValueError):
        adc.Parameters.checked(values)


def test_missing_and_unknown_parameters_are_refused(tmp_path):
    values = asdict(parameters())
    del values["noise_v"]
    with pytest.raises(ValueError, match="noise_v"):
        adc.Parameters.checked(values)
    values = asdict(parameters())
    values["gain_db"] = 1.0
    with pytest.raises(ValueError, match="gain_db"):
        adc.Parameters.checked(values)
    path = tmp_path / "parameters.json"
    path.write_text("{\"array_gain\": 3.0,")
    with pytest.raises(ValueError):
        adc.Parameters.load(path)
    path.write_text(json.dumps([1, 2]))
    with pytest.raises(ValueError):
        adc.Parameters.load(path)


def test_parameters_survive_a_round_trip(tmp_path):
    p = parameters(sigma_pre_v=1e-3)
    p.dump(tmp_path / "parameters.json")
    assert adc.Parameters.load(tmp_path / "parameters.json") == p
    assert replace(p, slices=30) != p


def test_model_slow_refuses_a_parameter_file_with_a_gap(tmp_path, capsys):
    values = asdict(parameters())
    del values["th_pole_hz"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    assert model_slow.main(["--parameters", str(path)]) == 1
    assert "th_pole_hz" in capsys.readouterr().err


def test_model_slow_prints_sndr_from_a_parameter_file(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    parameters(sigma_pre_v=2e-3, sigma_latch_v=4e-3, noise_v=1e-4, th_pole_hz=500e6, front_gain=0.97,
               front_a3_per_v2=-0.1, hold_capacitance_f=3e-12).dump(path)
    assert model_slow.main(["--parameters", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 30 < float(figures["sndr_db"]) < 37
    assert float(figures["sndr_p10_db"]) <= float(figures["sndr_db"])
    # -0.1 per square volt at 0.97 of 0.357 V
    assert float(figures["front_hd3_dbc"]) == pytest.approx(20 * np.log10(0.1 * (0.97 * 0.3565)**2 / 4), abs=0.1)


@pytest.mark.parametrize("shift", [adc.LSB / 2, -adc.LSB / 2])
def test_nominal_thresholds_set_the_codes(shift):
    moved = parameters(thresholds_v=adc.ideal_thresholds() + shift)
    levels = np.asarray(moved.thresholds_v)
    ramp = np.linspace(-0.41, 0.41, 8201)
    codes = adc.convert(moved, ramp, levels, np.random.default_rng(0), noise=False)
    first = np.array([ramp[np.argmax(codes >= k)] for k in range(1, 64)])
    assert first == pytest.approx(adc.ideal_thresholds() + shift, abs=0.82 / 8200 + 1e-12)
    record = adc.record(moved, 0, mismatch=False, noise=False)
    assert not np.array_equal(record, adc.record(parameters(), 0, mismatch=False, noise=False))
