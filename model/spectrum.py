from dataclasses import dataclass
from math import gcd

import numpy as np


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


def analyse(samples, length, signal_bin):
    """Signal power, SNDR, HD2, HD3 and SFDR of a coherent record, with no window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != length:
        raise ValueError(f"the record holds {samples.size} samples, not {length}")
    if not np.all(np.isfinite(samples)):
        raise ValueError(f"sample {np.flatnonzero(~np.isfinite(samples))[0]} is not a finite number")
    if not 0 < signal_bin < length / 2:
        raise ValueError(f"signal bin {signal_bin} lies outside 1 to {(length - 1) // 2}")
    if gcd(signal_bin, length) != 1:
        raise ValueError(f"signal bin {signal_bin} is not coprime with {length}, so the record is not coherent")

    power = bin_powers(samples)
    signal = power[signal_bin]
    if signal == 0:
        raise ValueError(f"no signal in bin {signal_bin}")
    rest = power.copy()
    rest[[0, signal_bin]] = 0

    with np.errstate(divide="ignore"):
        return Tone(
            signal_power=signal,
            sndr_db=10 * np.log10(signal / rest.sum()),
            hd2_dbc=10 * np.log10(power[harmonic_bin(2, signal_bin, length)] / signal),
            hd3_dbc=10 * np.log10(power[harmonic_bin(3, signal_bin, length)] / signal),
            sfdr_db=10 * np.log10(signal / rest.max()),
        )
