import json
from dataclasses import replace

import numpy as np
import pytest
from scipy.linalg import expm

from cupfir import ctloop, loopsim, model, taps

BEFORE_CURE = taps.ROOT / "tests" / "cases" / "blocks_before_cure.json"
PERIOD = {1: 78.125, 0: 312.5}  # ns
# "ideal, with the units' settling" and "all of them" in the loop tuning notes
NOTED = {1: (69.95, 68.79), 0: (70.38, 70.31)}


def before_cure():
    """The pre-cure blocks with the unit's settling on every tap, as the notes' rows were made, and their taps."""
    data = json.loads(BEFORE_CURE.read_text())["measured_with"]
    fir = np.asarray(data["counts"]) / taps.UNITS
    blocks = taps.read_blocks(BEFORE_CURE, loop_error=False)
    settling = taps.unit_settling()[1]
    for mode, name in model.MODES.items():
        blocks[mode] = replace(blocks.pop(name), tau=(settling / taps.PERIOD[name],) * 5)
    return blocks, fir, data["kc"], data["theta"]


# CTLOOP'S EQUATIONS FROM THE MODEL'S START

def ctloop_from_reset(count, blocks, fir, kc, theta, amplitude, omega, phase, duty, first, bits=None):
    """y at count decisions of cupfir.ctloop.system started as the model starts, and its decisions.

    The loop is released on the falling edge half a period before its first decision at first
    (periods from the start of the run), with every tap at -1. The input is taken as the model
    takes it, linear between its values at the clock edges, so the ctloop oscillator is turned into
    a ramp whose first state is u and whose second is the ramp's slope. Given bits, the loop is
    driven by them instead of its own decisions.
    """
    sys = ctloop.system(blocks, fir, kc, theta, omega=0.0, amplitude=1.0)
    ramp = sys.oscillator.start
    sys.A[ramp, ramp + 1] = 1.0
    size = sys.A.shape[0]
    augmented = np.zeros((size + 5, size + 5))
    augmented[:size, :size] = sys.A
    augmented[:size, size:] = sys.B

    def step(span):
        exponential = expm(augmented * span)
        return exponential[:size, :size], exponential[:size, size:]

    def u(time):
        return amplitude * np.sin(omega * (first + time) + phase)

    # SEGMENTS of a period, cut at the falling edge and at every tap switch
    delays = np.asarray(ctloop.tap_delays(duty)) + np.asarray(blocks.edge)
    cuts = np.unique(np.round(np.concatenate([[0.0, duty, 1.0], np.mod(delays, 1.0)]), 12))
    segments = []
    for begin, end in zip(cuts[:-1], cuts[1:]):
        lags = np.floor((begin + end) / 2 - delays).astype(int)  # decision of each tap, from n
        segments.append((begin, end, lags, *step(end - begin)))

    start = -(1.0 - duty)
    state = np.zeros(size)
    state[:sum(1 for value in blocks.tau if value > 0.0)] = -1.0
    state[ramp], state[ramp + 1] = u(start), (u(0.0) - u(start)) / (1.0 - duty)
    state = step(1.0 - duty)[0] @ state + step(1.0 - duty)[1] @ -np.ones(5)

    decided = np.empty(count)
    y = np.empty(count)
    for n in range(count):
        before = n - 1 + segments[-1][2]
        drive = np.where(before >= 0, decided[np.maximum(before, 0)], -1.0)
        y[n] = (sys.Cy @ state)[0] + (sys.Dy @ drive)[0]
        decided[n] = (1.0 if y[n] >= 0.0 else -1.0) if bits is None else bits[n]
        for begin, end, lags, transition, gain in segments:
            if begin in (0.0, duty):
                half = duty if begin == 0.0 else 1.0 - duty
                state[ramp], state[ramp + 1] = u(n + begin), (u(n + begin + half) - u(n + begin)) / half
            taken = n + lags
            drive = np.where(taken >= 0, decided[np.maximum(taken, 0)], -1.0)
            state = transition @ state + gain @ drive
    return y, decided


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.verilate_model(tmp_path_factory.mktemp("model"))


