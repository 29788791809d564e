import subprocess
from pathlib import Path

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

# DOUBLE INJECTION
# The test network is an amplifier A whose input (the forward side) is a capacitor C_l and whose
# output drives the break through R_s. Its loop gain is A Z_l / (Z_l + Z_s) = A / (1 + s R_s C_l),
# a two-pole loop, while a voltage injection alone reads A + Z_s / Z_l and a current injection alone
# (A + 1) Z_l / Z_s.

GAIN_DC, POLE = 1e4, 1e4
SOURCE_R, LOAD_C = 1e3, 1e-12
LOAD_POLE = 1 / (2 * np.pi * SOURCE_R * LOAD_C)


def amplifier(frequency):
    return GAIN_DC / (1 + 1j * frequency / POLE)


def impedances(frequency):
    return SOURCE_R + 0 * frequency, 1 / (2j * np.pi * frequency * LOAD_C)


def voltage_run(frequency):
    """Returned and forward node voltages for 1 V in series at the break."""
    gain, (source, load) = amplifier(frequency), impedances(frequency)
    forward = 1 / (1 + gain + source / load)
    return forward - 1, forward


def current_run(frequency):
    """Branch currents into the injection node and out to the forward side for 1 A injected."""
    gain, (source, load) = amplifier(frequency), impedances(frequency)
    node = 1 / (1 / load + (gain + 1) / source)
    return -(gain + 1) * node / source, node / load


def write_run(path, frequency, returned, forward):
    columns = [frequency, returned.real, returned.imag, forward.real, forward.imag]
    np.savetxt(path, np.column_stack(columns))
    return str(path)


def test_double_injection_gives_the_loop_with_both_impedances():
    gain = stability.double_injection(voltage_run(FREQUENCY), current_run(FREQUENCY))
    expected = amplifier(FREQUENCY) / (1 + 2j * np.pi * FREQUENCY * SOURCE_R * LOAD_C)
    assert np.allclose(gain, expected, rtol=1e-9)
    crossover, margin = two_pole_margin(GAIN_DC, POLE, LOAD_POLE)
    found_frequency, found_margin = stability.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(61.2, abs=0.1)
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert found_frequency == pytest.approx(crossover, rel=0.01)


def test_each_injection_alone_misreads_the_test_network():
    _, margin = two_pole_margin(GAIN_DC, POLE, LOAD_POLE)
    _, voltage_alone = stability.phase_margin(FREQUENCY, stability.return_ratio(*voltage_run(FREQUENCY)))
    assert voltage_alone == pytest.approx(90, abs=0.5)
    assert voltage_alone - margin > 25
    # Ti alone carries an integrator from C_l into R_s, so it reads -90 deg at its peak
    with pytest.raises(stability.StabilityError, match="not negative"):
        stability.phase_margin(FREQUENCY, stability.return_ratio(*current_run(FREQUENCY)))


def test_voltage_and_current_runs_enter_symmetrically():
    one = stability.double_injection(voltage_run(FREQUENCY), current_run(FREQUENCY))
    other = stability.double_injection(current_run(FREQUENCY), voltage_run(FREQUENCY))
    assert np.allclose(one, other, rtol=1e-12)


@pytest.mark.parametrize("upside_down", ["voltage", "current"])
def test_ratio_upside_down_is_caught(upside_down):
    voltage, current = voltage_run(FREQUENCY), current_run(FREQUENCY)
    if upside_down == "voltage":
        voltage = voltage[::-1]
    else:
        current = current[::-1]
    _, margin = two_pole_margin(GAIN_DC, POLE, LOAD_POLE)
    try:
        _, found = stability.phase_margin(FREQUENCY, stability.double_injection(voltage, current))
    except stability.StabilityError:
        return
    assert abs(found - margin) > 10


