"""The model against a transistor sine record (make sine) on the same stimulus, for its distortion.

For a record of `make sine` (whole modulator, -6 dBFS sine at typ, gate current off, int1 extracted),
the model bench's block runs are simulated again from that run's own header and cells, and the model
runs with their parameters on the input that the transistors saw at each clock edge, released in
the same cycle, at the nominal code. The transient is noiseless, so the model runs without its input
noise as well, and once with it for comparison. Printed for the transistors and the model: SNDR and
the second and third harmonics of the last 4096 samples (Hann window, cupfir.sine), and the largest
difference of the two running triangular averages after the release (as agreement_pct).
"""
import argparse
import json
import re
from pathlib import Path

import numpy as np

from cupfir import agreement, bitstream, blocks, command, modelbench, sine


def compare(folder):
    folder = Path(folder).resolve()
    work = folder / "model_compare"
    work.mkdir(exist_ok=True)
    header, netlist, corner, mode = agreement.run_header(folder, work)
    time, clock, stream, vin, _, vdd = bitstream.read_wave(folder / "sine_wave.txt")[:6]
    edges, circuit_bits = bitstream.sample_bits(time, clock, stream, bitstream.supply_level(vdd))
    inputs = np.interp(edges, time, vin)
    cycles = re.search(r"^\.param\s+cycles_reset\s*=\s*(\d+)", (folder / "run.sp").read_text(), re.MULTILINE)
    if not cycles:
        raise ValueError(f"{folder / 'run.sp'}: no cycles_reset")
    release = int(cycles.group(1))

    design = blocks.design()
    readings = modelbench.measure(work, header, netlist, mode, design, corner)
    params = modelbench.parameters(readings, mode, design, corner)
    (work / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    noiseless = dict(params, noise_density=0.0)
    runs = {"transistors": circuit_bits,
            "model": agreement.run_inputs(noiseless, mode, work / "model", inputs, release),
            "model_with_noise": agreement.run_inputs(params, mode, work / "model_noise", inputs, release)}
    figures = {}
    for name, bits in runs.items():
        for key, value in sine.hann_figures(bits[-sine.SAMPLES:]).items():
            if key != "edge_noise_db":
                figures[f"{name}_{key}"] = value
    # the model's release is the deck's, and the IP holds the loop for its own 16 edges after it
    start = release + 17
    difference, lag = agreement.largest_difference(circuit_bits, runs["model"], start)
    figures["running_average_difference_pct"] = difference * 100
    figures["lag"] = lag
    return mode, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, nargs="+", help="folders of make sine (build/sine/typ_mode_M)")
    args = parser.parse_args(argv)
    for folder in args.runs:
        mode, figures = compare(folder)
        lines = [f"{name} = {value:.3f}" for name, value in figures.items()]
        lines.append(f"# typ, {'fast' if mode else 'slow'} mode, gate current off, int1 extracted, nominal code, "
                     f"{sine.SAMPLES} samples, Hann window, -6 dBFS at bin {sine.SIGNAL_BIN}")
        (folder / "distortion.txt").write_text("\n".join(lines) + "\n")
        print(f"{folder.name}:\n" + "\n".join(lines))
    return 0


if __name__ == "__main__":
    command.run(main)
