import numpy as np
import pytest

from cupfir import datasheet

SAMPLES = 4096


def sine(amplitude, signal_bin, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(samples) / samples + 0.3)


# SPECTRUM

def test_full_scale_sine_reads_0_dbfs_on_its_bin():
    power = datasheet.spectrum_dbfs(sine(1.0, 37))
    assert int(np.argmax(power)) == 37
    assert power[37] == pytest.approx(0.0, abs=0.01)


def test_half_scale_reads_minus_6_dbfs():
    power = datasheet.spectrum_dbfs(sine(0.5, 19))
    assert power[19] == pytest.approx(-6.02, abs=0.01)
    assert power[18] == pytest.approx(-12.04, abs=0.01)


def test_spectrum_rejects_a_garbled_record():
    with pytest.raises(ValueError):
        datasheet.spectrum_dbfs(np.ones((2, SAMPLES)))
    with pytest.raises(ValueError):
        datasheet.spectrum_dbfs(np.ones(64))
    record = sine(0.5, 19)
    record[7] = np.nan
    with pytest.raises(ValueError):
        datasheet.spectrum_dbfs(record)


def test_frequency_axis_and_band_of_each_mode():
    assert datasheet.frequencies(SAMPLES, 1)[37] == pytest.approx(37 * 12.8e6 / SAMPLES)
    assert datasheet.frequencies(SAMPLES, 0)[37] == pytest.approx(37 * 3.2e6 / SAMPLES)
    assert datasheet.band_edge(1) == pytest.approx(100e3)
    assert datasheet.band_edge(0) == pytest.approx(25e3)


def test_amplitude_of_a_level():
    assert datasheet.amplitude(0) == 1.0
    assert datasheet.amplitude(-6) == pytest.approx(0.501, abs=1e-3)
    assert datasheet.amplitude(-60) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        datasheet.amplitude(3)


# DC READINGS

def adc_lines(*points):
    lines = []
    for number, (applied, reading) in enumerate(points, 1):
        lines += [(f"level{number}_applied", f"{applied:.5f}"), (f"level{number}_reading", f"{reading:.5f}"),
                  (f"level{number}_error_pct", f"{abs(reading - applied) * 100:.4f}")]
    return lines + [("dc_error_pct", "0.1")]


def test_level_points_keep_their_order_and_sign():
    lines = adc_lines((0.25, 0.2510), (-0.5, -0.4980), (0.7, 0.6990))
    assert datasheet.level_points(lines) == [(0.25, 0.251), (-0.5, -0.498), (0.7, 0.699)]


def test_level_points_reject_a_missing_or_garbled_reading():
    lines = [line for line in adc_lines((0.25, 0.25), (-0.5, -0.5)) if line[0] != "level2_reading"]
    with pytest.raises(ValueError):
        datasheet.level_points(lines)
    with pytest.raises(ValueError):
        datasheet.level_points([("level1_applied", "0.25"), ("level1_reading", "nan")])
    with pytest.raises(ValueError):
        datasheet.level_points([("dc_error_pct", "0.1")])


def signoff_run(folder, run, log):
    (folder / run).mkdir(parents=True)
    (folder / run / "run.log").write_text(log)
    (folder / run / "adc_wave.txt").write_text("wave\n")


def stand_in_run(folder, run):
    (folder / run).mkdir(parents=True)
    (folder / run / "adc_wave.txt").write_text("wave\n")


def test_kit_cards_first_then_the_stand_in(tmp_path):
    signoff, stand_in = tmp_path / "signoff", tmp_path / "gateoff"
    signoff_run(signoff, "typ_mode_0", "No. of Data Rows : 1000\n")
    signoff_run(signoff, "typ_mode_1", "doAnalyses: TRAN:  Timestep too small; time = 1.2493e-06\n")
    stand_in_run(stand_in, "typ_mode_0")
    stand_in_run(stand_in, "typ_mode_1")
    stand_in_run(stand_in, "slow_mode_0")
    signoff_run(signoff, "fast_mode_0", "doAnalyses: TRAN:  Timestep too small; time = 3.2e-05\n")

    def read(path):
        if "garbled" in path.read_text():
            raise ValueError("expected 3 input levels")
        reading = 0.251 if path.is_relative_to(signoff) else 0.249
        return adc_lines((0.25, reading))

    (stand_in / "slow_mode_0" / "adc_wave.txt").write_text("garbled\n")
    found, missing = datasheet.dc_transfer(signoff, stand_in, read)
    assert found["typ_mode_0"] == (datasheet.KIT_CARDS, [(0.25, 0.251)])
    assert found["typ_mode_1"] == (datasheet.GATE_OFF, [(0.25, 0.249)])
    assert "expected 3 input levels" in missing["slow_mode_0"]
    assert missing["slow_mode_1"] == "not run"
    assert missing["fast_mode_0"] == "stopped on the kit's cards, no stand-in run"
    assert set(missing) == {"slow_mode_0", "slow_mode_1", "fast_mode_0", "fast_mode_1"}
    assert set(found) | set(missing) == set(datasheet.RUNS)


def test_a_run_labels_its_corner_and_mode():
    assert datasheet.run_label("slow_mode_1") == "slow, fast mode"
    assert datasheet.run_label("fast_mode_0") == "fast, slow mode"
