"""Block responses of the loop as measured on transistors, for the loop model of cupfir.ctloop.

loop_ac gives int1 and int2 in their own network against frequency; loop_pulse gives the tap edges
against the clock and the loop's sampled response to one decision, which checks the model; a short
cut of the sine deck gives the loop as it runs, closed, fitted as cupfir.loopfit fits the records.
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from cupfir import command, bitstream, ctloop, gateoff, loopfit

ROOT = gateoff.ROOT
AC_DECK = ROOT / "benches" / "loop_ac.sp"
PULSE_DECK = ROOT / "benches" / "loop_pulse.sp"
SINE_DECK = ROOT / "benches" / "adc_sine.sp"
CUT_SAMPLES = 384
PERIOD = {0: 312.5e-9, 1: 78.125e-9}
FULL_SCALE = 0.8
# The fit spans the band to the clock frequency: the sampled loop hardly sees the response above it.
FIT_BAND = (0.002, 1.0)
FIT_ERROR_LIMIT = 0.05
TAPS = ("f0", "f1", "f2", "f3", "kc")
DRIVERS = {"f0": "xf0_1", "f1": "xf1_1", "f2": "xf2_1", "f3": "xf3_1", "kc": "xkc_1"}
PULSE_FLIP = 20  # cycle of the flipped decision, as in the deck
PULSE_LENGTH = 20


# INTEGRATORS FROM THE AC RUN

def int1_model(x, s):
    g, p, c, d, a, b = x
    return g / (s + p) * (1 + c * s + d * s * s) / (1 + a * s + b * s * s)


def int2_model(x, s):
    g, p, theta, c, d, a, b = x
    return (g / (s + p) + theta) * (1 + c * s + d * s * s) / (1 + a * s + b * s * s)


def _fit(model, s, response, starts, theta=None):
    """Least squares over the relative error; leaks and poles are kept stable.

    In int2 a zero c near theta can stand in for theta itself, so theta is held within half of its
    designed value, which Rz and C2 built within their tolerance never leave.
    """
    def residual(x):
        error = model(x, s) / response - 1
        return np.concatenate([error.real, error.imag])
    size = len(starts[0])
    low = np.full(size, -np.inf)
    high = np.full(size, np.inf)
    low[[1, -2, -1]] = 0.0
    if theta is not None:
        low[2], high[2] = 0.5 * theta, 1.5 * theta
    best = min((least_squares(residual, np.clip(start, low, high), bounds=(low, high)) for start in starts),
               key=lambda result: result.cost)
    return best.x, float(np.abs(model(best.x, s) / response - 1).max())


def fit_integrators(path, period, k1, k2, theta):
    """int1 and int2 as measured, normalised to the designed k1, k2 and theta, and the fit's worst error."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5:
        raise ValueError(f"{path}: expected columns frequency h1 (re, im) h2 (re, im)")
    frequency = data[:, 0]
    s = 2j * np.pi * frequency * period
    inside = (frequency * period > FIT_BAND[0]) & (frequency * period < FIT_BAND[1])
    if inside.sum() < 20:
        raise ValueError(f"{path}: too few frequencies inside the fit band")
    s = s[inside]
    # both integrators invert; the sign of the low-frequency response is taken out
    h1 = (data[inside, 1] + 1j * data[inside, 2]) / k1
    h2 = (data[inside, 3] + 1j * data[inside, 4]) / k2
    h1 *= np.sign(np.real(h1[0] * s[0]))
    h2 *= np.sign(np.real(h2[0] * s[0]))
    starts = [(c, 0.0, a, b) for c in (-0.1, 0.0, 0.1) for a in (0.01, 0.1, 0.3) for b in (0.0, 0.001, 0.01)]
    one, error_one = _fit(int1_model, s, h1, [(1.0, 0.001) + start for start in starts])
    two, error_two = _fit(int2_model, s, h2, [(1.0, 0.001, theta) + start for start in starts], theta)
    return {"g1": one[0], "p1": one[1], "c1": one[2], "d1": one[3], "a1": one[4], "b1": one[5],
            "g2": two[0], "p2": two[1], "theta_gain": two[2] / theta, "c2": two[3], "d2": two[4],
            "a2": two[5], "b2": two[6], "fit_error_int1": error_one, "fit_error_int2": error_two}


