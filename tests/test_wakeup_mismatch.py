"""Known answers for scripts/wakeup_mismatch.py."""

import os
import shutil
import statistics
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "wakeup_mismatch.py")
sys.path.insert(0, os.path.join(ROOT, "tests"))

from test_measure import ref_wake_us, wakeup_ref_case  # noqa: E402


def sample(folder, **runs):
    os.makedirs(folder, exist_ok=True)
    return wakeup_ref_case(folder, runs)


def run(folders):
    return subprocess.run([sys.executable, SCRIPT, *map(str, folders)], capture_output=True, text=True)


def test_table_and_worst_of_each_corner(tmp_path):
    folders = [tmp_path / name for name in ("ss_hot_low_sample_1", "ss_hot_low_sample_2", "ff_cold_high_sample_1")]
    slow = sample(folders[0], op=dict(tau=7e-6, precharge=-0.04))
    sample(folders[1], low=dict(precharge=0.06, pbias_error=-8.0))
    sample(folders[2])
    result = run(folders)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split()[:4] == ["sample", "wake", "op", "wake"]
    row = next(line for line in lines if line.startswith("ss_hot_low_sample_1 ")).split()
    assert float(row[1]) == pytest.approx(ref_wake_us(slow["op"]), abs=0.1)
    assert float(row[6]) == pytest.approx(-40.0, abs=0.1)
    assert "failed samples: 0 of 3" in result.stdout
    assert "worst of 2 samples at ss_hot_low:" in result.stdout
    assert "worst of 1 samples at ff_cold_high:" in result.stdout
    block = result.stdout.split("worst of 2 samples at ss_hot_low:")[1]
    assert f"wakeup_us = {ref_wake_us(slow['op']):.1f} us (ss_hot_low_sample_1)" in block
    assert "precharge_error_mv = 60.0 mV (ss_hot_low_sample_2)" in block
    assert "bias_error_pct = 8.0 % (ss_hot_low_sample_2)" in block


@pytest.mark.parametrize("order", [(3e-6, 6e-6), (6e-6, 3e-6)])
def test_least_margin_in_both_orders(tmp_path, order):
    folders = []
    for index, tau in enumerate(order, start=1):
        folders.append(tmp_path / f"ss_hot_low_sample_{index}")
        runs = sample(folders[-1], high=dict(tau=tau, precharge=0.05))
    result = run(folders)
    assert result.returncode == 0, result.stdout + result.stderr
    slowest = 2 if order[1] > order[0] else 1
    wake = ref_wake_us(dict(runs["high"], tau=max(order)))
    assert f"ready_margin_us = {41.0 - wake:.1f} us (ss_hot_low_sample_{slowest})" in result.stdout
    assert f"wakeup_high_us = {wake:.1f} us (ss_hot_low_sample_{slowest})" in result.stdout


def test_stopped_and_missing_samples_count_as_failed(tmp_path):
    sample(tmp_path / "ff_cold_high_sample_1")
    sample(tmp_path / "ff_cold_high_sample_2", op=dict(end=36.5e-6))
    result = run([tmp_path / "ff_cold_high_sample_1", tmp_path / "ff_cold_high_sample_2",
                  tmp_path / "ff_cold_high_sample_3"])
    assert result.returncode == 1
    assert "ff_cold_high_sample_2" in result.stdout and "run op ended at 36.50 us" in result.stdout
    assert "ff_cold_high_sample_3" in result.stdout and "missing" in result.stdout
    assert "failed samples: 2 of 3" in result.stdout


def test_unsettled_reference_is_refused(tmp_path):
    folder = tmp_path / "ss_hot_low_sample_1"
    os.makedirs(folder)
    wakeup_ref_case(folder, drift=0.0006)
    result = run([folder])
    assert result.returncode == 1
    assert "reference not settled" in result.stdout


def test_garbled_file_fails(tmp_path):
    folder = tmp_path / "ss_hot_low_sample_1"
    sample(folder)
    shutil.copy(os.path.join(CASES, "garbled_wakeup.dat"), folder / "wakeup_ref_high.dat")
    result = run([folder])
    assert result.returncode == 1
    assert "failed: " in result.stdout and "wakeup_ref_high.dat" in result.stdout


@pytest.mark.parametrize("taus, verdict", [((5e-6, 8e-6, 11e-6), "after"), ((6e-6, 5.5e-6, 5e-6), "before")])
def test_mean_plus_three_sigma_of_the_longest_wake(tmp_path, taus, verdict):
    folders, wakes = [], []
    for index, tau in enumerate(taus, start=1):
        folders.append(tmp_path / f"ff_cold_high_sample_{index}")
        runs = sample(folders[-1], op=dict(tau=tau))
        wakes.append(max(ref_wake_us(run) for run in runs.values()))
    expected = statistics.mean(wakes) + 3 * statistics.stdev(wakes)
    result = run(folders)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("mean plus three sigma"))
    assert float(line.split("wake-up ")[1].split()[0]) == pytest.approx(expected, abs=0.1)
    assert f"us, {verdict} ready at 41.0 us" in line


def test_every_sample_reading_names_each_miss(tmp_path):
    folders = [tmp_path / f"ss_hot_low_sample_{index}" for index in (1, 2, 3)]
    sample(folders[0], op=dict(precharge=-0.02))
    sample(folders[1], op=dict(precharge=-0.035, tau=2e-6))
    late = sample(folders[2], op=dict(precharge=-0.02, tau=18e-6))
    result = run(folders)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "every sample at ss_hot_low: 1 of 3 within 50 us" in result.stdout
    assert "missed ss_hot_low_sample_2: precharge 35.0 mV" in result.stdout
    early = ref_wake_us(late["op"]) - 41.0
    assert f"missed ss_hot_low_sample_3: ready {early:.1f} us early" in result.stdout
    assert "missed ss_hot_low_sample_1" not in result.stdout


def test_one_sample_is_not_judged_by_its_spread(tmp_path):
    sample(tmp_path / "ss_hot_low_sample_1")
    result = run([tmp_path / "ss_hot_low_sample_1"])
    assert "mean plus three sigma at ss_hot_low: not judged, one sample" in result.stdout
