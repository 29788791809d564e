import argparse
import itertools
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from cupfir import ctloop, loopsim
from cupfir.loopsim import design_taps

ROOT = Path(__file__).resolve().parent.parent
ROOT_BLOCKS = ROOT / "cupfir" / "measured_blocks.json"

# LOOP TARGET
TARGET = np.array([0.0, 2.0, -1.0])  # 1/NTF - 1 = (2 z^-1 - z^-2) / (1 - z^-1)^2
SOLVE_LIMIT = 1e-9
UNITS = 10
RESIDUAL_LIMIT = 1e-3  # quantised sets further off than this lose SQNR

# OPERATING POINT
PERIOD = {"fast": 78.125e-9, "slow": 312.5e-9}
BANK_UNITS = {"fast": 16, "slow": 64}  # capacitor units at trim code 3
BANK_FIXED = 13  # fast-mode units that no trim bit switches
BANK_TRIM = (1, 2, 4)  # fast-mode units of trim0, trim1 and trim2
NOMINAL_CODE = 3
FULL_SCALE = 0.8  # V differential peak, equal to the DAC level
STATE_LIMIT = 0.5  # V differential peak
# The transistor runs use the nominal code at every corner, so the states are scaled at the
# untrimmed extremes of the RC product over the corners (rppd and cap_cmim at -40 and 125 C).
STATE_GAINS = (0.81, 1.25)
DUTIES = (0.48, 0.5, 0.52)
R_MAX = 300e3
UNIT_RESISTANCE = R_MAX  # largest unit the rule allows, so the capacitor banks stay smallest
FIR_FLOOR = 1 / UNITS  # one unit resistor

# R2 loads OTA1's output, so the compensation tap uses no more units than keep R2 above this. With
# the states scaled at the untrimmed corners 40 kOhm left two units, and int2 then stayed latched at
# its common-mode rail for 12 cycles after reset in the fast-mode pulse run at typ (loop_pulse).
R2_MIN = 30e3

# Beyond 0.8 of full scale the SQNR falls steeply and the y peak grows, so the states are scaled there.
LARGEST_INPUT = 0.8

# IDEAL MODEL RUNS
SAMPLES = 2 ** 15
SIGNAL_BINS = (37, 53, 71, 89, 109, 131, 151, 173)
PHASES = 4
OSR = 64

# KIT at the typical corner
SHEET = 260.0  # rppd, ohm/sq
CONTACT = 35e-6  # rppd, ohm m at each end
# The kit model widens rppd by 6 nm twice (its weff and the r3_cmc xw), so ngspice sees w + 12 nm.
WIDTH_GROWTH = 12e-9
HEAD_LENGTH = 0.86e-6
AREA_CAP = 90e-18 / 1e-12  # F/m^2
EDGE_CAP = 25e-18 / 1e-6  # F/m
SEGMENTS = 8
UNIT_WIDTH = 0.5e-6
SHORT_SEGMENT = 2e-6
MIM_AREA = 1.5e-3  # F/m^2
MIM_EDGE = 40e-12  # F/m


# KIT CORNERS OF THE RC PRODUCT
# rppd sheet resistance and its temperature coefficients, and the cap_cmim area factor and its
# coefficients, from the kit's corner and model cards (res_typ, res_bcs, res_wcs; cap_typ, cap_bcs,
# cap_wcs)
SHEET_CORNERS = {"typ": SHEET, "bcs": 234.0, "wcs": 286.0}
SHEET_TC = (170e-6, 0.4e-6)
MIM_CORNERS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
MIM_TC = (3.6e-6, 2e-9)
NOMINAL_TEMP = 27.0


def rc_gain(res, cap, temp):
    """Integrator gain against design for the kit's rppd and cap_cmim corners at a temperature."""
    def drift(coefficients, temp):
        step = temp - NOMINAL_TEMP
        return 1.0 + coefficients[0] * step + coefficients[1] * step * step
    sheet = SHEET_CORNERS[res] * drift(SHEET_TC, temp)
    area = MIM_CORNERS[cap] * drift(MIM_TC, temp)
    return SHEET_CORNERS["typ"] * MIM_CORNERS["typ"] / (sheet * area)


def bank_units(code):
    if code not in range(2 ** len(BANK_TRIM)):
        raise ValueError(f"trim code {code} is outside 0 to {2 ** len(BANK_TRIM) - 1}")
    return BANK_FIXED + sum(units for bit, units in enumerate(BANK_TRIM) if code >> bit & 1)


