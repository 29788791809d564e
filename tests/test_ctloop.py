import json
import math

import numpy as np
import pytest

from cupfir import blocks, ctloop, loopfit, loopsim, sine, taps
from cupfir.loopsim import design_taps
from test_taps import instances

FIR, KC, THETA = np.array([0.3, 0.3, 0.3, 0.1]), 2.27, 0.40
MEASURED = ctloop.Blocks(g1=0.97, c1=-0.03, d1=-0.012, a1=0.08, b1=0.005, g2=0.986, c2=-0.05,
                         d2=0.0003, a2=0.07, b2=0.0097, theta_gain=1.06, edge=(0.006,) * 5,
                         tau=(0.0, 0.0, 0.0, 0.0, 0.036))


# IDEAL BLOCKS GIVE THE TAP SCRIPT'S LOOP

@pytest.mark.parametrize("theta, tau", [(0.4, 0.0), (0.25, 0.036), (0.8, 0.1)])
def test_ideal_loop_matrix_matches_tap_script(theta, tau):
    ideal = ctloop.Blocks(tau=(tau,) * 5)
    expected = taps.loop_matrix(design_taps(), theta, tau)
    found = ctloop.loop_matrix(ideal, theta)
    rows = max(expected.shape[0], found.shape[0])
    pad = [np.vstack([matrix, np.zeros((rows - matrix.shape[0], 5))]) for matrix in (expected, found)]
    assert np.abs(pad[0] - pad[1]).max() < 1e-9


def test_ideal_bits_match_tap_script():
    tau = 0.036
    ideal = ctloop.Blocks(tau=(tau,) * 5)
    bits = ctloop.simulate(ideal, FIR, KC, THETA, 0.5, 37, 2 ** 13, duty=0.52, phase=0.3)[0]
    expected = loopsim.simulate(FIR, KC, THETA, 0.5, 37, 2 ** 13, duty=0.52, tau=tau, phase=0.3)[0]
    assert np.mean(bits == expected) > 0.999


def test_numerator_loop_matches_tap_script():
    numerator = ctloop.loop_matrix(ctloop.IDEAL, THETA) @ np.append(FIR, KC)
    bits = loopfit.simulate(numerator, [], THETA, 0.5, 37, 2 ** 13)
    expected = loopsim.simulate(FIR, KC, THETA, 0.5, 37, 2 ** 13)[0]
    assert np.array_equal(bits, expected)


def test_numerator_must_not_reach_its_own_sample():
    with pytest.raises(ValueError, match="own sample"):
        loopfit.simulate([0.1, 2.0, -1.0], [], THETA, 0.5, 37, 2 ** 12)


# MEASURED BLOCKS

def _integrate(blocks, weights, theta, periods, steps):
    """y at whole periods after one decision, by Euler steps through the block equations."""
    numerator, denominator = ctloop.integrator_one(blocks)
    one = ctloop._ss(numerator, denominator)
    numerator, denominator = ctloop.integrator_two(blocks, theta * blocks.theta_gain)
    two = ctloop._ss(numerator, denominator)
    delays = np.asarray(ctloop.tap_delays()) + np.asarray(blocks.edge)
    state_one = np.zeros(one[0].shape[0])
    state_two = np.zeros(two[0].shape[0])
    current = np.zeros(5)
    sampled = []
    step = 1.0 / steps
    for period in range(periods):
        for count in range(steps):
            time = period + count * step
            drive = ((time >= delays) & (time < delays + 1.0)).astype(float)
            lags = np.asarray(blocks.tau)
            current = np.where(lags > 0, current + step * (drive - current) / np.where(lags > 0, lags, 1.0), drive)
            into_one = -(weights[:4] @ current[:4])
            x1 = (one[2] @ state_one).item()
            into_two = x1 - weights[4] * current[4]
            if count == 0:
                sampled.append((two[2] @ state_two).item() + two[3] * into_two)
            state_one = state_one + step * (one[0] @ state_one + one[1].ravel() * into_one)
            state_two = state_two + step * (two[0] @ state_two + two[1].ravel() * into_two)
    return np.array(sampled)


