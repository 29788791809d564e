"""The model bench: the blocks simulated at signoff's corner and mode, the model's parameters fitted
to them, the trim procedure on the model's bitstream, and the model's SNDR.

signoff runs it once for each corner and mode, with $SIGNOFF_HEADER (models, corner, parameters) and
$SIGNOFF_NETLIST (the listed cells, int1 extracted). Each block deck of benches/ is run from those,
in a folder of its own under $SIGNOFF_DIR, and nothing is read from any other bench's runs.
"""
import argparse
import json
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from cupfir import bitstream, blocks, command, gateoff, loopsim, model, noise

ROOT = gateoff.ROOT
BENCHES = ROOT / "benches"
STDCELLS = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PERIOD = {0: 312.5e-9, 1: 78.125e-9}
BANK_FIXED = 13  # fast-mode C1 units at code 0; slow mode has four times as many


# DECKS FROM SIGNOFF'S HEADER AND NETLIST

def defined_cells(netlist):
    return {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", netlist.read_text(),
                                                              re.MULTILINE | re.IGNORECASE)}


def compose(deck, folder, header, netlist, replace=None):
    """The deck with signoff's header and cells in place of its own: an include whose file defines
    a cell that the netlist holds is dropped, so that the extracted int1 replaces the schematic."""
    cells = defined_cells(netlist)
    text = deck.read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise ValueError(f"{deck.name} has no line '{old}' to change")
        text = text.replace(old, new)
    title, *body = text.replace("$ROOT", str(ROOT)).splitlines()
    kept = []
    for line in body:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and Path(match.group(1)).suffix == ".spice" and Path(match.group(1)).is_file():
            if defined_cells(Path(match.group(1))) & cells:
                continue
        kept.append(line)
    lines = [title, header.read_text().rstrip(), f".include {gateoff.kit_root() / STDCELLS}",
             f".include {netlist}"] + kept
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def spice_init(folder):
    """ngspice's start-up file in the run folder: signoff's where it set one, else the stand-in's, so
    that a run from a post script loads the kit's compiled models too."""
    user_dir = os.environ.get("SPICE_USERINIT_DIR")
    if user_dir and (Path(user_dir) / ".spiceinit").is_file():
        text = (Path(user_dir) / ".spiceinit").read_text()
    else:
        osdi = gateoff.kit_root() / "libs.tech" / "ngspice" / "osdi"
        text = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
                         + [f"osdi {osdi / name}.osdi" for name in gateoff.OSDI]) + "\n"
    (folder / ".spiceinit").write_text(text)


