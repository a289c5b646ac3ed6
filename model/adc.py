import json
import math
from math import gcd
from dataclasses import dataclass, asdict, fields

import numpy as np

from measurements import spectrum

BOLTZMANN = 1.380649e-23
BITS = 6
LSB = 0.8 / 2**BITS
LATCHES = 2**BITS - 1
PREAMPS = [0] + list(range(1, 64, 2)) + [64]
END_WIDTH = 4
JITTER_S = 1e-12
CLOCK_HZ = 250e6
FULL_SCALE = 0.4
LEVEL_DBFS = -1.0


@dataclass(frozen=True)
class Parameters:
    thresholds_v: tuple
    array_gain: float
    response: tuple
    sigma_pre_v: float
    sigma_latch_v: float
    slices: int
    hysteresis_v: float
    slice_gain: float
    noise_v: float
    th_pole_hz: float
    front_gain: float
    front_a2_per_v: float
    front_a3_per_v2: float
    hold_capacitance_f: float
    temperature_k: float

    @classmethod
    def checked(cls, values):
        names = {field.name for field in fields(cls)}
        missing = sorted(names - set(values))
        if missing:
            raise ValueError(f"model parameter {missing[0]} was not measured")
        unknown = sorted(set(values) - names)
        if unknown:
            raise ValueError(f"{unknown[0]} is not a model parameter")
        values = dict(values)
        for name in ("response", "thresholds_v"):
            if isinstance(values[name], (str, bytes)) or not hasattr(values[name], "__len__"):
                raise ValueError(f"model parameter {name} = {values[name]!r} is not a list of numbers")
            values[name] = tuple(float(value) for value in values[name])
        for name in names - {"response", "thresholds_v"}:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"model parameter {name} = {value!r} is not a finite number")
        if len(values["response"]) % 2 != 1 or not all(math.isfinite(value) for value in values["response"]):
            raise ValueError("the averaging response must hold an odd number of finite values")
        positive = ["array_gain", "slice_gain", "th_pole_hz", "front_gain", "hold_capacitance_f", "temperature_k"]
        for name in positive:
            if not values[name] > 0:
                raise ValueError(f"model parameter {name} = {values[name]} must be positive")
        for name in ["sigma_pre_v", "sigma_latch_v", "noise_v"]:
            if values[name] < 0:
                raise ValueError(f"model parameter {name} = {values[name]} is negative")
        levels = np.asarray(values["thresholds_v"])
        if len(levels) != LATCHES or not np.all(np.isfinite(levels)) or not np.all(np.diff(levels) > 0):
            raise ValueError(f"the {len(levels)} nominal thresholds are not {LATCHES} finite rising levels")
        if not np.all(np.abs(levels) < FULL_SCALE + 4 * LSB):
            raise ValueError("a nominal threshold lies outside the input range")
        return cls(**values)

    def dump(self, path):
        with open(path, "w") as file:
            json.dump(asdict(self), file, indent=1)
            file.write("\n")

    @classmethod
    def load(cls, path):
        with open(path) as file:
            try:
                values = json.load(file)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path}: {error}") from None
        if not isinstance(values, dict):
            raise ValueError(f"{path} holds no table of parameters")
        return cls.checked(values)


def ideal_thresholds(span_error=0.0):
    return (np.arange(1, LATCHES + 1) - 2**(BITS - 1)) * LSB * (1 + span_error)


def averaged(offsets, response):
    """Threshold shifts of every latch from the preamp offsets, through the averaging response h(n),
    where h(n) is the shift of latch k + n for a unit offset of the preamp at position k."""
    reach = len(response) // 2
    shifts = np.zeros(LATCHES)
    for position, offset in zip(PREAMPS, offsets):
        for n, weight in enumerate(response, start=-reach):
            latch = position + n
            if 1 <= latch <= LATCHES:
                shifts[latch - 1] += weight * offset
    return shifts


def thresholds(parameters, rng):
    """Threshold k: the array's nominal DC threshold, averaged preamp offsets and the latch offset
    divided by the array gain. The end dummies are four preamps wide, so their sigma is halved."""
    widths = np.ones(len(PREAMPS))
    widths[[0, -1]] = END_WIDTH
    preamp = rng.normal(0, parameters.sigma_pre_v, len(PREAMPS)) / np.sqrt(widths)
    latch = rng.normal(0, parameters.sigma_latch_v, LATCHES)
    return (np.asarray(parameters.thresholds_v) + averaged(preamp, parameters.response)
            + latch / parameters.array_gain)


