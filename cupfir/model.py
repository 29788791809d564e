"""The modulator's real-number model (model/cupfir_model.sv) run in Icarus or Verilator, and its SNDR.

Icarus compiles the model in a second and runs a record of 2^15 samples in about half a minute;
Verilator takes about a minute to compile and then runs the same record in a fraction of a second,
with the same decisions (tests/test_model.py). `make build` compiles the Verilator binary once
(`python3 -m cupfir.model build`), for the model bench's many records.

Parameter file: a JSON object whose keys are the model's parameters below. A key "fast" or "slow"
may hold an object of the same keys, which apply in that mode over the shared ones. Every key is
optional; a missing one takes its default, and all defaults together are the ideal loop with the
tap script's built taps. Block terms are in the units of cupfir.ctloop (time in nominal clock
periods), all others in SI units.

| Key | Unit | Default | Meaning |
|---|---|---|---|
| fir0 .. fir3 | full scale | 0.3 0.3 0.3 0.1 | FIR taps |
| kc, theta | 1 | build, per mode | compensation tap, and Rz C2 / T as designed |
| k1, k2 | 1 | build (k2 per mode) | state scaling: x1 = vref k1 x1n, x2 = vref k1 k2 y |
| vref | V | 0.8 | DAC level and differential full scale |
| rin | ohm | 30e3 | input resistor a side, which sets the full-scale current |
| g1 p1 c1 d1 a1 b1 | periods | 1 0 0 0 0 0 | int1 as fitted to loop_ac (cupfir.blocks) |
| g2 p2 c2 d2 a2 b2 | periods | 1 0 0 0 0 0 | int2 as fitted to loop_ac |
| theta_gain | 1 | 1 | built theta against designed |
| fit_code | code | 3 | trim code at which g1 and g2 were fitted |
| rc_gain | 1 | 1 | further gain of both integrators from the RC product of a corner |
| edge_f0 .. edge_f3, edge_kc | periods | 0 | tap edge after its launching clock edge |
| tau_f0 .. tau_f3, tau_kc | periods | 0 | first-order settling of each tap's current |
| ota1_table, ota2_table | | none | virtual-ground error table (below) |
| ota1_imax, ota2_imax | A | 0 (none) | largest output current a side |
| comp_offset, comp_memory | V | 0 | comparator offset, and its threshold shift away from the last decision |
| comp_delay | s | 0 | comparator decision after the rising edge at comp_overdrive |
| comp_regen, comp_overdrive | s, V | 0, 0.01 | regeneration time constant below that overdrive |
| noise_density | V/rtHz | 0 | white noise at the differential input |
| jitter | s | 0 | rms jitter of each clock edge at the taps |
| seed | | 1 | seed of the noise and the jitter |
| steps | | 2, or 8 with an OTA table or limit | steps a clock period |

An OTA table is an object {"current": [...], "voltage": [...], "error": [[...], ...]}: output current
a side in A (rising), differential output voltage in V (rising), and the differential virtual-ground
error in V with one row a current. It holds only the part of the error that the fitted integrator
does not, the measured error less its plane through the origin. Signs follow the loop equations, in
which a held positive input drives int1's input current and x1 positive; a positive error lowers that
current, as a virtual ground pulled towards the positive input would, and the comparator decides 1
where x2 is at least comp_offset plus or minus comp_memory.
"""
import argparse
import itertools
import json
import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cupfir import command, ctloop, loopsim, sine

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "cupfir_model.sv", ROOT / "model" / "cupfir_model_tb.sv")
FULL_SCALE = 0.8
SAMPLES = 2 ** 15
SIGNAL_BIN = 37
AMPLITUDE = 0.5  # of full scale, -6 dBFS
OSR = 64
SETTLE = 300  # periods before the record: reset, the 16-period hold after it, and settling
JOBS = 2

REALS = ("fir0", "fir1", "fir2", "fir3", "kc", "theta", "k1", "k2", "vref", "rin",
         "g1", "p1", "c1", "d1", "a1", "b1", "g2", "p2", "c2", "d2", "a2", "b2", "theta_gain", "rc_gain",
         "edge_f0", "edge_f1", "edge_f2", "edge_f3", "edge_kc", "tau_f0", "tau_f1", "tau_f2", "tau_f3", "tau_kc",
         "ota1_imax", "ota2_imax", "comp_offset", "comp_memory", "comp_delay", "comp_regen", "comp_overdrive",
         "noise_density", "jitter")
INTEGERS = ("fit_code", "seed", "steps")
TABLES = ("ota1_table", "ota2_table")
MODES = {1: "fast", 0: "slow"}
TAP_NAMES = ("f0", "f1", "f2", "f3", "kc")


# PARAMETERS

