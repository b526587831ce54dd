"""tb/seq_reset.sv on the RTL, and on copies of it with a wrong ready count."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tb", "seq_reset.sv")
RTL = os.path.join(ROOT, "rtl", "nitro_seq.sv")


def simulate(tmp_path, rtl):
    program = str(tmp_path / "seq_reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", program, BENCH, rtl], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, check=True)
    match = re.search(r"^ready failures: (\d+), in (\d+) windows of 42 edges or more$", done.stdout, re.M)
    assert match, done.stdout
    unknown = re.search(r"^unknown samples: (\d+) of ", done.stdout, re.M)
    assert unknown, done.stdout
    return int(match[1]), int(match[2]), int(unknown[1]), done.stdout


def wrong_count(tmp_path, count):
    with open(RTL) as handle:
        text = handle.read()
    assert "parameter int N_READY = 40" in text
    path = tmp_path / "nitro_seq.sv"
    path.write_text(text.replace("parameter int N_READY = 40", f"parameter int N_READY = {count}"))
    return str(path)


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is missing")


def test_rtl_ready_on_time(tmp_path):
    failures, windows, unknown, _ = simulate(tmp_path, RTL)
    assert (failures, windows, unknown) == (0, 6, 0)


def test_ready_twenty_eight_edges_early_fails(tmp_path):
    failures, windows, _, log = simulate(tmp_path, wrong_count(tmp_path, 12))
    assert failures == 8
    assert "ready rose at edge 14," in log


@pytest.mark.parametrize("count, edge", [(39, 41), (41, 43)])
def test_ready_one_edge_off_fails(tmp_path, count, edge):
    failures, _, _, log = simulate(tmp_path, wrong_count(tmp_path, count))
    assert failures > 0
    assert f"ready rose at edge {edge}," in log
