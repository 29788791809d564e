import numpy as np
import pytest

from cupfir import release
from test_bitstream import waveform

PERIOD = 1e-7
SUPPLY = 1.2
POINTS = 40


def wave(path, level, stream_level=None, cycles=200, reset_cycles=((0, 18),)):
    """A release wave: rst high over each (first, last) span of cycles, a first-order bitstream of
    stream_level launched just after each rising edge, input at level."""
    stream_level = level if stream_level is None else stream_level
    released = reset_cycles[0][1]
    time, clock, bs, _, vref, _ = waveform([stream_level], cycles, PERIOD, SUPPLY, POINTS)
    rst = np.zeros_like(time)
    for first, last in reset_cycles:
        rst[(time >= (first + 0.75) * PERIOD) & (time < (last + 0.75) * PERIOD)] = SUPPLY
    x1 = np.where(time >= (released + 0.5) * PERIOD, 0.3, 0.0)
    x2 = np.where(time >= (released + 0.5) * PERIOD, -0.2, 0.0)
    columns = [time, clock, bs, level * vref, vref, np.full_like(time, SUPPLY), bs, rst, x1, x2,
               0.4 + x1 / 2, 0.4 - x1 / 2, 0.4 + x2 / 2, 0.05 - x2 / 2]
    path.write_text(release.COLUMNS + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row)
                                                      for row in np.array(columns).T) + "\n")
    return path


def figures(path):
    return {name: float(value) for name, value in release.figures(path)}


def test_known_reading_after_the_release(tmp_path):
    result = figures(wave(tmp_path / "w.txt", 0.7))
    assert result["level_applied"] == pytest.approx(0.7)
    assert result["release_error_pct"] < 1.0
    assert result["resets_after_release"] == 0
    assert result["release_us"] == pytest.approx(18.75 * PERIOD * 1e6, rel=1e-3)
    assert result["x1_peak_after_release_v"] == pytest.approx(0.3)
    assert result["x2_peak_after_release_v"] == pytest.approx(0.2)
    assert result["output_min_after_release_v"] == pytest.approx(0.15)


def test_half_the_level_reads_as_a_large_error(tmp_path):
    result = figures(wave(tmp_path / "w.txt", -0.7, stream_level=-0.35))
    assert result["release_error_pct"] == pytest.approx(35.0, abs=1.0)


def test_overload_resets_after_the_release_are_counted(tmp_path):
    result = figures(wave(tmp_path / "w.txt", 0.7, reset_cycles=((0, 18), (40, 56), (70, 86))))
    assert result["resets_after_release"] == 2


def test_longest_run_known_answer_in_either_order():
    assert release.longest_run(np.array([1, 1, -1, -1, -1, 1])) == 3
    assert release.longest_run(np.array([-1, -1, -1, 1, 1, 1, 1])) == 4
    with pytest.raises(ValueError):
        release.longest_run(np.array([]))


def test_a_record_too_short_after_the_release_fails(tmp_path):
    with pytest.raises(ValueError):
        release.figures(wave(tmp_path / "w.txt", 0.7, cycles=140))


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(ValueError):
        release.figures(tmp_path / "none.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(release.COLUMNS + "\n1 2 3\n")
    with pytest.raises(ValueError):
        release.figures(path)


def fake_simulate(stops, level, stream_level=None):
    """simulate() that writes a release wave into the run folder and gives the next stop time."""
    used = []

    def simulate(name, models, folder):
        folder.mkdir(parents=True, exist_ok=True)
        used.append(folder.name)
        wave(folder / "release_wave.txt", level, stream_level)
        return stops.pop(0)
    return simulate, used


def test_kit_run_that_stops_is_repeated_on_the_copy(monkeypatch, tmp_path):
    simulate, used = fake_simulate([4e-6, None], 0.7)
    monkeypatch.setattr(release, "simulate", simulate)
    text, met = release.run("typ_level_0.7_mode_0", tmp_path, tmp_path / "run")
    assert used == ["kit", "gateoff"] and met
    assert any("stopped at 4.0000 us" in line for line in text)
    # outside CI's rows (slow corner, fast mode) every run is held to the rows' limits
    assert any(line.startswith("# release_settling met") and "gate current off" in line for line in text)


def test_kit_run_that_goes_through_and_misses(monkeypatch, tmp_path):
    simulate, used = fake_simulate([None], -0.7, stream_level=-0.35)
    monkeypatch.setattr(release, "simulate", simulate)
    text, met = release.run("fast_level_-0.7_mode_1", tmp_path, tmp_path / "run")
    assert used == ["kit"] and not met
    assert any(line.startswith("# release_settling MISSED") and "kit's cards" in line for line in text)


def test_stand_in_judges_only_the_rows_of_its_run_and_fails_on_a_stop(monkeypatch, tmp_path):
    simulate, used = fake_simulate([None], 0.7)
    monkeypatch.setattr(release, "simulate", simulate)
    text, met = release.run("typ_level_0.7_mode_0", tmp_path, tmp_path / "run", stand_in=True)
    assert met and not [line for line in text if line.startswith("# release_")]
    simulate, used = fake_simulate([2e-6], 0.7)
    monkeypatch.setattr(release, "simulate", simulate)
    with pytest.raises(ValueError, match="gate current off too"):
        release.run("slow_level_0.7_mode_1", tmp_path, tmp_path / "stopped", stand_in=True)
    with pytest.raises(ValueError, match="CORNER_level"):
        release.run("slow_mode_1", tmp_path, tmp_path / "bad")