def check(params, where="parameters"):
    for name, value in params.items():
        if name in REALS:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{where}: {name} = {value!r} is not a finite number")
        elif name in INTEGERS:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"{where}: {name} = {value!r} is not a whole number")
        elif name in TABLES:
            check_table(name, value, where)
        else:
            raise ValueError(f"{where}: unknown parameter {name}")


def check_table(name, table, where):
    try:
        current = np.asarray(table["current"], dtype=float)
        voltage = np.asarray(table["voltage"], dtype=float)
        error = np.asarray(table["error"], dtype=float)
    except (KeyError, TypeError, ValueError) as problem:
        raise ValueError(f"{where}: {name} needs current, voltage and error lists ({problem})") from None
    if current.ndim != 1 or voltage.ndim != 1 or not 2 <= current.size <= 64 or not 2 <= voltage.size <= 64:
        raise ValueError(f"{where}: {name} needs 2 to 64 currents and voltages")
    if error.shape != (current.size, voltage.size) or not np.all(np.isfinite(error)):
        raise ValueError(f"{where}: {name} error must be {current.size} rows of {voltage.size} finite values")
    if np.any(np.diff(current) <= 0) or np.any(np.diff(voltage) <= 0):
        raise ValueError(f"{where}: {name} currents and voltages must rise")


def read_params(path):
    data = json.loads(Path(path).read_text())
    if not isinstance(data, dict):
        raise ValueError(f"{path}: expected a JSON object")
    shared = {name: value for name, value in data.items() if name not in MODES.values()}
    check(shared, str(path))
    for mode in MODES.values():
        if mode in data:
            if not isinstance(data[mode], dict):
                raise ValueError(f"{path}: {mode} must be an object")
            check(data[mode], f"{path}, {mode}")
    return data


def mode_params(data, mode):
    """The flat parameters of one mode: the shared keys, then that mode's own."""
    params = {name: value for name, value in data.items() if name not in MODES.values()}
    params.update(data.get(MODES[mode], {}))
    check(params)
    return params


def block_params(blocks, fir=None, kc=None, theta=None):
    """Model parameters of a cupfir.ctloop.Blocks, and of a tap set where given."""
    params = {name: float(getattr(blocks, name)) for name in ctloop.FIT_FIELDS}
    params.update({f"edge_{tap}": float(value) for tap, value in zip(TAP_NAMES, blocks.edge)})
    params.update({f"tau_{tap}": float(value) for tap, value in zip(TAP_NAMES, blocks.tau)})
    if fir is not None:
        params.update({f"fir{index}": float(value) for index, value in enumerate(fir)})
    if kc is not None:
        params["kc"] = float(kc)
    if theta is not None:
        params["theta"] = float(theta)
    return params


def write_table(path, table):
    current, voltage = table["current"], table["voltage"]
    lines = [f"{len(current)} {len(voltage)}", " ".join(f"{value:.12e}" for value in current),
             " ".join(f"{value:.12e}" for value in voltage)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in table["error"]]
    path.write_text("\n".join(lines) + "\n")


def plusargs(params, folder):
    arguments = []
    for name, value in sorted(params.items()):
        if name in TABLES:
            path = folder / f"{name}.txt"
            write_table(path, value)
            arguments.append(f"+{name}={path.name}")
        elif name in INTEGERS:
            arguments.append(f"+{name}={value}")
        else:
            arguments.append(f"+{name}={value:.17g}")
    return arguments


# RUNS

BUILT = ROOT / "build" / "model" / "cupfir_model_tb"
# Verilator warnings that the model and its testbench raise by design: the output cleared with a
# nonblocking assignment at reset, delays computed from the period, and bs written at reset and on
# the clock.
VERILATOR_WAIVERS = ("-Wno-INITIALDLY", "-Wno-ZERODLY", "-Wno-MULTIDRIVEN")


