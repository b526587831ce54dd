"""Known answers for the bench measurements in tb/measure.py."""

import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tb"))

import measure  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_measure(bench, folder):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "tb", "measure.py"), bench, str(folder)],
        capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# waveform helpers

def exponential(time, start, initial, final, tau):
    return [initial if t < start else final + (initial - final) * math.exp(-(t - start) / tau) for t in time]


def test_settle_time_from_below_and_above():
    time = [index * 1e-7 for index in range(2001)]
    tau = 5e-6
    expected = tau * math.log(0.2 / 0.005)
    for initial in (0.4, 0.6):
        values = exponential(time, 10e-6, initial, 0.5, tau)
        assert measure.settle_time(time, values, 0.5, 0.005, 10e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_counts_a_late_excursion():
    time = [index * 1e-6 for index in range(101)]
    values = [0.5] * 101
    values[60] = 0.51
    assert measure.settle_time(time, values, 0.5, 0.005, 0.0) == pytest.approx(60.5e-6, rel=0.01)


def test_settle_time_fails_when_never_settled():
    time = [index * 1e-6 for index in range(101)]
    values = [0.4] * 101
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, 0.5, 0.005, 0.0)


def test_step_time_constant():
    time = [index * 1e-7 for index in range(1001)]
    values = exponential(time, 20e-6, 0.450, 0.452, 4e-6)
    assert measure.step_time_constant(time, values, 20e-6, 100e-6) == pytest.approx(4e-6, rel=0.02)
    falling = exponential(time, 20e-6, 0.452, 0.450, 4e-6)
    assert measure.step_time_constant(time, falling, 20e-6, 100e-6) == pytest.approx(4e-6, rel=0.02)


def test_box_tc_in_both_orders():
    temperatures = [0, 35, 70]
    values = [0.500, 0.5035, 0.501]
    expected = 0.0035 / (sum(values) / 3 * 70) * 1e6
    assert measure.box_tc_ppm(temperatures, values) == pytest.approx(expected, rel=1e-6)
    assert measure.box_tc_ppm(temperatures[::-1], values[::-1]) == pytest.approx(expected, rel=1e-6)
    assert 99 < expected < 100


