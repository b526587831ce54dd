"""Known answers for tb/seq_tb.sh and tb/seq_tb.sv."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "seq_tb")
SCRIPT = os.path.join(ROOT, "tb", "seq_tb.sh")
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot_low", "ff_cold_high"]
GOOD = [os.path.join(CASES, "good", name) for name in ("tt_5113.txt", "ff_hot_7919.txt")]


def run_sum(*logs):
    return subprocess.run(["bash", SCRIPT, "sum", *logs], capture_output=True, text=True)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(failures|checks) = (\d+)$", text, re.M)}


# Totals over runs

@pytest.mark.parametrize("logs", [GOOD, GOOD[::-1]])
def test_sum_known_answer_in_both_orders(logs):
    result = run_sum(*logs)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 3, "checks": 1500}
    assert "seq_tb tt seed 5113: 0 failures in 1000 checks" in result.stdout
    assert "seq_tb ff_hot seed 7919: 3 failures in 500 checks" in result.stdout
    assert "ff_hot 7919: FAIL at 41500.000 ns: ready rose 13387 ns after the start" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("stopped", "ss_cold seed 5113 stopped (exit 1)"),
    ("no_status", "tt seed 7919 stopped (exit unknown)"),
    ("no_figures", "ss_hot_low seed 5113 printed no single failures and checks figures"),
    ("garbled", "ff_cold_high seed 5113 printed no single failures and checks figures"),
    ("twice", "tt seed 2749 printed no single failures and checks figures"),
])
def test_sum_fails_on_a_run_without_figures(case, message):
    folder = os.path.join(CASES, case)
    result = run_sum(GOOD[0], *[os.path.join(folder, name) for name in os.listdir(folder)])
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == {}


def test_sum_fails_on_a_missing_log():
    result = run_sum(GOOD[0], os.path.join(CASES, "good", "ss_cold_5113.txt"))
    assert result.returncode != 0
    assert "no log for ss_cold seed 5113" in result.stderr
    assert figures(result.stdout) == {}


def test_missing_corner_file_fails(tmp_path):
    for folder in ("tb", "rtl", "model/params"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(SCRIPT, tmp_path / "tb")
    for corner in CORNERS[:-1]:
        shutil.copy(os.path.join(ROOT, "model", "params", "tt.txt"), tmp_path / "model" / "params" / f"{corner}.txt")
    result = subprocess.run(["bash", str(tmp_path / "tb" / "seq_tb.sh")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing model parameters: model/params/ff_cold_high.txt" in result.stderr
    assert figures(result.stdout) == {}


# The bench against the committed design and against wrong ones

def bench(tmp_path, patch=None, seed=True, events=40, corner="tt"):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    if patch:
        with open(patch) as handle:
            subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=handle, check=True)
    vvp = tmp_path / "seq_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), os.path.join(ROOT, "model", "nitro_ref_model.sv"),
                    str(tmp_path / "rtl" / "nitro_seq.sv"), os.path.join(ROOT, "tb", "seq_tb.sv")], check=True)
    arguments = ["vvp", "-n", str(vvp), "+nitro_params=" + os.path.join(ROOT, "model", "params", f"{corner}.txt"),
                 f"+events={events}"]
    if seed:
        arguments.append("+seed=5113")
    return subprocess.run(arguments, capture_output=True, text=True)


def test_committed_design_passes(tmp_path):
    result = bench(tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["failures"] == 0
    assert values["checks"] > 10000
    assert re.search(r"^starts within 3 ns of a rising edge: [1-9]", result.stdout, re.M)


# At tt the precharge lands inside the band, so ready at the release meets the vref check there; at
# ss_cold it lands 4.4 mV above the settled output, outside the band.
@pytest.mark.parametrize("patch, corner, message", [
    ("tests/faults/n_ready_12.patch", "tt", "ready rose 13387 ns after the start"),
    ("tests/faults/ready_from_boost_count.patch", "ss_cold", "ready rose with vref at"),
    ("tests/cases/seq_tb/n_ready_41.patch", "tt", "ready rose 42592 ns after the start"),
    ("tests/cases/seq_tb/n_boost_5.patch", "tt", "boost fell 6387 ns after the start"),
    ("tests/cases/seq_tb/one_flop_sync.patch", "tt", "boost fell 6387 ns after the start"),
    ("tests/cases/seq_tb/clear_by_reset_only.patch", "tt", "boost 0 ready 0 after 0 edges"),
])
def test_wrong_design_fails(tmp_path, patch, corner, message):
    result = bench(tmp_path, os.path.join(ROOT, patch), corner=corner)
    assert result.returncode == 0
    assert figures(result.stdout)["failures"] > 0
    assert message in result.stdout


def test_bench_without_a_seed_stops(tmp_path):
    result = bench(tmp_path, seed=False)
    assert result.returncode != 0
    assert "no +seed=N" in result.stdout + result.stderr
    assert figures(result.stdout) == {}