def trimmed_gain(gain, code):
    """Integrator gain with the bank at a code, for an RC product that alone gives gain."""
    return gain * bank_units(NOMINAL_CODE) / bank_units(code)


def best_code(gain):
    """The code that brings the integrator gain closest to 1, and the gain that it leaves."""
    code = min(range(2 ** len(BANK_TRIM)), key=lambda code: abs(math.log(trimmed_gain(gain, code))))
    return code, trimmed_gain(gain, code)


# SOLVE

def check_taps(taps):
    for tap in taps:
        if tap.integrator not in (1, 2) or not math.isfinite(tap.delay) or tap.delay < 0.0:
            raise ValueError(f"tap {tap.name} has integrator {tap.integrator} and delay {tap.delay}")
    fir = [tap.delay for tap in taps if tap.integrator == 1]
    if any(later <= earlier for earlier, later in zip(fir, fir[1:])):
        raise ValueError(f"FIR tap delays {fir} are not in increasing order")


def loop_matrix(taps, theta, tau=0.0):
    """B_CT: numerator coefficients of each tap's loop gain, one column a tap."""
    check_taps(taps)
    lags = np.arange(loopsim.support(tau))
    rows = [loopsim.pulse_response(tap, lags, theta, tau=tau)[1] for tap in taps]
    return loopsim.loop_numerators(rows).T


def _target(rows):
    target = np.zeros(rows)
    target[:TARGET.size] = TARGET
    return target


def solve(matrix):
    """Least-squares taps for B_CT f = b_DT, and the residual."""
    target = _target(matrix.shape[0])
    coefficients = np.linalg.lstsq(matrix, target, rcond=None)[0]
    return coefficients, np.linalg.norm(matrix @ coefficients - target)


def residual(taps, coefficients, theta):
    matrix = loop_matrix(taps, theta)
    return np.linalg.norm(matrix @ np.asarray(coefficients, dtype=float) - _target(matrix.shape[0]))


def check_solution(taps, coefficients, theta, limit=SOLVE_LIMIT):
    error = residual(taps, coefficients, theta)
    if not error <= limit:
        raise ValueError(f"taps {np.round(coefficients, 4).tolist()} miss the target loop gain "
                         f"by {error:.3g} (limit {limit:g})")
    return error


# FREE CHOICES

def edge_steps(fir):
    """Largest step of int1's DAC current at the falling and rising edge, in full NRZ taps."""
    history = np.array(list(itertools.product((-1, 1), repeat=3)))
    newer = history[:, 0] - history[:, 1]
    older = history[:, 1] - history[:, 2]
    falling = np.abs(fir[0] * newer + fir[2] * older).max() / 2
    rising = np.abs(fir[1] * newer + fir[3] * older).max() / 2
    return falling, rising


def largest_step(fir):
    return max(edge_steps(fir))


def best_on_line(theta):
    """Lowest largest step along the line of exact solutions at one theta."""
    matrix = loop_matrix(design_taps(), theta)
    particular = solve(matrix)[0]
    direction = np.linalg.svd(matrix)[2][-1]
    low, high = -np.inf, np.inf
    for start, slope in zip(particular[:4], direction[:4]):
        if abs(slope) < 1e-12:
            if start < FIR_FLOOR:
                return np.inf, particular
            continue
        bound = (FIR_FLOOR - start) / slope
        low, high = (max(low, bound), high) if slope > 0 else (low, min(high, bound))
    if low > high:
        return np.inf, particular
    result = minimize_scalar(lambda t: largest_step(particular + t * direction),
                             bounds=(low, high), method="bounded", options={"xatol": 1e-12})
    return result.fun, particular + result.x * direction


def exact_design():
    grid = np.arange(0.05, 1.5, 0.01)
    theta = grid[np.argmin([best_on_line(value)[0] for value in grid])]
    theta = minimize_scalar(lambda value: best_on_line(value)[0], bounds=(theta - 0.01, theta + 0.01),
                            method="bounded", options={"xatol": 1e-10}).x
    step, taps = best_on_line(theta)
    return {"theta": theta, "fir": taps[:4], "kc": taps[4], "step": step,
            "residual": check_solution(design_taps(), taps, theta)}


# QUANTISATION

def _best_kc(rest, column):
    """kc that takes the compensation column closest to what the FIR taps leave, and the distance."""
    kc = column @ rest / (column @ column)
    return np.linalg.norm(rest - kc * column), kc