def pole_lag(parameters, frequency):
    return np.arctan(frequency / parameters.th_pole_hz)


def held(parameters, instants, amplitude, frequency, rng, jitter=JITTER_S, noise=True, phase=0.0):
    """The sample as the latches see it: the input at the sampling instant plus jitter, delayed by the
    T/H pole, scaled by the front end's gain and bent by its polynomial, plus kT/C noise of both hold
    capacitors. Gain and polynomial are read where the decisions are made, so they hold the T/H, the
    drift of the held value during the hold and the preamps' memory of the sample before."""
    times = instants + (rng.normal(0, jitter, len(instants)) if jitter else 0)
    linear = amplitude * parameters.front_gain * np.sin(2 * np.pi * frequency * times
                                                         - pole_lag(parameters, frequency) + phase)
    sample = linear + parameters.front_a2_per_v * linear**2 + parameters.front_a3_per_v2 * linear**3
    if noise:
        ktc = math.sqrt(2 * BOLTZMANN * parameters.temperature_k / parameters.hold_capacitance_f)
        sample = sample + rng.normal(0, ktc, len(sample))
    return sample


def convert(parameters, samples, levels, rng, noise=True):
    """Codes: the count of thresholds below each held sample. Each latch's switching point moves by
    the hysteresis against its previous decision, and comparator noise is added at each decision."""
    hysteresis = parameters.hysteresis_v * parameters.slice_gain / parameters.array_gain
    previous = np.zeros(LATCHES, dtype=bool)
    codes = np.zeros(len(samples), dtype=int)
    for i, sample in enumerate(samples):
        points = levels + np.where(previous, -hysteresis, hysteresis)
        if noise:
            points = points + rng.normal(0, parameters.noise_v, LATCHES)
        decisions = sample > points
        codes[i] = int(decisions.sum())
        previous = decisions
    return codes


def sndr_db(codes, signal_bin):
    """SNDR of a record of codes that is coherent by construction, so no tone is fitted: the sine fit
    of the spectrum's own check wanders by a few thousandths of a bin on a 6-bit record."""
    codes = np.asarray(codes, dtype=float)
    length = len(codes)
    if gcd(signal_bin, length) != 1 or not 0 < signal_bin < length / 2:
        raise ValueError(f"signal bin {signal_bin} does not make a coherent record of {length} codes")
    power = spectrum.bin_powers(codes)
    largest = int(np.argmax(power[1:])) + 1
    if largest != signal_bin:
        raise ValueError(f"the largest tone is in bin {largest}, not in the signal bin {signal_bin}")
    rest = power[1:].sum() - power[signal_bin]
    return -spectrum.decibels(rest / power[signal_bin])


def coherent_instants(count, signal_bin, clock_hz=CLOCK_HZ):
    return np.arange(count) / clock_hz, signal_bin * clock_hz / count


def record(parameters, seed, count=128, signal_bin=61, level_dbfs=LEVEL_DBFS, mismatch=True, noise=True, instants=None):
    """Codes of one converter drawn with this seed, on a coherent record. Without given instants the
    sine starts at a phase drawn with the seed, because a short record's quantisation error depends on it."""
    rng = np.random.default_rng(seed)
    times, frequency = coherent_instants(count, signal_bin)
    phase = rng.uniform(0, 2 * np.pi)
    if instants is not None:
        times = np.asarray(instants)
        phase = 0.0
    amplitude = FULL_SCALE * 10**(level_dbfs / 20)
    levels = thresholds(parameters, rng) if mismatch else np.asarray(parameters.thresholds_v)
    samples = held(parameters, times, amplitude, frequency, rng, jitter=JITTER_S if noise else 0, noise=noise,
                   phase=phase)
    return convert(parameters, samples, levels, rng, noise=noise)


def sndr(parameters, seed, count=128, signal_bin=61, **options):
    return sndr_db(record(parameters, seed, count, signal_bin, **options), signal_bin)
