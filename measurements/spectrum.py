from dataclasses import dataclass
from math import gcd

import numpy as np
from scipy.optimize import minimize_scalar

# A harmonic or error with no power at all (an ideal quantiser has no even harmonics) is
# printed at this floor rather than as minus infinity.
FLOOR_DB = -300

# The tone must lie on its bin to within this fraction of a bin, or its leakage would be
# counted as error (0.002 of a bin leaks about -49 dBc).
BIN_TOLERANCE = 0.002


@dataclass(frozen=True)
class Tone:
    signal_power: float
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float
    sfdr_db: float


def harmonic_bin(order, signal_bin, length):
    """Bin of a harmonic after folding into 0..N/2."""
    folded = order * signal_bin % length
    return min(folded, length - folded)


def bin_powers(samples):
    """One-sided power in each bin from DC to N/2, so a sine of amplitude A gives A**2/2."""
    length = len(samples)
    power = np.abs(np.fft.rfft(samples) / length) ** 2
    power[1:(length + 1) // 2] *= 2
    return power


def tone_bin(samples, signal_bin, harmonic_bins=()):
    """Frequency in bins of the sine, within half a bin of signal_bin, that fits the record best.

    A short record can put a folded harmonic in the bin next to the signal, where it would pull a fit
    of the sine alone off its bin, so the harmonic bins given are fitted with it at their own bins.
    """
    index = np.arange(len(samples))
    fixed = [np.ones(len(samples))]
    for harmonic in harmonic_bins:
        angle = 2 * np.pi * harmonic * index / len(samples)
        fixed += [np.sin(angle), np.cos(angle)]

    def residual(frequency):
        angle = 2 * np.pi * frequency * index / len(samples)
        basis = np.column_stack([*fixed, np.sin(angle), np.cos(angle)])
        weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return np.sum((samples - basis @ weights) ** 2)

    found = minimize_scalar(residual, bounds=(signal_bin - 0.5, signal_bin + 0.5), method="bounded",
                            options={"xatol": 1e-6})
    return found.x


def decibels(ratio):
    return max(10 * np.log10(ratio), FLOOR_DB) if ratio > 0 else FLOOR_DB


def analyse(samples, length, signal_bin, fitted_orders=()):
    """Signal power, SNDR, HD2, HD3 and SFDR of a coherent record, with no window.

    The harmonics of fitted_orders are fitted with the tone when its bin is checked.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != length:
        raise ValueError(f"the record holds {samples.size} samples, not {length}")
    if not np.all(np.isfinite(samples)):
        raise ValueError(f"sample {np.flatnonzero(~np.isfinite(samples))[0]} is not a finite number")
    if not 0 < signal_bin < length / 2:
        raise ValueError(f"signal bin {signal_bin} lies outside 1 to {(length - 1) // 2}")
    if gcd(signal_bin, length) != 1:
        raise ValueError(f"signal bin {signal_bin} is not coprime with {length}, so the record is not coherent")
    harmonics = {harmonic_bin(order, signal_bin, length) for order in fitted_orders}
    if len(harmonics) < len(fitted_orders) or signal_bin in harmonics or 0 in harmonics:
        raise ValueError(f"the harmonics of bin {signal_bin} fold onto each other, the signal or DC in {length} samples")

    power = bin_powers(samples)
    signal = power[signal_bin]
    if signal == 0:
        raise ValueError(f"no signal in bin {signal_bin}")
    largest = int(np.argmax(power[1:])) + 1
    if largest != signal_bin:
        raise ValueError(f"the largest tone is in bin {largest}, not in the signal bin {signal_bin}")
    offset = tone_bin(samples, signal_bin, sorted(harmonics)) - signal_bin
    if abs(offset) > BIN_TOLERANCE:
        raise ValueError(f"the tone lies {offset:+.4f} of a bin from bin {signal_bin}, so the record is not coherent")

    rest = power.copy()
    rest[[0, signal_bin]] = 0
    return Tone(
        signal_power=signal,
        sndr_db=-decibels(rest.sum() / signal),
        hd2_dbc=decibels(power[harmonic_bin(2, signal_bin, length)] / signal),
        hd3_dbc=decibels(power[harmonic_bin(3, signal_bin, length)] / signal),
        sfdr_db=-decibels(rest.max() / signal),
    )