def test_pulse_response_matches_integration():
    weights = np.append(FIR, KC)
    found = -(weights @ ctloop.pulse_rows(MEASURED, THETA, samples=8))
    expected = _integrate(MEASURED, weights, THETA, 8, 4000)
    assert np.abs(found - expected).max() < 0.01 * np.abs(expected).max()


def test_measured_blocks_detune_the_loop():
    numerator = ctloop.loop_matrix(MEASURED, THETA) @ np.append(FIR, KC)
    ideal = ctloop.loop_matrix(ctloop.Blocks(tau=(0.036,) * 5), THETA) @ np.append(FIR, KC)
    assert abs(numerator[3]) > 5 * abs(ideal[3])


def test_refit_with_ideal_blocks_is_the_plain_refit():
    ideal = {"fast": ctloop.IDEAL, "slow": ctloop.IDEAL}
    plain = taps.refit([3, 3, 3, 1])
    measured = taps.refit_measured([3, 3, 3, 1], ideal)
    assert measured["theta"] == pytest.approx(plain["theta"], abs=1e-5)
    assert measured["kc"] == pytest.approx(plain["kc"], abs=1e-5)


@pytest.fixture(scope="module")
def measured_design():
    return taps.design(taps.read_blocks(taps.ROOT_BLOCKS))


def test_refit_to_measured_blocks_keeps_the_rules(measured_design):
    resistors = measured_design["components"]["resistors"]
    assert max(resistors.values()) <= taps.R_MAX * (1 + 1e-12)
    assert min(resistors["r2_fast"], resistors["r2_slow"]) >= taps.R2_MIN
    for mode in taps.PERIOD:
        assert measured_design["built"][mode]["counts"] == measured_design["quantised"]["counts"]


def test_comp_dac_holds_the_count_of_the_build(measured_design):
    # make build takes the taps from the measured blocks, so their count is the one to hold
    found = instances("comp_dac.spice", r"xkc()_(\d+)([pn])\s")
    for side in "pn":
        assert found.get(("", side)) == set(range(1, measured_design["components"]["comp_units"] + 1)), side


JOINT_TAPS = taps.ROOT / "tests" / "cases" / "blocks_joint_taps.json"


def test_refit_brings_the_measured_loop_closer():
    # blocks measured with one set of theta and kc for both modes (make blocks before the modes
    # had their own set); the committed blocks were measured with the refitted sets themselves
    data = json.loads(JOINT_TAPS.read_text())
    taken = data["measured_with"]
    measured = taps.read_blocks(JOINT_TAPS, loop_error=False)
    refitted = taps.refit_modes(taken["counts"], measured)
    for mode in taps.PERIOD:
        built = refitted[mode]
        before = taps.joint_residual(np.asarray(taken["counts"]) / taps.UNITS, taken["kc"], taken["theta"],
                                     {mode: measured[mode]})
        after = taps.joint_residual(built["fir"], built["kc"], built["theta"], {mode: measured[mode]})
        assert after == pytest.approx(built["residual"], rel=1e-6)
        assert after < 0.8 * before, mode


def test_own_set_per_mode_beats_the_joint_set(measured_design):
    measured = taps.read_blocks(taps.ROOT_BLOCKS)
    counts = measured_design["quantised"]["counts"]
    joint = taps.refit_measured(counts, measured)
    for mode in taps.PERIOD:
        own = measured_design["built"][mode]
        shared = taps.joint_residual(joint["fir"], joint["kc"], joint["theta"], {mode: measured[mode]})
        assert own["residual"] <= shared + 1e-9, mode
    assert measured_design["built"]["fast"]["theta"] > measured_design["built"]["slow"]["theta"]


# FIT OF THE AC RUN

