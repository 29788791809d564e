import argparse
import io
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cupfir import bitstream, command, gateoff

ROOT = Path(__file__).resolve().parent.parent
MODES = {1: "fast", 0: "slow"}
CLOCK = {1: 12.8e6, 0: 3.2e6}  # Hz
OSR = 64
SPECTRUM_SAMPLES = 2 ** 15
SPECTRUM_BIN = 37
SPECTRUM_AMPLITUDE = 0.5  # of full scale, -6 dBFS
SWEEP_SAMPLES = 2 ** 14
SWEEP_BIN = 19
SWEEP_LEVELS = (-60, -50, -40, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2, -1, 0)  # dBFS
CORNERS = ("typ", "slow", "fast")
RUNS = tuple(f"{corner}_mode_{mode}" for corner in CORNERS for mode in (0, 1))
KIT_CARDS = "kit's cards"
GATE_OFF = "gate current off"
WIDTH = 8.0  # inches at 100 dpi
DPI = 100
JOBS = 2


# MEASUREMENTS

def spectrum_dbfs(bits):
    """One-sided spectrum of a record with a Hann window, where a full-scale sine on a bin reads 0 dB."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 2 * OSR or not np.all(np.isfinite(bits)):
        raise ValueError(f"expected a finite 1-D record of at least {2 * OSR} samples")
    window = np.hanning(bits.size + 1)[:-1]
    magnitude = np.abs(np.fft.rfft(bits * window))

    # the Hann window's coherent gain is one half
    return 20 * np.log10(np.maximum(magnitude, 1e-15) / (bits.size / 4))


def frequencies(samples, mode):
    return np.arange(samples // 2 + 1) * CLOCK[mode] / samples


def band_edge(mode):
    return CLOCK[mode] / (2 * OSR)


def amplitude(level_dbfs):
    if not -200 <= level_dbfs <= 0:
        raise ValueError(f"level {level_dbfs} dBFS is outside -200 to 0")
    return 10 ** (level_dbfs / 20)


def level_points(lines):
    """Applied level and triangular reading of each level, both of full scale, from cupfir.bitstream's figures."""
    values = dict(lines)
    points = []
    number = 1
    while f"level{number}_applied" in values:
        try:
            points.append((float(values[f"level{number}_applied"]), float(values[f"level{number}_reading"])))
        except (KeyError, ValueError) as problem:
            raise ValueError(f"level {number} has no valid reading ({problem})") from None
        number += 1
    if not points or not all(math.isfinite(value) for point in points for value in point):
        raise ValueError("no level readings")
    return points


def wave_choice(run, signoff_runs, gateoff_runs):
    """The adc wave of a run and its cards, signoff's where the kit's cards ran through, else the
    stand-in's, or no wave and the reason."""
    if not gateoff.stopped_runs(signoff_runs, [run]):
        return signoff_runs / run / "adc_wave.txt", KIT_CARDS, None
    wave = gateoff_runs / run / "adc_wave.txt"
    if wave.is_file():
        return wave, GATE_OFF, None
    if (signoff_runs / run / "run.log").is_file():
        return None, None, "stopped on the kit's cards, no stand-in run"
    return None, None, "not run"


def dc_transfer(signoff_runs, gateoff_runs, read=bitstream.figures):
    """Level points of every run that has a wave, and the runs without one with the reason."""
    found, missing = {}, {}
    for run in RUNS:
        wave, cards, reason = wave_choice(run, signoff_runs, gateoff_runs)
        if wave is None:
            missing[run] = reason
            continue
        try:
            found[run] = (cards, level_points(read(wave)))
        except (ValueError, OSError) as problem:
            missing[run] = f"{cards}: {problem}"
    return found, missing


# MODEL RUNS

def model_params(path):
    from cupfir import model

    data = model.read_params(path) if path else {}
    return {mode: model.mode_params(data, mode) for mode in MODES}


