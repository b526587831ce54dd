"""The run-time device copies for the sequencer: renamed devices, gate current off, loud failures."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic_models")
SCRIPT = os.path.join(ROOT, "scripts", "logic_models.py")


def run(models, cells, out):
    return subprocess.run([sys.executable, SCRIPT, models, cells, str(out)], capture_output=True, text=True)


def test_copies(tmp_path):
    result = run(CASES, os.path.join(CASES, "cells.spice"), tmp_path)
    assert result.returncode == 0, result.stderr
    parm = (tmp_path / "sg13g2_moslv_parm_logic.lib").read_text()
    assert parm.count("swigate       =  0.0") == 2
    assert "swigate       =  1.0" not in parm
    assert "swimpact      =  1.0" in parm
    devices = (tmp_path / "sg13g2_moslv_logic.lib").read_text()
    assert ".subckt sg13_lv_nmos_logic d g s b" in devices
    assert ".subckt sg13_lv_pmos_logic d g s b" in devices
    assert ".param SWSOA = 0" in devices
    assert "nmoscl_2" not in devices
    assert f".include {tmp_path / 'sg13g2_moslv_parm_logic.lib'}" in devices
    cells = (tmp_path / "sg13g2_stdcell_logic.spice").read_text()
    assert "XN0 Y A VSS VSS sg13_lv_nmos_logic w=740.00n" in cells
    assert "XP0 Y A VDD VDD sg13_lv_pmos_logic w=1.12u" in cells


def test_missing_library_fails(tmp_path):
    result = run(str(tmp_path), os.path.join(CASES, "cells.spice"), tmp_path / "out")
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not (tmp_path / "out").exists()


def test_cells_without_lv_devices_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt empty A\n.ends\n")
    result = run(CASES, str(cells), tmp_path / "out")
    assert result.returncode == 1
    assert "no sg13_lv devices" in result.stderr
