import argparse
import sys
from pathlib import Path

import numpy as np


class StabilityError(ValueError):
    pass


def read_loop(path):
    """Frequency and complex loop gain from an ngspice wrdata file (frequency, real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StabilityError(f"{path}: not numeric wrdata output ({error})") from None
    if data.shape[0] < 2 or data.shape[1] < 3:
        raise StabilityError(f"{path}: need at least two rows of frequency, real and imaginary part")
    if not np.all(np.isfinite(data[:, :3])):
        raise StabilityError(f"{path}: NaN or infinite values")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StabilityError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupfir.stability",
                                     description="Phase margin of AC loop gains written by wrdata.")
    parser.add_argument("loops", nargs="+", metavar="NAME=FILE",
                        help="figure name and wrdata file; a name given twice keeps the worst")
    args = parser.parse_args(argv)

    worst = {}
    for item in args.loops:
        name, separator, path = item.partition("=")
        if not separator or not name or not path:
            parser.error(f"{item}: expected NAME=FILE")
        try:
            frequency, margin = phase_margin(*read_loop(path))
        except StabilityError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        if name not in worst or margin < worst[name][1]:
            worst[name] = (frequency, margin)

    for name, (frequency, margin) in worst.items():
        print(f"{name} = {margin:.2f}")
        print(f"{name}_crossover_mhz = {frequency / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
