"""SNDR of the whole modulator's sine run (benches/adc_sine.sp), against the loop models.

The record is the last 4096 decisions, read at the falling clock edges. A Hann window puts a
coherent tone into three bins; the band of OSR 64 is bins 2 to 32, so DC and its leakage stay out.
"""
import argparse
import json
from pathlib import Path

import numpy as np

from cupfir import command, bitstream, ctloop, gateoff, loopsim, taps

ROOT = gateoff.ROOT
DECK = ROOT / "benches" / "adc_sine.sp"
SAMPLES = 4096
SIGNAL_BIN = 9
AMPLITUDE = 0.5
SETTLE = 16 + 128  # reset and settling cycles of the deck, before the record
OSR = 64
EDGE_BINS = 8  # the top quarter of the band, where a detuned NTF shows first
MODEL_PHASES = 16


def hann_figures(bits, signal_bin=SIGNAL_BIN, osr=OSR):
    """SNDR, the harmonics and the noise in the top quarter of the band, from one record."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size % (2 * osr) or not np.all(np.isfinite(bits)):
        raise ValueError(f"expected a finite 1-D record of a multiple of {2 * osr} samples")
    band = bits.size // (2 * osr)
    if not 3 <= signal_bin <= band - 2:
        raise ValueError(f"signal bin {signal_bin} is not inside the band of {band} bins")
    power = np.abs(np.fft.rfft(bits * np.hanning(bits.size + 1)[:-1])) ** 2
    tone = slice(signal_bin - 1, signal_bin + 2)
    signal = power[tone].sum()
    inband = np.zeros(power.size, dtype=bool)
    inband[2:band + 1] = True
    inband[tone] = False
    noise = power[inband].sum()
    figures = {"sndr_db": 10 * np.log10(signal / noise)}
    for order in (2, 3):
        harmonic = order * signal_bin
        if harmonic + 1 <= band:
            figures[f"hd{order}_dbc"] = 10 * np.log10(power[harmonic - 1:harmonic + 2].sum() / signal)
    edge = np.zeros(power.size, dtype=bool)
    edge[band + 1 - EDGE_BINS:band + 1] = True
    edge &= inband
    figures["edge_noise_db"] = 10 * np.log10(power[edge].sum() / signal)
    return figures


def read_record(path, samples=SAMPLES):
    """The last decisions of a sine run, and the latest comparator decision in ns."""
    time, clock, stream, _, _, vdd, decision, _, _ = bitstream.read_wave(path)
    supply = bitstream.supply_level(vdd)
    settled = time[np.argmax(vdd >= 0.98 * supply)]
    bitstream.check_edges(path, time, clock, supply)
    delays = bitstream.decision_times(time, clock, decision, supply, settled)
    bits = bitstream.sample_bits(time, clock, stream, supply)[1]
    if bits.size < samples + SETTLE:
        raise ValueError(f"{path}: {bits.size} decisions, fewer than {samples} after {SETTLE} cycles")
    return bits[-samples:], float(delays.max() * 1e9)


def _stimulus(samples, phase):
    total = samples + SETTLE
    return total, SIGNAL_BIN * total / samples, phase


def ideal_bits(design, phase=0.0, samples=SAMPLES):
    total, signal_bin, phase = _stimulus(samples, phase)
    return loopsim.simulate(design["fir"], design["kc"], design["theta"], AMPLITUDE, signal_bin, total,
                            phase=phase)[0][-samples:]


def model_bits(design, blocks, phase=0.0, samples=SAMPLES):
    total, signal_bin, phase = _stimulus(samples, phase)
    return ctloop.simulate(blocks, design["fir"], design["kc"], design["theta"], AMPLITUDE, signal_bin, total,
                           phase=phase)[0][-samples:]


def reference_spread(make_bits, phases=MODEL_PHASES):
    """Mean and extremes of one record's SNDR over start phases: a single record scatters by about 1 dB."""
    values = [hann_figures(make_bits(2 * np.pi * index / phases))["sndr_db"] for index in range(phases)]
    return float(np.mean(values)), float(np.min(values)), float(np.max(values))


def run(mode, models, folder):
    """The sine deck at typ on the given sg13_lv cards; the kit's own cards stop it (R3.1)."""
    gateoff.write_run(gateoff.corner_settings("typ"), mode, models, folder, deck=DECK)
    status, text = gateoff.simulate(folder)
    if status != 0:
        raise ValueError(f"ngspice exited with {status}")
    gateoff.check_log(text)
    return folder / "sine_wave.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the sine run against the loop models")
    parser.add_argument("--mode", type=int, choices=(0, 1), required=True)
    parser.add_argument("--out", type=Path, required=True, help="run folder; figures.txt goes there")
    parser.add_argument("--models", type=Path, help="sg13_lv cards to run the deck on")
    parser.add_argument("--wave", type=Path, help="read this wave instead of running the deck")
    parser.add_argument("--taps", type=Path, default=ROOT / "build" / "taps.json")
    parser.add_argument("--blocks", type=Path, default=taps.ROOT_BLOCKS)
    args = parser.parse_args(argv)
    if args.wave is None:
        if args.models is None:
            raise ValueError("give --models to run the deck, or --wave to read a run")
        args.wave = run(args.mode, args.models, args.out.resolve())
    bits, worst = read_record(args.wave)
    figures = hann_figures(bits)
    figures["decision_worst_ns"] = worst
    design = json.loads(args.taps.read_text())["built"]["fast" if args.mode else "slow"]
    blocks = taps.read_blocks(args.blocks)["fast" if args.mode else "slow"]
    ideal = hann_figures(ideal_bits(design))
    figures["ideal_sndr_db"] = ideal["sndr_db"]
    figures["ideal_edge_noise_db"] = ideal["edge_noise_db"]
    figures["model_sndr_db"] = hann_figures(model_bits(design, blocks))["sndr_db"]
    figures["ideal_mean_db"], figures["ideal_min_db"], figures["ideal_max_db"] = reference_spread(
        lambda phase: ideal_bits(design, phase))
    figures["model_mean_db"], figures["model_min_db"], figures["model_max_db"] = reference_spread(
        lambda phase: model_bits(design, blocks, phase))
    lines = [f"{name} = {value:.3f}" for name, value in figures.items()]
    lines.append(f"# typ, mode {args.mode}, int1 extracted and the other blocks schematics, "
                 f"noiseless transient (device noise not included), "
                 f"{SAMPLES} samples, Hann window, -6 dBFS at bin {SIGNAL_BIN}")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    command.run(main)
