import numpy as np
import pytest

from cupfir import tapcurrent


def test_ratio_errors_against_design():
    units = [3, 4, 2, 1]
    deltas = -np.array([3.0, 4.0 * 1.01, 2.0 * 0.98, 1.0]) * 1e-3
    errors = tapcurrent.ratio_errors(deltas, units)
    assert errors == pytest.approx([1.0, -2.0, 0.0], abs=1e-9)


def test_a_tap_twice_too_strong_is_a_100_percent_error():
    errors = tapcurrent.ratio_errors([3.0, 8.0, 2.0, 1.0], [3, 4, 2, 1])
    assert errors[0] == pytest.approx(100.0)


def test_worst_is_taken_in_either_order():
    assert tapcurrent.worst([0.5, -1.5, 1.0]) == -1.5
    assert tapcurrent.worst([1.0, -1.5, 0.5][::-1]) == -1.5
    assert tapcurrent.worst([-0.2, 1.7]) == 1.7


def test_ratio_errors_reject_bad_input():
    with pytest.raises(ValueError):
        tapcurrent.ratio_errors([0.0, 1.0], [3, 4])
    with pytest.raises(ValueError):
        tapcurrent.ratio_errors([1.0, np.nan], [3, 4])
    with pytest.raises(ValueError):
        tapcurrent.ratio_errors([1.0, 2.0, 3.0], [3, 4])


def ramp(tau, start=100e-9, stop=300e-9):
    time = np.linspace(0, stop, 30001)
    current = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    output = np.cumsum(current) * (time[1] - time[0])
    return time, output


def test_settling_time_of_a_first_order_current():
    for tau in (5e-9, 10e-9):
        time, output = ramp(tau)
        settle = tapcurrent.settling_time(time, output, 100e-9, 300e-9)
        assert settle == pytest.approx(tau * np.log(100), rel=0.05)


def test_settling_reports_an_unsettled_step():
    time, output = ramp(60e-9)
    with pytest.raises(ValueError):
        tapcurrent.settling_time(time, output, 100e-9, 300e-9)


def test_design_units_from_the_netlist(tmp_path):
    netlist = tmp_path / "fir.spice"
    netlist.write_text("xf0_1p a b c d dac_unit\nxf0_2p a b c d dac_unit\nxf0_1n a b c d dac_unit\nxf1_1p a b c d dac_unit\n")
    assert tapcurrent.design_units(netlist) == [2, 1]
    netlist.write_text("* nothing\n")
    with pytest.raises(ValueError):
        tapcurrent.design_units(netlist)


def test_main_fails_on_a_missing_log(tmp_path):
    with pytest.raises((ValueError, OSError)):
        tapcurrent.main([str(tmp_path)])


def test_slope_steps_give_each_current():
    time = np.linspace(0, 1e-6, 20001)
    edges = [200e-9, 300e-9, 400e-9]
    currents = [3.0, -3.0, 1.0]
    slope = np.zeros_like(time)
    for edge, current in zip(edges, currents):
        slope += np.where(time > edge, current * (1 - np.exp(-(time - edge) / 5e-9)), 0.0)
    output = np.cumsum(slope) * (time[1] - time[0])
    steps = tapcurrent.slope_steps(time, output, edges, 100e-9)
    assert steps == pytest.approx(currents, rel=1e-3)


def test_flip_times_from_the_data_lines():
    time = np.linspace(0, 1e-6, 10001)
    lines = np.column_stack([np.where(time > edge, 0.0, 1.2) if k % 2 == 0 else np.where(time > edge, 1.2, 0.0)
                             for k, edge in enumerate([200e-9, 320e-9, 440e-9])])
    assert tapcurrent.flip_times(time, lines) == pytest.approx([200e-9, 320e-9, 440e-9], abs=1e-10)
    with pytest.raises(ValueError, match="one after the other"):
        tapcurrent.flip_times(time, lines[:, ::-1])
    with pytest.raises(ValueError, match="flip once"):
        tapcurrent.flip_times(time, np.column_stack([lines[:, 0], np.full_like(time, 1.2)]))