# THE TWO SIMULATORS

def test_icarus_and_verilator_give_the_same_bits(program, tmp_path):
    # every effect on: the fitted integrators of the blocks before the cure, a curved OTA1 error table
    # with slewing, comparator offset, memory and delay, noise and jitter, a trim code off the fit's
    blocks, fir, kc, theta = before_cure()
    params = model.block_params(blocks[0], fir, kc, theta)
    table = {"current": [-2e-5, 0.0, 2e-5], "voltage": [-0.4, 0.0, 0.4],
             "error": [[2e-4, -1e-4, 3e-4], [0.0, 0.0, 0.0], [-3e-4, 1e-4, -2e-4]]}
    params.update({"ota1_table": table, "ota1_imax": 2e-5, "comp_offset": 1e-3, "comp_memory": 5e-4,
                   "comp_delay": 2e-9, "noise_density": 4e-8, "jitter": 5e-12, "seed": 5})
    icarus = model.compile_model(tmp_path / "icarus")
    runs = [model.run(params, 0, tmp_path / name, samples=4096, signal_bin=19, trim=6, trace=True, program=binary)
            for name, binary in (("icarus", icarus), ("verilator", program))]
    # the same decisions at the same times; the states differ in their last digits, from the two
    # simulators' floating-point code (about 1e-11 in the first run of this test)
    assert np.array_equal(runs[0][0], runs[1][0])
    assert np.array_equal(runs[0][1][:, :2], runs[1][1][:, :2])
    assert np.abs(runs[0][1][:, 2:] - runs[1][1][:, 2:]).max() < 1e-9


# IDEAL LOOP

def test_ideal_model_stays_below_the_textbook_sqnr(program, tmp_path):
    bits = model.run({}, 1, tmp_path, program=program)
    sndr = model.figures(bits)["sndr_db"]
    # Higher-order Delta-Sigma Modulators and ABCD Matrix Modeling, Section 1.1, equation 1.9
    textbook = taps.textbook_sqnr(model.AMPLITUDE)
    assert textbook == pytest.approx(73.2, abs=0.05)
    assert 66.0 < sndr < textbook


# AGREEMENT WITH CTLOOP

@pytest.mark.parametrize("mode", [1, 0])
def test_model_is_ctloop_bit_for_bit(mode, program, tmp_path):
    # Each step of the model is exact for the linear loop, so its y differs from ctloop's only by
    # rounding, and every decision is ctloop's unless y falls within that of zero.
    blocks, fir, kc, theta = before_cure()
    samples, signal_bin, phase = 16384, 37, 0.3
    params = model.block_params(blocks[mode], fir, kc, theta)
    _, trace = model.run(params, mode, tmp_path, model.AMPLITUDE, signal_bin, samples, phase, trace=True,
                         program=program)
    omega = 2 * np.pi * signal_bin / samples
    y, bits = ctloop_from_reset(len(trace), blocks[mode], fir, kc, theta, model.AMPLITUDE, omega, phase, 0.5,
                                trace[0, 0] / PERIOD[mode])
    assert len(trace) > samples
    assert np.array_equal(bits > 0, trace[:, 1] > 0)
    assert np.abs(y - trace[:, 2]).max() < 1e-6


@pytest.mark.parametrize("mode", [1, 0])
def test_sampled_pulse_response_matches_ctloop(mode, program, tmp_path):
    blocks, fir, kc, theta = before_cure()
    params = model.block_params(blocks[mode], fir, kc, theta)
    length, flip = 24, 20
    base = np.array([1.0 if n % 2 else -1.0 for n in range(flip + length)])
    flipped = base.copy()
    flipped[flip] = 1.0
    traces = [model.run(params, mode, tmp_path / name, 0.0, samples=64, trace=True, decisions=decisions,
                        program=program)[1] for name, decisions in (("base", base), ("flip", flipped))]
    pulse = -(traces[1][flip:flip + length, 2] - traces[0][flip:flip + length, 2]) / 2
    expected = np.append(fir, kc) @ ctloop.pulse_rows(blocks[mode], theta, samples=length)
    assert np.abs(pulse - expected).max() < 1e-9 * np.abs(expected).max()

    # and the pulse run of the circuit itself, as the loop model predicts it (cupfir.ctloop tests)
    measured = json.loads(BEFORE_CURE.read_text())["modes"][model.MODES[mode]]["pulse"]
    numerator = np.convolve(pulse, loopsim.DOUBLE_POLE)[:6]
    assert np.abs(numerator - np.convolve(measured, loopsim.DOUBLE_POLE)[:6]).max() < 0.06


