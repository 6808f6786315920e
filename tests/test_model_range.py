# ==============================================================================
# test_model_range.py   devices outside the kit's model range
# ==============================================================================

import pytest

from scripts import model_range


def test_inside_passes():
    text = "XM1 d g s b sg13_lv_nmos w=8u l=10u ng=1 m=1\nXM2 d g s b sg13_lv_pmos w=16u l=8u ng=2\n"
    assert model_range.outside(text) == []


def test_long_and_wide_fingers_are_found():
    text = ("XM1 d g s b sg13_lv_nmos w=16u l=40u ng=1 m=1\n"
            "XM2 d g s b sg13_lv_pmos w=24u\n+ l=2u ng=2\n"
            "XM3 d g s b sg13_lv_pmos w=0.1u l=1u ng=1\n")
    found = model_range.outside(text, "deck")
    assert [row[1] for row in found] == ["XM1", "XM2", "XM3"]
    assert found[1][0] == "deck:2"
    assert found[1][2] == pytest.approx(12e-6)


def test_other_devices_pass_through():
    assert model_range.outside("XC1 a b cap_cmim w=14.8u l=14.8u m=1\nR1 a b 1k\n") == []


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        model_range.outside("XM1 d g s b sg13_lv_nmos w=eight l=10u\n")
    with pytest.raises(ValueError):
        model_range.outside("XM1 d g s b sg13_lv_nmos l=10u\n")
