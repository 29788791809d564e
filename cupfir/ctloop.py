"""The tap script's loop in continuous time, with its blocks as measured on transistors.

Time is in clock periods and s in 1/periods. Tap i carries the decision b_m as a current pulse of
one period that starts delay_i periods after the decision, through a first-order lag tau_i:

    c_i = b_m / (1 + tau_i s)           on  m + delay_i <= t < m + 1 + delay_i
    x1  = H1(s) (u - f0 c0 - f1 c1 - f2 c2 - f3 c3)
    y   = H2(s) (x1 - kc c_kc)
    H1  = g1 / (s + p1) * (1 + c1 s + d1 s^2) / (1 + a1 s + b1 s^2)
    H2  = (g2 / (s + p2) + theta) * (1 + c2 s + d2 s^2) / (1 + a2 s + b2 s^2)

y is int2's output, which the comparator samples at every whole period: b_n = +1 where y >= 0.
g is an integrator's gain against design and p its leak from the OTA's finite gain; c, d and a, b
are the zeros and poles of its closed loop, which hold the OTA's bandwidth, its output stage's delay
and, in int2, the pole that Rz makes with OTA2's input capacitance. theta is Rz C2 / T, and theta_gain the measured
ratio of the built one to the designed one. With g = 1 and every other block term 0 this is the
ideal loop of cupfir.loopsim.
"""
import itertools
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm
from scipy.signal import tf2ss

from cupfir import loopsim

FIT_FIELDS = ("g1", "p1", "c1", "d1", "a1", "b1", "g2", "p2", "c2", "d2", "a2", "b2", "theta_gain")
HISTORY = 4  # decisions n to n-3 reach the taps within one period
PULSE_SAMPLES = 40


@dataclass(frozen=True)
class Blocks:
    g1: float = 1.0
    p1: float = 0.0
    c1: float = 0.0
    d1: float = 0.0
    a1: float = 0.0
    b1: float = 0.0
    g2: float = 1.0
    p2: float = 0.0
    c2: float = 0.0
    d2: float = 0.0
    a2: float = 0.0
    b2: float = 0.0
    theta_gain: float = 1.0
    # per tap f0 f1 f2 f3 kc: start after the ideal edge, and current lag, in periods
    edge: tuple = (0.0, 0.0, 0.0, 0.0, 0.0)
    tau: tuple = (0.0, 0.0, 0.0, 0.0, 0.0)
    # numerator of the loop as measured, closed, less this model's, for the taps it was measured with
    loop_error: tuple = ()


IDEAL = Blocks()


def tap_delays(duty=0.5):
    return [tap.delay for tap in loopsim.design_taps(duty)]


def _ss(numerator, denominator):
    a, b, c, d = tf2ss(numerator, denominator)
    return (np.atleast_2d(a), np.atleast_2d(b).reshape(-1, 1), np.atleast_2d(c).reshape(1, -1),
            float(np.atleast_2d(d)[0, 0]))


def integrator_one(blocks):
    numerator = np.polymul([blocks.g1], [blocks.d1, blocks.c1, 1.0])
    denominator = np.polymul([1.0, blocks.p1], [blocks.b1, blocks.a1, 1.0])
    return np.trim_zeros(numerator, "f"), np.trim_zeros(denominator, "f")


def integrator_two(blocks, theta):
    numerator = np.polymul(np.polyadd([blocks.g2], np.polymul([theta], [1.0, blocks.p2])),
                           [blocks.d2, blocks.c2, 1.0])
    denominator = np.polymul([1.0, blocks.p2], [blocks.b2, blocks.a2, 1.0])
    return np.trim_zeros(numerator, "f"), np.trim_zeros(denominator, "f")


@dataclass
class System:
    """dX/dt = A X + B e, y = Cy X + Dy e, x1 = Cx X + Dx e, for tap drives e (five) and a sine."""
    A: np.ndarray
    B: np.ndarray
    Cy: np.ndarray
    Dy: np.ndarray
    Cx: np.ndarray
    Dx: np.ndarray
    oscillator: slice = field(default=None)


def system(blocks, fir, kc, theta, omega=0.0, amplitude=0.0):
    fir = np.asarray(fir, dtype=float)
    weights_one = np.append(fir, 0.0)
    weights_two = np.array([0.0, 0.0, 0.0, 0.0, kc])

    # TAP LAGS: a state for each tap with a lag, a direct drive for the others
    lagged = [index for index, tau in enumerate(blocks.tau) if tau > 0.0]
    nt = len(lagged)
    At = np.zeros((nt, nt))
    Bt = np.zeros((nt, 5))
    Ct = np.zeros((5, nt))
    Dt = np.eye(5)
    for row, index in enumerate(lagged):
        At[row, row] = -1.0 / blocks.tau[index]
        Bt[row, index] = 1.0 / blocks.tau[index]
        Ct[index, row] = 1.0
        Dt[index, index] = 0.0

    A1, B1, C1, D1 = _ss(*integrator_one(blocks))
    A2, B2, C2, D2 = _ss(*integrator_two(blocks, theta * blocks.theta_gain))
    if D1 != 0.0:
        raise ValueError("int1's response must be strictly proper")
    n1, n2 = A1.shape[0], A2.shape[0]
    size = nt + n1 + n2 + 2
    t, i1, i2, o = slice(0, nt), slice(nt, nt + n1), slice(nt + n1, nt + n1 + n2), slice(size - 2, size)

    A = np.zeros((size, size))
    B = np.zeros((size, 5))
    A[t, t] = At
    B[t] = Bt
    # int1 input: u - F c, with u = amplitude * sin from the oscillator's first state
    A[i1, i1] = A1
    A[i1, o] = B1 @ np.array([[amplitude, 0.0]])
    A[i1, t] = -B1 @ (weights_one[None, :] @ Ct)
    B[i1] = -B1 @ (weights_one[None, :] @ Dt)
    # int2 input: x1 - K c
    A[i2, i2] = A2
    A[i2, i1] = B2 @ C1
    A[i2, t] = -B2 @ (weights_two[None, :] @ Ct)
    B[i2] = -B2 @ (weights_two[None, :] @ Dt)
    A[o, o] = np.array([[0.0, omega], [-omega, 0.0]])

    Cx = np.zeros((1, size))
    Cx[:, i1] = C1
    Dx = np.zeros((1, 5))
    Cy = np.zeros((1, size))
    Cy[:, i2] = C2
    Cy += D2 * Cx
    Cy[:, t] -= D2 * (weights_two[None, :] @ Ct)
    Dy = -D2 * (weights_two[None, :] @ Dt)
    return System(A, B, Cy, Dy, Cx, Dx, o)