def _best_theta(misfit, grid, tolerance):
    theta = grid[np.argmin([misfit(value)[0] for value in grid])]
    theta = minimize_scalar(lambda value: misfit(value)[0], bounds=(max(theta - 0.05, 0.0), theta + 0.05),
                            method="bounded", options={"xatol": tolerance}).x
    error, kc = misfit(theta)
    return theta, kc, error


def refit(counts, tau=0.0, duty=0.5):
    """theta and kc that bring a quantised FIR set closest to the target loop gain."""
    fir = np.asarray(counts, dtype=float) / UNITS

    def misfit(theta):
        matrix = loop_matrix(design_taps(duty), theta, tau)
        return _best_kc(_target(matrix.shape[0]) - matrix[:, :4] @ fir, matrix[:, 4])

    theta, kc, error = _best_theta(misfit, np.arange(0.0, 1.5, 0.05), 1e-12)
    return {"counts": [int(count) for count in counts], "fir": fir, "theta": theta, "kc": kc,
            "residual": error, "step": largest_step(fir), "tau": tau, "duty": duty}


def _aim(blocks, rows):
    """The target less what the measured loop showed beyond the model, so that the circuit meets it."""
    error = np.zeros(rows)
    measured = np.asarray(blocks.loop_error, dtype=float)[:rows]
    error[:measured.size] = measured
    return _target(rows) - error


def _joint_matrices(blocks, theta, duty):
    matrices = [ctloop.loop_matrix(blocks[mode], theta, duty) for mode in sorted(blocks)]
    rows = max(matrix.shape[0] for matrix in matrices)
    matrices = [np.vstack([matrix, np.zeros((rows - matrix.shape[0], 5))]) for matrix in matrices]
    return matrices, [_aim(blocks[mode], rows) for mode in sorted(blocks)]


def joint_residual(fir, kc, theta, blocks, duty=0.5):
    """Distance of every mode's measured loop from the target, for one tap set."""
    matrices, aims = _joint_matrices(blocks, theta, duty)
    weights = np.append(np.asarray(fir, dtype=float), kc)
    return np.linalg.norm(np.concatenate([aim - matrix @ weights for matrix, aim in zip(matrices, aims)]))


def refit_measured(counts, blocks, duty=0.5):
    """theta and kc that bring a quantised FIR set closest to the target in every mode given.

    blocks holds each mode's loop as measured on transistors (cupfir.ctloop.Blocks); with more than
    one mode the residuals of all of them count, as for a set that the modes share.
    """
    fir = np.asarray(counts, dtype=float) / UNITS

    def misfit(theta):
        matrices, aims = _joint_matrices(blocks, theta, duty)
        return _best_kc(np.concatenate([aim - matrix[:, :4] @ fir for matrix, aim in zip(matrices, aims)]),
                        np.concatenate([matrix[:, 4] for matrix in matrices]))

    theta, kc, error = _best_theta(misfit, np.arange(0.1, 1.2, 0.05), 1e-9)
    return {"counts": [int(count) for count in counts], "fir": fir, "theta": theta, "kc": kc,
            "residual": error, "step": largest_step(fir), "duty": duty, "measured": True}


def refit_modes(counts, blocks, duty=0.5):
    """theta and kc of each mode, refitted to that mode's measured loop alone.

    A switch shorts one segment of Rz and one of R2 in slow mode, so the modes need not share a
    set. One joint set left the fast mode 0.5 to 1.8 dB below its target loop.
    """
    return {mode: refit_measured(counts, {mode: blocks[mode]}, duty) for mode in PERIOD}


def quantised_design():
    candidates = [refit(counts) for counts in itertools.product(range(1, UNITS), repeat=4)
                  if sum(counts) == UNITS]
    close = [candidate for candidate in candidates if candidate["residual"] <= RESIDUAL_LIMIT]
    return min(close, key=lambda candidate: (round(candidate["step"], 9), candidate["residual"]))


# SCALING AND COMPONENTS

def settling_time(resistance, width, length):
    """First-order equivalent delay of a segmented rppd into a virtual ground.

    The kit lumps each segment's body capacitance at its ends, so the far-end current of the
    ladder lags by R C (N^2 - 1) / (6 N^2).
    """
    segment_length = length + HEAD_LENGTH
    capacitance = SEGMENTS * (AREA_CAP * segment_length * width + 2 * EDGE_CAP * (segment_length + width))
    return resistance * capacitance * (SEGMENTS ** 2 - 1) / (6 * SEGMENTS ** 2)


