from pathlib import Path

import numpy as np
import pytest

from cupfir import agreement, gateoff
from test_bitstream import waveform, write_wave

CARD = """.model sg13g2_lv_nmos_psp psp103va type = +1
+ swgeo         =  1.0                         swigate       =  1.0                         swimpact      =  1.0
.model sg13g2_lv_pmos_psp psp103va type = -1
+ swgeo         =  1.0                         swigate       =  1.0                         swimpact      =  1.0
"""


def test_gate_current_off_in_every_card():
    text, count = gateoff.gate_current_off(CARD)
    assert count == 2
    assert text.count("swigate       =  0.0") == 2
    assert "swigate       =  1.0" not in text
    assert text.count("swimpact      =  1.0") == 2


def test_cards_without_gate_current_switch_fail():
    with pytest.raises(ValueError, match="no swigate"):
        gateoff.gate_current_off(".model n psp103va\n+ swgeo = 1.0\n")
    with pytest.raises(ValueError, match="other than"):
        gateoff.gate_current_off(CARD + "+ swigate = 2.0\n")


def test_includes_point_at_the_copy_or_the_kit():
    text = "  .include sg13g2_moslv_parm.lib\n.include resistors_mod.lib\n* .include sg13g2_moslv_mod.lib\n"
    result = gateoff.absolute_includes(text, Path("/copy"), Path("/kit"))
    assert "  .include /copy/sg13g2_moslv_parm.lib" in result
    assert ".include /kit/resistors_mod.lib" in result
    assert "* .include sg13g2_moslv_mod.lib" in result
    with pytest.raises(ValueError):
        gateoff.absolute_includes(".include ../other/cards.lib\n", Path("/copy"), Path("/kit"))


def test_kit_copy_has_no_gate_current(tmp_path):
    assert gateoff.write_models(tmp_path) == 6
    parm = (tmp_path / "sg13g2_moslv_parm.lib").read_text()
    assert "swigate       =  1.0" not in parm
    corner = (tmp_path / "cornerMOSlv.lib").read_text()
    assert f".include {tmp_path.resolve()}/sg13g2_moslv_mod.lib" in corner
    assert ".include sg13g2_moslv_mod.lib" not in corner


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(ValueError, match="kit"):
        gateoff.kit_root()


def test_corners_come_from_the_limits():
    slow = gateoff.corner_settings("slow")
    assert (slow["process"], slow["vdd"], slow["temp"], slow["res"]) == ("ss", 1.08, -40, "wcs")
    fast = gateoff.corner_settings("fast")
    assert (fast["process"], fast["vdd"], fast["temp"], fast["cap"]) == ("ff", 1.32, 125, "bcs")
    with pytest.raises(ValueError, match="not in"):
        gateoff.corner_settings("nokit")
    rows = gateoff.row_limits()
    assert (rows["dc_track"]["figure"], rows["dc_track"]["bound"], rows["dc_track"]["sense"]) == ("dc_error_pct", 1.0, "max")
    assert rows["x1_swing"]["bound"] == 0.6 and rows["dc_track"]["corners"] is None
    assert (rows["ota_output_low"]["bound"], rows["ota_output_low"]["sense"]) == (0.15, "min")
    assert rows["power_fast"]["corners"] == ["typ"] and rows["power_fast"]["modes"] == [1]
    assert rows["power_slow"]["stretch"] and not rows["power_fast"]["stretch"]
    with pytest.raises(ValueError, match="no row nokit_row"):
        gateoff.row_limits(("dc_track", "nokit_row"))


def _row(figure, bound, sense, corners=None, modes=(0, 1), stretch=False):
    return {"figure": figure, "bound": bound, "sense": sense, "corners": corners, "modes": list(modes),
            "stretch": stretch}


def test_rows_judged_on_either_side_of_their_bound():
    rows = {"dc_track": _row("dc_error_pct", 1.0, "max"), "ota_output_low": _row("output_min_v", 0.15, "min")}
    lines, met = gateoff.judge({"dc_error_pct": 0.2, "output_min_v": 0.2}, rows, "slow", 0)
    assert met and all("met" in line for line in lines)
    for figures in ({"dc_error_pct": 1.2, "output_min_v": 0.2}, {"dc_error_pct": 0.2, "output_min_v": 0.1}):
        lines, met = gateoff.judge(figures, rows, "slow", 0)
        assert not met and sum("MISSED" in line for line in lines) == 1
    with pytest.raises(ValueError, match="printed no output_min_v"):
        gateoff.judge({"dc_error_pct": 0.2}, rows, "slow", 0)


