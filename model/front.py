import numpy as np

from measurements import spectrum

# latch k compares op(k) with on(k) when k is odd, op(k-1) with on(k+1) when even
LATCH_INPUTS = [(f"v(op{k - 1 + k % 2})", f"v(on{k + 1 - k % 2})") for k in range(1, 64)]
NODES = sorted({node for pair in LATCH_INPUTS for node in pair}, key=lambda node: (int(node[4:-1]), node))


def probe(node, instance=""):
    """The name of a node such as v(op1) as seen from the level above an instance."""
    return f"v({instance}.{node[2:]}" if instance else node


def latch_inputs(record, instants, instance=""):
    """Differential input of every latch at each instant, one row a sample."""
    return np.column_stack([np.interp(instants, record.scale, record[probe(p, instance)] - record[probe(n, instance)])
                            for p, n in LATCH_INPUTS])


def decision_values(inputs, thresholds, slopes):
    """The input at which the array, driven at DC, would give these latch inputs. Each sample is read at
    the two latches either side of its zero crossing, each referred back through its own DC threshold
    and slope, and the two readings are averaged."""
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    thresholds = np.asarray(thresholds, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if inputs.shape[1] != len(thresholds) or len(slopes) != len(thresholds):
        raise ValueError(f"{inputs.shape[1]} latch inputs against {len(thresholds)} thresholds "
                         f"and {len(slopes)} slopes")
    if not np.all(slopes > 0):
        raise ValueError("a latch input does not rise with the input at its threshold")
    values = []
    for sample, row in enumerate(inputs):
        above = row > 0
        if above.all() or not above.any():
            raise ValueError(f"sample {sample} lies outside the thresholds")
        changes = np.flatnonzero(above[:-1] != above[1:])
        if changes.size != 1 or not above[changes[0]]:
            raise ValueError(f"the latch inputs of sample {sample} change sign {changes.size} times "
                             "or fall the wrong way, so they are no thermometer")
        k = changes[0]
        values.append(np.mean(thresholds[k:k + 2] + row[k:k + 2] / slopes[k:k + 2]))
    return np.array(values)


def fundamental(samples, signal_bin):
    """The record's own sine at the signal bin, from its DFT."""
    length = len(samples)
    index = np.arange(length)
    weight = 2 * np.fft.fft(samples)[signal_bin] / length
    return np.real(weight * np.exp(2j * np.pi * signal_bin * index / length))


def polynomial(samples, signal_bin, input_amplitude):
    """Gain and the second- and third-order coefficients of y = x + a2 x^2 + a3 x^3, where x is the
    linear part of the held sample, fitted to a coherent record in its own fundamental. The harmonics
    must fold away from the tone and from each other."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("the record is not one row of finite values")
    length = len(samples)
    bins = {order: spectrum.harmonic_bin(order, signal_bin, length) for order in (1, 2, 3)}
    if np.gcd(signal_bin, length) != 1 or not 0 < signal_bin < length / 2:
        raise ValueError(f"signal bin {signal_bin} does not make a coherent record of {length} samples")
    if min(abs(bins[2] - signal_bin), abs(bins[3] - signal_bin), abs(bins[3] - bins[2])) < 2 or bins[2] == 0:
        raise ValueError(f"bins {bins[2]} and {bins[3]} of the harmonics of bin {signal_bin} in a record of "
                         f"{length} lie on DC, the tone or its neighbours")
    tone = fundamental(samples - np.mean(samples), signal_bin)
    basis = np.column_stack([np.ones(length), tone, tone**2, tone**3])
    (_, c1, c2, c3), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = np.sqrt(2 * np.mean(tone**2))
    return {
        "front_gain": c1 * amplitude / input_amplitude,
        "front_a2_per_v": c2 / c1**2,
        "front_a3_per_v2": c3 / c1**3,
    }


def harmonic_dbc(a2, a3, amplitude):
    """HD2 and HD3 of y = x + a2 x^2 + a3 x^3 for a sine x of this amplitude, against y's own tone."""
    tone = 1 + 3 * a3 * amplitude**2 / 4
    return (spectrum.decibels((a2 * amplitude / 2 / tone)**2), spectrum.decibels((a3 * amplitude**2 / 4 / tone)**2))
