import numpy as np
import pytest

from cupfir import stability


def write_loop(path, frequency, gain):
    gain = np.asarray(gain, dtype=complex)
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))
    return str(path)


def polar(magnitude, phase_deg):
    return np.asarray(magnitude) * np.exp(1j * np.radians(phase_deg))


def two_pole(frequency, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_margin(dc_gain, pole1, pole2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - dc_gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / pole1) + np.arctan(crossover / pole2))
    return crossover, margin


FREQUENCY = np.logspace(2, 10, 801)

# KNOWN ANSWERS


def test_two_pole_loop_matches_analytic_margin():
    crossover, margin = two_pole_margin(1e3, 1e3, 1e6)
    found_frequency, found_margin = stability.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 1e6))
    assert margin == pytest.approx(51.9, abs=0.1)
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert found_frequency == pytest.approx(crossover, rel=0.01)


def test_second_pole_doubled_moves_the_margin():
    _, margin = two_pole_margin(1e3, 1e3, 2e6)
    _, found = stability.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 2e6))
    assert found == pytest.approx(margin, abs=0.2)
    assert found - 51.9 > 10


def test_phase_beyond_minus_180_gives_negative_margin():
    gain = 100 / (1 + 1j * FREQUENCY / 1e5) ** 3
    crossover = 1e5 * np.sqrt(100 ** (2 / 3) - 1)
    margin = 180 - 3 * np.degrees(np.arctan(crossover / 1e5))
    _, found = stability.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(-52.7, abs=0.1)
    assert found == pytest.approx(margin, abs=0.2)


def test_integrator_loop_rising_then_falling():
    # feedback factor with a zero at DC, as in an active-RC integrator
    beta = (1j * FREQUENCY / 1e6) / (1 + 1j * FREQUENCY / 1e6)
    found = stability.crossings(FREQUENCY, beta * two_pole(FREQUENCY, 1e3, 1e4, 4e7))
    assert len(found) == 2
    assert found[0][0] < found[1][0]
    assert found[0][1] > 90
    assert stability.phase_margin(FREQUENCY, beta * two_pole(FREQUENCY, 1e3, 1e4, 4e7))[1] == found[1][1]


def test_inverted_loop_is_refused():
    with pytest.raises(stability.StabilityError, match="not negative"):
        stability.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1e3, 1e3, 2e6))

# SEVERAL CROSSINGS


STEPS = np.arange(1.0, 8.0)
MAGNITUDE = [2, 2, 0.5, 0.5, 2, 2, 0.5]


@pytest.mark.parametrize("phases, margins", [
    ([0, -110, -110, -110, -140, -140, -140], [70, 55, 40]),
    ([0, -140, -140, -140, -110, -110, -110], [40, 55, 70]),
])
def test_worst_of_several_crossings_in_either_order(phases, margins):
    found = stability.crossings(STEPS, polar(MAGNITUDE, phases))
    assert [round(item[1], 6) for item in found] == margins
    assert stability.phase_margin(STEPS, polar(MAGNITUDE, phases))[1] == pytest.approx(40)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_command_keeps_worst_file_per_name(tmp_path, capsys, order):
    files = [
        write_loop(tmp_path / "good.txt", FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 4e6)),
        write_loop(tmp_path / "poor.txt", FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 1e6)),
    ]
    assert stability.main([f"pm_dm_deg={files[k]}" for k in order]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pm_dm_deg"]) == pytest.approx(51.9, abs=0.2)


def test_command_prints_each_name(tmp_path, capsys):
    good = write_loop(tmp_path / "good.txt", FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 4e6))
    poor = write_loop(tmp_path / "poor.txt", FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 2e6))
    assert stability.main([f"pm_dm_deg={poor}", f"pm_cm_deg={good}"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pm_dm_deg"]) < float(lines["pm_cm_deg"])

# BAD INPUT


def test_missing_file_fails(tmp_path, capsys):
    assert stability.main([f"pm_dm_deg={tmp_path / 'absent.txt'}"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("frequency gain\n1e3 abc 0.5\n")
    with pytest.raises(stability.StabilityError, match="not numeric"):
        stability.read_loop(path)


def test_nan_fails(tmp_path):
    gain = two_pole(FREQUENCY, 1e3, 1e3, 2e6)
    gain[400] = np.nan
    with pytest.raises(stability.StabilityError, match="NaN"):
        stability.read_loop(write_loop(tmp_path / "nan.txt", FREQUENCY, gain))


def test_too_few_columns_fail(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.column_stack([FREQUENCY, np.ones_like(FREQUENCY)]))
    with pytest.raises(stability.StabilityError, match="at least two rows"):
        stability.read_loop(path)


def test_no_crossing_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "flat.txt", FREQUENCY, np.full(FREQUENCY.shape, 0.5 + 0j))
    assert stability.main([f"pm_cm_deg={path}"]) == 1
    assert "no unity-gain crossing" in capsys.readouterr().err


def test_argument_without_name_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 2e6))
    with pytest.raises(SystemExit):
        stability.main([path])
