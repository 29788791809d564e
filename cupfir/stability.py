import argparse
import sys
from pathlib import Path

import numpy as np

CODE_FIELD = "{code}"


class StabilityError(ValueError):
    pass


def read_vectors(path, count):
    """Frequency and `count` complex vectors from an ngspice wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StabilityError(f"{path}: not numeric wrdata output ({error})") from None
    columns = 1 + 2 * count
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise StabilityError(f"{path}: need at least two rows of frequency and {count} pair(s) of real "
                             f"and imaginary part, {columns} columns (found {data.shape[1]})")
    if not np.all(np.isfinite(data)):
        raise StabilityError(f"{path}: NaN or infinite values")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StabilityError(f"{path}: frequencies must be positive and rising")
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of the return ratio alone."""
    frequency, (gain,) = read_vectors(path, 1)
    return frequency, gain


# DOUBLE INJECTION


def return_ratio(returned, forward):
    """-returned / forward, the ratio that one injection at a break reads."""
    if np.any(forward == 0):
        raise StabilityError("forward quantity is zero, so the injection did not reach the break")
    return -returned / forward


def double_injection(voltage, current):
    """Loop gain from a voltage and a current injection at the same break (Middlebrook).

    voltage is (returned, forward): the node voltages on the two sides of the series voltage source,
    returned on the side that the loop drives and forward on the side that drives the loop.
    current is (returned, forward): the branch currents from the returned side into the injection
    node and from that node into the forward side. With Tv and Ti the two return ratios, the loop
    gain with both impedances in place is (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = return_ratio(*voltage)
    ti = return_ratio(*current)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise StabilityError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def read_double_injection(voltage_path, current_path):
    frequency, voltage = read_vectors(voltage_path, 2)
    current_frequency, current = read_vectors(current_path, 2)
    if frequency.shape != current_frequency.shape or not np.allclose(frequency, current_frequency,
                                                                    rtol=1e-9):
        raise StabilityError(f"{voltage_path} and {current_path}: the two injections were not run "
                             "at the same frequencies")
    return frequency, double_injection(voltage, current)


# MARGINS


def loop_phase(gain):
    """Unwrapped phase in degrees, on the branch where the phase at peak gain lies in (-180, 180]."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    peak = int(np.argmax(np.abs(gain)))
    turns = np.ceil((phase[peak] - 180.0) / 360.0)
    phase -= 360.0 * turns
    if abs(phase[peak]) > 90.0:
        raise StabilityError(
            f"loop gain phase is {phase[peak]:.0f} deg at its peak, so the feedback is not negative "
            "(the deck must write the return ratio -v(return)/v(injected))")
    return phase


def crossings(frequency, gain):
    """Unity-gain crossings as (frequency, phase margin in degrees), in order of frequency."""
    magnitude = np.log(np.abs(gain))
    phase = loop_phase(gain)
    found = []
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_frequency = np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])
        phase_at = phase[k] + share * (phase[k + 1] - phase[k])
        found.append((float(np.exp(log_frequency)), float(180.0 - abs(phase_at))))
    return found


def phase_margin(frequency, gain):
    """Worst phase margin over all unity-gain crossings, and the frequency where it occurs."""
    found = crossings(frequency, gain)
    if not found:
        peak = np.max(np.abs(gain))
        raise StabilityError(f"no unity-gain crossing (peak loop gain {20 * np.log10(peak):.1f} dB)")
    return min(found, key=lambda item: item[1])


def peak_gain(frequency, gain):
    """Frequency and magnitude in dB of the largest loop gain."""
    peak = int(np.argmax(np.abs(gain)))
    return float(frequency[peak]), float(20 * np.log10(np.abs(gain[peak])))


# COMMAND


def expand(name, spec, codes):
    """(code, files) for each code; a spec holds one file, or a voltage and a current file."""
    files = spec.split(",")
    if len(files) not in (1, 2) or not all(files):
        raise StabilityError(f"{name}: expected FILE or VOLTAGE_FILE,CURRENT_FILE, not {spec}")
    if codes is None:
        if any(CODE_FIELD in item for item in files):
            raise StabilityError(f"{name}: {CODE_FIELD} in a path needs --codes")
        return [(None, files)]
    if not all(CODE_FIELD in item for item in files):
        raise StabilityError(f"{name}: with --codes every path must hold {CODE_FIELD}")
    return [(code, [item.replace(CODE_FIELD, str(code)) for item in files]) for code in codes]


def measure(files, peak):
    frequency, gain = read_loop(files[0]) if len(files) == 1 else read_double_injection(*files)
    return peak_gain(frequency, gain) if peak else phase_margin(frequency, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupfir.stability",
        description="Phase margin, or peak gain, of AC loop gains written by wrdata.")
    parser.add_argument("loops", nargs="+", metavar="NAME=FILES",
                        help="figure name and either one wrdata file of the return ratio, or the "
                             "voltage and the current injection file, joined by a comma; a name given "
                             "twice keeps the worst")
    parser.add_argument("--codes", type=int, metavar="N",
                        help=f"read each path once for every trim code 0 to N-1, put in for {CODE_FIELD}, "
                             "and keep the worst")
    parser.add_argument("--small-gain", action="append", default=[], metavar="NAME",
                        help="a loop that must stay below unity gain at every frequency: print its "
                             "largest gain in dB instead of a margin (worst is highest), and fail at 0 dB "
                             "or above")
    args = parser.parse_args(argv)
    if args.codes is not None and args.codes < 1:
        parser.error("--codes needs at least one code")
    codes = None if args.codes is None else range(args.codes)

    worst = {}
    for item in args.loops:
        name, separator, spec = item.partition("=")
        if not separator or not name or not spec:
            parser.error(f"{item}: expected NAME=FILES")
        peak = name in args.small_gain
        try:
            for code, files in expand(name, spec, codes):
                frequency, value = measure(files, peak)
                where = "" if code is None else f" code {code}"
                print(f"{name}{where}: {value:.2f} at {frequency / 1e6:.3f} MHz", file=sys.stderr)
                if name not in worst or (value > worst[name][1] if peak else value < worst[name][1]):
                    worst[name] = (frequency, value, code)
        except StabilityError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
    missing = set(args.small_gain) - set(worst)
    if missing:
        parser.error(f"--small-gain names no loop given: {', '.join(sorted(missing))}")

    for name, (frequency, value, code) in worst.items():
        where = "peak" if name in args.small_gain else "crossover"
        print(f"{name} = {value:.2f}")
        print(f"{name}_{where}_mhz = {frequency / 1e6:.3f}")
        if code is not None:
            print(f"{name}_code = {code}")
    above = [name for name in args.small_gain if worst[name][1] >= 0]
    for name in above:
        print(f"error: {name}: {worst[name][1]:.2f} dB, so this loop does not stay below unity gain and the "
              "margins read with it closed last are not valid", file=sys.stderr)
    return 1 if above else 0


if __name__ == "__main__":
    sys.exit(main())
