# Tests of scripts/verilog_to_spice.py

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
CASES = ROOT / "tests" / "cases"
GOOD = CASES / "small_mapped.v"
CELLS = CASES / "small_cells.spice"


def run(verilog, cells, output):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(verilog), str(cells), "-o", str(output)],
        capture_output=True,
        text=True,
    )


def run_edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    verilog = tmp_path / "edited.v"
    verilog.write_text(text.replace(old, new, 1))
    output = tmp_path / "edited.spice"
    return run(verilog, CELLS, output), output


# Known answer

def test_known_answer(tmp_path):
    output = tmp_path / "small.spice"
    result = run(GOOD, CELLS, output)
    assert result.returncode == 0, result.stderr

    lines = output.read_text().splitlines()
    assert lines[0].startswith("*")
    assert "generated" in lines[0] and "verilog_to_spice" in lines[0]
    assert lines[1:] == (CASES / "small_expected.spice").read_text().splitlines()


def test_stub_cells_match_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    kit = Path(pdk_root or "/nonexistent") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not kit.is_file():
        pytest.skip("kit standard cells not installed")

    sys.path.insert(0, str(SCRIPT.parent))
    try:
        from verilog_to_spice import read_cells
    finally:
        sys.path.pop(0)
    kit_cells = read_cells(kit)
    for name, pins in read_cells(CELLS).items():
        assert kit_cells[name] == pins, name


# Inputs that must be refused

@pytest.mark.parametrize(
    "old, new, message",
    [
        ("sg13g2_inv_1 _9_", "sg13g2_inv_9 _9_", "unknown cell sg13g2_inv_9"),
        ("  output ready;", "  output ready;\n  assign ready = boost;", "assign"),
        ("    .B1(en),\n", "", "pin B1 of sg13g2_a21oi_1 is not connected"),
        (".B1(en)", ".B1(1'b0)", "constant 1'b0"),
        (".B1(en)", ".B1(1'bx)", "constant 1'bx"),
        (".B1(en)", ".B1()", "left open"),
        (".B1(en)", ".C1(en)", "has no pin C1"),
        (".B1(en)", ".B1(count)", "whole bus count"),
        (".B1(en)", ".B1(count[1:0])", "part select"),
        (".B1(en)", ".B1({en, clk})", "cannot flatten"),
        (".B1(en)", ".B1(count[2])", "outside count[1:0]"),
        (".Y(ready)", ".Y(vddd)", "node vddd"),
        ("endmodule", "", "end of file"),
        ("    .S(en),", "    .S(en),,\n", "expected ."),
        ("wire _1_;", "wire _1_; @", "cannot read"),
    ],
)
def test_refused(tmp_path, old, new, message):
    result, output = run_edited(tmp_path, old, new)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_verilog(tmp_path):
    result = run(tmp_path / "absent.v", CELLS, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "absent.v" in result.stderr


def test_missing_cells(tmp_path):
    result = run(GOOD, tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


def test_empty_cells(tmp_path):
    cells = tmp_path / "empty.spice"
    cells.write_text("* nothing here\n")
    result = run(GOOD, cells, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no .subckt" in result.stderr
