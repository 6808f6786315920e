# ==============================================================================
# test_merge_parallel.py   merging of parallel fingers in an extraction
# ==============================================================================

import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_parallel", pathlib.Path(__file__).parents[1] / "scripts" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

NETLIST = """.subckt cell a b g vdd vss
X0 a g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=25u pre_layout=0
X1 vdd g a vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=25u pre_layout=0
X2 b g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=25u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=25u pre_layout=0
Cw0 a b 1.5e-15
.ends
"""


def devices(tmp_path, text=NETLIST):
    source = tmp_path / "in.spice"
    source.write_text(text)
    target = tmp_path / "out.spice"
    merge_parallel.main([str(source), str(target)])
    return [line.split() for line in target.read_text().splitlines() if line.startswith("XM")], target


def test_parallel_fingers_merge_in_either_orientation(tmp_path):
    found, _ = devices(tmp_path)
    assert len(found) == 3
    first = dict(item.split("=") for item in found[0][6:])
    assert first["ng"] == "2"
    assert float(first["w"]) == pytest.approx(2e-6)
    assert float(first["ad"]) == pytest.approx(0.68e-12)
    assert first["l"] == "25u"


def test_other_widths_and_nets_stay_apart(tmp_path):
    found, target = devices(tmp_path)
    assert [fields[1] for fields in found[1:]] == ["b", "a"]
    assert [dict(item.split("=") for item in fields[6:])["ng"] for fields in found[1:]] == ["1", "1"]
    assert "Cw0 a b 1.5e-15" in target.read_text()


def test_garbled_device_fails(tmp_path):
    with pytest.raises(SystemExit):
        devices(tmp_path, NETLIST.replace("w=1u l=25u pre_layout=0\nX1", "w=1u l=25u oops\nX1"))
