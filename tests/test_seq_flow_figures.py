"""Known answers for scripts/seq_flow_figures.py."""

import json
import os
import re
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

NAMES = {
    "sta_log": "sta.txt",
    "route_json": "route.json",
    "route_log": "route_log.txt",
    "drc_report": "drc.rpt",
    "final_json": "final.json",
    "finish_report": "finish.rpt",
}


def case_files(folder=CASES):
    return {key: os.path.join(folder, name) for key, name in NAMES.items()}


def copy_cases(tmp_path):
    for name in NAMES.values():
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    return case_files(str(tmp_path))


def write_slacks(path, lines):
    with open(path, "w") as handle:
        handle.write("[INFO ORD-0030] Using 1 thread(s).\n")
        handle.write("".join(line + "\n" for line in lines))


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


def update_json(path, **values):
    with open(path) as handle:
        metrics = json.load(handle)
    metrics.update(values)
    with open(path, "w") as handle:
        json.dump(metrics, handle)


def test_known_answer():
    values = seq_flow_figures.figures(**case_files())
    assert values["drc_violations"] == 2
    assert values["antenna_net_violations"] == 1
    assert values["antenna_pin_violations"] == 2
    assert values["slew_violations"] == 3
    assert values["capacitance_violations"] == 1
    assert values["fanout_violations"] == 2
    assert values["setup_violations"] == 0
    assert values["hold_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(598.75)
    assert values["hold_slack_ns"] == pytest.approx(0.13)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.38)
    assert values["setup_slack_fast_ns"] == pytest.approx(599.36)


@pytest.mark.parametrize("slow, fast", [(0.38, -0.02), (-0.02, 0.38)])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    files = copy_cases(tmp_path)
    write_slacks(files["sta_log"], ["setup slow 598.75", f"hold slow {slow}", "setup fast 599.36", f"hold fast {fast}"])
    update_json(files["final_json"], finish__timing__hold__ws=-0.02, finish__timing__drv__hold_violation_count=3)
    edit(files["finish_report"], "hold violation count 0", "hold violation count 3")
    values = seq_flow_figures.figures(**files)
    assert values["hold_slack_ns"] == pytest.approx(-0.02)
    assert values["hold_violations"] == 3
    assert values["setup_violations"] == 0


def test_negative_sign_kept(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files["sta_log"], ["setup slow -1.5", "hold slow 0.38", "setup fast 2.5", "hold fast 0.13"])
    update_json(files["final_json"], finish__timing__setup__ws=-1.5, finish__timing__drv__setup_violation_count=1)
    edit(files["finish_report"], "setup violation count 0", "setup violation count 1")
    assert seq_flow_figures.figures(**files)["setup_slack_ns"] == pytest.approx(-1.5)


def test_count_against_slack_sign_fails(tmp_path):
    files = copy_cases(tmp_path)
    update_json(files["final_json"], finish__timing__drv__hold_violation_count=3)
    edit(files["finish_report"], "hold violation count 0", "hold violation count 3")
    with pytest.raises(FigureError, match="3 hold violations against a worst hold slack of 0.1300"):
        seq_flow_figures.figures(**files)


def test_missing_corner_fails(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files["sta_log"], ["setup slow 598.75", "hold slow 0.38", "setup fast 599.36"])
    with pytest.raises(FigureError, match="hold slack for the fast corner"):
        seq_flow_figures.figures(**files)


def test_unconstrained_slack_fails(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files["sta_log"], ["setup slow 1e+30", "hold slow 0.38", "setup fast 599.36", "hold fast 0.13"])
    with pytest.raises(FigureError, match="no finite setup slack"):
        seq_flow_figures.figures(**files)


def test_garbled_slack_fails(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files["sta_log"], ["setup slow 598.7x", "hold slow 0.38", "setup fast 599.36", "hold fast 0.13"])
    with pytest.raises(FigureError, match="unreadable slack"):
        seq_flow_figures.figures(**files)


def test_repeated_corner_fails(tmp_path):
    files = copy_cases(tmp_path)
    write_slacks(files["sta_log"], ["setup slow 598.75", "hold slow 0.38", "setup fast 599.36", "hold fast 0.13",
                                    "hold fast 0.50"])
    with pytest.raises(FigureError, match="two hold slacks"):
        seq_flow_figures.figures(**files)


def test_flow_disagreement_fails(tmp_path):
    files = copy_cases(tmp_path)
    update_json(files["final_json"], finish__timing__hold__ws=0.38)
    with pytest.raises(FigureError, match="hold slack"):
        seq_flow_figures.figures(**files)


