import shutil
import subprocess
from pathlib import Path

import pytest

from cupfir import decimator

ROOT = Path(__file__).resolve().parent.parent
PATTERN = ROOT / "tests" / "cases" / "bit_pattern.sv"
FAULT = ROOT / "tests" / "faults" / "decimator_delay.patch"

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>AFil.g2/g3</name><description>Activ coverage ratio for any 800 x 800 area</description></category>
 </categories>
 <items>
  <item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)</value></values></item>
  <item><category>'M1.b'</category><values><value>edge-pair: (2,0;3,0)</value></values></item>
  <item><category>'M1.j/k'</category><values><value>polygon: (0,0;0,9;9,9;9,0)</value></values></item>
  <item><category>'AFil.g2/g3'</category><values><value>polygon: (0,0;0,9;9,9;9,0)</value></values></item>
 </items>
</report-database>
"""


# FIGURES
def test_count_is_read_once():
    assert decimator.read_count("outputs = 594\nfailures = 3\n", "failures") == 3
    with pytest.raises(ValueError, match="found 0"):
        decimator.read_count("failures: 3\n", "failures")
    with pytest.raises(ValueError, match="found 2"):
        decimator.read_count("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(ValueError, match="not a count"):
        decimator.read_count("failures = x\n", "failures")


def test_slack_of_each_kind():
    report = "worst slack max 58.5709\nworst slack min -0.1310\n"
    assert decimator.worst_slack(report, "max") == pytest.approx(58.5709)
    assert decimator.worst_slack(report, "min") == pytest.approx(-0.1310)
    with pytest.raises(ValueError, match="no constrained path"):
        decimator.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(ValueError, match="found 0"):
        decimator.worst_slack("worst slack max 1.0\n", "min")


def test_worst_corner_in_both_orders():
    assert decimator.worst_over_corners({"slow": 0.38, "fast": 0.13}) == (0.13, "fast")
    assert decimator.worst_over_corners({"slow": 0.13, "fast": 0.38}) == (0.13, "slow")
    assert decimator.worst_over_corners({"fast": 2.5, "slow": -1.5}) == (-1.5, "slow")
    with pytest.raises(ValueError):
        decimator.worst_over_corners({})


def test_route_violations_add_up():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert decimator.route_violations(metrics) == 5
    with pytest.raises(ValueError, match="lack"):
        decimator.route_violations({"detailedroute__route__drc_errors": 0})
    with pytest.raises(ValueError, match="not counts"):
        decimator.route_violations({**metrics, "detailedroute__route__drc_errors": "ERR"})


def test_density_markers_apart():
    assert decimator.drc_markers(REPORT) == (2, 2)
    with pytest.raises(ValueError, match="unknown rule"):
        decimator.drc_markers(REPORT.replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1))
    with pytest.raises(ValueError):
        decimator.drc_markers("<html></html>")
    with pytest.raises(ValueError, match="unreadable"):
        decimator.drc_markers(REPORT[:200])


# SIMULATIONS
@pytest.fixture
def rtl_copy(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(decimator.RTL, tmp_path / "rtl")
    return tmp_path / "rtl" / decimator.RTL.name


def test_clean_decimator_passes(tmp_path):
    assert decimator.model_bench(tmp_path, PATTERN) == 0
    assert decimator.reset_test(tmp_path) == 0


def test_bench_catches_the_planted_delay(tmp_path, rtl_copy):
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    assert decimator.model_bench(tmp_path, PATTERN, rtl_copy) > 0


def test_bench_catches_strobes_one_cycle_late(tmp_path, rtl_copy):
    text = rtl_copy.read_text()
    rtl_copy.write_text(text.replace("phase <= '0;", "phase <= 6'd63;", 1))
    assert decimator.model_bench(tmp_path, PATTERN, rtl_copy) > 0


def test_reset_test_catches_a_register_left_unknown(tmp_path, rtl_copy):
    text = rtl_copy.read_text()
    rtl_copy.write_text(text.replace("previous3 <= '0;", "", 1))
    assert decimator.reset_test(tmp_path, rtl_copy) > 0


def test_missing_model_fails(tmp_path):
    with pytest.raises(ValueError, match="missing source"):
        decimator.model_bench(tmp_path, tmp_path / "cupfir_model.sv")