def model_records(params, folder, trim, jobs=JOBS):
    """Spectrum records at -6 dBFS and the amplitude sweep of both modes, two model runs at a time."""
    from cupfir import model

    folder = Path(folder)
    program = model.built_program()
    cases = [("spectrum", mode, SPECTRUM_AMPLITUDE, SPECTRUM_BIN, SPECTRUM_SAMPLES) for mode in MODES]
    cases += [("sweep", mode, amplitude(level), SWEEP_BIN, SWEEP_SAMPLES) for mode in MODES for level in SWEEP_LEVELS]

    def one(index):
        kind, mode, size, signal_bin, samples = cases[index]
        bits = model.run(params[mode], mode, folder / f"{kind}_{MODES[mode]}_{index}", amplitude=size,
                         signal_bin=signal_bin, samples=samples, trim=trim, program=program)
        return bits, model.figures(bits, signal_bin)["sndr_db"]

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, range(len(cases))))
    spectra, sweep = {}, {mode: [] for mode in MODES}
    for (kind, mode, size, _, _), (bits, sndr) in zip(cases, results):
        if kind == "spectrum":
            spectra[mode] = (bits, float(sndr))
        else:
            sweep[mode].append((20 * math.log10(size), float(sndr)))
    return spectra, sweep


# LABELS

def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def commit():
    return git("describe", "--always", "--dirty") or "no git commit"


def model_commit():
    from cupfir import model

    # The model can be present before it is committed, and the picture must say so.
    sources = [str(path.relative_to(ROOT)) for path in (*model.SOURCES, Path(model.__file__))]
    if git("status", "--porcelain", "--untracked-files=all", "--", *sources):
        return f"{commit()} with uncommitted model sources"
    return commit()


def model_label(params_path, params, trim):
    loop = f"parameters of {Path(params_path).name}" if params_path else "ideal loop"
    densities = {params[mode].get("noise_density", 0.0) for mode in MODES}
    if max(densities) > 0:
        noise = "input noise from the parameter file, an estimate from .noise"
    else:
        noise = "no circuit noise"
    return f"Real-number model, {loop}, trim code {trim}, {noise}. Plotted by cupfir.datasheet (make datasheet) at {model_commit()}."


def run_label(run):
    corner, mode = run.split("_mode_")
    return f"{corner}, {MODES[int(mode)]} mode"


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path, note):
    from PIL import Image

    figure.text(0.01, 0.01, note, fontsize=7, ha="left", va="bottom", wrap=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)

    # a palette keeps each picture at a few tens of kB
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    print(f"wrote {path}")


def plot_spectra(spectra, note, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(WIDTH, 6.4), sharey=True)
    figure.subplots_adjust(left=0.09, right=0.97, top=0.93, bottom=0.14, hspace=0.38)
    for axis, mode in zip(axes, MODES):
        bits, sndr = spectra[mode]
        power = spectrum_dbfs(bits)
        frequency = frequencies(bits.size, mode)
        axis.semilogx(frequency[1:], power[1:], lw=0.5, color="C0" if mode else "C1",
                      label=f"{MODES[mode]} mode, {CLOCK[mode] / 1e6:g} MHz clock: SNDR {sndr:.1f} dB")
        axis.axvspan(frequency[1], band_edge(mode), color="0.85", zorder=0, label=f"band, {band_edge(mode) / 1e3:g} kHz")
        axis.set_xlim(frequency[1], frequency[-1])
        axis.set_ylim(-160, 5)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("dBFS")
        axis.legend(loc="upper left", fontsize=8)
    figure.suptitle(f"Model output spectrum at -6 dBFS, Hann window, 2^{int(math.log2(SPECTRUM_SAMPLES))} samples")
    save(figure, path, note)
    plt.close(figure)


def plot_sweep(sweep, note, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(WIDTH, 4.6))
    figure.subplots_adjust(left=0.09, right=0.97, top=0.91, bottom=0.2)
    for mode in MODES:
        levels, sndr = zip(*sweep[mode])
        axis.plot(levels, sndr, "o-" if mode else "s--", ms=4, color="C0" if mode else "C1",
                  label=f"{MODES[mode]} mode, {band_edge(mode) / 1e3:g} kHz band")
    axis.plot([-6], [68], "kx", ms=8, mew=1.5, label="sndr row: at least 68 dB at -6 dBFS")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_xlim(min(SWEEP_LEVELS) - 2, 2)
    axis.legend(loc="upper left", fontsize=8)
    figure.suptitle(f"Model SNDR against input amplitude, Hann window, 2^{int(math.log2(SWEEP_SAMPLES))} samples a point")
    save(figure, path, note)
    plt.close(figure)


