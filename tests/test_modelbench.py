import numpy as np
import pytest

from cupfir import agreement, modelbench


def test_vertex_finds_the_lowest_noise_code_and_its_error():
    codes = np.arange(8)
    noise = 0.8 * (codes - 4.3) ** 2 - 70.0
    best, error = modelbench.vertex(codes, noise)
    assert best == pytest.approx(4.3)
    assert error == pytest.approx(0.0, abs=1e-6)
    scattered = noise + np.array([0.3, -0.2, 0.1, -0.4, 0.2, 0.3, -0.1, 0.2])
    best, error = modelbench.vertex(codes, scattered)
    assert abs(best - 4.3) < 3 * error
    assert 0 < error < 1


def test_vertex_of_a_noise_that_does_not_curve_up_takes_the_lowest_reading():
    best, error = modelbench.vertex(np.arange(8), -np.arange(8.0) ** 2)
    assert best == 7 and error == float("inf")


def test_rc_code_brings_the_gain_nearest_to_design():
    assert modelbench.rc_code({"g1": 1.0, "fit_code": 3}, 1) == 3
    # 7 % too much gain at code 3 needs one more unit in fast mode (16 to 17 units)
    assert modelbench.rc_code({"g1": 1.07, "fit_code": 3}, 1) == 4
    assert modelbench.rc_code({"g1": 0.88, "fit_code": 3}, 0) == 1


def test_error_table_keeps_only_what_the_plane_does_not_hold():
    generator = np.random.default_rng(3)
    current = generator.uniform(-2e-5, 2e-5, 4000)
    voltage = generator.uniform(-0.3, 0.3, 4000)
    error = 300.0 * current + 0.01 * voltage + 0.002 * voltage ** 3 / 0.027
    currents, voltages, table = modelbench.error_table(current, voltage, error)
    assert table.shape == (len(currents), len(voltages))
    rest = 0.002 * voltages ** 3 / 0.027
    plane = np.polyfit(voltages, rest, 1)
    assert np.abs(table - (rest - np.polyval(plane, voltages))[None, :]).max() < 3e-4


def test_largest_difference_aligns_the_two_records():
    generator = np.random.default_rng(5)
    bits = np.where(generator.random(600) < 0.6, 1.0, -1.0)
    difference, lag = agreement.largest_difference(bits, np.roll(bits, 1), 10)
    assert lag == -1 and difference == pytest.approx(0.0)


def test_run_header_reads_signoffs_header_and_corner(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.lib models tt\n.param vdd=1.08\n.param vref=0.8\n.param mode=0.0\n"
                                     ".include cells.spice\nxdut a b cupfir\n")
    (tmp_path / "cells.spice").write_text(".subckt int1 a b\n.ends\n")
    work = tmp_path / "agreement"
    work.mkdir()
    header, netlist, corner, mode = agreement.run_header(tmp_path, work)
    assert header.read_text() == ".lib models tt\n.param vdd=1.08\n.param vref=0.8\n.param mode=0.0\n"
    assert netlist == tmp_path / "cells.spice"
    assert corner == {"vdd": 1.08, "vref": 0.8} and mode == 0
