import argparse
import sys

import numpy as np

WINDOW = 128


def triangular_weights(length=WINDOW):
    if length < 2 or length % 2:
        raise ValueError(f"triangular window needs an even length of at least 2, got {length}")
    half = np.arange(1, length // 2 + 1, dtype=float)
    weights = np.concatenate([half, half[::-1]])
    return weights / weights.sum()


def triangular_mean(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) != WINDOW:
        raise ValueError(f"expected {WINDOW} samples, got shape {bits.shape}")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("bitstream samples must be -1 or +1")
    return float(triangular_weights(WINDOW) @ bits)


def crossings(time, signal, threshold, rising):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    # linear interpolation of each crossing
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def stepped_edges(time, clock, supply):
    """Rising clock edges that one time step crossed from below 20% to above 80% of the supply.

    The clock ramps in 100 ps; a step that spans the whole ramp means that the integration missed
    the source's breakpoint, and the comparator then switches on in one step (transient stop notes).
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    index = np.nonzero((clock[:-1] < 0.2 * supply) & (clock[1:] > 0.8 * supply))[0]
    return time[index + 1]


def check_edges(path, time, clock, supply):
    stepped = stepped_edges(time, clock, supply)
    if len(stepped):
        raise ValueError(f"{path}: {len(stepped)} rising clock edges crossed in one time step, "
                         f"the first at {stepped[0] * 1e6:.4f} us")


def falling_edges(time, clock, threshold):
    edges = crossings(time, clock, threshold, rising=False)
    if len(edges) == 0:
        raise ValueError("no falling clock edge found")
    return edges


def decision_times(time, clock, decision, supply, settled_from=-np.inf):
    """Delay from each rising clock edge to the comparator's last change before the next falling edge.

    The first flip-flop samples the decision on the falling edge, so a decision that is not at a
    logic level there is a metastable one and fails the run.
    """
    time = np.asarray(time, dtype=float)
    decision = np.asarray(decision, dtype=float)
    rising = crossings(time, clock, supply / 2, rising=True)
    falling = falling_edges(time, clock, supply / 2)
    rising = rising[rising >= settled_from]
    falling = falling[falling > rising[0]] if len(rising) else falling[:0]
    if len(falling) == 0:
        raise ValueError("no clock cycle after the supply settled")
    levels = np.interp(falling, time, decision)
    unsettled = np.nonzero(np.abs(levels - supply / 2) < 0.4 * supply)[0]
    if len(unsettled):
        instant = falling[unsettled[0]]
        raise ValueError(f"comparator decision not at a logic level at the falling edge at {instant * 1e6:.4f} us")
    changes = np.concatenate([crossings(time, decision, supply / 2, rising=True),
                              crossings(time, decision, supply / 2, rising=False)])
    delays = []
    for start, end in zip(rising, falling):
        inside = changes[(changes > start) & (changes < end)]
        if len(inside):
            delays.append(inside.max() - start)
    if not delays:
        raise ValueError("the comparator decision never changed")
    return np.array(delays)


def sample_bits(time, clock, bitstream, supply):
    """Samples bs at each falling clock edge, half a period after it was launched."""
    edges = falling_edges(time, clock, supply / 2)
    levels = np.interp(edges, time, bitstream)
    margin = np.abs(levels - supply / 2)
    if np.any(margin < 0.2 * supply):
        raise ValueError("bitstream is not at a logic level at a sampling instant")
    return edges, np.where(levels > supply / 2, 1.0, -1.0)


def level_windows(edges, input_at_edges, step=0.01):
    """Last WINDOW samples of every plateau of the input, found where it steps."""
    change = np.nonzero(np.abs(np.diff(input_at_edges)) > step)[0]
    starts = np.concatenate([[0], change + 1])
    ends = np.concatenate([change + 1, [len(edges)]])
    windows = []
    for start, end in zip(starts, ends):
        if end - start >= WINDOW:
            windows.append((end - WINDOW, end))
    return windows


def level_readings(time, clock, bitstream, differential_input, reference, supply):
    """Bits, and the sample window, applied level and triangular reading of every plateau."""
    edges, bits = sample_bits(time, clock, bitstream, supply)
    ratio = np.interp(edges, time, differential_input) / np.interp(edges, time, reference)
    readings = []
    for start, end in level_windows(edges, ratio):
        readings.append((start, end, float(np.mean(ratio[start:end])), triangular_mean(bits[start:end])))
    return bits, readings


def checked_readings(time, clock, bitstream, differential_input, reference, supply, levels_expected=3):
    _, readings = level_readings(time, clock, bitstream, differential_input, reference, supply)
    if len(readings) != levels_expected:
        raise ValueError(f"expected {levels_expected} input levels with {WINDOW} samples each, found {len(readings)}")
    return readings


def dc_errors(time, clock, bitstream, differential_input, reference, supply, levels_expected=3):
    readings = checked_readings(time, clock, bitstream, differential_input, reference, supply, levels_expected)
    return [(applied, reading, abs(reading - applied) * 100.0) for _, _, applied, reading in readings]


COLUMNS = "time clk bs vin vref vdd dq x1 x2"


def read_wave(path, columns=COLUMNS):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(columns.split()) or len(data) < 10:
        raise ValueError(f"{path}: expected columns {columns}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return data.T


def supply_level(vdd):
    return float(np.median(vdd[len(vdd) // 2:]))


def state_peaks(time, start, x1, x2):
    """Largest differential x1 and x2 from the start of the first reading window to the end."""
    after = np.asarray(time) >= start
    if not np.any(after):
        raise ValueError("no state samples after the first reading window starts")
    return float(np.abs(x1[after]).max()), float(np.abs(x2[after]).max())


def figures(path):
    """The adc bench's figures from its wave file, as (name, printed value) pairs."""
    time, clock, bitstream, vin, vref, vdd, decision, x1, x2 = read_wave(path)
    supply = supply_level(vdd)
    check_edges(path, time, clock, supply)
    readings = checked_readings(time, clock, bitstream, vin, vref, supply)
    settled = time[np.argmax(vdd >= 0.98 * supply)]
    delays = decision_times(time, clock, decision, supply, settled)
    edges = falling_edges(time, clock, supply / 2)
    x1_peak, x2_peak = state_peaks(time, edges[readings[0][0]], x1, x2)
    lines = []
    errors = []
    for number, (_, _, applied, reading) in enumerate(readings, 1):
        errors.append(abs(reading - applied) * 100.0)
        lines.append((f"level{number}_applied", f"{applied:.5f}"))
        lines.append((f"level{number}_reading", f"{reading:.5f}"))
        lines.append((f"level{number}_error_pct", f"{errors[-1]:.4f}"))
    lines.append(("dc_error_pct", f"{max(errors):.4f}"))
    lines.append(("decision_worst_ns", f"{delays.max() * 1e9:.3f}"))
    lines.append(("x1_peak_v", f"{x1_peak:.4f}"))
    lines.append(("x2_peak_v", f"{x2_peak:.4f}"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC reading of the adc bench")
    parser.add_argument("wave", help="wrdata file of the adc bench")
    args = parser.parse_args(argv)
    for name, value in figures(args.wave):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
