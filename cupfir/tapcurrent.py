import argparse
import re
import sys
from pathlib import Path

import numpy as np

SWING = (0.15, 0.65)
FEEDTHROUGH = 1e-9  # settling is judged this long before the next tap's data crossing


def design_units(netlist):
    """Unit count of each FIR tap, read from the fir_dac netlist (instances xf<tap>_<k>p)."""
    counts = {}
    for match in re.finditer(r"^xf(\d+)_\d+p\s", Path(netlist).read_text(), re.MULTILINE):
        tap = int(match.group(1))
        counts[tap] = counts.get(tap, 0) + 1
    if not counts or sorted(counts) != list(range(len(counts))):
        raise ValueError(f"{netlist}: no consecutive FIR taps found")
    return [counts[tap] for tap in range(len(counts))]


def ratio_errors(deltas, units):
    """Error of each tap's current ratio to the main tap (tap 0) against design, in percent."""
    deltas = np.abs(np.asarray(deltas, dtype=float))
    units = np.asarray(units, dtype=float)
    if deltas.shape != units.shape or len(units) < 2:
        raise ValueError("one servo step and one unit count per tap are needed")
    if not np.all(np.isfinite(deltas)) or deltas[0] == 0:
        raise ValueError("servo steps must be finite and the main tap's must not be zero")
    measured = deltas / deltas[0]
    designed = units / units[0]
    return (measured[1:] / designed[1:] - 1.0) * 100.0


def worst(errors):
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


def settling_time(time, output, start, stop, tolerance=0.01):
    """Time after start until the slope of output stays within tolerance of its final change."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    slope = np.gradient(output, time)
    before = (time > start - 0.25 * (stop - start)) & (time < start)
    after = (time >= start) & (time < stop)
    tail = after & (time > stop - 0.3 * (stop - start))
    if before.sum() < 3 or tail.sum() < 3:
        raise ValueError("too few points around the step")
    change = slope[after] - np.mean(slope[before])
    final = np.mean(slope[tail]) - np.mean(slope[before])
    if final == 0:
        raise ValueError("the step does not change the slope")
    outside = np.nonzero(np.abs(change - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(change) - 1:
        raise ValueError("the slope has not settled inside the window")
    return float(time[after][outside[-1] + 1] - start)


def tail_slope(time, output, start, stop, share=0.3):
    """Slope of a straight line fitted to the last share of the window."""
    time = np.asarray(time, dtype=float)
    inside = (time > stop - share * (stop - start)) & (time <= stop)
    if inside.sum() < 3:
        raise ValueError("too few points to fit a slope")
    return float(np.polyfit(time[inside], np.asarray(output, dtype=float)[inside], 1)[0])


def slope_steps(time, output, edges, window):
    """Change of the output slope at each edge, each read at the end of its window."""
    slopes = [tail_slope(time, output, edges[0] - window, edges[0])]
    slopes += [tail_slope(time, output, edge, edge + window) for edge in edges]
    return np.diff(slopes)


def flip_times(time, lines):
    """Time at which each tap's data line crosses mid-supply, once and in tap order."""
    time = np.asarray(time, dtype=float)
    lines = np.asarray(lines, dtype=float)
    middle = (lines.max() + lines.min()) / 2
    edges = []
    for column in lines.T:
        above = column > middle
        crossings = np.nonzero(above[1:] != above[:-1])[0]
        if len(crossings) != 1:
            raise ValueError(f"a tap's data line should flip once, it crosses mid-supply {len(crossings)} times")
        index = crossings[0]
        fraction = (middle - column[index]) / (column[index + 1] - column[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the taps do not flip one after the other")
    return edges


def read_log(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="FIR tap currents of the fir_taps bench")
    parser.add_argument("folder", help="run folder with run.log and fir_taps_wave.txt")
    parser.add_argument("--netlist", default="spice/fir_dac.spice")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    units = design_units(args.netlist)
    log = read_log(folder / "run.log")
    for name in ("x1p_v", "x1n_v"):
        if name not in log:
            raise ValueError(f"run.log has no {name}")
        if not SWING[0] <= log[name] <= SWING[1]:
            raise ValueError(f"{name} = {log[name]} V is outside the linear range {SWING}")
    data = np.loadtxt(folder / "fir_taps_wave.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 + len(units) or not np.all(np.isfinite(data)):
        raise ValueError("fir_taps_wave.txt is garbled: expected time, x1 and one data line a tap")
    time, x1 = data[:, 0], data[:, 1]
    edges = flip_times(time, data[:, 2:])
    window = float(np.min(np.diff(edges)))

    # The current into the virtual ground is C1 times the slope of x1, and C1 cancels in the ratios.
    errors = ratio_errors(slope_steps(time, x1, edges, window), units)
    for tap, error in enumerate(errors, 1):
        print(f"tap{tap}_error_pct = {error:.4f}")
    print(f"tap_error_pct = {abs(worst(errors)):.4f}")

    # The next tap's data edge couples into the virtual ground through the drawn wiring some 100 ps
    # before its line crosses mid-supply, so settling is judged up to 1 ns before that crossing.
    for tap, edge in enumerate(edges):
        settle = settling_time(time, x1, edge, edge + window - FEEDTHROUGH)
        print(f"tap{tap}_settle_ns = {settle * 1e9:.3f}")

if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
