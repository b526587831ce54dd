"""Known answers for scripts/crossing_summary.py on crossing folders laid out as signoff sim leaves them."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")
SCRIPT = os.path.join(ROOT, "scripts", "crossing_summary.py")
BENCH = "wakeup_ref"

# case file, and where signoff sim and make crossings leave it
LAYOUT = {"signoff.txt": "{case}.log", "run.txt": "{case}/spec/{bench}/{case}/run.log",
          "post.txt": "{case}/spec/{bench}/{case}/post.log"}


@pytest.fixture
def folder(tmp_path):
    for case in os.listdir(CASES):
        for name, place in LAYOUT.items():
            source = os.path.join(CASES, case, name)
            if os.path.isfile(source):
                target = tmp_path / place.format(case=case, bench=BENCH)
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(source, target)
    return tmp_path


def summary(folder, *cases, reference="tt"):
    return subprocess.run([sys.executable, SCRIPT, str(folder), BENCH, reference, *cases],
                          capture_output=True, text=True)


def rows(result):
    lines = result.stdout.splitlines()
    assert lines[0].split(" | ")[0].strip() == "case"
    found = {}
    for line in lines[1:]:
        cells = [cell.strip() for cell in line.split(" | ")]
        assert len(cells) == 9, line
        found[cells[0]] = cells[1:]
    return found


def test_known_answer(folder):
    result = summary(folder, "ff_low_hot", "ss_high_cold")
    assert result.returncode == 0, result.stderr
    found = rows(result)
    assert list(found) == ["tt", "ff_low_hot", "ss_high_cold"]
    assert found["tt"] == ["+0.0", "-1.8", "+0.80", "-1.20", "8.6", "+32.3", "16.20", "none"]
    # feed against tt: 1037 / 1220 and 1464 / 1220
    assert found["ff_low_hot"][:7] == ["-15.0", "-56.6", "+3.50", "-6.10", "52.8", "-11.8", "17.10"]
    assert found["ss_high_cold"][:7] == ["+20.0", "+28.2", "-2.25", "+4.50", "39.0", "+2.0", "16.60"]


def test_missed_rows_listed(folder):
    found = rows(summary(folder, "ff_low_hot", "ss_high_cold"))
    assert found["ff_low_hot"][7] == "wakeup_alone, precharge_alone, bias_lines"
    assert found["ss_high_cold"][7] == "precharge_alone, wakeup_spread (not measured)"


def test_cases_in_either_order(folder):
    first = rows(summary(folder, "ff_low_hot", "ss_high_cold"))
    second = rows(summary(folder, "ss_high_cold", "ff_low_hot"))
    assert list(second) == ["tt", "ss_high_cold", "ff_low_hot"]
    assert first == second


def test_post_replaces_deck_figure(folder):
    # The deck prints wakeup_us in seconds and the post in us; tau_slow_us comes from the deck alone.
    found = rows(summary(folder, "ss_high_cold"))
    assert found["ss_high_cold"][4] == "39.0"
    assert found["ss_high_cold"][6] == "16.60"


def test_missing_case_fails(folder):
    result = summary(folder, "ff_low_hot", "fs_low_cold")
    assert result.returncode == 1
    assert "fs_low_cold: no run folder" in result.stderr
    assert list(rows(result)) == ["tt", "ff_low_hot"]


@pytest.mark.parametrize("case, message", [
    ("no_tau", "no_tau: no figure tau_slow_us"),
    ("garbled_tau", "garbled_tau: tau_slow_us = 16.2.1 is not a number"),
    ("nan_tau", "nan_tau: tau_slow_us = nan is not finite"),
    ("twice", "twice: wakeup_us printed with 2 different values"),
    ("no_rows", "holds no row"),
])
def test_broken_case_fails(folder, case, message):
    result = summary(folder, "ff_low_hot", case)
    assert result.returncode == 1
    assert message in result.stderr
    assert case not in rows(result)


def test_missing_log_fails(folder):
    os.remove(folder / "ff_low_hot.log")
    result = summary(folder, "ff_low_hot")
    assert result.returncode == 1
    assert "ff_low_hot: no log" in result.stderr


def test_missing_reference_fails(folder):
    result = summary(folder, "ff_low_hot", reference="sf_high_hot")
    assert result.returncode == 1
    assert "sf_high_hot: no run folder" in result.stderr
    assert rows(result)["ff_low_hot"][0] == "n/a"


def test_usage():
    assert summary("", reference="").returncode != 0
    result = subprocess.run([sys.executable, SCRIPT, "build/crossings", BENCH], capture_output=True, text=True)
    assert result.returncode == 2
