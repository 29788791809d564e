import numpy as np
import pytest

from cupfir import bitstream


def first_order_bits(level, count, start=0.0):
    state, bits = start, []
    for _ in range(count):
        bit = 1.0 if state >= 0 else -1.0
        state += level - bit
        bits.append(bit)
    return np.array(bits)


def waveform(levels, cycles, period=1e-7, supply=1.2, points=40):
    """Clock, bs launched just after each rising edge, and a stepped input."""
    bits = np.concatenate([first_order_bits(level, cycles) for level in levels])
    applied = np.repeat(levels, cycles)
    time = np.arange(len(bits) * points) * period / points
    cycle = (time // period).astype(int)
    phase = (time % period) / period
    clock = np.where(phase < 0.5, supply, 0.0)
    # the rising edge takes two time steps, as a resolved ramp does
    clock[np.arange(time.size) % points == 0] = supply / 2
    # bs changes 5% of a period after the rising edge
    launched = np.where(phase >= 0.05, cycle, cycle - 1)
    bs = np.where(bits[np.clip(launched, 0, None)] > 0, supply, 0.0)
    vin = applied[cycle] * 0.8
    return time, clock, bs, vin, np.full_like(time, 0.8), supply


def decision_wave(delays, period=1e-7, supply=1.2, points=2000):
    """Clock and a comparator output that flips every cycle, each flip delays[k] after the rising edge.

    The clock starts low, half a period before the first rising edge.
    """
    time = (np.arange((len(delays) + 0.5) * points) - points // 2) * period / points
    cycle = np.floor(time / period).astype(int)
    phase = time - cycle * period
    clock = np.where(phase / period < 0.5, supply, 0.0)
    clock[cycle < 0] = 0.0
    settled = phase >= np.concatenate([[0.0], delays])[cycle + 1]
    level = np.where(settled, cycle % 2, (cycle - 1) % 2)
    return time, clock, level * supply, supply


def test_weights_are_a_symmetric_triangle():
    weights = bitstream.triangular_weights()
    assert len(weights) == 128
    assert weights.sum() == pytest.approx(1.0)
    assert weights[63] == weights[64] == weights.max()
    assert weights[0] == pytest.approx(weights[63] / 64)


def test_known_mean_of_a_first_order_stream():
    for level in (0.3, -0.55):
        bits = first_order_bits(level, 128)
        assert bitstream.triangular_mean(bits) == pytest.approx(level, abs=0.01)


def test_mean_rejects_garbled_input():
    with pytest.raises(ValueError):
        bitstream.triangular_mean(np.ones(127))
    with pytest.raises(ValueError):
        bitstream.triangular_mean(np.full(128, 0.5))


def test_samples_on_the_falling_edge():
    time, clock, bs, vin, vref, supply = waveform([0.3], 140)
    edges, bits = bitstream.sample_bits(time, clock, bs, supply)
    assert np.allclose(np.diff(edges), 1e-7)
    assert edges[0] == pytest.approx(0.5e-7, abs=3e-9)
    assert np.array_equal(bits[:130], first_order_bits(0.3, 140)[:130])


def test_stepped_input_gives_each_level():
    levels = [0.25, -0.5, 0.7]
    results = bitstream.dc_errors(*waveform(levels, 200))
    for (applied, reading, error), level in zip(results, levels):
        assert applied == pytest.approx(level)
        assert reading == pytest.approx(level, abs=0.015)
        assert error < 1.5


def write_wave(path, time, clock, bs, vin, vref, supply, x1=None, x2=None):
    zero = np.zeros_like(time)
    columns = [time, clock, bs, vin, vref, np.full_like(time, supply), bs,
               zero if x1 is None else x1, zero if x2 is None else x2]
    np.savetxt(path, np.column_stack(columns), header=bitstream.COLUMNS, comments="")
    return path


def test_worst_level_is_reported_in_either_order(capsys, tmp_path):
    for levels in ([0.25, -0.5, 0.7], [0.7, -0.5, 0.25]):
        time, clock, bs, vin, vref, supply = waveform(levels, 200)
        # an offset on one level only makes it the worst
        vin = vin + np.where(np.isclose(vin, 0.7 * 0.8), 0.02 * 0.8, 0.0)
        path = write_wave(tmp_path / "wave.txt", time, clock, bs, vin, vref, supply)
        bitstream.main([str(path)])
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert 1.5 < float(lines["dc_error_pct"]) < 3.5


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(ValueError):
        bitstream.read_wave(tmp_path / "absent.txt")
    path = tmp_path / "nan.txt"
    path.write_text(bitstream.COLUMNS + "\n" + "0 nan 0 0 0.8 1.2 0 0 0\n" * 20)
    with pytest.raises(ValueError):
        bitstream.read_wave(path)
    time, clock, bs, vin, vref, supply = waveform([0.3, -0.3], 200)
    with pytest.raises(ValueError, match="3 input levels"):
        bitstream.dc_errors(time, clock, bs, vin, vref, supply)


def test_wave_without_the_state_columns_fails(tmp_path):
    path = tmp_path / "seven.txt"
    path.write_text("time clk bs vin vref vdd dq\n" + "0 0 0 0 0.8 1.2 0\n" * 20)
    with pytest.raises(ValueError, match="dq x1 x2"):
        bitstream.read_wave(path)


def test_state_peaks_from_the_first_window_on(tmp_path):
    time, clock, bs, vin, vref, supply = waveform([0.25, -0.5, 0.7], 200)
    period = 1e-7
    # a start-up excursion before the first window, then known peaks of either sign
    x1 = np.where(time < 20 * period, 0.9, 0.0)
    x1[np.argmin(np.abs(time - 450 * period))] = -0.31
    x2 = np.zeros_like(time)
    x2[np.argmin(np.abs(time - 150 * period))] = 0.12
    x2[np.argmin(np.abs(time - 520 * period))] = -0.05
    figures = dict(bitstream.figures(write_wave(tmp_path / "wave.txt", time, clock, bs, vin, vref, supply, x1, x2)))
    assert float(figures["x1_peak_v"]) == pytest.approx(0.31)
    assert float(figures["x2_peak_v"]) == pytest.approx(0.12)


def test_a_stepped_clock_edge_fails_the_reading(tmp_path):
    time, clock, bs, vin, vref, supply = waveform([0.25, -0.5, 0.7], 200)
    edge = 300 * 40
    clock[edge] = supply
    with pytest.raises(ValueError, match="one time step"):
        bitstream.figures(write_wave(tmp_path / "wave.txt", time, clock, bs, vin, vref, supply))


def test_decision_time_known_answer():
    time, clock, decision, supply = decision_wave([2e-9] * 20)
    delays = bitstream.decision_times(time, clock, decision, supply)
    assert len(delays) == 20
    assert np.allclose(delays, 2e-9, atol=0.15e-9)


def test_worst_decision_in_either_order():
    for delays in ([1.5e-9] * 9 + [6e-9] + [1.5e-9] * 10, [6e-9] + [1.5e-9] * 19):
        time, clock, decision, supply = decision_wave(delays)
        found = bitstream.decision_times(time, clock, decision, supply)
        assert found.max() == pytest.approx(6e-9, abs=0.15e-9)
        assert found.min() == pytest.approx(1.5e-9, abs=0.15e-9)


def test_decisions_before_the_supply_settled_are_left_out():
    time, clock, decision, supply = decision_wave([8e-9] * 5 + [2e-9] * 15)
    delays = bitstream.decision_times(time, clock, decision, supply, settled_from=5e-7 - 1e-9)
    assert len(delays) == 15
    assert delays.max() == pytest.approx(2e-9, abs=0.15e-9)


def test_metastable_decision_fails():
    time, clock, decision, supply = decision_wave([2e-9] * 20)
    # the output hangs at mid-rail through the falling edge of cycle 12
    hanging = (time > 12.2e-7) & (time < 12.7e-7)
    decision = np.where(hanging, supply / 2 + 0.05, decision)
    with pytest.raises(ValueError, match="logic level"):
        bitstream.decision_times(time, clock, decision, supply)


def test_a_clock_edge_inside_one_step_is_found():
    # a 100 ps ramp resolved by the integration, then one crossed by a single step
    time = np.array([0.0, 1e-9, 1.05e-9, 1.1e-9, 2e-9, 3e-9, 3.12e-9, 4e-9])
    clock = np.array([0.0, 0.0, 0.6, 1.2, 1.2, 0.0, 1.2, 1.2])
    assert np.allclose(bitstream.stepped_edges(time, clock, 1.2), [3.12e-9])
    assert bitstream.stepped_edges(time[:5], clock[:5], 1.2).size == 0