def segment_length(resistance, width):
    length = (resistance / SEGMENTS - 2 * CONTACT / width) * (width + WIDTH_GROWTH) / SHEET
    if length <= 0.0:
        raise ValueError(f"{resistance:.4g} ohm cannot be built of {SEGMENTS} segments {width:.3g} m wide")
    return length


def short_resistor(resistance):
    """Narrowest width on a 0.5 um step that keeps each segment at least 2 um long."""
    for steps in range(1, 41):
        width = steps * UNIT_WIDTH
        length = (resistance / SEGMENTS - 2 * CONTACT / width) * (width + WIDTH_GROWTH) / SHEET
        if length >= SHORT_SEGMENT:
            return width, length
    raise ValueError(f"no segment width gives {resistance:.4g} ohm")


def square_capacitor(capacitance):
    side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)
    return side


def unit_settling():
    """Unit resistor geometry and its settling time constant in seconds."""
    length = segment_length(UNIT_RESISTANCE, UNIT_WIDTH)
    return length, settling_time(UNIT_RESISTANCE, UNIT_WIDTH, length)


def state_peaks(design, amplitude, gains, phases, samples, tau):
    x1, y = 0.0, 0.0
    for gain, phase in itertools.product(gains, phases):
        x1_peak, y_peak = loopsim.simulate(design["fir"], design["kc"], design["theta"], amplitude,
                                           SIGNAL_BINS[0] * samples // SAMPLES, samples, gain=gain,
                                           tau=tau, phase=phase)[1:]
        x1, y = max(x1, x1_peak), max(y, y_peak)
    return x1, y


def _resistor(resistance):
    length = segment_length(resistance, UNIT_WIDTH)
    return (UNIT_WIDTH, length) if length >= SHORT_SEGMENT else short_resistor(resistance)


def mode_segment(resistance, width):
    """Length of the single segment that the mode switch shorts."""
    length = (resistance - 2 * CONTACT / width) * (width + WIDTH_GROWTH) / SHEET
    if length < SHORT_SEGMENT:
        raise ValueError(f"a mode segment of {resistance:.4g} ohm is shorter than {SHORT_SEGMENT:.3g} m "
                         f"at {width:.3g} m wide")
    return length


def switched_resistor(name, values):
    """Eight segments for the slow-mode value and one more that is shorted in slow mode."""
    step = values["fast"] - values["slow"]
    if step <= 0.0:
        raise ValueError(f"{name} is {values['fast']:.6g} ohm in fast mode and {values['slow']:.6g} in slow "
                         "mode; the netlist shorts its mode segment in slow mode, so fast must be larger")
    width, length = _resistor(values["slow"])
    for steps in range(int(round(width / UNIT_WIDTH)), 41):
        try:
            return width, length, steps * UNIT_WIDTH, mode_segment(step, steps * UNIT_WIDTH)
        except ValueError:
            continue
    raise ValueError(f"no width builds the {step:.4g} ohm mode segment of {name}")