def test_fit_recovers_known_integrators(tmp_path):
    period, k1, k2, theta = 78.125e-9, 0.19, 0.13, 0.4
    frequency = np.logspace(3, np.log10(2e8), 300)
    s = 2j * np.pi * frequency * period
    true_one = (0.97, 5e-4, -0.03, -0.012, 0.08, 0.005)
    true_two = (0.986, 1.4e-4, 0.42, -0.05, 3e-4, 0.07, 0.0097)
    h1 = -k1 * blocks.int1_model(true_one, s)
    h2 = -k2 * blocks.int2_model(true_two, s)
    path = tmp_path / "loop_ac.txt"
    rows = np.column_stack([frequency, h1.real, h1.imag, h2.real, h2.imag])
    np.savetxt(path, rows, header="frequency h1 h1 h2 h2", comments="")
    found = blocks.fit_integrators(path, period, k1, k2, theta)
    assert found["fit_error_int1"] < 1e-4 and found["fit_error_int2"] < 1e-4
    assert found["g1"] == pytest.approx(0.97, rel=1e-3)
    assert found["g2"] == pytest.approx(0.986, rel=1e-3)
    assert found["theta_gain"] == pytest.approx(0.42 / 0.4, rel=1e-3)


def test_fit_rejects_a_short_file(tmp_path):
    path = tmp_path / "loop_ac.txt"
    path.write_text("frequency h1 h1\n1e3 1 2\n")
    with pytest.raises(ValueError):
        blocks.fit_integrators(path, 78.125e-9, 0.19, 0.13, 0.4)


def test_committed_blocks_read_back():
    data = json.loads((taps.ROOT_BLOCKS).read_text())
    assert "generated_by" in data
    measured = taps.read_blocks(taps.ROOT_BLOCKS)
    assert set(measured) == set(taps.PERIOD)
    for mode in taps.PERIOD:
        assert data["modes"][mode]["fit_error_int1"] < blocks.FIT_ERROR_LIMIT
        assert data["modes"][mode]["fit_error_int2"] < blocks.FIT_ERROR_LIMIT


def _numerators(path):
    """Measured and modelled loop numerators of a blocks file, for the taps that it was measured with."""
    data = json.loads(path.read_text())
    measured = taps.read_blocks(path, loop_error=False)
    taken = data["measured_with"]
    found = {}
    for mode in taps.PERIOD:
        # files measured before each mode had its own set hold one theta and kc
        settings = taken[mode] if mode in taken else taken
        weights = np.append(np.asarray(taken["counts"]) / taps.UNITS, settings["kc"])
        model = ctloop.loop_matrix(measured[mode], settings["theta"]) @ weights
        pulse = np.convolve(data["modes"][mode]["pulse"], [1.0, -2.0, 1.0])[:6]
        found[mode] = (model[:6], pulse)
    return found


@pytest.mark.parametrize("path", [
    taps.ROOT_BLOCKS,
    taps.ROOT / "tests" / "cases" / "blocks_before_cure.json",
    JOINT_TAPS])
def test_model_predicts_the_measured_pulse(path):
    for mode, (model, pulse) in _numerators(path).items():
        assert np.abs(model - pulse).max() < 0.06, mode


def test_model_shows_the_ringing_of_int2_before_the_cure():
    before = _numerators(taps.ROOT / "tests" / "cases" / "blocks_before_cure.json")
    after = _numerators(taps.ROOT_BLOCKS)
    # the compensation tap's step through Rz has not settled at the next sample
    assert abs(before["fast"][0][3]) > 0.5 and abs(before["fast"][1][3]) > 0.5
    assert abs(after["fast"][0][3]) < 0.1 and abs(after["fast"][1][3]) < 0.1
    for numerators in (before, after):
        assert abs(numerators["slow"][0][3]) < 0.1


# SINE READING