def test_violation_count_against_report(tmp_path):
    files = copy_cases(tmp_path)
    update_json(files["route_json"], detailedroute__route__drc_errors=0)
    with pytest.raises(FigureError, match="counted 0 violations but .* lists 2"):
        seq_flow_figures.figures(**files)


def test_antenna_count_against_log(tmp_path):
    files = copy_cases(tmp_path)
    update_json(files["route_json"], detailedroute__antenna__violating__pins=5)
    with pytest.raises(FigureError, match="logged 2 for antenna_pin_violations"):
        seq_flow_figures.figures(**files)


@pytest.mark.parametrize("section, label", [
    ("max_slew_violation_count", "max slew violation count 3"),
    ("max_cap_violation_count", "max cap violation count 1"),
    ("max_fanout_violation_count", "max fanout violation count 2"),
    ("setup_violation_count", "setup violation count 0"),
    ("hold_violation_count", "hold violation count 0"),
])
def test_finish_sections_missing_garbled_or_unequal_fail(tmp_path, section, label):
    files = copy_cases(tmp_path)
    edit(files["finish_report"], f"finish {section}\n", f"finish {section}_renamed\n")
    with pytest.raises(FigureError, match=f"no section '{section}'"):
        seq_flow_figures.figures(**files)

    files = copy_cases(tmp_path)
    edit(files["finish_report"], label, label + "x")
    with pytest.raises(FigureError, match=f"unreadable"):
        seq_flow_figures.figures(**files)

    files = copy_cases(tmp_path)
    edit(files["finish_report"], label, label[:-1] + "7")
    with pytest.raises(FigureError, match=f"gives 7 for {section}"):
        seq_flow_figures.figures(**files)


@pytest.mark.parametrize("key", [
    "finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count", "finish__timing__drv__hold_violation_count",
])
def test_missing_finish_metric_fails(tmp_path, key):
    files = copy_cases(tmp_path)
    with open(files["final_json"]) as handle:
        metrics = json.load(handle)
    del metrics[key]
    with open(files["final_json"], "w") as handle:
        json.dump(metrics, handle)
    with pytest.raises(FigureError, match=key):
        seq_flow_figures.figures(**files)


@pytest.mark.parametrize("key", list(seq_flow_figures.ROUTE_METRICS.values()))
def test_missing_route_metric_fails(tmp_path, key):
    files = copy_cases(tmp_path)
    update_json(files["route_json"], **{key: "n/a"})
    with pytest.raises(FigureError, match=key):
        seq_flow_figures.figures(**files)


def test_missing_antenna_check_fails(tmp_path):
    files = copy_cases(tmp_path)
    with open(files["route_log"], "w") as handle:
        handle.write("[INFO DRT-0199]   Number of violations = 2.\n")
    with pytest.raises(FigureError, match="no antenna check result"):
        seq_flow_figures.figures(**files)


def test_missing_and_garbled_inputs_fail(tmp_path):
    for key in NAMES:
        files = copy_cases(tmp_path)
        os.remove(files[key])
        with pytest.raises(FigureError):
            seq_flow_figures.figures(**files)
    files = copy_cases(tmp_path)
    with open(files["route_json"], "w") as handle:
        handle.write('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FigureError):
        seq_flow_figures.figures(**files)
    files = copy_cases(tmp_path)
    update_json(files["final_json"], finish__timing__hold__ws=None)
    with pytest.raises(FigureError, match="finish__timing__hold__ws"):
        seq_flow_figures.figures(**files)


def flow_folder(tmp_path):
    """The cases laid out as scripts/seq_flow.sh leaves its folder."""
    folder = tmp_path / "flow"
    for key, path in seq_flow_figures.flow_files(str(folder)).items():
        os.makedirs(os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(CASES, NAMES[key]), path)
    return folder


def test_command_prints_figures_and_fails_on_missing_file(tmp_path):
    folder = flow_folder(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "drc_violations = 2\n" in done.stdout
    assert "antenna_pin_violations = 2\n" in done.stdout
    assert "slew_violations = 3\n" in done.stdout
    assert "hold_slack_ns = 0.1300\n" in done.stdout
    assert all(re.fullmatch(r"\w+ = -?[0-9.]+", line) for line in done.stdout.splitlines())
    assert len(done.stdout.splitlines()) == 14

    os.remove(seq_flow_figures.flow_files(str(folder))["finish_report"])
    done = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