@pytest.mark.parametrize("flipped", ["voltage", "current", "both"])
def test_sign_error_is_caught(flipped):
    voltage, current = voltage_run(FREQUENCY), current_run(FREQUENCY)
    if flipped in ("voltage", "both"):
        voltage = (-voltage[0], voltage[1])
    if flipped in ("current", "both"):
        current = (-current[0], current[1])
    _, margin = two_pole_margin(GAIN_DC, POLE, LOAD_POLE)
    try:
        _, found = stability.phase_margin(FREQUENCY, stability.double_injection(voltage, current))
    except stability.StabilityError:
        return
    assert abs(found - margin) > 10


def test_command_reads_both_injection_files(tmp_path, capsys):
    voltage = write_run(tmp_path / "dm_v.txt", FREQUENCY, *voltage_run(FREQUENCY))
    current = write_run(tmp_path / "dm_i.txt", FREQUENCY, *current_run(FREQUENCY))
    assert stability.main([f"pm_dm_deg={voltage},{current}"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pm_dm_deg"]) == pytest.approx(61.2, abs=0.2)
    assert float(lines["pm_dm_deg_crossover_mhz"]) == pytest.approx(
        two_pole_margin(GAIN_DC, POLE, LOAD_POLE)[0] / 1e6, rel=0.01)

# WORST OVER TRIM CODES


def write_code(tmp_path, code, load_c):
    """Both injection files of the test network with another load capacitor for one code."""
    global LOAD_C
    saved, LOAD_C = LOAD_C, load_c
    try:
        write_run(tmp_path / f"dm_v{code}.txt", FREQUENCY, *voltage_run(FREQUENCY))
        write_run(tmp_path / f"dm_i{code}.txt", FREQUENCY, *current_run(FREQUENCY))
    finally:
        LOAD_C = saved


@pytest.mark.parametrize("poor_code", [0, 2])
def test_codes_keep_the_worst_in_either_order(tmp_path, capsys, poor_code):
    for code in range(3):
        write_code(tmp_path, code, 2e-12 if code == poor_code else 0.5e-12)
    spec = f"{tmp_path}/dm_v{{code}}.txt,{tmp_path}/dm_i{{code}}.txt"
    assert stability.main(["--codes", "3", f"pm_dm_deg={spec}"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    _, poor = two_pole_margin(GAIN_DC, POLE, 1 / (2 * np.pi * SOURCE_R * 2e-12))
    assert float(lines["pm_dm_deg"]) == pytest.approx(poor, abs=0.2)
    assert int(lines["pm_dm_deg_code"]) == poor_code


@pytest.mark.parametrize("high_code", [0, 1])
def test_peak_keeps_the_highest_in_either_order(tmp_path, capsys, high_code):
    for code in range(2):
        scale = 0.5 if code == high_code else 0.1
        gain = scale / (1 + 1j * FREQUENCY / 1e5)
        write_loop(tmp_path / f"gate{code}.txt", FREQUENCY, gain)
    argv = ["--codes", "2", "--small-gain", "gate_cm_loop_db", f"gate_cm_loop_db={tmp_path}/gate{{code}}.txt"]
    assert stability.main(argv) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gate_cm_loop_db"]) == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert int(lines["gate_cm_loop_db_code"]) == high_code


def test_missing_code_fails(tmp_path, capsys):
    for code in range(2):
        write_code(tmp_path, code, 1e-12)
    spec = f"{tmp_path}/dm_v{{code}}.txt,{tmp_path}/dm_i{{code}}.txt"
    assert stability.main(["--codes", "3", f"pm_dm_deg={spec}"]) == 1
    assert "dm_v2.txt: no such file" in capsys.readouterr().err


def test_code_field_without_codes_fails(tmp_path, capsys):
    write_code(tmp_path, 0, 1e-12)
    assert stability.main([f"pm_dm_deg={tmp_path}/dm_v{{code}}.txt,{tmp_path}/dm_i{{code}}.txt"]) == 1
    assert "needs --codes" in capsys.readouterr().err


def test_codes_without_code_field_fail(tmp_path, capsys):
    write_code(tmp_path, 0, 1e-12)
    assert stability.main(["--codes", "2", f"pm_dm_deg={tmp_path}/dm_v0.txt,{tmp_path}/dm_i0.txt"]) == 1
    assert "must hold {code}" in capsys.readouterr().err

# BAD INJECTION INPUT


def test_missing_current_file_fails(tmp_path, capsys):
    voltage = write_run(tmp_path / "dm_v.txt", FREQUENCY, *voltage_run(FREQUENCY))
    assert stability.main([f"pm_dm_deg={voltage},{tmp_path / 'dm_i.txt'}"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_injection_files_at_other_frequencies_fail(tmp_path):
    voltage = write_run(tmp_path / "dm_v.txt", FREQUENCY, *voltage_run(FREQUENCY))
    other = FREQUENCY * 1.01
    current = write_run(tmp_path / "dm_i.txt", other, *current_run(other))
    with pytest.raises(stability.StabilityError, match="same frequencies"):
        stability.read_double_injection(voltage, current)


def test_return_ratio_file_given_as_injection_fails(tmp_path):
    loop = write_loop(tmp_path / "loop.txt", FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 2e6))
    current = write_run(tmp_path / "dm_i.txt", FREQUENCY, *current_run(FREQUENCY))
    with pytest.raises(stability.StabilityError, match="5 columns"):
        stability.read_double_injection(loop, current)


def test_injection_file_given_as_return_ratio_fails(tmp_path):
    voltage = write_run(tmp_path / "dm_v.txt", FREQUENCY, *voltage_run(FREQUENCY))
    with pytest.raises(stability.StabilityError, match="3 columns"):
        stability.read_loop(voltage)


def test_zero_forward_quantity_fails():
    returned, forward = voltage_run(FREQUENCY)
    forward = forward.copy()
    forward[10] = 0
    with pytest.raises(stability.StabilityError, match="did not reach"):
        stability.double_injection((returned, forward), current_run(FREQUENCY))


def test_three_files_fail(tmp_path, capsys):
    voltage = write_run(tmp_path / "dm_v.txt", FREQUENCY, *voltage_run(FREQUENCY))
    assert stability.main([f"pm_dm_deg={voltage},{voltage},{voltage}"]) == 1
    assert "expected FILE or VOLTAGE_FILE,CURRENT_FILE" in capsys.readouterr().err


def test_small_gain_loop_at_unity_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "gate.txt", FREQUENCY, 1.2 / (1 + 1j * FREQUENCY / 1e5))
    assert stability.main(["--small-gain", "gate_cm_loop_db", f"gate_cm_loop_db={path}"]) == 1
    captured = capsys.readouterr()
    assert "gate_cm_loop_db = 1.58" in captured.out
    assert "does not stay below unity" in captured.err


def test_small_gain_name_without_loop_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", FREQUENCY, two_pole(FREQUENCY, 1e3, 1e3, 2e6))
    with pytest.raises(SystemExit):
        stability.main(["--small-gain", "gate_cm_loop_db", f"pm_dm_deg={path}"])

# THE BENCHES' BREAK IN NGSPICE


def test_bench_break_reads_a_known_loop_in_ngspice(tmp_path, capsys):
    deck = Path(__file__).parent / "cases" / "known_loop.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    spec = f"{tmp_path / 'known_v.txt'},{tmp_path / 'known_i.txt'}"
    assert stability.main([f"pm_dm_deg={spec}"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    crossover, margin = two_pole_margin(GAIN_DC, POLE, LOAD_POLE)
    assert float(lines["pm_dm_deg"]) == pytest.approx(margin, abs=0.2)
    assert float(lines["pm_dm_deg_crossover_mhz"]) == pytest.approx(crossover / 1e6, rel=0.01)
