import numpy as np
import pytest

from cupfir import overload

PATTERN_HALF = [1.0, 1.0, 1.0, -1.0]  # mean 0.5


def periodic(pattern, count):
    return np.resize(np.array(pattern, dtype=float), count)


def record(before=300, over=64, wound=50, after=300, tail=PATTERN_HALF):
    """Bits and input ratio: 0.5, an overload of all ones, a wound-up stretch of ones, then tail."""
    bits = np.concatenate([periodic(PATTERN_HALF, before), np.ones(over + wound), periodic(tail, after)])
    ratio = np.concatenate([np.full(before, 0.5), np.full(over, 1.2), np.full(wound + after, 0.5)])
    return bits, ratio


def test_span_finds_the_overload():
    _, ratio = record()
    assert overload.overload_span(ratio) == (300, 364)


def test_span_rejects_a_record_without_overload_or_with_a_negative_one():
    with pytest.raises(ValueError):
        overload.overload_span(np.full(500, 0.5))
    _, ratio = record()
    with pytest.raises(ValueError):
        overload.overload_span(-ratio)


def test_known_recovery_time():
    bits, ratio = record(wound=50)
    errors = overload.window_errors(bits, ratio, 364)
    worst, settled = overload.recovery(errors)
    assert worst < 0.05
    # A clean window starts 50 samples after the return. The triangle gives its first samples little
    # weight, so the reading is in range a few samples before the wound-up stretch has left it.
    assert 50 + 128 - 16 <= settled <= 50 + 128
    late = overload.recovery(overload.window_errors(*record(wound=100), 364))[1]
    assert late - settled == 50


def test_offset_after_recovery_reads_at_its_size():
    # 19 ones in 25, spread as by a first-order loop, is a mean of 0.52, 2 %FS above the applied 0.5
    tail = [1.0, -1.0, 1.0, 1.0, 1.0] + [-1.0, 1.0, 1.0, 1.0] * 5
    bits, ratio = record(tail=tail)
    worst, settled = overload.recovery(overload.window_errors(bits, ratio, 364))
    assert worst == pytest.approx(2.0, abs=0.25)
    assert settled == len(bits) - 364 + 1


def test_recovery_picks_the_worst_in_either_order():
    for first, second in ((0.3, 0.7), (0.7, 0.3)):
        errors = np.full(400, 0.1)
        errors[:128] = np.nan
        errors[260], errors[300] = first, second
        assert overload.recovery(errors)[0] == pytest.approx(0.7)


def test_recovery_fails_on_a_record_that_ends_too_soon():
    bits, ratio = record(after=150)
    with pytest.raises(ValueError):
        overload.recovery(overload.window_errors(bits, ratio, 364))


def wave(path, period=1e-7, supply=1.2, points=40):
    """A wave file of the bench: reset, 0.5, overload with two detector resets, back to 0.5."""
    released = 20
    bits, ratio = record(before=120, over=64, wound=40, after=300)
    bits = np.concatenate([-np.ones(released), bits])
    ratio = np.concatenate([np.full(released, 0.5), ratio])
    time = np.arange(len(bits) * points) * period / points
    cycle = (time // period).astype(int)
    phase = (time % period) / period
    # edges ramp over two points, so that no rising edge reads as stepped over
    clock = supply * np.clip(np.minimum(phase, 0.55 - phase) / 0.05, 0.0, 1.0)
    launched = np.where(phase >= 0.15, cycle, cycle - 1)
    bs = np.where(bits[np.clip(launched, 0, None)] > 0, supply, 0.0)
    decided = np.where(phase >= 0.1, cycle + 1, cycle)
    decision = np.where(bits[np.clip(decided, 0, len(bits) - 1)] > 0, supply, 0.0)
    in_reset = (cycle < released) | ((cycle >= 160) & (cycle < 176)) | ((cycle >= 193) & (cycle < 209))
    rst = np.where(in_reset, supply, 0.0)
    vin = ratio[cycle] * 0.8
    columns = [time, clock, bs, vin, np.full_like(time, 0.8), np.full_like(time, supply), decision, rst]
    np.savetxt(path, np.column_stack(columns), header=overload.COLUMNS, comments="")
    return path


def test_figures_of_a_known_wave(tmp_path):
    figures = dict(overload.figures(wave(tmp_path / "overload_wave.txt")))
    assert float(figures["normal_level"]) == pytest.approx(0.5)
    assert float(figures["overload_level"]) == pytest.approx(1.2)
    assert figures["overload_cycles"] == "64"
    assert figures["resets_before_overload"] == "0"
    assert figures["resets_after_overload"] == "2"
    assert 40 + 128 - 16 <= int(figures["recovery_cycles"]) <= 40 + 128
    assert float(figures["recovery_error_pct"]) < 0.05


def test_garbled_or_missing_wave_fails(tmp_path):
    with pytest.raises(ValueError):
        overload.figures(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((20, 7)), header="time clk bs vin vref vdd dq", comments="")
    with pytest.raises(ValueError):
        overload.figures(short)
    path = wave(tmp_path / "nan.txt")
    data = np.loadtxt(path, skiprows=1)
    data[100, 2] = np.nan
    np.savetxt(path, data, header=overload.COLUMNS, comments="")
    with pytest.raises(ValueError):
        overload.figures(path)


def test_run_rejects_a_garbled_run_name(tmp_path):
    with pytest.raises(ValueError):
        overload.run("slow", tmp_path, tmp_path)
    with pytest.raises(ValueError):
        overload.main([])
