import argparse
from pathlib import Path

import numpy as np

from cupfir import bitstream, command, gateoff

WINDOW = bitstream.WINDOW
RECOVERY = 256  # cycles after the return by which the reading must be back in range
LIMIT = 1.0  # %FS
COLUMNS = "time clk bs vin vref vdd dq rst"
DECK = gateoff.ROOT / "benches" / "overload.sp"


def read_wave(path):
    return bitstream.read_wave(path, COLUMNS)


def overload_span(ratio):
    """Index of the first sample over range and of the first sample back in range after it."""
    ratio = np.asarray(ratio, dtype=float)
    threshold = 0.5 * (ratio.max() + ratio[-1])
    if ratio.max() - ratio[-1] < 0.1:
        raise ValueError("the input never leaves its final level, so there is no overload in the record")
    over = np.nonzero(ratio > threshold)[0]
    start, last = over[0], over[-1]
    if np.any(ratio[start:last + 1] <= threshold):
        raise ValueError("the input goes over range more than once")
    return int(start), int(last + 1)


def window_errors(bits, ratio, back):
    """Error in %FS of the triangular reading of each window that ends after the return.

    Row k holds the window that ends with the k-th sample after the return (k = 1 is sample back).
    """
    bits = np.asarray(bits, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    errors = np.full(len(bits) - back + 1, np.nan)
    for k in range(WINDOW, len(errors)):
        end = back + k
        start = end - WINDOW
        if start < 0:
            continue
        reading = bitstream.triangular_mean(bits[start:end])
        errors[k] = abs(reading - np.mean(ratio[start:end])) * 100.0
    return errors


def recovery(errors, span=RECOVERY, limit=LIMIT):
    """Worst error of the windows ending from span samples after the return to the end of the record,
    and the first window end after which every reading stays within the limit."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) <= span or not np.isfinite(errors[span]):
        raise ValueError(f"the record ends fewer than {span} samples after the return into range")
    worst = float(np.nanmax(errors[span:]))
    outside = np.nonzero(~(errors <= limit))[0]
    settled = int(outside[-1] + 1) if len(outside) else 0
    return worst, settled


def resets(time, rst, supply):
    """Start and end of every integrator reset after the first release."""
    starts = bitstream.crossings(time, rst, supply / 2, rising=True)
    ends = bitstream.crossings(time, rst, supply / 2, rising=False)
    if len(ends) == 0:
        raise ValueError("the integrators are never released")
    return starts[starts > ends[0]], ends


def figures(path):
    time, clock, stream, vin, vref, vdd, decision, rst = read_wave(path)
    supply = bitstream.supply_level(vdd)
    stepped = bitstream.stepped_edges(time, clock, supply)
    if len(stepped):
        raise ValueError(f"{path}: {len(stepped)} rising clock edges crossed in one time step, "
                         f"the first at {stepped[0] * 1e6:.4f} us")
    settled = time[np.argmax(vdd >= 0.98 * supply)]
    delays = bitstream.decision_times(time, clock, decision, supply, settled)
    edges, bits = bitstream.sample_bits(time, clock, stream, supply)
    keep = edges >= settled
    edges, bits = edges[keep], bits[keep]
    ratio = np.interp(edges, time, vin) / np.interp(edges, time, vref)
    start, back = overload_span(ratio)
    worst, settled_after = recovery(window_errors(bits, ratio, back))
    reset_starts, _ = resets(time, rst, supply)
    return [
        ("normal_level", f"{np.mean(ratio[back:]):.4f}"),
        ("overload_level", f"{np.mean(ratio[start:back]):.4f}"),
        ("overload_cycles", f"{back - start}"),
        ("resets_before_overload", f"{np.count_nonzero(reset_starts < edges[start])}"),
        ("resets_after_overload", f"{np.count_nonzero(reset_starts >= edges[start])}"),
        ("recovery_cycles", f"{settled_after}"),
        ("recovery_error_pct", f"{worst:.4f}"),
        ("decision_worst_ns", f"{delays.max() * 1e9:.3f}"),
    ]


def simulate(corner, mode, models, folder):
    """One run of the deck; the stop time when ngspice gave up, or None."""
    gateoff.write_run(corner, mode, models, folder, deck=DECK)
    _, text = gateoff.simulate(folder)
    stop = gateoff.stop_time(text)
    if stop is None:
        gateoff.check_log(text)
    return stop


def run(name, models, folder, stand_in=False):
    """The deck on the kit's cards, and again on the copy with the gate current off if they stop; with
    stand_in, on the copy alone, for a run that signoff's on the kit's cards did not finish."""
    corner_name, _, mode = name.rpartition("_mode_")
    if mode not in ("0", "1"):
        raise ValueError(f"run name {name} is not CORNER_mode_0 or CORNER_mode_1")
    corner = gateoff.corner_settings(corner_name)
    kit_cards = gateoff.kit_root() / "libs.tech" / "ngspice" / "models"
    notes = []
    if stand_in:
        if simulate(corner, int(mode), models, folder / "gateoff") is not None:
            raise ValueError(f"{name}: the run stopped with the gate current off too")
        notes.append("# the gate current off, standing in for signoff's run on the kit's cards")
        return figures(folder / "gateoff" / "overload_wave.txt"), notes
    stop = simulate(corner, int(mode), kit_cards, folder / "kit")
    wave = folder / "kit" / "overload_wave.txt"
    if stop is not None:
        notes.append(f"# the kit's cards stopped at {stop * 1e6:.4f} us; figures with the gate current off")
        if simulate(corner, int(mode), models, folder / "gateoff") is not None:
            raise ValueError(f"{name}: the run stopped with the gate current off too")
        wave = folder / "gateoff" / "overload_wave.txt"
    return figures(wave), notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="recovery of the overload bench after an over-range input")
    parser.add_argument("wave", nargs="?", help="wrdata file of the overload bench")
    parser.add_argument("--run", help="CORNER_mode_M: run the deck there instead of reading a wave")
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
    lines, notes = run(args.run, args.models, args.out.resolve(), args.stand_in)
    worst = float(dict(lines)["recovery_error_pct"])
    verdict = "met" if worst <= LIMIT else "MISSED"
    text = [f"{name} = {value}" for name, value in lines] + notes
    text.append(f"# overload_recovery {verdict}: {worst:.4f} %FS (at most {LIMIT}) at {args.run}, extracted int1")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "figures.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    command.run(main)
