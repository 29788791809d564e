import argparse
import re
from pathlib import Path

import numpy as np

from cupfir import bitstream, command, gateoff, overload

WINDOW = bitstream.WINDOW
COLUMNS = "time clk bs vin vref vdd dq rst x1 x2 x1p x1n x2p x2n"
DECK = gateoff.ROOT / "benches" / "release.sp"
ROWS = ("release_settling", "release_output_low")
RUN_NAME = re.compile(r"^(\w+?)_level_(-?[0-9.]+)_mode_([01])$")


def read_wave(path):
    return bitstream.read_wave(path, COLUMNS)


def longest_run(bits):
    """Length of the longest run of equal consecutive bits."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise ValueError("no bits to count runs in")
    changes = np.nonzero(np.diff(bits) != 0)[0]
    bounds = np.concatenate([[-1], changes, [len(bits) - 1]])
    return int(np.diff(bounds).max())


def figures(path):
    """The release bench's figures: the reading of the last window against the applied level, the
    overload resets after the first release, and the states and outputs after it."""
    time, clock, stream, vin, vref, vdd, decision, rst, x1, x2, *outputs = read_wave(path)
    supply = bitstream.supply_level(vdd)
    bitstream.check_edges(path, time, clock, supply)
    reset_starts, releases = overload.resets(time, rst, supply)
    released = releases[0]
    delays = bitstream.decision_times(time, clock, decision, supply, released)
    edges, bits = bitstream.sample_bits(time, clock, stream, supply)
    keep = edges > released
    edges, bits = edges[keep], bits[keep]
    if len(bits) < WINDOW:
        raise ValueError(f"{path}: {len(bits)} samples after the release, fewer than a window of {WINDOW}")
    ratio = np.interp(edges, time, vin) / np.interp(edges, time, vref)
    applied = float(np.mean(ratio[-WINDOW:]))
    reading = bitstream.triangular_mean(bits[-WINDOW:])
    after = time >= released
    lowest = min(float(np.min(node[after])) for node in outputs)
    return [
        ("level_applied", f"{applied:.5f}"),
        ("level_reading", f"{reading:.5f}"),
        ("release_error_pct", f"{abs(reading - applied) * 100.0:.4f}"),
        ("release_us", f"{released * 1e6:.4f}"),
        ("resets_after_release", f"{len(reset_starts)}"),
        ("longest_run", f"{longest_run(bits)}"),
        ("x1_peak_after_release_v", f"{float(np.abs(x1[after]).max()):.4f}"),
        ("x2_peak_after_release_v", f"{float(np.abs(x2[after]).max()):.4f}"),
        ("output_min_after_release_v", f"{lowest:.4f}"),
        ("decision_worst_ns", f"{delays.max() * 1e9:.3f}"),
    ]


def stand_in(name, models, folder):
    """The deck on the copy of the cards with the gate current off, for a run that signoff's run on
    the kit's cards did not finish: its figures and a verdict line for each row."""
    match = RUN_NAME.match(name)
    if match is None:
        raise ValueError(f"run name {name} is not CORNER_level_L_mode_M")
    corner_name, level, mode = match.group(1), float(match.group(2)), int(match.group(3))
    gateoff.write_run(gateoff.corner_settings(corner_name), mode, models, folder, deck=DECK, params={"level": level})
    _, text = gateoff.simulate(folder)
    stop = gateoff.stop_time(text)
    if stop is not None:
        raise ValueError(f"{name}: the run stopped with the gate current off too, at {stop * 1e6:.4f} us")
    lines = figures(folder / "release_wave.txt")
    verdicts, met = gateoff.judge({key: float(value) for key, value in lines}, gateoff.row_limits(ROWS),
                                  corner_name, mode)
    text = [f"{key} = {value}" for key, value in lines]
    text += [f"# {verdict} at {name}, extracted int1, sg13_lv gate current off" for verdict in verdicts]
    return text, met


def main(argv=None):
    parser = argparse.ArgumentParser(description="reading of the release bench after settling")
    parser.add_argument("wave", nargs="?", help="wrdata file of the release bench")
    parser.add_argument("--run", help="CORNER_level_L_mode_M: run the deck with the gate current off instead")
    parser.add_argument("--models", type=Path, help="sg13_lv cards with the gate current off")
    parser.add_argument("--out", type=Path, help="run folder; figures.txt goes there")
    args = parser.parse_args(argv)
    if args.run is None:
        if args.wave is None:
            raise ValueError("give a wave file, or --run with --models and --out")
        for name, value in figures(args.wave):
            print(f"{name} = {value}")
        return 0
    if args.models is None or args.out is None:
        raise ValueError("--run needs --models and --out")
    text, met = stand_in(args.run, args.models, args.out.resolve())
    (args.out / "figures.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if met else 1


if __name__ == "__main__":
    command.run(main)