# TAP EDGES AND THE SAMPLED RESPONSE FROM THE PULSE RUN

def read_pulse(path, columns):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return data


def tap_edges(base, period, supply, duty=0.5):
    """Start of each tap's drive after its ideal instant, in periods, from the P and N drivers' mean.

    The ideal instant is the clock edge that launches the tap; each driver output crosses half the
    reference where the tap's current starts to change. Also the P against N skew, in periods.
    """
    time, clock = base[:, 0], base[:, 1]
    rising = bitstream.crossings(time, clock, supply / 2, rising=True)
    falling = bitstream.crossings(time, clock, supply / 2, rising=False)
    edges, skews = [], []
    for number, tap in enumerate(TAPS):
        launch = falling if tap in ("f0", "f2", "kc") else rising
        delays = []
        for side in (0, 1):
            driver = base[:, 5 + 2 * number + side]
            level = (driver.max() + driver.min()) / 2
            changes = np.sort(np.concatenate([bitstream.crossings(time, driver, level, True),
                                              bitstream.crossings(time, driver, level, False)]))
            changes = changes[changes > time[-1] / 4]
            if len(changes) < 4:
                raise ValueError(f"tap {tap} driver switches {len(changes)} times in the run")
            lag = [change - launch[launch < change].max() for change in changes]
            delays.append(np.median(lag))
        edges.append((delays[0] + delays[1]) / 2 / period)
        skews.append((delays[0] - delays[1]) / period)
    return edges, skews


def sampled_response(base, flip, period, supply, k1, k2):
    """y at the rising edges after the flipped decision, per unit decision, normalised."""
    def at_edges(data):
        rising = bitstream.crossings(data[:, 0], data[:, 1], supply / 2, rising=True)
        return rising, np.interp(rising, data[:, 0], data[:, 3])
    edges, y_base = at_edges(base)
    edges_flip, y_flip = at_edges(flip)
    if len(edges) != len(edges_flip) or np.abs(edges - edges_flip).max() > 1e-12:
        raise ValueError("the two pulse runs have different clock edges")
    start = int(np.argmin(np.abs(edges - (PULSE_FLIP + 0.5) * period)))
    if start + PULSE_LENGTH > len(edges):
        raise ValueError("the pulse run ends too early")
    # the flipped decision goes from -1 to +1, a step of 2, and the taps subtract
    return -(y_flip - y_base)[start:start + PULSE_LENGTH] / (FULL_SCALE * k1 * k2) / 2


# RUNS

def design():
    return json.loads((ROOT / "build" / "taps.json").read_text())


def run_deck(deck, mode, cards, folder):
    gateoff.write_run(gateoff.corner_settings("typ"), mode, cards, folder, deck=deck)
    status, text = gateoff.simulate(folder)
    if status != 0:
        raise ValueError(f"{deck.name} in mode {mode}: ngspice exited with {status}")
    gateoff.check_log(text)


def closed_loop(mode, out, models, k1, k2):
    """Numerator of the loop fitted to a short sine run, its residual and its outliers."""
    out.mkdir(parents=True, exist_ok=True)
    text = SINE_DECK.read_text()
    record = ".param samples = 4096"
    if record not in text:
        raise ValueError(f"{SINE_DECK.name} has no line '{record}' to shorten")
    deck = out / "adc_sine_cut.sp"
    deck.write_text(text.replace(record, f".param samples = {CUT_SAMPLES}"))
    run_deck(deck, mode, models, out)
    _, y, _, u, bits = loopfit.edge_samples(out / "sine_wave.txt", k1, k2)
    numerator, _, residual, outliers = loopfit.fit(y, bits, u)
    return numerator, residual, len(outliers)