def verilate_model(folder):
    """The model and its sine testbench compiled by Verilator into folder, on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise ValueError("Verilator is not on the path")
    objects = folder / "obj"
    result = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--verilate-jobs", "1",
                             *VERILATOR_WAIVERS, "--top-module", "cupfir_model_tb", "-Mdir", str(objects),
                             "-o", "cupfir_model_tb", *map(str, SOURCES)], capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"verilator failed; see {folder / 'verilator.log'}:\n{result.stderr[-2000:]}")
    program = folder / "cupfir_model_tb"
    shutil.copy2(objects / "cupfir_model_tb", program)
    return program


def built_program():
    """The Verilator binary of `make build`, which must be newer than the model's sources."""
    if not BUILT.is_file():
        raise ValueError(f"{BUILT.relative_to(ROOT)} is missing: run make build")
    if any(source.stat().st_mtime > BUILT.stat().st_mtime for source in SOURCES):
        raise ValueError(f"{BUILT.relative_to(ROOT)} is older than the model's sources: run make build")
    return BUILT


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ValueError("Icarus Verilog (iverilog, vvp) is not on the path")
    program = folder / "cupfir_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def run(params, mode, folder, amplitude=AMPLITUDE, signal_bin=SIGNAL_BIN, samples=SAMPLES, phase=0.0,
        trim=3, duty=0.5, offset=0.0, trace=False, decisions=None, program=None):
    """Bits of the last samples rising edges (+1 or -1) of a sine run, and the model's trace if asked.

    The input is amplitude * vref * sin(2 pi signal_bin / samples * t / T + phase) + offset, with t from
    the start of the run. The trace holds each decision: time in ns, bit, y and x1 (normalised).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(params)
    check(params)
    if program is None:
        program = compile_model(folder)
    vref = params.get("vref", FULL_SCALE)
    arguments = plusargs(params, folder) + [
        f"+mode={mode}", f"+trim={trim}", f"+amplitude={amplitude * vref:.17g}", f"+offset={offset:.17g}",
        f"+samples={samples}", f"+signal_bin={signal_bin}", f"+phase={phase:.17g}", f"+duty={duty:.17g}",
        f"+cycles={samples + SETTLE}", "+bits=bits.txt"]
    if trace:
        arguments.append("+trace=trace.txt")
    if decisions is not None:
        (folder / "decisions.txt").write_text("".join(f"{1 if bit > 0 else 0}\n" for bit in decisions))
        arguments.append("+decisions=decisions.txt")
    program = Path(program).resolve()
    launcher = ["vvp", "-n", str(program)] if program.suffix == ".vvp" else [str(program)]
    result = subprocess.run([*launcher, *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ValueError(f"the model run in {folder} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = (folder / "bits.txt").read_text().split()
    if any(value not in ("0", "1") for value in values[-samples:]) or len(values) < samples:
        raise ValueError(f"{folder}: fewer than {samples} valid bits")
    bits = 2.0 * np.array([int(value) for value in values[-samples:]]) - 1.0
    if not trace:
        return bits
    return bits, np.loadtxt(folder / "trace.txt", ndmin=2)


def figures(bits, signal_bin=SIGNAL_BIN):
    """SNDR and harmonics of one record, Hann window, band of OSR 64 (cupfir.sine)."""
    return sine.hann_figures(bits, signal_bin, OSR)


def pooled(params, mode, folder, bins, phases=(0.0,), amplitude=AMPLITUDE, samples=SAMPLES, trim=3, jobs=JOBS,
           program=None):
    """SNDR from the signal and in-band noise powers summed over records (as cupfir.taps.pooled_sqnr)."""
    folder = Path(folder)
    if program is None:
        program = compile_model(folder)
    cases = list(itertools.product(bins, phases))

    def one(index):
        signal_bin, phase = cases[index]
        bits = run(params, mode, folder / f"record_{index}", amplitude, signal_bin, samples, phase, trim,
                   program=program)
        return loopsim.band_powers(bits, signal_bin, OSR)

    with ThreadPoolExecutor(jobs) as pool:
        powers = list(pool.map(one, range(len(cases))))
    signal = sum(power[0] for power in powers)
    noise = sum(power[1] for power in powers)
    return 10 * math.log10(signal / noise)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupfir.model", description="the modulator's real-number model")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="one sine record and its SNDR")
    one.add_argument("--params", type=Path, help="parameter JSON; without it the ideal loop")
    one.add_argument("--mode", type=int, choices=(0, 1), required=True)
    one.add_argument("--out", type=Path, default=Path("build") / "model")
    one.add_argument("--amplitude", type=float, default=AMPLITUDE, help="of full scale (0.5 is -6 dBFS)")
    one.add_argument("--bin", type=int, default=SIGNAL_BIN)
    one.add_argument("--samples", type=int, default=SAMPLES)
    one.add_argument("--phase", type=float, default=0.0)
    one.add_argument("--trim", type=int, default=3, choices=range(8))
    one.add_argument("--duty", type=float, default=0.5)
    build = commands.add_parser("build", help="compile the Verilator binary of the model and its testbench")
    build.add_argument("--out", type=Path, default=BUILT.parent)
    args = parser.parse_args(argv)
    if args.command == "build":
        print(f"model binary: {verilate_model(args.out)}")
        return 0
    if args.samples < SAMPLES:
        raise ValueError(f"a record needs {SAMPLES} samples or more")
    data = read_params(args.params) if args.params else {}
    params = mode_params(data, args.mode)
    bits = run(params, args.mode, args.out, args.amplitude, args.bin, args.samples, args.phase, args.trim, args.duty)
    result = figures(bits, args.bin)
    level = 20 * math.log10(args.amplitude)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    for name in ("hd2_dbc", "hd3_dbc"):
        if name in result:
            print(f"{name} = {result[name]:.3f}")
    print(f"# {MODES[args.mode]} mode, trim {args.trim}, {level:.2f} dBFS at bin {args.bin} of {args.samples}, "
          f"Hann window, band of OSR {OSR}")
    return 0


if __name__ == "__main__":
    command.run(main)