def plot_dc(found, missing, note, path):
    plt = pyplot()
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(WIDTH, 4.8))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.91, bottom=0.3, wspace=0.3)
    markers = {"typ": "o", "slow": "v", "fast": "^"}
    transfer.plot([-1, 1], [-1, 1], color="0.6", lw=0.8)
    worst = 1.0
    for run, (cards, points) in found.items():
        corner, mode = run.split("_mode_")
        color = "C0" if mode == "1" else "C1"
        face = color if cards == KIT_CARDS else "none"
        applied, reading = np.array(points).T
        percent = (reading - applied) * 100
        worst = max(worst, float(np.abs(percent).max()))
        style = dict(marker=markers[corner], ms=6, ls="none", mec=color, mfc=face)
        transfer.plot(applied, reading, **style)
        error.plot(applied, percent, label=f"{run_label(run)}, {cards}", **style)
    error.axhline(1.0, color="k", ls=":", lw=1, label="dc_track row, 1 %FS")
    error.axhline(-1.0, color="k", ls=":", lw=1)
    for axis in (transfer, error):
        axis.set_xlim(-1, 1)
        axis.set_xticks(np.linspace(-1, 1, 5))
        axis.set_xlabel("applied DC level (of full scale)")
    transfer.set_ylim(-1, 1)
    transfer.set_yticks(np.linspace(-1, 1, 5))
    transfer.set_ylabel("bitstream reading (of full scale)")
    error.set_ylim(-1.2 * worst, 1.2 * worst)
    error.set_ylabel("reading less applied (%FS)")
    figure.legend(*error.get_legend_handles_labels(), loc="lower left", bbox_to_anchor=(0.01, 0.08),
                  fontsize=7, ncol=3, frameon=False)
    figure.suptitle("DC transfer on transistors, extracted int1, triangular window of 128 samples")
    if missing:
        note += " No reading: " + "; ".join(f"{run_label(run)} ({reason})" for run, reason in missing.items()) + "."
    save(figure, path, note)
    plt.close(figure)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupfir.datasheet", description="plots of the datasheet")
    parser.add_argument("--params", type=Path, help="model parameter JSON, as the model bench writes; without it the ideal loop")
    parser.add_argument("--trim", type=int, default=3, choices=range(8))
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--signoff-runs", type=Path, default=ROOT / "build" / "signoff" / "cupfir" / "spec" / "adc")
    parser.add_argument("--gateoff-runs", type=Path, default=ROOT / "build" / "gateoff")
    parser.add_argument("--waves-from", default="the last signoff run and make gateoff of this work tree",
                        help="the run that made the adc waves, as the plot should name it")
    parser.add_argument("--only", choices=("model", "dc"), help="make only the model's plots or only the DC transfer")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    if args.only != "dc":
        params = model_params(args.params)
        spectra, sweep = model_records(params, args.work, args.trim, args.jobs)
        note = model_label(args.params, params, args.trim)
        plot_spectra(spectra, note, args.out / "model_spectrum.png")
        plot_sweep(sweep, note, args.out / "model_sndr.png")
        for mode in MODES:
            print(f"{MODES[mode]} mode: SNDR {spectra[mode][1]:.2f} dB at -6 dBFS")

    if args.only != "model":
        found, missing = dc_transfer(args.signoff_runs, args.gateoff_runs)
        for run, reason in missing.items():
            print(f"{run}: no DC reading ({reason})", file=sys.stderr)
        if not found:
            raise ValueError("no adc run has a wave to read; run signoff or make gateoff first")
        note = (f"adc bench waves of {args.waves_from}, read by cupfir.bitstream. Filled markers are runs on the "
                f"kit's cards, open ones runs with the gate current off where the kit's cards stopped. "
                f"Plotted by cupfir.datasheet (make datasheet) at {commit()}.")
        plot_dc(found, missing, note, args.out / "dc_transfer.png")
    return 0


if __name__ == "__main__":
    command.run(main)
