import pytest

from cupfir import sizes


def test_parameter_sizes_become_numbers():
    params = {"unit_seg_w": "5e-07", "unit_seg_l": "7.3e-05"}
    text = ".include other.spice\nxr1 a b vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0\nxm1 d g s b sg13_lv_nmos w=2u l=0.13u\n"
    assert sizes.substitute(text, params) == (
        "xr1 a b vss rppd w=5e-07 l=7.3e-05 m=1 b=0\nxm1 d g s b sg13_lv_nmos w=2u l=0.13u\n")


def test_unknown_size_name_fails():
    with pytest.raises(KeyError):
        sizes.substitute("xr1 a b vss rppd w=missing_w l=1u\n", {})
