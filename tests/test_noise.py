from pathlib import Path

import pytest

from cupfir import noise

CASES = Path(__file__).parent / "cases"
TOTALS = CASES / "int1_noise_totals.txt"
SPECTRUM = CASES / "int1_noise_spectrum.txt"


def test_known_case():
    figures = noise.figures(TOTALS, SPECTRUM)
    assert figures["noise_in_band_v2"] == pytest.approx(9e-10)
    assert figures["noise_rms_uv"] == pytest.approx(30.0)
    assert figures["density_edge_nv"] == pytest.approx(50.0)
    assert figures["rin_share_pct"] == pytest.approx(100 / 9)
    assert figures["dac_share_pct"] == pytest.approx(400 / 9)
    assert figures["ota1_share_pct"] == pytest.approx(400 / 9)
    assert figures["rppd_output_share_pct"] == pytest.approx(4.0)


def test_sources_of_a_device_are_not_counted_twice():
    total, devices = noise.contributions(noise.read_raw(TOTALS), "inoise")
    assert total == pytest.approx(3e-5)
    assert "n.xdut.xrinp1.nr1" in devices
    assert not any(name.endswith("thermal noise") or name.endswith("_flicker") for name in devices)
    assert sum(value ** 2 for value in devices.values()) == pytest.approx(total ** 2)


def test_groups_are_not_swapped():
    total, devices = noise.contributions(noise.read_raw(TOTALS), "inoise")
    devices["n.xdut.xrinp1.nr1"], devices["n.xdut.xdac.xf0_1p.xr1.nr1"] = (
        devices["n.xdut.xdac.xf0_1p.xr1.nr1"], devices["n.xdut.xrinp1.nr1"])
    result = noise.shares(total, devices)
    assert result["rin"] == pytest.approx(400 / 9)
    assert result["dac"] == pytest.approx(100 / 9)


def edited(tmp_path, old, new, source=TOTALS):
    path = tmp_path / source.name
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_silent_resistors_fail(tmp_path):
    path = edited(tmp_path, "\t1.000000000000000e-05\n\t1.000000000000000e-05\n\t2.000000000000000e-05",
                  "\t0.000000000000000e+00\n\t1.000000000000000e-05\n\t2.236067977499790e-05")
    with pytest.raises(ValueError, match="rin resistors make no noise"):
        noise.figures(path, SPECTRUM)


def test_contributions_that_miss_the_total_fail(tmp_path):
    path = edited(tmp_path, " 0\t3.000000000000000e-05", " 0\t6.000000000000000e-05")
    with pytest.raises(ValueError, match="add to"):
        noise.figures(path, SPECTRUM)


def test_missing_total_fails(tmp_path):
    path = edited(tmp_path, "v(inoise_total)\t", "v(inoise_sum)\t")
    with pytest.raises(ValueError, match="inoise_total"):
        noise.figures(path, SPECTRUM)


def test_garbled_files_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("\n".join(TOTALS.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(ValueError, match="values for"):
        noise.read_raw(short)
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(ValueError, match="not an ngspice raw file"):
        noise.read_raw(empty)
    with pytest.raises(OSError):
        noise.read_raw(tmp_path / "absent.raw")


def test_negative_density_fails(tmp_path):
    path = edited(tmp_path, "\t5.000000000000000e-08", "\t-5.000000000000000e-08", source=SPECTRUM)
    with pytest.raises(ValueError, match="not positive"):
        noise.figures(TOTALS, path)


def test_flat_int1_grouped_by_its_nets():
    groups = noise.extracted_groups(CASES / "int1_flat.spice")
    assert groups == {"x0": "ota1", "x1": "rin", "x2": "rin", "x3": "dac", "x4": "dac", "x6": "ota1"}
