from collections import defaultdict
from pathlib import Path

from cupfir.reduce import logical_lines, reduce_netlist, si

CASE = Path(__file__).parent / "cases" / "reduce_flat.spice"


def devices(text):
    return [line.split() for line in logical_lines(text) if line.startswith("X")]


def net_capacitance(text):
    total = defaultdict(float)
    for line in logical_lines(text):
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            for net in fields[1:3]:
                total[net] += si(fields[3])
    return total


def test_parallel_fingers_become_one_device():
    text, counts = reduce_netlist(CASE.read_text())
    merged = [fields for fields in devices(text) if "sg13_lv_nmos" in fields]
    assert len(merged) == 1
    params = dict(field.split("=") for field in merged[0] if "=" in field)
    assert params["m"] == "3"
    assert si(params["ad"]) == 1e-12 and si(params["as"]) == 2e-12
    assert si(params["pd"]) == 4e-6 and si(params["ps"]) == 6e-6
    assert counts["devices in"] == 6 and counts["devices out"] == 3


def test_parallel_units_and_capacitors_add_up():
    text, _ = reduce_netlist(CASE.read_text())
    units = [fields for fields in devices(text) if "cap_cmim" in fields]
    assert len(units) == 1 and units[0][-1] == "m=2"
    assert abs(net_capacitance(text)["y"] - 3e-15) < 1e-20


def test_grounded_couplings_keep_each_net_total():
    original = net_capacitance(CASE.read_text())
    text, counts = reduce_netlist(CASE.read_text(), ground_below=1e-15)
    reduced = net_capacitance(text)
    assert counts["couplings grounded"] == 1
    for net in ("a", "b", "y"):
        assert abs(reduced[net] - original[net]) < 1e-20
    assert not any(set(line.split()[1:3]) == {"a", "b"} for line in text.splitlines() if line.startswith("C"))