def simulate(deck, folder, header, netlist, replace=None):
    """Run one block deck; its printed figures."""
    compose(deck, folder, header, netlist, replace)
    spice_init(folder)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if status.returncode != 0:
        raise ValueError(f"{deck.name}: ngspice exited with {status.returncode}; see {folder / 'run.log'}")
    gateoff.check_log(text)
    return {name: float(value) for name, value in
            re.findall(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


# BLOCK READINGS

def integrators(folder, header, netlist, mode, design):
    name = "fast" if mode else "slow"
    k1, k2 = design["components"]["k1"], design["components"]["k2"][name]
    simulate(BENCHES / "loop_ac.sp", folder, header, netlist)
    return blocks.fit_integrators(folder / "loop_ac.txt", PERIOD[mode], k1, k2, design["built"][name]["theta"])


def switching(time, wave, start):
    level = (wave.max() + wave.min()) / 2
    changes = np.sort(np.concatenate([bitstream.crossings(time, wave, level, True),
                                      bitstream.crossings(time, wave, level, False)]))
    return changes[changes > start]


def tap_edges(folder, header, netlist, mode, supply):
    """Start of each tap's drive after the clock edge that launches it, in periods: the delay line's
    output edge plus the DAC unit's driver delay, read on the compensation DAC's unit."""
    simulate(BENCHES / "tap_edges.sp", folder, header, netlist)
    data = blocks.read_pulse(folder / "tap_edges.txt", 8)
    time, clock = data[:, 0], data[:, 1]
    start = time[-1] / 3
    rising = bitstream.crossings(time, clock, supply / 2, rising=True)
    falling = bitstream.crossings(time, clock, supply / 2, rising=False)
    outputs = dict(zip(("f0", "f1", "f2", "f3"), range(2, 6)))
    launches = {"f0": falling, "f1": rising, "f2": falling, "f3": rising, "kc": falling}

    def delay_after(changes, launch):
        if len(changes) < 4:
            raise ValueError(f"tap_edges: an output switches only {len(changes)} times")
        return float(np.median([change - launch[launch < change].max() for change in changes]))

    line = {tap: delay_after(switching(time, data[:, column], start), launches[tap])
            for tap, column in outputs.items()}
    data_in = switching(time, data[:, 2], start)
    drivers = []
    for column in (6, 7):
        driven = switching(time, data[:, column], start)
        drivers.append(float(np.median([change - data_in[data_in < change].max() for change in driven])))
    driver = float(np.mean(drivers))
    edges = [(line[tap] + driver) / PERIOD[mode] for tap in ("f0", "f1", "f2", "f3")]
    edges.append((line["f0"] + driver) / PERIOD[mode])
    return {"edge": edges, "line_ns": [line[tap] * 1e9 for tap in line], "driver_ns": driver * 1e9}


def tap_currents(folder, header, netlist):
    """Each FIR tap's current against design and its settling, from the fir_taps deck."""
    simulate(BENCHES / "fir_taps.sp", folder, header, netlist)
    result = subprocess.run(["python3", "-m", "cupfir.tapcurrent", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"fir_taps reading failed: {result.stderr.strip()}")
    return {name: float(value) for name, value in
            re.findall(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}


def comparator(folder, header, netlist):
    """Decision delay at 1 mV and 100 mV. The row's deck steps at 5 ps; at 20 ps, which takes far
    less time, the 1 mV delay read 0.906 against 0.912 ns at typ, close enough for the model."""
    figures = simulate(BENCHES / "comp_delay.sp", folder, header, netlist, {"tran 5p 350n": "tran 20p 350n"})
    return {"delay_1mv_ns": figures["delay_ns"], "delay_100mv_ns": figures["delay_100mv_ns"]}


def comparator_memory(folder, header, netlist):
    """The comparator's threshold after a 1 and after a 0 (comp_memory deck), in mV."""
    figures = simulate(BENCHES / "comp_memory.sp", folder, header, netlist)
    return {"memory_mv": figures["memory_mv"], "offset_mv": figures["offset_mv"]}


def int1_noise(folder, header, netlist):
    """int1's input-referred noise over the band (an estimate from .noise), in V^2."""
    simulate(BENCHES / "int1_noise.sp", folder, header, netlist)
    return noise.figures(folder / "int1_noise_totals.raw", folder / "int1_noise_spectrum.raw", netlist)


def measure(folder, header, netlist, mode, design, corner):
    """Every block reading at one corner and mode, each from its own run folder."""
    return {"integrators": integrators(folder / "loop_ac", header, netlist, mode, design),
            "taps": tap_edges(folder / "tap_edges", header, netlist, mode, corner["vdd"]),
            "currents": tap_currents(folder / "fir_taps", header, netlist),
            "comparator": {**comparator(folder / "comp_delay", header, netlist),
                           **comparator_memory(folder / "comp_memory", header, netlist)},
            "noise": int1_noise(folder / "int1_noise", header, netlist),
            "tables": ota_tables(folder / "ota_table", header, netlist, mode, design, corner)}


def signoff_corner():
    return {"vdd": float(os.environ["SIGNOFF_VDD"]), "vref": float(os.environ["SIGNOFF_VREF"])}


# OTA ERROR TABLES FROM THE RELAY RUN

TABLE_POINTS = 7
MIN_SAMPLES = 8  # a cell that fewer samples reach takes its nearest neighbour's value


def error_table(current, voltage, error, points=TABLE_POINTS):
    """The part of the error that a plane through the origin in current and voltage does not hold,
    on a grid.

    The fitted integrators already hold the OTA's linear error (its gain and bandwidth), so the
    table keeps only the rest: distortion and slewing."""
    design = np.column_stack([current, voltage])
    plane, *_ = np.linalg.lstsq(design, error, rcond=None)
    rest = error - design @ plane
    currents = np.linspace(np.percentile(current, 1), np.percentile(current, 99), points)
    voltages = np.linspace(np.percentile(voltage, 1), np.percentile(voltage, 99), points)
    row = np.clip(np.rint((current - currents[0]) / (currents[1] - currents[0])), 0, points - 1).astype(int)
    column = np.clip(np.rint((voltage - voltages[0]) / (voltages[1] - voltages[0])), 0, points - 1).astype(int)
    table = np.full((points, points), np.nan)
    for i in range(points):
        for j in range(points):
            inside = (row == i) & (column == j)
            if inside.sum() >= MIN_SAMPLES:
                table[i, j] = np.median(rest[inside])
    filled = np.argwhere(np.isfinite(table))
    if len(filled) < points:
        raise ValueError("the relay run covers too few cells of the OTA table")
    for i, j in np.argwhere(~np.isfinite(table)):
        nearest = filled[np.argmin(np.abs(filled - (i, j)).sum(axis=1))]
        table[i, j] = table[tuple(nearest)]
    return currents, voltages, table


def ota_tables(folder, header, netlist, mode, design, corner):
    """OTA1's and OTA2's virtual-ground error (V, differential) against output current (A a side)
    and output voltage (V, differential), in the model's measures, from relay-driven ramps."""
    simulate(BENCHES / "ota_table.sp", folder, header, netlist)
    data = blocks.read_pulse(folder / "ota_table_wave.txt", 8)
    # ngspice crowds its time points around each event, where a slope from neighbouring points is
    # noise, so the waves are read on an even grid of the deck's largest step first
    grid = np.arange(data[0, 0], data[-1, 0], (data[-1, 0] - data[0, 0]) / 2000)
    time, _, x1, vg1, x2, vg2, fir_data, kc_data = [np.interp(grid, data[:, 0], column) for column in data.T]
    name = "fast" if mode else "slow"
    period = PERIOD[mode]
    vref = corner["vref"]
    k1, k2 = design["components"]["k1"], design["components"]["k2"][name]
    unit_current = vref / (2 * design["components"]["resistors"]["rin"])
    released = time > 200e-9
    x1_units = x1 / (vref * k1)
    current1 = unit_current * (np.gradient(x1_units, time) * period + k2 * x1_units)
    y = x2 / (vref * k1 * k2)
    current2 = unit_current * k2 * np.gradient(y, time) * period
    # each turn of a DAC steps the virtual ground, and the OTA's settling after it is the fitted
    # integrator's, so a period after every turn is left out
    def quiet(data_line):
        level = data_line.max() / 2
        turns = np.concatenate([bitstream.crossings(time, data_line, level, True),
                                bitstream.crossings(time, data_line, level, False)])
        after = time[:, None] - turns[None, :]
        return released & ~np.any((after > -0.05 * period) & (after < period), axis=1)
    tables = {}
    for ota, current, voltage, error, keep in ((1, current1, x1, vg1, quiet(fir_data)),
                                                (2, current2, x2, vg2, quiet(kc_data))):
        currents, voltages, table = error_table(current[keep], voltage[keep], error[keep])
        tables[f"ota{ota}_table"] = {"current": currents.tolist(), "voltage": voltages.tolist(),
                                     "error": table.tolist()}
    return tables


# MODEL PARAMETERS FROM THE READINGS

def parameters(readings, mode, design, corner):
    """The model's plusargs for this corner and mode (model/cupfir_model.sv reads them by name)."""
    name = "fast" if mode else "slow"
    built = design["built"][name]
    integrators = readings["integrators"]
    currents = readings["currents"]
    comparator = readings["comparator"]
    band = 1.0 / PERIOD[mode] / (2 * 64)
    # fir_taps reads each tap against the main tap; the main tap is held at design against Rin
    fir = [built["fir"][0]] + [built["fir"][tap] * (1 + currents[f"tap{tap}_error_pct"] / 100)
                               for tap in (1, 2, 3)]
    regeneration = (comparator["delay_1mv_ns"] - comparator["delay_100mv_ns"]) * 1e-9 / np.log(100.0)
    params = {
        **{f"fir{tap}": value for tap, value in enumerate(fir)},
        "kc": built["kc"], "theta": built["theta"],
        "k1": design["components"]["k1"], "k2": design["components"]["k2"][name],
        "vref": corner["vref"], "rin": design["components"]["resistors"]["rin"],
        **{field: integrators[field] for field in ("g1", "p1", "c1", "d1", "a1", "b1",
                                                   "g2", "p2", "c2", "d2", "a2", "b2", "theta_gain")},
        # loop_ac runs at trim code 3, so its g1 and g2 hold the corner's RC product there
        "rc_gain": 1.0, "fit_code": 3,
        **{f"edge_{tap}": value for tap, value in zip(("f0", "f1", "f2", "f3", "kc"), readings["taps"]["edge"])},
        "tau_kc": design["components"]["tau"][name],
        "ota1_table": readings["tables"]["ota1_table"], "ota2_table": readings["tables"]["ota2_table"],
        "comp_delay": comparator["delay_1mv_ns"] * 1e-9, "comp_overdrive": 1e-3, "comp_regen": regeneration,
        "comp_offset": comparator["offset_mv"] * 1e-3, "comp_memory": comparator["memory_mv"] * 1e-3,
        "noise_density": float(np.sqrt(readings["noise"]["noise_in_band_v2"] / band)),
        "seed": 1,
    }
    return params


# TRIM PROCEDURE, FROM THE BITSTREAM ONLY

CODES = range(8)
NOMINAL_CODE = 3
TRIM_TONE = (19, 0.0)  # signal bin and phase of the tone that the code search listens to
# Other tones and phase, on which the chosen code is judged: the signal and in-band noise powers of
# three records of 2^15 are pooled, because one record scatters by more than a code's worth of SNDR
JUDGE_BINS = (53, 61, 45)
JUDGE_PHASE = 1.1
LARGEST_INPUT = 0.7  # of full scale, the largest input that the overload detector lets through untrimmed
SEARCH_SAMPLES = 2 ** 14  # a record of the code search; sndr itself is judged on 2^15
PEAK_SAMPLES = 2 ** 13


def in_band_noise_db(bits, signal_bin):
    signal, noise_power = loopsim.band_powers(bits, signal_bin, model.OSR)
    return 10 * np.log10(noise_power / signal)


def vertex(codes, noise_db):
    """Code at the vertex of a parabola fitted to noise against code, and its standard error."""
    codes = np.asarray(codes, dtype=float)
    design = np.column_stack([codes ** 2, codes, np.ones_like(codes)])
    fit, residual, *_ = np.linalg.lstsq(design, noise_db, rcond=None)
    a, b, _ = fit
    if a <= 0:
        best = float(codes[int(np.argmin(noise_db))])
        return best, float("inf")
    spread = float(residual[0]) / (len(codes) - 3) if len(residual) else 0.0
    covariance = spread * np.linalg.inv(design.T @ design)
    gradient = np.array([b / (2 * a * a), -1 / (2 * a), 0.0])
    return -b / (2 * a), float(np.sqrt(gradient @ covariance @ gradient))


def rc_code(params, mode):
    """The code whose bank brings int1's gain nearest to design, from the corner's measured g1."""
    units = [model_bank_units(mode, code) for code in CODES]
    gains = [params["g1"] * units[params["fit_code"]] / unit for unit in units]
    return int(np.argmin(np.abs(np.asarray(gains) - 1.0)))


def model_bank_units(mode, code):
    units = BANK_FIXED + code
    return units if mode else 4 * units


def trim_procedure(params, mode, folder):
    """The code that a user of the chip would pick, and the model's SNDR there and at the nominal code."""
    program = model.built_program()
    noise_db = []
    for code in CODES:
        bits = model.run(params, mode, folder / f"code_{code}", signal_bin=TRIM_TONE[0], phase=TRIM_TONE[1],
                         samples=SEARCH_SAMPLES, trim=code, program=program)
        noise_db.append(in_band_noise_db(bits, TRIM_TONE[0]))
    best, error = vertex(list(CODES), np.asarray(noise_db))
    chosen = int(np.clip(np.rint(best), 0, 7))
    sndr = {code: model.pooled(params, mode, folder / f"judge_{code}", bins=JUDGE_BINS, phases=(JUDGE_PHASE,),
                               trim=code, jobs=1, program=program)
            for code in sorted({chosen, NOMINAL_CODE})}
    _, trace = model.run(params, mode, folder / "largest", amplitude=LARGEST_INPUT, signal_bin=11,
                         samples=PEAK_SAMPLES, trim=chosen, program=program, trace=True)
    x1_volts = params["vref"] * params["k1"]
    y_volts = x1_volts * params["k2"]
    return {"sndr_db": sndr[chosen], "sndr_nominal_db": sndr[NOMINAL_CODE], "trim_code": chosen,
            "rc_code": rc_code(params, mode), "trim_vertex": best, "trim_vertex_se": error,
            "x1_peak_v": float(np.abs(trace[:, 3]).max() * x1_volts),
            "x2_peak_v": float(np.abs(trace[:, 2]).max() * y_volts)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    mode = int(float(os.environ["SIGNOFF_MODE"]))
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    design = blocks.design()
    corner = signoff_corner()
    readings = measure(folder, header, netlist, mode, design, corner)
    params = parameters(readings, mode, design, corner)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    result = trim_procedure(params, mode, folder / "model")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# block simulations and model runs: {used.ru_utime + used.ru_stime:.0f} CPU-s")
    return 0


if __name__ == "__main__":
    command.run(main)