def test_rows_apply_at_their_corners_and_modes_only():
    rows = {"power_fast": _row("power_mw", 1.6, "max", ["typ"], (1,)),
            "power_slow": _row("power_mw", 0.5, "max", ["typ"], (0,), stretch=True)}
    # the fast-mode row ignores the slow corner and slow mode, and a stretch row never fails the run
    assert gateoff.judge({"power_mw": 2.0}, rows, "slow", 1) == ([], True)
    lines, met = gateoff.judge({"power_mw": 0.9}, rows, "typ", 0)
    assert met and lines == ["power_slow missed, stretch: power_mw = 0.9 (max 0.5)"]
    lines, met = gateoff.judge({"power_mw": 1.7}, rows, "typ", 1)
    assert not met and "MISSED" in lines[0]


def test_header_of_each_corner(monkeypatch, tmp_path):
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    for cell in gateoff.CELLS:
        (tmp_path / "build" / "netlist" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(gateoff, "ROOT", tmp_path)
    slow = gateoff.header(gateoff.corner_settings("slow"), 0, tmp_path)
    assert f".lib {tmp_path.resolve()}/cornerMOSlv.lib mos_ss" in slow
    assert any(line.endswith("cornerRES.lib res_wcs") for line in slow)
    assert ".temp -40" in slow and ".param mode=0" in slow and ".param vdd=1.08" in slow
    typical = gateoff.header(gateoff.corner_settings("typ"), 1, tmp_path)
    assert any(line.endswith("cornerCAP.lib cap_typ") for line in typical)
    assert ".param mode=1" in typical and ".param ibias=1e-05" in typical
    assert f".include {tmp_path}/build/netlist/ota.spice" in typical


def test_run_deck_takes_parameters_and_the_option_before_its_tran(monkeypatch, tmp_path):
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    for cell in gateoff.CELLS:
        (tmp_path / "build" / "netlist" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(gateoff, "ROOT", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.option reltol=1e-3 method=trap\n.tran 1n 1u\n.end\n")
    folder = tmp_path / "run"
    gateoff.write_run(gateoff.corner_settings("typ"), 1, tmp_path, folder, deck=deck, params={"level": -0.7},
                      option=gateoff.RUN_OPTION)
    lines = (folder / "run.sp").read_text().splitlines()
    assert ".param level=-0.7" in lines
    assert lines.index(f".option {gateoff.RUN_OPTION}") == lines.index(".tran 1n 1u") - 1
    assert lines.index(".option reltol=1e-3 method=trap") < lines.index(f".option {gateoff.RUN_OPTION}")
    deck.write_text("title\n.tran 1n 1u\n.tran 1n 2u\n.end\n")
    with pytest.raises(ValueError, match="tran"):
        gateoff.write_run(gateoff.corner_settings("typ"), 1, tmp_path, folder, deck=deck, option="method=gear")


def test_header_without_netlists_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(gateoff, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="make build"):
        gateoff.header(gateoff.corner_settings("typ"), 1, tmp_path)


def test_failed_simulation_is_found_in_the_log():
    gateoff.check_log("Note: Transient op started\nNo. of Data Rows : 100\n")
    with pytest.raises(ValueError, match="(?i)timestep too small"):
        gateoff.check_log("doAnalyses: TRAN:  Timestep too small; time = 1.8556e-05\n")
    with pytest.raises(ValueError):
        gateoff.check_log("run simulation(s) aborted\n")


def test_measures_are_read_by_name():
    figures = gateoff.measures("power_mw            =  7.570000e-01\nx1p_max_v = 0.6 at= 1e-6\nnote = none\n")
    assert figures == {"power_mw": pytest.approx(0.757), "x1p_max_v": pytest.approx(0.6)}


def test_run_name_must_give_corner_and_mode(tmp_path):
    with pytest.raises(ValueError, match="CORNER_mode"):
        gateoff.run("slow_mode_2", tmp_path, tmp_path / "run")


def test_stop_time_is_read_from_the_log():
    text = 'doAnalyses: TRAN:  Timestep too small; time = 3.39063e-05, timestep = 9.76562e-21: trouble with node "vdd"\n'
    assert gateoff.stop_time(text) == pytest.approx(3.39063e-05)
    assert gateoff.stop_time("No. of Data Rows : 160986\nngspice-45 done\n") is None
    with pytest.raises(ValueError):
        gateoff.stop_time("ngspice-45 done\n")


def test_comparator_stimulus_steps_once_a_cycle():
    text = gateoff.stimulus(period=1e-7, decisions=50)
    assert text == gateoff.stimulus(period=1e-7, decisions=50)
    lines = text.splitlines()
    assert lines[0] == "vinp inp_source 0 pwl(" and lines.count("+ )") == 2
    points = [line[2:].split() for line in lines if line.startswith("+ ") and line != "+ )"]
    assert len(points) == 2 * (1 + 2 * 49)
    positive = np.array([float(value) for _, value in points[:99]])
    negative = np.array([float(value) for _, value in points[99:]])
    difference = positive - negative
    assert np.allclose(positive + negative, 0.8)
    assert 0.2e-3 * 0.999 <= np.abs(difference).min() and np.abs(difference).max() <= 10e-3 * 1.001
    assert (difference > 0).any() and (difference < 0).any()
    assert float(points[1][0]) == pytest.approx(0.75e-7)


def test_equal_runs_agree(tmp_path):
    wave = waveform([0.25, -0.5, 0.7], 200)
    write_wave(tmp_path / "kit.txt", *wave)
    write_wave(tmp_path / "copy.txt", *wave)
    rows, first, length = gateoff.compare(tmp_path / "kit.txt", tmp_path / "copy.txt")
    assert len(rows) == 3 and first is None and length == 600
    assert all(kit == copy for _, _, kit, copy in rows)


def test_stopped_run_is_compared_where_both_ran(tmp_path):
    time, clock, bs, vin, vref, supply = waveform([0.25, -0.5, 0.7], 200)
    write_wave(tmp_path / "copy.txt", time, clock, bs, vin, vref, supply)
    # the kit's run stops 60 cycles into the third level, with one bit flipped in the second
    stop = time < 460 * 1e-7
    flipped = bs.copy()
    around = (time > 300.3e-7) & (time < 300.9e-7)
    flipped[around] = supply - flipped[around]
    write_wave(tmp_path / "kit.txt", time[stop], clock[stop], flipped[stop], vin[stop], vref[stop], supply)
    rows, first, length = gateoff.compare(tmp_path / "kit.txt", tmp_path / "copy.txt")
    assert [window for window, *_ in rows] == [(72, 200), (272, 400)]
    assert first == 300
    assert rows[0][2] == rows[0][3] and rows[1][2] != rows[1][3]


def test_run_reads_the_log_and_the_wave(monkeypatch, tmp_path):
    folder = tmp_path / "slow_mode_1"

    def fake_simulate(run_folder):
        write_wave(run_folder / "adc_wave.txt", *waveform([0.25, -0.5, 0.7], 200))
        return 0, "power_mw = 0.6\nx1p_max_v = 0.55\nx2p_max_v = 0.45\noutput_min_v = 0.2\nNo. of Data Rows : 100\n"

    options = []

    def fake_write_run(corner, mode, models, run_folder, option=None):
        run_folder.mkdir(exist_ok=True)
        options.append(option)

    monkeypatch.setattr(gateoff, "write_run", fake_write_run)
    monkeypatch.setattr(gateoff, "simulate", fake_simulate)
    monkeypatch.setattr(agreement, "figures", lambda run_folder: {"agreement_pct": 0.25})
    figures, notes = gateoff.run("slow_mode_1", tmp_path, folder)
    assert options == [gateoff.RUN_OPTION] and notes == [f"# the deck with .option {gateoff.RUN_OPTION} on the copy"]
    assert figures["power_mw"] == pytest.approx(0.6)
    assert figures["agreement_pct"] == pytest.approx(0.25)
    assert figures["dc_error_pct"] < 1.5
    assert figures["level3_applied"] == pytest.approx(0.7, abs=1e-4)
    assert "decision_worst_ns" in figures

    # a stop on the copy fails
    stopped = (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-5\n")
    monkeypatch.setattr(gateoff, "simulate", lambda run_folder: stopped)
    with pytest.raises(ValueError, match="ngspice failed"):
        gateoff.run("slow_mode_1", tmp_path, tmp_path / "stopped")
