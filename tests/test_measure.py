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


def test_settle_time_fails_when_outside_at_a_rounded_window_end():
    # a window end a rounding error past the last sample in it, as 150 us - 0.2 us gives
    time = [index * 50e-9 for index in range(3001)]
    values = [0.07 + 1e-6 * index for index in range(3001)]
    end = time[2996] * (1 + 1e-15)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, 0.5, 0.005, 0.0, end)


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


# data files

def test_equal_time_stamps_keep_the_later_row(tmp_path):
    path = os.path.join(tmp_path, "table.dat")
    write_table(path, {"time": [0.0, 1e-6, 1e-6, 2e-6], "vref": [0.0, 0.2, 0.4, 0.6]})
    table = measure.read_table(path)
    assert table["time"] == [0.0, 1e-6, 2e-6]
    assert table["vref"] == [0.0, 0.4, 0.6]
    assert measure.value_at(table["time"], table["vref"], 0.5e-6) == pytest.approx(0.2)
    assert measure.value_at(table["time"], table["vref"], 1.5e-6) == pytest.approx(0.5)


def test_decreasing_time_stamp_fails(tmp_path):
    path = os.path.join(tmp_path, "table.dat")
    write_table(path, {"time": [0.0, 1e-6, 0.9e-6, 2e-6], "vref": [0.0, 0.2, 0.4, 0.6]})
    with pytest.raises(measure.MeasureError, match="time decreases"):
        measure.read_table(path)


def test_drift_is_the_span_of_the_window():
    time = [index * 1e-6 for index in range(101)]
    # rises by 0.1 mV, then falls back by 0.2 mV
    values = [0.5 + 0.0001 * min(t, 20e-6) / 20e-6 - 0.0002 * max(t - 20e-6, 0) / 80e-6 for t in time]
    expected = 0.0002 / 0.4999 * 100
    assert measure.drift_pct(time, values, 0.0, 100e-6) == pytest.approx(expected, rel=1e-3)
    assert measure.drift_pct(time, values, 50e-6, 100e-6) == pytest.approx(expected * 50 / 80, rel=1e-3)


# whole benches

def wakeup_case(folder, ready_at=47e-6, drift=0.0, ip=15e-9, ip_settled=16e-9):
    """Macro and reference with known figures; drift is the reference's fall over the 50 us before t_step."""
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
    settled = [value + target * drift * max(105e-6 - t, 0) / 50e-6 for t, value in zip(time, settled)]
    write_table(os.path.join(folder, "wakeup.dat"), {
        "time": time, "en": en, "boost": boost, "ready": ready, "vref": vref, "vref_settled": settled,
        "ip": [-ip] * len(time), "ip_settled": [-ip_settled] * len(time)})
    with open(os.path.join(folder, "wakeup.par"), "w") as handle:
        handle.write("t_step 1.05e-4\nt_end 1.55e-4\n")


def test_wakeup_known_answer(tmp_path):
    wakeup_case(tmp_path, drift=0.0003)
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
    assert found["settled_drift_pct"] == pytest.approx(0.03, rel=0.01)
    assert found["ip_na"] == pytest.approx(15.0)
    assert found["ip_settled_na"] == pytest.approx(16.0)
    assert found["settled"] == 1


def test_wakeup_drifting_reference_fails(tmp_path):
    wakeup_case(tmp_path, drift=0.0006)
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 1
    assert "reference instance not settled" in result.stderr
    assert "0.06%" in result.stderr


@pytest.mark.parametrize("ip, ip_settled", [(15e-9, 13.4e-9), (13.4e-9, 15e-9)])
def test_wakeup_reference_current_apart_fails(tmp_path, ip, ip_settled):
    wakeup_case(tmp_path, ip=ip, ip_settled=ip_settled)
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 1
    assert "not within 10%" in result.stderr


@pytest.mark.parametrize("ip, ip_settled", [(15e-9, 16.4e-9), (16.4e-9, 15e-9)])
def test_wakeup_reference_current_close_passes(tmp_path, ip, ip_settled):
    wakeup_case(tmp_path, ip=ip, ip_settled=ip_settled)
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["ip_na"] == pytest.approx(ip * 1e9)
    assert found["ip_settled_na"] == pytest.approx(ip_settled * 1e9)