# R4.3: THE LOSS OF THE CIRCUIT BEFORE THE CURE

@pytest.mark.parametrize("mode", [1, 0])
def test_model_reproduces_the_loss_before_the_cure(mode, program, tmp_path):
    # The ideal side is the notes' own figure, since the model is that loop bit for bit (above); only
    # the circuit's side is run, with the notes' estimator (eight bins, two phases, 2^15 samples).
    blocks, fir, kc, theta = before_cure()
    params = model.block_params(blocks[mode], fir, kc, theta)
    phases = 2 * np.pi * np.arange(2) / 2
    figure = model.pooled(params, mode, tmp_path, taps.SIGNAL_BINS, phases, program=program)
    ideal, circuit = NOTED[mode]
    assert ideal - figure == pytest.approx(ideal - circuit, abs=1.0)


# EFFECTS

def test_trim_scales_both_integrators_as_the_bank(program, tmp_path):
    # code 7 switches in 20 units where code 3 has 16 (fast mode), in both banks
    length, flip = 16, 12
    base = np.array([1.0 if n % 2 else -1.0 for n in range(flip + length)])
    flipped = base.copy()
    flipped[flip] = 1.0
    fir, kc, theta = np.array([0.3, 0.3, 0.3, 0.1]), 2.5, 0.4
    params = model.block_params(ctloop.IDEAL, fir, kc, theta)
    traces = [model.run(params, 1, tmp_path / name, 0.0, samples=64, trim=7, trace=True, decisions=decisions,
                        program=program)[1] for name, decisions in (("base", base), ("flip", flipped))]
    pulse = -(traces[1][flip:flip + length, 2] - traces[0][flip:flip + length, 2]) / 2
    trimmed = ctloop.Blocks(g1=16 / 20, g2=16 / 20)
    expected = np.append(fir, kc) @ ctloop.pulse_rows(trimmed, theta, samples=length)
    assert np.abs(pulse - expected).max() < 1e-9 * np.abs(expected).max()


def test_comparator_threshold_leans_away_from_its_last_decision(program, tmp_path):
    offset, memory, k1, k2 = 2e-3, 1e-3, 0.14, 0.12
    params = {"comp_offset": offset, "comp_memory": memory, "k1": k1, "k2": k2}
    _, trace = model.run(params, 1, tmp_path, samples=2048, trace=True, program=program)
    volts = trace[:, 2] * model.FULL_SCALE * k1 * k2
    previous = np.concatenate([[0.0], trace[:-1, 1]])
    threshold = offset + np.where(previous > 0, memory, -memory)
    assert np.array_equal(trace[:, 1] > 0, volts >= threshold)
    # both thresholds were met by inputs between them
    assert np.sum(np.abs(volts - offset) < memory) > 5


def test_ota1_error_table_acts_on_every_resistor_of_its_virtual_ground(program, tmp_path):
    # a flat error e moves int1's input current by (1 + sum f) e / Rin, an input offset of -2 e
    error = 4e-3
    table = {"current": [-1e-3, 1e-3], "voltage": [-1.0, 1.0], "error": [[error, error], [error, error]]}
    bits = model.run({"ota1_table": table}, 1, tmp_path, amplitude=0.0, samples=8192, program=program)
    assert np.mean(bits) == pytest.approx(-2 * error / model.FULL_SCALE, abs=5e-4)
    assert "table clamps 0 and 0" in (tmp_path / "model.log").read_text()