def measure(mode, out, models):
    """loop_ac on the kit's cards and loop_pulse with the gate current off, at typ, and their readings."""
    built = design()
    name = "fast" if mode else "slow"
    k1, k2 = built["components"]["k1"], built["components"]["k2"][name]
    theta = built["built"][name]["theta"]
    period = PERIOD[mode]
    kit_models = gateoff.kit_root() / "libs.tech" / "ngspice" / "models"
    run_deck(AC_DECK, mode, kit_models, out / "loop_ac")
    run_deck(PULSE_DECK, mode, models, out / "loop_pulse")
    results = fit_integrators(out / "loop_ac" / "loop_ac.txt", period, k1, k2, theta)
    base = read_pulse(out / "loop_pulse" / "pulse_base.txt", 15)
    flip = read_pulse(out / "loop_pulse" / "pulse_flip.txt", 5)
    supply = float(gateoff.corner_settings("typ")["vdd"])
    results["edge"], results["skew"] = tap_edges(base, period, supply)
    results["pulse"] = sampled_response(base, flip, period, supply, k1, k2).tolist()
    numerator, residual, outliers = closed_loop(mode, out / "loop_cut", models, k1, k2)
    results["loop_fit"] = numerator.tolist()
    results["loop_fit_residual"] = residual
    results["loop_fit_outliers"] = outliers
    return {name: (float(value) if np.isscalar(value) else [float(item) for item in value])
            for name, value in results.items()}


def model_pulse(results, mode, built, length=PULSE_LENGTH):
    """The loop model's sampled response to one decision, for the taps that the blocks were measured with."""
    name = "fast" if mode else "slow"
    blocks = ctloop.Blocks(**{field: results[field] for field in ctloop.FIT_FIELDS},
                           edge=tuple(results["edge"]), tau=(0.0, 0.0, 0.0, 0.0, built["components"]["tau"][name]))
    taps_of_mode = built["built"][name]
    rows = ctloop.pulse_rows(blocks, taps_of_mode["theta"], samples=length)
    return np.append(taps_of_mode["fir"], taps_of_mode["kc"]) @ rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the loop's blocks on transistors at typ")
    parser.add_argument("--models", type=Path, required=True, help="sg13_lv cards with the gate current off")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--json", type=Path, required=True)
    args = parser.parse_args(argv)
    built = design()
    data = {"generated_by": "python3 -m cupfir.blocks (make blocks); do not edit",
            "corner": "typ", "source": "schematic",
            "measured_with": {"counts": built["built"]["fast"]["counts"],
                              "comp_units": built["components"]["comp_units"],
                              **{name: {"theta": built["built"][name]["theta"], "kc": built["built"][name]["kc"]}
                                 for name in ("fast", "slow")}},
            "modes": {}}
    worst = 0.0
    modes = ((1, "fast"), (0, "slow"))
    with ProcessPoolExecutor(len(modes)) as pool:
        runs = [pool.submit(measure, mode, args.out.resolve() / name, args.models) for mode, name in modes]
        measured = [run.result() for run in runs]
    for (mode, name), results in zip(modes, measured):
        predicted = model_pulse(results, mode, built)
        results["pulse_model"] = predicted.tolist()
        results["pulse_misfit"] = float(np.abs(predicted - results["pulse"]).max())
        data["modes"][name] = results
        worst = max(worst, results["fit_error_int1"], results["fit_error_int2"])
        print(f"{name}: " + ", ".join(f"{key} = {value:.5g}" for key, value in results.items() if np.isscalar(value)))
        print(f"{name}: numerator measured {np.round(np.convolve(results['pulse'], [1, -2, 1])[:6], 4).tolist()}, "
              f"model {np.round(np.convolve(predicted, [1, -2, 1])[:6], 4).tolist()}, "
              f"closed loop {np.round(results['loop_fit'][:6], 4).tolist()}")
    args.json.write_text(json.dumps(data, indent=1) + "\n")
    if worst > FIT_ERROR_LIMIT:
        print(f"error: the integrator fit misses the measured response by {worst:.3f}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    command.run(main)
