from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter
from scipy.signal.windows import blackmanharris

LOBE_BINS = 4  # Blackman-Harris main lobe half-width
DOUBLE_POLE = np.array([1.0, -2.0, 1.0])
EDGE = 1e-9  # sampling just before and after a falling edge


@dataclass(frozen=True)
class Tap:
    name: str
    integrator: int
    delay: float  # start of the one-period pulse after the decision, in periods


def design_taps(duty=0.5):
    """FIR taps f0 to f3 into int1 and the compensation tap kc into int2."""
    return [Tap("f0", 1, duty), Tap("f1", 1, 1.0), Tap("f2", 1, 1.0 + duty),
            Tap("f3", 1, 2.0), Tap("kc", 2, duty)]


# PULSE RESPONSES

def _lagged_step(t, order, tau):
    """Step, ramp and parabola of a current that settles with time constant tau."""
    on = t > 0
    t = np.where(on, t, 0.0)
    if tau == 0.0:
        return (on.astype(float), t, t * t / 2)[order]
    rise = -np.expm1(-t / tau)
    return (rise * on, t - tau * rise, t * t / 2 - tau * t + tau * tau * rise)[order]


def pulse_response(tap, times, theta, gain=1.0, tau=0.0):
    """x1 and y at the given times for a unit pulse of one tap after a decision at 0.

    y = x2 + theta * (x1 - kc d_c) is the output of int2 with Rz in series with C2.
    """
    t = np.asarray(times, dtype=float) - tap.delay
    pulse = [_lagged_step(t, order, tau) - _lagged_step(t - 1.0, order, tau) for order in range(3)]
    if tap.integrator == 1:
        return gain * pulse[1], gain * gain * pulse[2] + gain * theta * pulse[1]
    if tap.integrator == 2:
        return np.zeros_like(t), gain * pulse[1] + theta * pulse[0]
    raise ValueError(f"tap {tap.name} feeds integrator {tap.integrator}, expected 1 or 2")


def input_response(times, amplitude, omega, phase, theta, gain=1.0):
    """x1 and y from rest for u = amplitude * sin(omega t + phase)."""
    t = np.asarray(times, dtype=float)
    first = amplitude / omega * (np.cos(phase) - np.cos(omega * t + phase))
    second = amplitude / omega * (t * np.cos(phase) - (np.sin(omega * t + phase) - np.sin(phase)) / omega)
    return gain * first, gain * gain * second + gain * theta * first


def loop_numerators(responses):
    """Numerators over (1 - z^-1)^2 of sampled pulse responses, one row a tap."""
    responses = np.asarray(responses, dtype=float)
    if responses.ndim != 2 or responses.shape[1] < 4:
        raise ValueError(f"expected one row of at least 4 samples a tap, got shape {responses.shape}")
    if not np.all(np.isfinite(responses)):
        raise ValueError("loop response holds NaN or infinite samples")
    numerators = np.array([np.convolve(row, DOUBLE_POLE)[:row.size] for row in responses])
    scale = max(1.0, np.abs(numerators).max())
    if np.abs(numerators[:, -2:]).max() > 1e-9 * scale:
        raise ValueError("loop response does not end in a double pole at z = 1 "
                         f"within {responses.shape[1]} samples")
    return numerators


# SIMULATION

def support(tau):
    return 7 + int(np.ceil(40 * tau))


def simulate(fir, kc, theta, amplitude, signal_bin, samples, duty=0.5, gain=1.0, tau=0.0, phase=0.0):
    """Bitstream of the ideal loop, and the peaks of x1 and y in normalised units."""
    fir = np.asarray(fir, dtype=float)
    if fir.shape != (4,) or not np.all(np.isfinite(fir)) or not np.isfinite(kc):
        raise ValueError(f"expected four finite FIR taps and a finite kc, got {fir!r}, {kc!r}")
    if not 0.0 < duty < 1.0:
        raise ValueError(f"duty {duty} is outside (0, 1)")
    taps = design_taps(duty)
    weights = np.append(fir, kc)
    omega = 2 * np.pi * signal_bin / samples
    lags = np.arange(support(tau))

    def feedback(offset, which):
        rows = [pulse_response(tap, lags + offset, theta, gain, tau)[which] for tap in taps]
        return weights @ loop_numerators(rows)

    # DECISIONS
    numerator = feedback(0.0, 1)
    if numerator[0] != 0.0:
        raise ValueError("a decision reaches its own sample")
    forced = input_response(np.arange(samples), amplitude, omega, phase, theta, gain)[1]
    # The feedback of the last decisions is looked up by their bit pattern once the history is full.
    depth = numerator.size - 1
    patterns = (np.arange(2 ** depth)[:, None] >> np.arange(depth)) & 1
    table = ((2.0 * patterns - 1.0) @ numerator[1:]).tolist()
    mask = 2 ** depth - 1
    bits = np.empty(samples)
    previous = older = 0.0
    pattern = 0
    for n in range(samples):
        if n < depth:
            accumulated = 2 * previous - older + bits[:n][::-1] @ numerator[1:n + 1]
        else:
            accumulated = 2 * previous - older + table[pattern]
        bit = forced[n] >= accumulated
        bits[n] = 1.0 if bit else -1.0
        pattern = ((pattern << 1) | bit) & mask
        older, previous = previous, accumulated

    # STATE PEAKS at the rising edge and on both sides of the falling edge
    peaks = []
    for offset, which in ((0.0, 0), (duty, 0), (0.0, 1), (duty - EDGE, 1), (duty + EDGE, 1)):
        response = lfilter(feedback(offset, which), DOUBLE_POLE, bits)
        own = input_response(np.arange(samples) + offset, amplitude, omega, phase, theta, gain)[which]
        peaks.append(np.abs(own - response).max())
    return bits, max(peaks[:2]), max(peaks[2:])


# SPECTRUM

def band_powers(bits, signal_bin, osr=64):
    """Signal and in-band noise power of a record holding a coherent sine."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 64 * osr:
        raise ValueError(f"need a 1-D record of at least {64 * osr} samples, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise ValueError("record holds NaN or infinite samples")
    band = bits.size // (2 * osr)
    if not 2 * LOBE_BINS < signal_bin <= band - LOBE_BINS:
        raise ValueError(f"signal bin {signal_bin} is not inside the band of {band} bins")
    window = blackmanharris(bits.size, sym=False)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    signal = power[signal_bin - LOBE_BINS:signal_bin + LOBE_BINS + 1].sum()
    noise = power[LOBE_BINS + 1:band + 1].sum() - signal
    return signal, noise


def sqnr(bits, signal_bin, osr=64):
    signal, noise = band_powers(bits, signal_bin, osr)
    return 10 * np.log10(signal / noise)
