# ==============================================================================
# test_schematics.py   committed schematics equal their generators' output
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["cs_stage", "sq_buf", "edge_xnor", "bias_trim"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_generated(cell, tmp_path):
    output = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, f"scripts/schematics/{cell}.py", str(output)], cwd=ROOT, check=True)
    assert output.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
