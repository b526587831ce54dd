"""Known answers for scripts/seq_flow_figures.py."""

import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "seq_flow")
SCRIPT = os.path.join(ROOT, "scripts", "seq_flow_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import seq_flow_figures  # noqa: E402
from seq_flow_figures import FigureError  # noqa: E402


def case_files(folder=CASES):
    return [os.path.join(folder, name) for name in ("sta.txt", "route.json", "drc.rpt", "final.json")]


def copy_cases(tmp_path):
    for name in ("sta.txt", "route.json", "drc.rpt", "final.json"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    return case_files(str(tmp_path))


def write_slacks(path, lines):
    with open(path, "w") as handle:
        handle.write("[INFO ORD-0030] Using 1 thread(s).\n")
        handle.write("".join(line + "\n" for line in lines))


def test_known_answer():
    values = seq_flow_figures.figures(*case_files())
    assert values["drc_violations"] == 2
    assert values["setup_slack_ns"] == pytest.approx(598.75)
    assert values["hold_slack_ns"] == pytest.approx(0.13)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.38)
    assert values["setup_slack_fast_ns"] == pytest.approx(599.36)


@pytest.mark.parametrize("slow, fast", [(0.38, -0.02), (-0.02, 0.38)])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    files = copy_cases(tmp_path)
    write_slacks(files[0], ["setup slow 598.75", f"hold slow {slow}", "setup fast 599.36", f"hold fast {fast}"])
    with open(files[3], "w") as handle:
        json.dump({"finish__timing__setup__ws": 598.75, "finish__timing__hold__ws": -0.02}, handle)
    values = seq_flow_figures.figures(*files)
    assert values["hold_slack_ns"] == pytest.approx(-0.02)


def test_negative_sign_kept(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files[0], ["setup slow -1.5", "hold slow 0.38", "setup fast 2.5", "hold fast 0.13"])
    with open(files[3], "w") as handle:
        json.dump({"finish__timing__setup__ws": -1.5, "finish__timing__hold__ws": 0.13}, handle)
    assert seq_flow_figures.figures(*files)["setup_slack_ns"] == pytest.approx(-1.5)


def test_missing_corner_fails(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files[0], ["setup slow 598.75", "hold slow 0.38", "setup fast 599.36"])
    with pytest.raises(FigureError, match="hold slack for the fast corner"):
        seq_flow_figures.figures(*files)


def test_unconstrained_slack_fails(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files[0], ["setup slow 1e+30", "hold slow 0.38", "setup fast 599.36", "hold fast 0.13"])
    with pytest.raises(FigureError, match="no finite setup slack"):
        seq_flow_figures.figures(*files)


def test_garbled_slack_fails(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files[0], ["setup slow 598.7x", "hold slow 0.38", "setup fast 599.36", "hold fast 0.13"])
    with pytest.raises(FigureError, match="unreadable slack"):
        seq_flow_figures.figures(*files)


def test_repeated_corner_fails(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files[0], ["setup slow 598.75", "hold slow 0.38", "setup fast 599.36", "hold fast 0.13",
                            "hold fast 0.50"])
    with pytest.raises(FigureError, match="two hold slacks"):
        seq_flow_figures.figures(*files)


def test_flow_disagreement_fails(tmp_path):
    files = copy_cases(tmp_path)
    with open(files[3], "w") as handle:
        json.dump({"finish__timing__setup__ws": 598.75, "finish__timing__hold__ws": 0.38}, handle)
    with pytest.raises(FigureError, match="hold slack"):
        seq_flow_figures.figures(*files)


def test_violation_count_against_report(tmp_path):
    files = copy_cases(tmp_path)
    with open(files[1], "w") as handle:
        json.dump({"detailedroute__route__drc_errors": 0}, handle)
    with pytest.raises(FigureError, match="counted 0 violations but .* lists 2"):
        seq_flow_figures.figures(*files)


def test_missing_and_garbled_inputs_fail(tmp_path):
    files = copy_cases(tmp_path)
    os.remove(files[2])
    with pytest.raises(FigureError):
        seq_flow_figures.figures(*files)
    files = copy_cases(tmp_path)
    with open(files[1], "w") as handle:
        handle.write('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FigureError):
        seq_flow_figures.figures(*files)
    files = copy_cases(tmp_path)
    with open(files[3], "w") as handle:
        json.dump({"finish__timing__setup__ws": 598.75}, handle)
    with pytest.raises(FigureError, match="finish__timing__hold__ws"):
        seq_flow_figures.figures(*files)


def test_command_prints_figures_and_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, *case_files()], capture_output=True, text=True)
    assert done.returncode == 0
    assert "drc_violations = 2\n" in done.stdout
    assert "hold_slack_ns = 0.1300\n" in done.stdout
    missing = case_files()
    missing[0] = str(tmp_path / "none.log")
    done = subprocess.run([sys.executable, SCRIPT, *missing], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