def test_mean_between():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert measure.mean_between(time, values, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.mean_between(time, values, 0.0, 3.0) == pytest.approx(4.0 / 3.0)


# whole benches

def wakeup_case(folder, ready_at=47e-6):
    time = [index * 1e-7 for index in range(1551)]
    vdd = 1.2
    en = [0.0 if t < 5e-6 else vdd for t in time]
    boost = [0.0 if t < 5e-6 or t >= 13e-6 else vdd for t in time]
    ready = [vdd if t >= ready_at else 0.0 for t in time]
    target = 0.45
    # precharge to 30 mV below target, then a 5 us settling from boost fall
    vref = []
    for t in time:
        if t < 5e-6:
            vref.append(0.0)
        elif t < 13e-6:
            vref.append(0.42)
        else:
            vref.append(target - 0.03 * math.exp(-(t - 13e-6) / 5e-6))
    settled = exponential(time, 105e-6, target, target + 0.002, 4e-6)
    write_table(os.path.join(folder, "wakeup.dat"), {
        "time": time, "en": en, "boost": boost, "ready": ready, "vref": vref,
        "vref_settled": settled, "ip": [-15e-9] * len(time), "ip_settled": [-16e-9] * len(time)})
    with open(os.path.join(folder, "wakeup.par"), "w") as handle:
        handle.write("t_step 1.05e-4\nt_end 1.55e-4\n")


def test_wakeup_known_answer(tmp_path):
    wakeup_case(tmp_path)
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    wake = 8.0 + 5.0 * math.log(0.03 / (0.45 * 0.005))
    assert found["wakeup_us"] == pytest.approx(wake, rel=0.01)
    assert found["ready_us"] == pytest.approx(42.0, abs=0.2)
    assert found["ready_margin_us"] == pytest.approx(42.0 - wake, rel=0.02)
    assert found["boost_us"] == pytest.approx(8.0, abs=0.1)
    assert found["precharge_error_mv"] == pytest.approx(30.0, rel=0.01)
    assert found["tau_us"] == pytest.approx(4.0, rel=0.03)
    assert found["ip_na"] == pytest.approx(15.0)
    assert found["ip_settled_na"] == pytest.approx(16.0)
    assert found["settled"] == 1


def test_wakeup_early_ready_gives_negative_margin(tmp_path):
    wakeup_case(tmp_path, ready_at=20e-6)
    found = figures(run_measure("wakeup", tmp_path).stdout)
    assert found["ready_margin_us"] < 0
    assert found["ready_error_pct"] > 0.5


def test_wakeup_never_settled_reports_the_window(tmp_path):
    wakeup_case(tmp_path)
    table = measure.read_table(os.path.join(tmp_path, "wakeup.dat"))
    table["vref"] = [0.40] * len(table["time"])
    write_table(os.path.join(tmp_path, "wakeup.dat"), table)
    found = figures(run_measure("wakeup", tmp_path).stdout)
    assert found["settled"] == 0
    assert found["wakeup_us"] == pytest.approx(150.0, abs=0.2)
    assert found["ready_margin_us"] < 0


def test_wakeup_missing_data_fails(tmp_path):
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_wakeup_short_run_fails(tmp_path):
    wakeup_case(tmp_path)
    with open(os.path.join(tmp_path, "wakeup.par"), "w") as handle:
        handle.write("t_step 1.05e-4\nt_end 2.0e-4\n")
    assert run_measure("wakeup", tmp_path).returncode == 1


def test_garbled_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_wakeup.dat"), os.path.join(tmp_path, "wakeup.dat"))
    with open(os.path.join(tmp_path, "wakeup.par"), "w") as handle:
        handle.write("t_step 1.05e-4\nt_end 1.55e-4\n")
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 1
    assert "wakeup.dat" in result.stderr


def cycle_case(folder, errors):
    vdd = 1.2
    starts = [5e-6, 65.5e-6, 127e-6, 287e-6]
    time = [index * 1e-7 for index in range(3461)]
    en = [vdd if any(s <= t < s + 60e-6 for s in starts) else 0.0 for t in time]
    ready = [vdd if any(s + 42e-6 <= t < s + 60e-6 for s in starts) else 0.0 for t in time]
    vref = []
    for t in time:
        value = 0.45
        for start, error in zip(starts, errors):
            if start <= t < start + 60e-6:
                value = 0.45 * (1 + error / 100)
        vref.append(value)
    write_table(os.path.join(folder, "cycle.dat"), {
        "time": time, "en": en, "ready": ready, "vref": vref,
        "vref_settled": [0.45] * len(time), "ip": [-15e-9] * len(time)})
    with open(os.path.join(folder, "cycle.par"), "w") as handle:
        handle.write("cycles 4\nt_end 3.46e-4\n")


@pytest.mark.parametrize("errors", [[0.1, -0.3, 0.05, 0.2], [0.2, 0.05, -0.3, 0.1]])
def test_cycle_takes_the_worst(tmp_path, errors):
    cycle_case(tmp_path, errors)
    result = run_measure("cycle", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["error_pct"] == pytest.approx(0.3, rel=0.01)
    assert found["cycles"] == 4
    assert found["ready_min_us"] == pytest.approx(42.0, abs=0.2)


def test_cycle_missing_ready_fails(tmp_path):
    cycle_case(tmp_path, [0.1, 0.1, 0.1, 0.1])
    with open(os.path.join(tmp_path, "cycle.par"), "w") as handle:
        handle.write("cycles 5\nt_end 3.46e-4\n")
    assert run_measure("cycle", tmp_path).returncode == 1


def test_iq_keeps_on_and_off_apart(tmp_path):
    time = [index * 1e-6 for index in range(256)]
    current = [-250e-9 if t < 155e-6 else -5e-9 for t in time]
    write_table(os.path.join(tmp_path, "iq.dat"), {"time": time, "idda": current, "ip": [-15e-9] * len(time)})
    with open(os.path.join(tmp_path, "iq.par"), "w") as handle:
        handle.write("on_from 105e-6\non_to 150e-6\noff_from 205e-6\noff_to 255e-6\n")
    found = figures(run_measure("iq", tmp_path).stdout)
    assert found["iq_on_na"] == pytest.approx(250.0, rel=1e-3)
    assert found["iq_off_na"] == pytest.approx(5.0, rel=1e-3)


def test_tc_from_points(tmp_path):
    shutil.copy(os.path.join(CASES, "tc_points.txt"), os.path.join(tmp_path, "tc.txt"))
    found = figures(run_measure("tc", tmp_path).stdout)
    # 0.4489 V (at 70 C) to 0.4532 V, mean 0.4515625 V
    assert found["tc_ppm"] == pytest.approx(0.0043 / (0.4515625 * 70) * 1e6, rel=1e-5)
    assert found["ip_min_na"] == pytest.approx(11.0, rel=1e-3)
    assert found["drift_max_pct"] == pytest.approx(0.0001 / 0.45 * 100, rel=1e-3)


def test_tc_short_sweep_fails(tmp_path):
    with open(os.path.join(tmp_path, "tc.txt"), "w") as handle:
        handle.write("point 10 0.45 0.45 1e-8\npoint 70 0.451 0.451 1e-8\n")
    assert run_measure("tc", tmp_path).returncode == 1


@pytest.mark.parametrize("early", [0.4503, 0.4497])
def test_tc_unsettled_point_shows_in_the_drift_from_either_side(tmp_path, early):
    lines = open(os.path.join(CASES, "tc_points.txt")).read().splitlines()
    lines[3] = f"point 30 0.4522 {early} 1.4e-8"
    with open(os.path.join(tmp_path, "tc.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = run_measure("tc", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["drift_max_pct"] == pytest.approx(abs(0.4522 - early) / 0.4522 * 100, rel=1e-3)


def test_tc_old_three_column_points_fail(tmp_path):
    with open(os.path.join(tmp_path, "tc.txt"), "w") as handle:
        handle.write("point 0 0.45 1e-8\npoint 70 0.451 1e-8\n")
    assert run_measure("tc", tmp_path).returncode == 1


def test_line_known_answer(tmp_path):
    with open(os.path.join(tmp_path, "line.txt"), "w") as handle:
        handle.write("point 1.08 0.4490 0.4490 1.4e-8\npoint 1.2 0.4500 0.45001 1.5e-8\n"
                     "point 1.32 0.4513 0.4513 1.6e-8\n")
    found = figures(run_measure("line", tmp_path).stdout)
    assert found["line_mv"] == pytest.approx(2.3, rel=1e-3)
    assert found["ip_min_na"] == pytest.approx(14.0, rel=1e-3)


def test_line_unsettled_point_shows_in_the_drift(tmp_path):
    with open(os.path.join(tmp_path, "line.txt"), "w") as handle:
        handle.write("point 1.08 0.4490 0.4480 1.4e-8\npoint 1.32 0.4513 0.4513 1.6e-8\n")
    found = figures(run_measure("line", tmp_path).stdout)
    assert found["drift_max_pct"] == pytest.approx(0.001 / 0.449 * 100, rel=1e-3)


def test_sweep_with_no_output_fails(tmp_path):
    with open(os.path.join(tmp_path, "line.txt"), "w") as handle:
        handle.write("point 1.08 0.0 0.0 1.4e-8\npoint 1.32 0.4513 0.4513 1.6e-8\n")
    assert run_measure("line", tmp_path).returncode == 1


def test_unknown_bench_is_refused(tmp_path):
    assert run_measure("noise", tmp_path).returncode == 2
