import argparse
from pathlib import Path

import numpy as np

from cupfir import command

INPUT_LEAD = 0.5e-9       # input read this long before the rising edge
DECISION_LEAD = 1e-9      # decision read this long before the falling edge
MONOTONIC_SLACK = 20e-6   # probes may disagree by this much before the search counts as broken
CHECKED_GROUPS = 4        # the last groups, whose primes must all go the intended way


def read_wave(path):
    """Time, input difference, decision, supply, period and group count from the deck's wrdata."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 12 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected six vectors of wrdata, got {data.shape[1]} columns")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    difference = data[:, 1] - data[:, 3]
    return time, difference, data[:, 5], data[0, 7], data[0, 9], int(round(data[0, 11]))


def decisions(time, difference, decision, supply, period, groups):
    """Input and decision (0 or 1) of every cycle of the schedule."""
    if not (period > 0 and supply > 0 and groups >= CHECKED_GROUPS):
        raise ValueError("period, supply or group count missing from the run")
    edges = period / 2 + period * np.arange(4 * groups)
    if edges[-1] + period / 2 > time[-1]:
        raise ValueError(f"the run stops at {time[-1]:.4g} s, before its last decision")
    levels = np.interp(edges - INPUT_LEAD, time, difference)
    outputs = np.interp(edges + period / 2 - DECISION_LEAD, time, decision)
    undecided = np.abs(outputs - supply / 2) < 0.4 * supply
    if np.any(undecided):
        cycle = int(np.argmax(undecided))
        raise ValueError(f"decision {cycle} is not at a logic level at the falling edge")
    return levels, (outputs > supply / 2).astype(int)


def threshold(levels, outputs):
    """Midpoint between the highest input decided 0 and the lowest decided 1, and its bracket."""
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs)
    zeros = levels[outputs == 0]
    ones = levels[outputs == 1]
    if len(zeros) == 0 or len(ones) == 0:
        raise ValueError("the threshold lies outside the search range")
    low = zeros.max()
    high = ones.min()
    if low > high + MONOTONIC_SLACK:
        raise ValueError(f"decisions are not monotonic: a 0 at {low * 1e3:.4f} mV, a 1 at {high * 1e3:.4f} mV")
    return (low + high) / 2, abs(high - low)


def search(levels, outputs):
    """Threshold after a 1 and after a 0 from the four-cycle groups, with the worse bracket.

    A group is a prime 1, probe A, a prime 0 and probe B. Only probes whose prime went the intended
    way count, because the threshold depends on the decision before it.
    """
    levels = np.asarray(levels, dtype=float).reshape(-1, 4)
    outputs = np.asarray(outputs).reshape(-1, 4)
    primed_one = outputs[:, 0] == 1
    primed_zero = outputs[:, 2] == 0
    if not (primed_one[-CHECKED_GROUPS:].all() and primed_zero[-CHECKED_GROUPS:].all()):
        raise ValueError("a prime of the last groups did not give its intended decision")
    after_one, bracket_one = threshold(levels[primed_one, 1], outputs[primed_one, 1])
    after_zero, bracket_zero = threshold(levels[primed_zero, 3], outputs[primed_zero, 3])
    return after_one, after_zero, max(bracket_one, bracket_zero)


def figures(path):
    # memory is positive where the comparator leans to the other decision, as in comp_memory
    after_one, after_zero, bracket = search(*decisions(*read_wave(path)))
    return {
        "offset_mv": 1e3 * (after_one + after_zero) / 2,
        "memory_mv": 1e3 * (after_one - after_zero) / 2,
        "threshold_one_mv": 1e3 * after_one,
        "threshold_zero_mv": 1e3 * after_zero,
        "bracket_uv": 1e6 * bracket,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator offset and memory from comp_offset")
    parser.add_argument("wave", type=Path, help="the deck's comp_offset_wave.txt")
    args = parser.parse_args(argv)
    for name, value in figures(args.wave).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    command.run(main)
