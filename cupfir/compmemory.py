"""The comparator's memory of its last decision (benches/comp_memory.sp) at one corner and mode.

The deck runs on the kit's own cards: the comparator alone makes 205 decisions, fewer than the
hundreds after which the kit's gate-current model stops it at the slow corner (transient stop notes).
"""
import argparse
from pathlib import Path

from cupfir import command, gateoff

DECK = gateoff.ROOT / "benches" / "comp_memory.sp"
FIGURES = ("repeat_one_mv", "repeat_zero_mv", "memory_mv", "offset_mv")


def run(name, folder):
    corner, _, mode = name.rpartition("_mode_")
    if mode not in ("0", "1"):
        raise ValueError(f"run name {name} is not CORNER_mode_0 or CORNER_mode_1")
    models = gateoff.kit_root() / "libs.tech" / "ngspice" / "models"
    gateoff.write_run(gateoff.corner_settings(corner), int(mode), models, folder, deck=DECK)
    status, text = gateoff.simulate(folder)
    if status != 0:
        raise ValueError(f"ngspice exited with {status}")
    gateoff.check_log(text)
    figures = gateoff.measures(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return {name: figures[name] for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator memory of its last decision")
    parser.add_argument("--run", required=True, help="CORNER_mode_M")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    figures = run(args.run, args.out.resolve())
    lines = [f"{name} = {value:.3f}" for name, value in figures.items()]
    lines.append(f"# {args.run}, schematic, kit's cards, inputs in steps of 0.05 mV")
    (args.out / "figures.txt").write_text("\n".join(lines) + "\n")
    print(f"{args.run}: " + ", ".join(lines[:-1]))
    return 0


if __name__ == "__main__":
    command.run(main)