def _step(A, B, span):
    """State and drive matrices over span periods with the drive held."""
    n, m = B.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n] = A
    block[:n, n:] = B
    exponential = expm(block * span)
    return exponential[:n, :n], exponential[:n, n:]


def period_map(sys, delays):
    """X(n+1) = Phi X(n) + G beta(n) for beta = (b_n, ..., b_n-3), and the drive just before a sample."""
    delays = np.asarray(delays, dtype=float)
    if np.any(delays <= 0.0) or np.any(delays >= HISTORY - 1):
        raise ValueError(f"tap delays {delays.tolist()} must lie inside (0, {HISTORY - 1}) periods")
    whole = np.floor(delays)
    fraction = delays - whole
    cuts = np.unique(np.concatenate([[0.0, 1.0], fraction]))
    n = sys.A.shape[0]
    phi = np.eye(n)
    gain = np.zeros((n, HISTORY))
    selection = None
    for start, end in zip(cuts[:-1], cuts[1:]):
        middle = (start + end) / 2
        selection = np.zeros((5, HISTORY))
        for tap, (count, part) in enumerate(zip(whole, fraction)):
            selection[tap, int(count) + (1 if middle < part else 0)] = 1.0
        step_phi, step_gamma = _step(sys.A, sys.B, end - start)
        phi = step_phi @ phi
        gain = step_phi @ gain + step_gamma @ selection
    return phi, gain, selection


def _delays(blocks, duty):
    return np.asarray(tap_delays(duty)) + np.asarray(blocks.edge, dtype=float)


def simulate(blocks, fir, kc, theta, amplitude, signal_bin, samples, duty=0.5, phase=0.0):
    """Bitstream, and the peaks of x1 and y at the samples, in normalised units."""
    omega = 2 * np.pi * signal_bin / samples
    sys = system(blocks, fir, kc, theta, omega, amplitude)
    phi, gain, last = period_map(sys, _delays(blocks, duty))
    # Once the history is full, the drive of each period is looked up by its pattern of decisions.
    patterns = np.array(list(itertools.product((1.0, -1.0), repeat=HISTORY)))
    drives = patterns @ gain.T
    direct_y = patterns @ (sys.Dy @ last).ravel()
    direct_x1 = patterns @ (sys.Dx @ last).ravel()
    weights = 2 ** np.arange(HISTORY)[::-1]
    state = np.zeros(phi.shape[0])
    state[sys.oscillator] = (np.sin(phase), np.cos(phase))
    cy, cx = sys.Cy.ravel(), sys.Cx.ravel()
    bits = np.empty(samples)
    history = np.zeros(HISTORY)
    carried_y = carried_x1 = 0.0
    x1_peak = y_peak = 0.0
    for n in range(samples):
        y = cy @ state + carried_y
        x1_peak = max(x1_peak, abs(cx @ state + carried_x1))
        y_peak = max(y_peak, abs(y))
        bit = 1.0 if y >= 0.0 else -1.0
        bits[n] = bit
        history = np.concatenate([[bit], history[:-1]])
        if n >= HISTORY - 1:
            pattern = int(weights @ (history < 0))
            state = phi @ state + drives[pattern]
            carried_y, carried_x1 = direct_y[pattern], direct_x1[pattern]
        else:
            state = phi @ state + gain @ history
            carried_y, carried_x1 = (sys.Dy @ last @ history)[0], (sys.Dx @ last @ history)[0]
    return bits, x1_peak, y_peak


def pulse_rows(blocks, theta, duty=0.5, samples=PULSE_SAMPLES):
    """y at samples 0 .. samples-1 after one decision of +1, for a unit weight of each tap alone."""
    rows = []
    for tap in range(5):
        fir = np.eye(5)[tap][:4]
        kc = 1.0 if tap == 4 else 0.0
        sys = system(blocks, fir, kc, theta)
        phi, gain, last = period_map(sys, _delays(blocks, duty))
        state = np.zeros(phi.shape[0])
        history = np.zeros(HISTORY)
        row = []
        carried = 0.0
        for n in range(samples):
            row.append(sys.Cy.ravel() @ state + carried)
            history = np.concatenate([[1.0 if n == 0 else 0.0], history[:-1]])
            state = phi @ state + gain @ history
            carried = (sys.Dy @ last @ history)[0]
        rows.append(row)
    # the taps subtract from the integrators' inputs, and the loop's numerator is counted positive
    return -np.array(rows)


def loop_matrix(blocks, theta, duty=0.5):
    """Numerator coefficients over (1 - z^-1)^2 of each tap's sampled loop gain, one column a tap.

    The OTAs' leaks are left out here, because the numerator is taken over an exact double pole.
    """
    return loopsim.loop_numerators(pulse_rows(replace(blocks, p1=0.0, p2=0.0), theta, duty)).T