def test_hann_sndr_of_sine_in_white_noise():
    samples, signal_bin, amplitude, sigma = 4096, 9, 0.5, 1e-3
    rng = np.random.default_rng(5)
    time = np.arange(samples)
    record = amplitude * np.sin(2 * np.pi * signal_bin * time / samples + 0.4) + rng.normal(0, sigma, samples)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 31 / (samples / 2)))
    assert sine.hann_figures(record, signal_bin)["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_hann_finds_a_third_harmonic():
    samples, signal_bin = 4096, 9
    time = np.arange(samples)
    record = 0.5 * np.sin(2 * np.pi * signal_bin * time / samples) + 5e-4 * np.sin(2 * np.pi * 27 * time / samples)
    figures = sine.hann_figures(record, signal_bin)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(5e-4 / 0.5), abs=0.1)


@pytest.mark.parametrize("record, signal_bin", [(np.zeros(4000), 9), (np.zeros(4096), 32), (np.full(4096, np.nan), 9)])
def test_hann_rejects_bad_records(record, signal_bin):
    with pytest.raises(ValueError):
        sine.hann_figures(record, signal_bin)


# FIT OF A RUN'S LOOP

def test_loop_fit_recovers_a_known_numerator():
    numerator = np.array([0.0, 1.95, -1.40, 0.60, -0.25, 0.0, 0.0])
    samples, theta = 3000, 0.4
    omega = 2 * np.pi * 7 / samples
    forced = loopsim.input_response(np.arange(samples), 0.5, omega, 0.0, theta)[1]
    u = 0.5 * np.sin(omega * np.arange(samples))
    bits, y = np.ones(samples), np.zeros(samples)
    previous = older = 0.0
    for n in range(samples):
        reach = min(n, numerator.size - 1)
        accumulated = 2 * previous - older + bits[n - reach:n][::-1] @ numerator[1:reach + 1]
        y[n] = forced[n] - accumulated
        bits[n] = 1.0 if y[n] >= 0 else -1.0
        older, previous = previous, accumulated
    found, products, residual, outliers = loopfit.fit(y, bits, u)
    assert np.abs(found - numerator).max() < 0.01
    assert max(abs(value) for _, value in products) < 0.002


def test_refit_aims_off_what_the_measured_loop_showed():
    ideal = {"fast": ctloop.Blocks()}
    counts = (3, 3, 3, 1)
    plain = taps.refit_measured(counts, ideal)
    error = (0.0, 0.01, -0.04, 0.01)
    aimed = taps.refit_measured(counts, {"fast": ctloop.Blocks(loop_error=error)})
    # the aimed set's model lands on the target less the error, not on the target
    matrix = ctloop.loop_matrix(ctloop.Blocks(), aimed["theta"])
    numerator = matrix @ np.append(aimed["fir"], aimed["kc"])
    assert numerator[2] == pytest.approx(-1.0 + 0.04, abs=0.01)
    assert aimed["theta"] != pytest.approx(plain["theta"], abs=1e-3)
    assert taps.joint_residual(aimed["fir"], aimed["kc"], aimed["theta"], {"fast": ctloop.Blocks(loop_error=error)}) \
        == pytest.approx(aimed["residual"], rel=1e-6)


def test_closed_loop_cut_needs_the_record_length_line(monkeypatch, tmp_path):
    deck = tmp_path / "adc_sine.sp"
    deck.write_text("title\n.param samples = 2048\n.end\n")
    monkeypatch.setattr(blocks, "SINE_DECK", deck)
    with pytest.raises(ValueError, match="to shorten"):
        blocks.closed_loop(1, tmp_path / "cut", tmp_path, 0.14, 0.12)


def test_committed_blocks_hold_the_closed_loop():
    data = json.loads(taps.ROOT_BLOCKS.read_text())
    for mode in taps.PERIOD:
        numerator = data["modes"][mode]["loop_fit"]
        assert numerator[0] == 0.0 and 1.5 < numerator[1] < 2.5 and -1.5 < numerator[2] < -0.5, mode
        assert data["modes"][mode]["loop_fit_residual"] < 0.01