def components(built):
    unit_length, tau = unit_settling()
    taus = {mode: tau / PERIOD[mode] for mode in PERIOD}

    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    peaks = [state_peaks(built[mode], LARGEST_INPUT, STATE_GAINS, phases, SAMPLES, taus[mode]) for mode in PERIOD]
    x1_peak, y_peak = max(peak[0] for peak in peaks), max(peak[1] for peak in peaks)
    k1 = STATE_LIMIT / (FULL_SCALE * x1_peak)
    rin = UNIT_RESISTANCE / UNITS
    capacitance = PERIOD["fast"] / (k1 * rin)

    # C2 = C1 at equal trim code, so k2 = k1 Rin / R2 = n_c / (10 kc)
    kc = {mode: built[mode]["kc"] for mode in PERIOD}
    comp_units = min(min(math.floor(STATE_LIMIT * UNITS * kc[mode] / (FULL_SCALE * k1 * y_peak)),
                         math.floor(kc[mode] * k1 * UNIT_RESISTANCE / R2_MIN)) for mode in PERIOD)
    if comp_units < 1:
        raise ValueError("int2 cannot be scaled with a single compensation unit")
    k2 = {mode: comp_units / (UNITS * kc[mode]) for mode in PERIOD}
    r2 = {mode: kc[mode] * k1 * UNIT_RESISTANCE / comp_units for mode in PERIOD}
    rz = {mode: built[mode]["theta"] * PERIOD["fast"] / capacitance for mode in PERIOD}

    # SEGMENTS
    r2_width, r2_length, r2_mode_width, r2_mode_length = switched_resistor("R2", r2)
    rz_width, rz_length, rz_mode_width, rz_mode_length = switched_resistor("Rz", rz)
    cu_side = square_capacitor(capacitance / BANK_UNITS["fast"])

    resistors = {"unit": UNIT_RESISTANCE, "rin": rin, "r2_fast": r2["fast"], "r2_slow": r2["slow"],
                 "rz_fast": rz["fast"], "rz_slow": rz["slow"], "comp_tap": UNIT_RESISTANCE / comp_units}
    for name, value in resistors.items():
        if value > R_MAX * (1 + 1e-12):
            raise ValueError(f"{name} is {value:.4g} ohm, above {R_MAX:.4g}")
    return {
        "resistors": resistors, "capacitance_fast": capacitance,
        "capacitance_slow": capacitance * BANK_UNITS["slow"] / BANK_UNITS["fast"],
        "unit_capacitance": capacitance / BANK_UNITS["fast"],
        "k1": k1, "k2": k2, "comp_units": comp_units, "tau_seconds": tau, "tau": taus,
        "x1_peak_volts": FULL_SCALE * k1 * x1_peak, "y_peak_volts": FULL_SCALE * k1 * min(k2.values()) * y_peak,
        "params": {"unit_seg_w": UNIT_WIDTH, "unit_seg_l": unit_length,
                   "r2_seg_w": r2_width, "r2_seg_l": r2_length,
                   "r2_mode_w": r2_mode_width, "r2_mode_l": r2_mode_length,
                   "rz_seg_w": rz_width, "rz_seg_l": rz_length,
                   "rz_mode_w": rz_mode_width, "rz_mode_l": rz_mode_length,
                   "cu_w": cu_side, "cu_l": cu_side},
    }


# SQNR

def textbook_sqnr(amplitude):
    """Equation 1.9 of the higher-order reference for L = 2, N = 1, OSR 64, at a sine of this amplitude.

    The formula's step is its full scale, while a one-bit DAC of +-1 steps by 2, so its full scale is
    twice ours and the amplitude is taken relative to 2.
    """
    order = 2
    peak = (6.02 + 1.76 + (20 * order + 10) * math.log10(OSR)
            - 10 * math.log10(math.pi ** (2 * order) / (2 * order + 1)))
    return peak + 20 * math.log10(amplitude / 2)


def pooled_sqnr(run, samples=SAMPLES, phases=PHASES):
    """SQNR from the signal and noise powers summed over several input bins and phases.

    run(signal_bin, phase) returns the bitstream of one record of the given length.
    """
    signal = noise = 0.0
    for signal_bin, phase in itertools.product(SIGNAL_BINS, 2 * np.pi * np.arange(phases) / phases):
        signal_bin = signal_bin * samples // SAMPLES
        powers = loopsim.band_powers(run(signal_bin, phase), signal_bin, OSR)
        signal, noise = signal + powers[0], noise + powers[1]
    return 10 * math.log10(signal / noise)


def average_sqnr(design, amplitude=0.5, duty=0.5, tau=0.0, gain=1.0, samples=SAMPLES, phases=PHASES):
    return pooled_sqnr(lambda signal_bin, phase: loopsim.simulate(
        design["fir"], design["kc"], design["theta"], amplitude, signal_bin, samples, duty=duty, gain=gain,
        tau=tau, phase=phase)[0], samples, phases)


# MEASURED BLOCKS

def read_blocks(path, loop_error=True):
    """Each mode's loop as measured at typ (make blocks), with the units' own settling on the kc tap.

    int1 is measured from the input pins through Rin, whose segments settle as the FIR units do, so
    only the kc tap, which int2 is not measured through, carries the unit's settling here. With
    loop_error the file must also hold the loop fitted to a sine run and the model's pulse for the
    same taps, and the difference of the two numerators goes into the blocks for the refit to aim off.
    """
    data = json.loads(Path(path).read_text())
    tau = unit_settling()[1]
    blocks = {}
    for mode in PERIOD:
        if mode not in data.get("modes", {}):
            raise ValueError(f"{path}: no measured blocks for {mode} mode")
        measured = data["modes"][mode]
        fields = {name: float(measured[name]) for name in ctloop.FIT_FIELDS}
        error = ()
        if loop_error:
            for name in ("loop_fit", "pulse_model"):
                if name not in measured:
                    raise ValueError(f"{path}: {mode} mode has no {name}")
            # Only the lags that the taps reach: later terms are the OTAs' leak, which the numerator
            # over an exact double pole leaves out.
            lags = ctloop.HISTORY + 1
            model = np.convolve(measured["pulse_model"], [1.0, -2.0, 1.0])[:lags]
            error = tuple(np.asarray(measured["loop_fit"], dtype=float)[:lags] - model)
        blocks[mode] = ctloop.Blocks(**fields, edge=tuple(float(edge) for edge in measured["edge"]),
                                     tau=(0.0, 0.0, 0.0, 0.0, tau / PERIOD[mode]), loop_error=error)
    return blocks