def test_wakeup_dead_reference_fails(tmp_path):
    # both loops dead, so the ratio alone would pass
    wakeup_case(tmp_path, ip=0.4e-9, ip_settled=0.4e-9)
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 1
    assert "I_P is 0.4 nA" in result.stderr


def test_wakeup_recorded_reference_stuck_near_zero_current_fails():
    result = run_measure("wakeup", os.path.join(CASES, "sf_cold_stuck"))
    assert result.returncode == 1
    assert "reference instance not settled" in result.stderr
    assert "not within 10%" in result.stderr


def test_wakeup_repeated_time_stamp_keeps_the_figures(tmp_path):
    wakeup_case(tmp_path)
    plain = figures(run_measure("wakeup", tmp_path).stdout)
    path = os.path.join(tmp_path, "wakeup.dat")
    with open(path) as handle:
        lines = handle.readlines()
    # repeat the row at 28 us, as ngspice wrote it at a breakpoint
    lines.insert(282, lines[281])
    with open(path, "w") as handle:
        handle.writelines(lines)
    result = run_measure("wakeup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == plain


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


CYCLE_ON = 45e-6
CYCLE_STEP = 5e-8


def cycle_case(folder, errors, gaps=(0.5e-6, 1.5e-6, 5e-6), ip_settled=15.5e-9):
    """Four enables with the given off gaps; off, vref, nbias and pbias decay with 2, 1 and 1.5 us."""
    vdd = 1.2
    # edges fall on samples, counted in steps
    on_steps = round(CYCLE_ON / CYCLE_STEP)
    ready_steps = round(41.5e-6 / CYCLE_STEP)
    starts = [round(5e-6 / CYCLE_STEP)]
    for gap in gaps:
        starts.append(starts[-1] + on_steps + round(gap / CYCLE_STEP))
    end = starts[-1] + on_steps
    en, ready, vref, pbias, nbias = [], [], [], [], []
    for step in range(end + 1):
        on = [start for start in starts if start <= step < start + on_steps]
        en.append(vdd if on else 0.0)
        ready.append(vdd if on and step >= on[0] + ready_steps else 0.0)
        # Power-down decay runs on from the last fall to a few samples past the next enable, so the
        # sample pair around the enable edge lies on the decay.
        falls = [start + on_steps for start in starts if start + on_steps <= step]
        if falls and (not on or step < on[0] + 4):
            since = (step - falls[-1]) * CYCLE_STEP
            vref.append(0.45 * math.exp(-since / 2e-6))
            nbias.append(0.14 * math.exp(-since / 1e-6))
            pbias.append(vdd - 0.38 * math.exp(-since / 1.5e-6))
        elif on:
            vref.append(0.45 * (1 + errors[starts.index(on[0])] / 100))
            nbias.append(0.14)
            pbias.append(vdd - 0.38)
        else:
            vref.append(0.0)
            nbias.append(0.0)
            pbias.append(vdd)
    time = [step * CYCLE_STEP for step in range(end + 1)]
    write_table(os.path.join(folder, "cycle.dat"), {
        "time": time, "en": en, "ready": ready, "vref": vref, "vref_settled": [0.45] * len(time),
        "ip": [-15e-9] * len(time), "ip_settled": [-ip_settled] * len(time), "vdda": [vdd] * len(time),
        "pbias": pbias, "nbias": nbias})
    with open(os.path.join(folder, "cycle.par"), "w") as handle:
        handle.write(f"cycles 4\nt_end {time[-1]:.9e}\n")


@pytest.mark.parametrize("errors", [[0.1, -0.3, 0.05, 0.2], [0.2, 0.05, -0.3, 0.1]])
def test_cycle_takes_the_worst(tmp_path, errors):
    cycle_case(tmp_path, errors)
    result = run_measure("cycle", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["error_pct"] == pytest.approx(0.3, rel=0.01)
    assert found["cycles"] == 4
    assert found["ready_min_us"] == pytest.approx(41.5, abs=0.1)
    assert found["ip_na"] == pytest.approx(15.0)
    assert found["ip_settled_na"] == pytest.approx(15.5)
    assert found["settled_drift_pct"] == 0


@pytest.mark.parametrize("gaps", [(0.5e-6, 1.5e-6, 5e-6), (5e-6, 0.5e-6, 1.5e-6)])
def test_cycle_off_state_after_the_long_gap(tmp_path, gaps):
    cycle_case(tmp_path, [0.1] * 4, gaps)
    result = run_measure("cycle", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # taken half a sample before the enable edge
    since = 5e-6 - CYCLE_STEP / 2
    assert found["long_gap_us"] == pytest.approx(5.0, abs=1e-6)
    assert found["vref_off_mv"] == pytest.approx(450 * math.exp(-since / 2e-6), rel=1e-3)
    assert found["nbias_off_mv"] == pytest.approx(140 * math.exp(-since / 1e-6), rel=1e-3)
    assert found["pbias_off_mv"] == pytest.approx(380 * math.exp(-since / 1.5e-6), rel=1e-3)


def test_cycle_reference_current_apart_fails(tmp_path):
    cycle_case(tmp_path, [0.1] * 4, ip_settled=17e-9)
    result = run_measure("cycle", tmp_path)
    assert result.returncode == 1
    assert "not within 10%" in result.stderr


def test_cycle_missing_ready_fails(tmp_path):
    cycle_case(tmp_path, [0.1, 0.1, 0.1, 0.1])
    with open(os.path.join(tmp_path, "cycle.par")) as handle:
        text = handle.read()
    with open(os.path.join(tmp_path, "cycle.par"), "w") as handle:
        handle.write(text.replace("cycles 4", "cycles 5"))
    assert run_measure("cycle", tmp_path).returncode == 1


def startup_case(folder, ip_settled=15.5e-9, drift=0.0, tau=100e-6, level=0.452, final=0.45, ip=15e-9):
    time = [index * 1e-6 for index in range(511)]
    vref = [final * (1 - math.exp(-t / tau)) for t in time]
    settled = [level * (1 + drift * max(510e-6 - t, 0) / 50e-6) for t in time]
    write_table(os.path.join(folder, "startup.dat"), {
        "time": time, "vref": vref, "vref_settled": settled,
        "ip": [-ip] * len(time), "ip_settled": [-ip_settled] * len(time)})
    with open(os.path.join(folder, "startup.par"), "w") as handle:
        handle.write("t_end 5.1e-4\n")


def test_startup_known_answer(tmp_path):
    startup_case(tmp_path)
    result = run_measure("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    final = 0.45 * (1 - math.exp(-5.1))
    assert found["error_pct"] == pytest.approx((0.452 - final) / 0.452 * 100, rel=1e-3)
    assert found["vref_mv"] == pytest.approx(final * 1e3, rel=1e-5)
    assert found["ip_settled_na"] == pytest.approx(15.5)
    assert found["settled"] == 0
    assert found["settle_us"] == pytest.approx(510, rel=1e-6)


def test_startup_settle_time_known_answer(tmp_path):
    # 0.45 (1 - exp(-t / 50 us)) enters 0.5% of 0.45 at 50 us ln(200), 264.9 us
    startup_case(tmp_path, tau=50e-6, level=0.45)
    result = run_measure("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settled"] == 1
    assert found["settle_us"] == pytest.approx(50 * math.log(200), rel=2e-3)


def test_startup_dead_macro_gives_its_error(tmp_path):
    # a loop that never started: 58 mV against 511 mV and I_P of 0.0015 nA, as with the injectors disconnected
    startup_case(tmp_path, level=0.511, final=0.058, tau=10e-6, ip=0.0015e-9, ip_settled=13.4e-9)
    result = run_measure("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["error_pct"] == pytest.approx((0.511 - 0.058) / 0.511 * 100, rel=1e-3)
    assert found["settled"] == 0


def test_startup_dead_reference_fails(tmp_path):
    startup_case(tmp_path, ip_settled=0.0015e-9)
    result = run_measure("startup", tmp_path)
    assert result.returncode == 1
    assert "reference instance not settled" in result.stderr


def test_startup_drifting_reference_fails(tmp_path):
    startup_case(tmp_path, drift=0.001)
    result = run_measure("startup", tmp_path)
    assert result.returncode == 1
    assert "reference instance not settled" in result.stderr


def iq_case(folder, ip_at=lambda t: 15e-9):
    time = [index * 1e-6 for index in range(256)]
    current = [-250e-9 if t < 155e-6 else -5e-9 for t in time]
    write_table(os.path.join(folder, "iq.dat"), {"time": time, "idda": current, "ip": [-ip_at(t) for t in time]})
    with open(os.path.join(folder, "iq.par"), "w") as handle:
        handle.write("on_from 105e-6\non_to 150e-6\noff_from 205e-6\noff_to 255e-6\n")


def test_iq_keeps_on_and_off_apart(tmp_path):
    iq_case(tmp_path)
    found = figures(run_measure("iq", tmp_path).stdout)
    assert found["iq_on_na"] == pytest.approx(250.0, rel=1e-3)
    assert found["iq_off_na"] == pytest.approx(5.0, rel=1e-3)
    assert found["ip_min_na"] == pytest.approx(15.0, rel=1e-6)


def test_iq_recorded_dead_loop_fails():
    # the on-current alone met its row with the loop dead
    result = run_measure("iq", os.path.join(CASES, "iq_dead_loop"))
    assert result.returncode == 1
    assert "I_P is 0.0016 nA" in result.stderr


def test_iq_dip_of_bias_current_in_the_on_window_fails(tmp_path):
    iq_case(tmp_path, lambda t: 4.5e-9 if abs(t - 120e-6) < 1e-9 else 15e-9)
    result = run_measure("iq", tmp_path)
    assert result.returncode == 1
    assert "I_P is 4.5 nA in the on-window 105 to 150 us" in result.stderr


def test_iq_bias_current_outside_the_on_window_is_not_judged(tmp_path):
    # dead until 100 us and in power-down, 6 nA at the start of the window
    iq_case(tmp_path, lambda t: 1e-12 if t < 99.5e-6 or t > 155.5e-6 else 6e-9 if t < 105.5e-6 else 15e-9)
    result = run_measure("iq", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ip_min_na"] == pytest.approx(6.0, rel=1e-3)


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


@pytest.mark.parametrize("index", [0, 7])
def test_tc_dead_point_fails_at_either_end(tmp_path, index):
    lines = open(os.path.join(CASES, "tc_points.txt")).read().splitlines()
    words = lines[index].split()
    lines[index] = " ".join(words[:4] + ["4.9e-9"])
    with open(os.path.join(tmp_path, "tc.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = run_measure("tc", tmp_path)
    assert result.returncode == 1
    assert f"I_P is 4.9 nA at temp {words[1]}" in result.stderr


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


@pytest.mark.parametrize("ip, passes", [(4.0e-9, False), (5.2e-9, True)])
def test_line_floor_on_the_bias_current(tmp_path, ip, passes):
    with open(os.path.join(tmp_path, "line.txt"), "w") as handle:
        handle.write(f"point 1.08 0.4490 0.4490 1.4e-8\npoint 1.2 0.4500 0.4500 {-ip:g}\n"
                     "point 1.32 0.4513 0.4513 1.6e-8\n")
    result = run_measure("line", tmp_path)
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        assert figures(result.stdout)["ip_min_na"] == pytest.approx(5.2, rel=1e-3)
    else:
        assert "I_P is 4 nA at vdd 1.2" in result.stderr


def test_sweep_with_no_output_fails(tmp_path):
    with open(os.path.join(tmp_path, "line.txt"), "w") as handle:
        handle.write("point 1.08 0.0 0.0 1.4e-8\npoint 1.32 0.4513 0.4513 1.6e-8\n")
    assert run_measure("line", tmp_path).returncode == 1


def test_unknown_bench_is_refused(tmp_path):
    assert run_measure("noise", tmp_path).returncode == 2


# nitro_ref alone

def test_tail_time_constant_ignores_the_final_value_and_a_dead_fast_mode():
    time = [index * 1e-7 for index in range(1001)]
    for final in (0.45, 0.52):
        values = [final - 1e-3 * math.exp(-t / 3.5e-6) - 5e-4 * math.exp(-t / 16e-6) for t in time]
        assert measure.tail_time_constant(time, values, 20e-6, 95e-6) == pytest.approx(16e-6, rel=0.01)
        rising = [2 * final - value for value in values]
        assert measure.tail_time_constant(time, rising, 20e-6, 95e-6) == pytest.approx(16e-6, rel=0.01)


def slow_mode_case(name):
    table = measure.read_table(os.path.join(CASES, "slow_mode", name, "vref_step.dat"))
    step = table["time"][0]
    window = (step + measure.FAST_MODE_GONE, step + measure.FAST_MODE_GONE + measure.TAIL_WINDOW)
    return measure.tail_time_constant(table["time"], table["vref"], *window)


def test_slow_mode_of_the_16um2_mirror_fails_the_row_and_the_4um2_one_meets_it():
    assert slow_mode_case("mirror_16um2") == pytest.approx(15.45e-6, rel=0.01)
    assert slow_mode_case("mirror_4um2") == pytest.approx(6.59e-6, rel=0.01)


def test_tail_time_constant_fails_on_a_flat_tail():
    time = [index * 1e-6 for index in range(101)]
    with pytest.raises(measure.MeasureError, match="no decaying tail"):
        measure.tail_time_constant(time, [0.45] * 101, 20e-6, 80e-6)


REF_TARGET = 0.5
REF_IP = 13e-9
REF_IN = 17e-9


def ref_wake(en_at, end, precharge, tau, pbias_error, nbias_error, feed=(200e-9, 300e-9)):
    """One wake-up: en and boost at en_at for 7 us, vref at its precharge level, then settling with tau."""
    vdd = 1.08
    steps = round(end / 1e-7)
    first, last = round(en_at / 1e-7), round((en_at + 7e-6) / 1e-7)
    time = [index * 1e-7 for index in range(steps + 1)]
    release = en_at + 7e-6
    rows = {"time": time, "en": [], "boost": [], "vref": [], "pbias_current": [], "nbias_current": [],
            "feed_current": []}
    for index, t in enumerate(time):
        on = index >= first
        rows["en"].append(vdd if on else 0.0)
        rows["boost"].append(vdd if first <= index < last else 0.0)
        # The macro's own nodes keep their boost levels one sample past the fall of boost, so the
        # interpolated release lands on them.
        boosting = first <= index <= last
        if not on:
            vref = 0.0
        elif boosting:
            vref = REF_TARGET + precharge
        elif tau is None:
            vref = REF_TARGET + precharge
        else:
            vref = REF_TARGET + precharge * math.exp(-(t - release) / tau)
        rows["vref"].append(vref)
        rows["pbias_current"].append(REF_IP * (1 + pbias_error / 100) if boosting else REF_IP if on else 0.0)
        rows["nbias_current"].append(-REF_IN * (1 + nbias_error / 100) if boosting else -REF_IN if on else 0.0)
        share = (t - en_at) / 7e-6
        rows["feed_current"].append(-(feed[0] + (feed[1] - feed[0]) * share) if boosting else 0.0)
    return rows


def ref_settled(drift=0.0, ip=REF_IP):
    """Settled at REF_TARGET from 50 us on, drift over 200 to 250 us, then 1 nA at 250 us: 1 mV in 3.5 us
    and 0.5 mV in 16 us."""
    time = [index * 1e-7 for index in range(3301)]
    vref = []
    for t in time:
        value = REF_TARGET * (1 + drift * min(max(t - 200e-6, 0), 50e-6) / 50e-6)
        if t > 250e-6:
            since = t - 250e-6
            value += 1e-3 * (1 - math.exp(-since / 3.5e-6)) + 5e-4 * (1 - math.exp(-since / 16e-6))
        vref.append(value)
    return {"time": time, "en": [1.08] * len(time), "boost": [0.0] * len(time), "vref": vref,
            "pbias_current": [ip] * len(time), "nbias_current": [-REF_IN] * len(time),
            "feed_current": [0.0] * len(time)}


REF_RUNS = {
    "op": dict(en_at=5e-6, end=80e-6, precharge=-0.03, tau=5e-6, pbias_error=3.0, nbias_error=-2.0),
    "low": dict(en_at=20e-6, end=95e-6, precharge=-0.012, tau=6e-6, pbias_error=-3.5, nbias_error=1.0),
    "high": dict(en_at=20e-6, end=95e-6, precharge=0.008, tau=4e-6, pbias_error=1.0, nbias_error=2.5),
}


def wakeup_ref_case(folder, runs=None, drift=0.0, ip=REF_IP):
    runs = {name: dict(REF_RUNS[name], **(runs or {}).get(name, {})) for name in REF_RUNS}
    write_table(os.path.join(folder, "wakeup_ref_settled.dat"), ref_settled(drift, ip))
    for name, figures_of_run in runs.items():
        write_table(os.path.join(folder, f"wakeup_ref_{name}.dat"), ref_wake(**figures_of_run))
    with open(os.path.join(folder, "wakeup_ref.par"), "w") as handle:
        handle.write("t_step 0.00025\nt_settled_end 0.00033\nt_op_end 8E-05\nt_rail_end 9.5E-05\n")
    return runs


def ref_wake_us(run):
    # en crosses half a sample before its first high sample
    return 7.05 + run["tau"] * 1e6 * math.log(abs(run["precharge"]) / (REF_TARGET * 0.005))


def test_wakeup_ref_known_answer(tmp_path):
    runs = wakeup_ref_case(tmp_path)
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    wake = {name: ref_wake_us(run) for name, run in runs.items()}
    assert found["wakeup_us"] == pytest.approx(wake["op"], abs=0.02)
    assert found["wakeup_low_us"] == pytest.approx(wake["low"], abs=0.02)
    assert found["wakeup_high_us"] == pytest.approx(wake["high"], abs=0.02)
    assert found["wakeup_spread_us"] == pytest.approx(wake["op"] - wake["high"], abs=0.02)
    assert found["ready_margin_us"] == pytest.approx(41.0 - wake["op"], abs=0.02)
    assert found["settled"] == 1
    assert found["precharge_error_mv"] == pytest.approx(30.0, rel=1e-3)
    assert found["precharge_offset_mv"] == pytest.approx(-30.0, rel=1e-3)
    assert found["pbias_error_pct"] == pytest.approx(3.5, rel=1e-3)
    assert found["nbias_error_pct"] == pytest.approx(2.5, rel=1e-3)
    assert found["bias_error_pct"] == pytest.approx(3.5, rel=1e-3)
    # the ramp from 200 to 300 nA over boost, averaged over its last microsecond
    assert found["feed_na"] == pytest.approx(200 + 100 * 6.5 / 7, rel=0.01)
    assert found["vref_settled_mv"] == pytest.approx(500.0)
    assert found["ip_na"] == pytest.approx(13.0)
    assert found["tau_slow_us"] == pytest.approx(16.0, rel=0.02)
    # 63% of the 1.5 mV step, from the two modes
    level = 1.5e-3 * (1 - math.exp(-1))
    low, high = 0.0, 50e-6
    for _ in range(60):
        middle = (low + high) / 2
        step = 1e-3 * (1 - math.exp(-middle / 3.5e-6)) + 5e-4 * (1 - math.exp(-middle / 16e-6))
        low, high = (middle, high) if step < level else (low, middle)
    assert found["tau_us"] == pytest.approx(low * 1e6, rel=0.03)


@pytest.mark.parametrize("worst", ["low", "high"])
def test_wakeup_ref_takes_the_worst_run_either_way(tmp_path, worst):
    other = "high" if worst == "low" else "low"
    runs = wakeup_ref_case(tmp_path, {
        worst: dict(precharge=0.045, tau=7e-6, pbias_error=-6.0, nbias_error=5.0),
        other: dict(precharge=-0.02, tau=4e-6, pbias_error=2.0, nbias_error=-4.5)})
    found = figures(run_measure("wakeup_ref", tmp_path).stdout)
    slow = ref_wake_us(runs[worst])
    assert found[f"wakeup_{worst}_us"] == pytest.approx(slow, abs=0.02)
    assert found["wakeup_spread_us"] == pytest.approx(slow - ref_wake_us(runs["op"]), abs=0.02)
    assert found["ready_margin_us"] == pytest.approx(41.0 - slow, abs=0.02)
    assert found["precharge_error_mv"] == pytest.approx(45.0, rel=1e-3)
    assert found["precharge_offset_mv"] == pytest.approx(-30.0, rel=1e-3)
    assert found["pbias_error_pct"] == pytest.approx(6.0, rel=1e-3)
    assert found["nbias_error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert found["bias_error_pct"] == pytest.approx(6.0, rel=1e-3)


def test_wakeup_ref_never_settled_reads_the_whole_window(tmp_path):
    wakeup_ref_case(tmp_path, {"high": dict(precharge=0.02, tau=None)})
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settled"] == 0
    assert found["wakeup_high_us"] == pytest.approx(95.0 - 19.95, abs=0.01)
    assert found["ready_margin_us"] == pytest.approx(41.0 - 75.05, abs=0.01)


def test_wakeup_ref_drifting_reference_fails(tmp_path):
    wakeup_ref_case(tmp_path, drift=0.0006)
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 1
    assert "reference not settled" in result.stderr and "0.06%" in result.stderr


def test_wakeup_ref_drift_under_the_limit_passes(tmp_path):
    wakeup_ref_case(tmp_path, drift=0.0004)
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settled_drift_pct"] == pytest.approx(0.04, rel=1e-3)


def test_wakeup_ref_dead_reference_fails(tmp_path):
    wakeup_ref_case(tmp_path, ip=0.02e-9)
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 1
    assert "I_P is 0.02 nA in the reference" in result.stderr


def test_wakeup_ref_stopped_run_fails(tmp_path):
    wakeup_ref_case(tmp_path, {"low": dict(end=61.3e-6)})
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 1
    assert "run low ended at 61.30 us" in result.stderr


@pytest.mark.parametrize("name", ["settled", "op", "low", "high"])
def test_wakeup_ref_missing_run_fails(tmp_path, name):
    wakeup_ref_case(tmp_path)
    os.remove(os.path.join(tmp_path, f"wakeup_ref_{name}.dat"))
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 1
    assert f"wakeup_ref_{name}.dat: missing" in result.stderr


def test_wakeup_ref_missing_column_fails(tmp_path):
    wakeup_ref_case(tmp_path)
    path = os.path.join(tmp_path, "wakeup_ref_high.dat")
    table = measure.read_table(path)
    del table["nbias_current"]
    write_table(path, table)
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 1
    assert "no column nbias_current" in result.stderr


def test_wakeup_ref_garbled_run_fails(tmp_path):
    wakeup_ref_case(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled_wakeup.dat"), os.path.join(tmp_path, "wakeup_ref_op.dat"))
    result = run_measure("wakeup_ref", tmp_path)
    assert result.returncode == 1
    assert "wakeup_ref_op.dat" in result.stderr


def test_wakeup_ref_recorded_bias_precharge_cut_fails_its_rows():
    # vref is still precharged, but the bias lines start short and the slow mode sets the wake-up
    result = run_measure("wakeup_ref", os.path.join(CASES, "wakeup_ref_bias_cut"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["bias_error_pct"] == pytest.approx(39.2, abs=0.3)
    assert found["nbias_error_pct"] == pytest.approx(39.2, abs=0.3)
    assert found["pbias_error_pct"] == pytest.approx(26.8, abs=0.3)
    assert found["wakeup_spread_us"] == pytest.approx(11.85, abs=0.1)
    assert found["ready_margin_us"] == pytest.approx(-7.9, abs=0.1)
    assert found["precharge_error_mv"] == pytest.approx(2.17, abs=0.05)
    assert found["bias_error_pct"] > 4 and found["wakeup_spread_us"] > 0.5 and found["ready_margin_us"] < 0