def test_slewing_limits_the_first_integrator(program, tmp_path):
    # the full-scale current is 0.8 V / 60 kOhm = 13.3 uA a side; int1 takes up to about twice that
    free = model.run({"steps": 8}, 1, tmp_path / "free", samples=8192, signal_bin=19, program=program)
    wide = model.run({"ota1_imax": 1e-3}, 1, tmp_path / "wide", samples=8192, signal_bin=19, program=program)
    tight = model.run({"ota1_imax": 15e-6}, 1, tmp_path / "tight", samples=8192, signal_bin=19, program=program)
    assert np.array_equal(free, wide)
    assert "slewing steps 0 and 0" in (tmp_path / "wide" / "model.log").read_text()
    assert "slewing steps 0 and 0" not in (tmp_path / "tight" / "model.log").read_text()
    assert model.figures(tight, 19)["sndr_db"] < model.figures(free, 19)["sndr_db"] - 3.0


def test_input_noise_density_sets_the_in_band_noise(program, tmp_path):
    density = 2e-6  # V/rtHz
    bits = model.run({"noise_density": density, "seed": 7}, 1, tmp_path, program=program)
    # noise in the bins that the Hann reading counts: 2 to 256, less the tone's three
    bins = model.SAMPLES // (2 * model.OSR) - 1 - 3
    noise = density ** 2 * 12.8e6 / 2 * bins / (model.SAMPLES / 2)
    signal = (model.AMPLITUDE * model.FULL_SCALE) ** 2 / 2
    quantisation = signal / 10 ** (69.0 / 10)
    expected = 10 * np.log10(signal / (noise + quantisation))
    # 252 bins of a Hann window read a white noise within about 0.3 dB
    assert model.figures(bits)["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_clock_jitter_moves_the_charge_of_each_tap(program, tmp_path):
    # Each edge's shift times the drive changes that it launches is an input error, white since the
    # shifts are independent: f0 and f2 share the falling edge, f1 and f3 the rising one.
    jitter, period = 400e-12, PERIOD[1] * 1e-9
    bits = model.run({"jitter": jitter, "seed": 3}, 1, tmp_path, program=program)
    change = np.diff(bits)
    falling = 0.3 * change[1:] + 0.3 * change[:-1]
    rising = 0.3 * change[1:] + 0.1 * change[:-1]
    variance = (np.mean(falling ** 2) + np.mean(rising ** 2)) * (jitter / period) ** 2
    bins = model.SAMPLES // (2 * model.OSR) - 1 - 3
    noise = model.FULL_SCALE ** 2 * variance * bins / (model.SAMPLES / 2)
    signal = (model.AMPLITUDE * model.FULL_SCALE) ** 2 / 2
    expected = 10 * np.log10(signal / (noise + signal / 10 ** (69.0 / 10)))
    assert model.figures(bits)["sndr_db"] == pytest.approx(expected, abs=1.0)


# RESET AND OVERLOAD

def test_release_and_overload_follow_the_reset_logic(program, tmp_path):
    _, trace = model.run({}, 1, tmp_path / "normal", samples=256, trace=True, program=program)
    # rst_n rises a quarter period into cycle 4; the loop is released 16 periods later on a falling
    # edge and decides first on the rising edge after it
    assert trace[0, 0] == pytest.approx(21 * PERIOD[1])

    _, trace = model.run({}, 1, tmp_path / "overload", amplitude=0.0, offset=1.2, samples=512, trace=True,
                         program=program)
    # Past full scale the loop sticks at one decision. The detector trips on 17 equal values of bs, by
    # which time the comparator has decided 18 times, and clears the loop for 17 periods; the next
    # decision comes half a period after the release.
    gaps = np.round(np.diff(trace[:, 0]) / PERIOD[1], 9)
    bursts = np.diff(np.flatnonzero(gaps > 1.0))
    assert set(gaps) == {1.0, 18.0}
    assert np.all(trace[:, 1] == 1.0)
    assert len(bursts) > 5 and np.all(bursts == 18)