def measured_sqnr(design, blocks, amplitude=0.5, duty=0.5, samples=SAMPLES, phases=2):
    """average_sqnr on the loop with each block as measured."""
    return pooled_sqnr(lambda signal_bin, phase: ctloop.simulate(
        blocks, design["fir"], design["kc"], design["theta"], amplitude, signal_bin, samples, duty=duty,
        phase=phase)[0], samples, phases)


def design(blocks=None):
    exact = exact_design()

    # Counts are chosen on the ideal loop. theta and kc are then refitted for each mode: to its
    # blocks as measured where they are given, or else to its own tap settling at the latest falling
    # edge, because a late edge costs far more SQNR than an early one.
    quantised = quantised_design()
    tau = unit_settling()[1]
    ideal = {mode: refit(quantised["counts"], tau / PERIOD[mode], max(DUTIES)) for mode in PERIOD}
    built = ideal if blocks is None else refit_modes(quantised["counts"], blocks)
    parts = components(built)

    figures = {"exact": average_sqnr(exact)}
    for mode, duty in itertools.product(PERIOD, DUTIES):
        figures[f"{mode}_duty_{round(duty * 100)}"] = average_sqnr(built[mode], duty=duty, tau=parts["tau"][mode])
    figures["textbook"] = textbook_sqnr(0.5)
    return {"exact": exact, "quantised": quantised, "ideal": ideal, "built": built, "components": parts,
            "sqnr_db": figures}


# OUTPUT

def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def spice_text(result):
    parts = result["components"]
    built = result["built"]
    params = " ".join(f"{name}={value:.6e}" for name, value in parts["params"].items())
    resistors = parts["resistors"]
    lines = [
        "* Generated by python3 -m cupfir.taps, do not edit",
        f".param {params}",
        f"* R_u = {resistors['unit']:.6g} ohm, Rin = {resistors['rin']:.6g} ohm, n = "
        f"{' '.join(str(count) for count in built['fast']['counts'])}, n_c = {parts['comp_units']}",
        f"* C (fast, code 3) = {parts['capacitance_fast']:.6g} F, Cu = {parts['unit_capacitance']:.6g} F, "
        f"k1 = {parts['k1']:.6f}",
    ]
    for mode in PERIOD:
        lines.append(f"* {mode}: theta = {built[mode]['theta']:.6f}, kc = {built[mode]['kc']:.6f}, "
                     f"R2 = {resistors['r2_' + mode]:.6g} ohm, Rz = {resistors['rz_' + mode]:.6g} ohm, "
                     f"k2 = {parts['k2'][mode]:.6f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupfir.taps", description="FIR DAC taps of Cupfir")
    parser.add_argument("--spice", type=Path, required=True)
    parser.add_argument("--json", type=Path, required=True)
    parser.add_argument("--blocks", type=Path, help="blocks measured at typ (make blocks)")
    parser.add_argument("--measured-figures", action="store_true",
                        help="also the SQNR of the built taps on the loop with the measured blocks (a minute)")
    arguments = parser.parse_args(argv)
    blocks = None if arguments.blocks is None else read_blocks(arguments.blocks)
    result = design(blocks)
    if arguments.measured_figures:
        if blocks is None:
            raise SystemExit("error: --measured-figures needs --blocks")
        result["measured_sqnr_db"] = {mode: measured_sqnr(result["built"][mode], blocks[mode]) for mode in PERIOD}
        print(" ".join(f"{mode} {value:.2f} dB" for mode, value in result["measured_sqnr_db"].items()))
    for path in (arguments.spice, arguments.json):
        path.parent.mkdir(parents=True, exist_ok=True)
    arguments.spice.write_text(spice_text(result))
    arguments.json.write_text(json.dumps(_plain(result), indent=2) + "\n")


if __name__ == "__main__":
    main()
