"""The model against the transistors on one adc run (agreement_pct).

The model runs with the parameters that the model bench's block simulations give at the run's own
corner and mode, simulated here again from the run's header and cells, at the nominal code, on the
input that the transistors saw at each clock edge and from the same reset release. agreement_pct is
the largest difference between the two running triangular averages of the bitstream, in % of full
scale, over every window that starts after the release.
"""
import argparse
import json
import re
import subprocess
from pathlib import Path

import numpy as np

from cupfir import bitstream, blocks, command, ctloop, loopfit, model, modelbench

LAGS = range(-2, 3)  # decision index offsets searched between the model's record and the run's


def run_header(folder, work):
    """The header of the run's deck (models, corner, parameters), its cells, and the corner and mode.

    signoff's runs hold their cells in cells.spice; the stand-in's include the project's netlists one
    by one, which are gathered into one file here."""
    lines = (folder / "run.sp").read_text().splitlines()
    cells = [index for index, line in enumerate(lines)
             if line.startswith(".include") and ("cells.spice" in line or "sg13g2_stdcell" in line)]
    if not cells:
        raise ValueError(f"{folder / 'run.sp'}: no cells are included")
    header = "\n".join(lines[1:cells[0]]) + "\n"
    values = dict(re.findall(r"^\.param\s+(vdd|vref|mode)\s*=\s*([-+0-9.eE]+)", header, re.MULTILINE))
    if set(values) != {"vdd", "vref", "mode"}:
        raise ValueError(f"{folder / 'run.sp'}: the header sets no vdd, vref or mode")
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        own = [Path(line.split()[1]) for line in lines if line.startswith(".include")
               and Path(line.split()[1]).parent in (model.ROOT / "build" / "netlist", model.ROOT / "build" / "pex")]
        netlist = work / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in own))
    (work / "header.spice").write_text(header)
    corner = {"vdd": float(values["vdd"]), "vref": float(values["vref"])}
    return work / "header.spice", netlist, corner, int(float(values["mode"]))


TESTBENCH = model.ROOT / "model" / "cupfir_model_inputs_tb.sv"


def run_inputs(params, mode, folder, inputs, release, trim=3):
    """The model's bits (+1 or -1) for one input value a clock period, released at cycle release."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "cupfir_model_inputs.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(model.SOURCES[0]), str(TESTBENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    (folder / "inputs.txt").write_text("".join(f"{value:.9g}\n" for value in inputs))
    arguments = model.plusargs(params, folder) + [f"+mode={mode}", f"+trim={trim}", f"+release={release}",
                                                  "+inputs=inputs.txt", "+bits=bits.txt"]
    result = subprocess.run(["vvp", "-n", str(program.resolve()), *arguments], cwd=folder,
                            capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ValueError(f"the model run in {folder} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = (folder / "bits.txt").read_text().split()
    if any(value not in ("0", "1") for value in values[release + 1:]):
        raise ValueError(f"{folder}: the model's bits after rst_n are not all 0 or 1")
    return 2.0 * np.array([1 if value == "1" else 0 for value in values]) - 1.0


def release_edge(log, edges):
    """Index of the first sampling edge after the integrators' release, from the deck's t_release."""
    match = re.search(r"^t_release\s*=\s*([-+0-9.eE]+)", log.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{log}: the deck printed no t_release")
    after = np.nonzero(edges > float(match.group(1)))[0]
    if len(after) == 0:
        raise ValueError("no sampling edge after the release")
    return int(after[0])


def running_average(bits):
    return np.convolve(bits, bitstream.triangular_weights()[::-1], mode="valid")


def largest_difference(circuit_bits, model_bits, start):
    """Largest difference of the running averages over windows from start on, at the best lag."""
    best = None
    for lag in LAGS:
        first = max(start, start + lag)
        length = min(len(circuit_bits) - first, len(model_bits) - (first - lag))
        if length <= bitstream.WINDOW:
            continue
        difference = np.abs(running_average(circuit_bits[first:first + length])
                            - running_average(model_bits[first - lag:first - lag + length])).max()
        if best is None or difference < best[0]:
            best = (difference, lag)
    if best is None:
        raise ValueError("the model's record and the run's do not overlap by a window")
    return best


def figures(folder):
    folder = Path(folder).resolve()
    work = folder / "agreement"
    work.mkdir(exist_ok=True)
    header, netlist, corner, mode = run_header(folder, work)

    time, clock, stream, vin, vref, vdd = bitstream.read_wave(folder / "adc_wave.txt")[:6]
    supply = bitstream.supply_level(vdd)
    edges, circuit_bits = bitstream.sample_bits(time, clock, stream, supply)
    inputs = np.interp(edges, time, vin)
    release = release_edge(folder / "run.log", edges)
    # The deck raises rst_n after cycles_reset periods, and the IP then holds the loop for its own
    # count of edges, which the model holds as well; the model's rst_n rises in the same cycle.
    cycles = re.search(r"^\.param\s+cycles_reset\s*=\s*(\d+)", (folder / "run.sp").read_text(), re.MULTILINE)
    if not cycles:
        raise ValueError(f"{folder / 'run.sp'}: no cycles_reset")

    design = blocks.design()
    readings = modelbench.measure(work, header, netlist, mode, design, corner)
    params = modelbench.parameters(readings, mode, design, corner)
    (work / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    model_bits = run_inputs(params, mode, work / "model", inputs, int(cycles.group(1)))
    difference, lag = largest_difference(circuit_bits, model_bits, release + 1)
    fitted, predicted = loop_numerators(folder / "adc_wave.txt", params)
    return {"agreement_pct": difference * 100, "agreement_lag": lag,
            **{f"loop_fit_c{k}": fitted[k] for k in range(1, 5)},
            **{f"loop_model_c{k}": predicted[k] for k in range(1, 5)},
            "loop_fit_difference": float(np.abs(fitted[1:5] - predicted[1:5]).max())}


def loop_numerators(wave, params):
    """The loop's numerator over (1 - z^-1)^2 fitted to x2 at the clock edges of the run
    (cupfir.loopfit), and the model's from its pulse response with the same parameters."""
    _, y, _, u, bits = loopfit.edge_samples(wave, params["k1"], params["k2"])
    fitted, _, _, _ = loopfit.fit(y, bits, u)
    blocks = ctloop.Blocks(**{field: params[field] for field in ctloop.FIT_FIELDS},
                           edge=tuple(params[f"edge_{tap}"] for tap in model.TAP_NAMES),
                           tau=tuple(params.get(f"tau_{tap}", 0.0) for tap in model.TAP_NAMES))
    weights = np.array([params[f"fir{tap}"] for tap in range(4)] + [params["kc"]])
    pulse = weights @ ctloop.pulse_rows(blocks, params["theta"])
    return np.asarray(fitted), np.convolve(pulse, [1.0, -2.0, 1.0])[:len(fitted)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="agreement of the model with one adc run")
    parser.add_argument("folder", type=Path, help="the adc run's folder (run.sp, run.log, adc_wave.txt)")
    args = parser.parse_args(argv)
    result = figures(args.folder)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    command.run(main)
