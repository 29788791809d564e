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


def parse_run(name):
    match = RUN_NAME.match(name)
    if match is None:
        raise ValueError(f"run name {name} is not CORNER_level_L_mode_M")
    return match.group(1), float(match.group(2)), int(match.group(3))


def simulate(name, models, folder):
    """One run of the deck on the given sg13_lv cards; the stop time when ngspice gave up, or None."""
    corner_name, level, mode = parse_run(name)
    gateoff.write_run(gateoff.corner_settings(corner_name), mode, models, folder, deck=DECK, params={"level": level})
    _, text = gateoff.simulate(folder)
    stop = gateoff.stop_time(text)
    if stop is None:
        gateoff.check_log(text)
    return stop


def run(name, models, folder, stand_in=False):
    """The deck on the kit's cards, and on the copy with the gate current off where they stop; with
    stand_in, on the copy alone, for a run that signoff's run on the kit's cards did not finish.
    Its figures and a verdict line for each row. The stand-in judges the rows where they apply in
    signoff; make release holds every run to the same limits."""
    corner_name, _, mode = parse_run(name)
    rows = gateoff.row_limits(ROWS)
    notes = []
    if stand_in:
        wave_folder, cards = folder, "sg13_lv gate current off"
        stop = simulate(name, models, wave_folder)
    else:
        rows = {row: dict(limits, corners=None, modes=[0, 1]) for row, limits in rows.items()}
        kit_cards = gateoff.kit_root() / "libs.tech" / "ngspice" / "models"
        wave_folder, cards = folder / "kit", "kit's cards"
        stop = simulate(name, kit_cards, wave_folder)
        if stop is not None:
            notes.append(f"# the kit's cards stopped at {stop * 1e6:.4f} us; figures with the gate current off")
            wave_folder, cards = folder / "gateoff", "sg13_lv gate current off"
            stop = simulate(name, models, wave_folder)
    if stop is not None:
        raise ValueError(f"{name}: the run stopped with the gate current off too, at {stop * 1e6:.4f} us")
    lines = figures(wave_folder / "release_wave.txt")
    verdicts, met = gateoff.judge({key: float(value) for key, value in lines}, rows, corner_name, mode)
    text = [f"{key} = {value}" for key, value in lines] + notes
    text += [f"# {verdict} at {name}, extracted int1, {cards}" for verdict in verdicts]
    return text, met


def main(argv=None):
    parser = argparse.ArgumentParser(description="reading of the release bench after settling")
    parser.add_argument("wave", nargs="?", help="wrdata file of the release bench")
    parser.add_argument("--run", help="CORNER_level_L_mode_M: run the deck there instead of reading a wave")
    parser.add_argument("--models", type=Path, help="sg13_lv cards with the gate current off")
    parser.add_argument("--out", type=Path, help="run folder; figures.txt goes there")
    parser.add_argument("--stand-in", action="store_true", help="run on the copy with the gate current off only")
    args = parser.parse_args(argv)
    if args.run is None:
        if args.wave is None:
            raise ValueError("give a wave file, or --run with --models and --out")
        for name, value in figures(args.wave):
            print(f"{name} = {value}")
        return 0
    if args.models is None or args.out is None:
        raise ValueError("--run needs --models and --out")
    text, met = run(args.run, args.models, args.out.resolve(), args.stand_in)
    (args.out / "figures.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if met else 1


if __name__ == "__main__":
    command.run(main)
