"""Known answers for scripts/wakeup_mismatch.py."""

import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "wakeup_mismatch.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import wakeup_mismatch  # noqa: E402


def write_sample(folder, target=0.45, precharge=0.42, tau=5e-6, ip=-15e-9, drift=0.0, stop=None):
    """A wake-up at 5 us, boost falling at 13 us, the reference instance 2% away from the macro."""
    os.makedirs(folder, exist_ok=True)
    vdd = 1.08
    time = [index * 1e-7 for index in range(1551)]
    if stop is not None:
        time = [t for t in time if t <= stop]
    rows = []
    for t in time:
        en = 0.0 if t < 5e-6 else vdd
        boost = vdd if 5e-6 <= t < 13e-6 else 0.0
        if t < 5e-6:
            vref = 0.0
        elif t < 13e-6:
            vref = precharge
        else:
            vref = target + (precharge - target) * math.exp(-(t - 13e-6) / tau)
        # a slow ramp over the last 50 us, for the drift check
        if t > 105e-6:
            vref += drift * (t - 105e-6) / 50e-6
        rows.append((t, en, boost, 0.0, vref, target * 1.02, ip, -16e-9))
    with open(os.path.join(folder, "wakeup.dat"), "w") as handle:
        handle.write("time en boost ready vref vref_settled ip ip_settled\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    with open(os.path.join(folder, "wakeup.par"), "w") as handle:
        handle.write("t_step 1.05e-4\nt_end 1.55e-4\n")


def run(folders):
    return subprocess.run([sys.executable, SCRIPT, *map(str, folders)], capture_output=True, text=True)


def test_known_answer_against_own_end_value(tmp_path):
    write_sample(tmp_path / "sample_1")
    figures = wakeup_mismatch.sample(tmp_path / "sample_1")
    wake = 8.0 + 5.0 * math.log(0.03 / (0.45 * 0.005))
    assert figures["wakeup_us"] == pytest.approx(wake, rel=0.01)
    assert figures["precharge_mv"] == pytest.approx(-30.0, rel=0.01)
    assert figures["precharge_pct"] == pytest.approx(-30.0 / 450.0 * 100, rel=0.01)
    assert figures["vref_mv"] == pytest.approx(450.0, abs=0.01)
    assert figures["ip_na"] == pytest.approx(15.0)
    assert figures["drift_pct"] < 1e-4


def test_precharge_above_gives_positive_error(tmp_path):
    write_sample(tmp_path / "sample_1", precharge=0.47)
    figures = wakeup_mismatch.sample(tmp_path / "sample_1")
    assert figures["precharge_mv"] == pytest.approx(20.0, rel=0.01)


@pytest.mark.parametrize("order", [(3e-6, 6e-6), (6e-6, 3e-6)])
def test_worst_in_both_orders(tmp_path, order):
    folders = []
    for index, tau in enumerate(order, start=1):
        folders.append(tmp_path / f"sample_{index}")
        write_sample(folders[-1], tau=tau)
    result = run(folders)
    assert result.returncode == 0, result.stdout + result.stderr
    slow = 2 if order[1] > order[0] else 1
    wake = 8.0 + 6.0 * math.log(0.03 / (0.45 * 0.005))
    assert f"longest wake-up: {wake:.1f} us (sample_{slow})" in result.stdout
    assert "failed samples: 0 of 2" in result.stdout


def test_stopped_and_missing_samples_count_as_failed(tmp_path):
    write_sample(tmp_path / "sample_1")
    write_sample(tmp_path / "sample_2", stop=36.5e-6)
    result = run([tmp_path / "sample_1", tmp_path / "sample_2", tmp_path / "sample_3"])
    assert result.returncode == 1
    assert "sample_2" in result.stdout and "run stopped at 36.5 us" in result.stdout
    assert "sample_3" in result.stdout and "missing" in result.stdout
    assert "failed samples: 2 of 3" in result.stdout


def test_drifting_sample_is_refused(tmp_path):
    write_sample(tmp_path / "sample_1", drift=0.45 * 0.0006)
    with pytest.raises(wakeup_mismatch.MeasureError, match="drifts"):
        wakeup_mismatch.sample(tmp_path / "sample_1")
    write_sample(tmp_path / "sample_2", drift=0.45 * 0.0004)
    assert wakeup_mismatch.sample(tmp_path / "sample_2")["drift_pct"] == pytest.approx(0.04, rel=0.02)


def test_dead_loop_is_refused(tmp_path):
    write_sample(tmp_path / "sample_1", ip=-4e-9)
    with pytest.raises(wakeup_mismatch.MeasureError, match="bias current"):
        wakeup_mismatch.sample(tmp_path / "sample_1")


def test_garbled_file_fails(tmp_path):
    folder = tmp_path / "sample_1"
    write_sample(folder)
    shutil.copy(os.path.join(CASES, "garbled_wakeup.dat"), folder / "wakeup.dat")
    result = run([folder])
    assert result.returncode == 1
    assert "failed: " in result.stdout and "wakeup.dat" in result.stdout
