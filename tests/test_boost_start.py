"""Known answers for the boost cell's start-up figures in tb/measure.py."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "boost_start")
RUNS = ("op", "vss", "vdda")

VDD = 1.2
PULSES = ((15e-6, 22e-6), (24e-6, 31e-6), (60e-6, 67e-6))
END = 70e-6
OFF_CURRENT = 12e-6
SETTLED = 0.7e-6
# probe current at the first row: from vdda the mirror is still off and only feed_gate's fall couples in
FIRST_CURRENT = {"op": OFF_CURRENT, "vss": OFF_CURRENT, "vdda": -0.7e-6}

# cell current after pre's rise, linear between the points, then flat at SETTLED
TYPICAL = ((0.5e-6, 1.0e-6), (1.0e-6, 0.72e-6), (2.0e-6, SETTLED))
SLOW = ((0.5e-6, 1.5e-6), (1.5e-6, 0.72e-6), (2.0e-6, SETTLED))

# Through 0.735 uA (5% above 0.7 uA) between the two first points, less the 0.5 ns to pre's half level
TYPICAL_START_US = 0.5 + 0.5 * (1.0 - 0.735) / (1.0 - 0.72) - 0.0005
SLOW_START_US = 0.5 + 1.0 * (1.5 - 0.735) / (1.5 - 0.72) - 0.0005


def run_rows(shapes, scales, sign=1.0, first=OFF_CURRENT):
    rows = [(0.0, 0.0, first), (5e-9, 0.0, OFF_CURRENT)]
    for (start, stop), shape, scale in zip(PULSES, shapes, scales):
        rows.append((start, 0.0, OFF_CURRENT))
        rows.append((start + 1e-9, VDD, OFF_CURRENT))
        rows += [(start + offset, VDD, current * scale) for offset, current in shape]
        rows.append((stop, VDD, SETTLED * scale))
        rows.append((stop + 1e-9, 0.0, OFF_CURRENT))
    rows.append((END, 0.0, OFF_CURRENT))
    return [(time, pre, sign * current) for time, pre, current in rows]


def write_run(path, rows):
    with open(path, "w") as handle:
        handle.write("time pre probe\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_case(folder, shapes=None, scales=None, sign=1.0, end=END, first=None):
    """Three runs of three pulses; shapes and scales map (run, pulse) to the pulses that differ."""
    shapes, scales, first = shapes or {}, scales or {}, {**FIRST_CURRENT, **(first or {})}
    for run in RUNS:
        run_shapes = [shapes.get((run, pulse), TYPICAL) for pulse in range(3)]
        run_scales = [scales.get((run, pulse), 1.0) for pulse in range(3)]
        rows = run_rows(run_shapes, run_scales, sign, first[run])
        write_run(os.path.join(folder, f"boost_start_{run}.dat"), rows)
    with open(os.path.join(folder, "boost_start.par"), "w") as handle:
        handle.write(f"t_end {end:.9e}\npulses 3\n")


def run_measure(folder):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "tb", "measure.py"), "boost_start", str(folder)],
        capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_known_answer(tmp_path, sign):
    write_case(tmp_path, sign=sign)
    found = figures(run_measure(tmp_path))
    assert found["start_us"] == pytest.approx(TYPICAL_START_US, rel=1e-4)
    assert 0.97 < found["start_us"] < 0.98
    assert found["start_settled_na"] == pytest.approx(700.0, rel=1e-6)
    assert found["start_spread_pct"] == pytest.approx(0.0, abs=1e-6)


def test_spread_known_answer(tmp_path):
    write_case(tmp_path, scales={("op", 1): 1.003, ("vss", 2): 0.999})
    found = figures(run_measure(tmp_path))
    assert found["start_spread_pct"] == pytest.approx(0.4, rel=1e-4)
    assert found["start_settled_na"] == pytest.approx(700.0, rel=1e-6)
    # scaled pulses keep their start time, since the band is relative
    assert found["start_us"] == pytest.approx(TYPICAL_START_US, rel=1e-4)


@pytest.mark.parametrize("slow", [("op", 0), ("vdda", 2)])
def test_slowest_pulse_in_either_place(tmp_path, slow):
    write_case(tmp_path, shapes={slow: SLOW})
    found = figures(run_measure(tmp_path))
    assert found["start_us"] == pytest.approx(SLOW_START_US, rel=1e-4)
    assert found["start_us"] > 1


@pytest.mark.parametrize("scales, spread", [
    ({("vdda", 2): 1.01}, 1.0),
    ({("op", 0): 1.01}, 0.01 / 1.01 * 100),
])
def test_spread_in_both_orders(tmp_path, scales, spread):
    write_case(tmp_path, scales=scales)
    found = figures(run_measure(tmp_path))
    assert found["start_spread_pct"] == pytest.approx(spread, rel=1e-4)
    assert found["start_settled_na"] == pytest.approx(700.0 * scales.get(("op", 0), 1.0), rel=1e-6)


@pytest.mark.parametrize("name", ["boost_start_vdda.dat", "boost_start.par"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, name))
    result = run_measure(tmp_path)
    assert result.returncode == 1
    assert f"{name}: missing" in result.stderr


def test_garbled_run_fails(tmp_path):
    write_case(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled", "boost_start_vss.dat"), os.path.join(tmp_path, "boost_start_vss.dat"))
    result = run_measure(tmp_path)
    assert result.returncode == 1
    assert "boost_start_vss.dat:4: not a number" in result.stderr


def test_run_that_stops_early_fails(tmp_path):
    write_case(tmp_path, end=80e-6)
    result = run_measure(tmp_path)
    assert result.returncode == 1
    assert "before 8e-05" in result.stderr


def pre_high_at_start():
    rows = run_rows([TYPICAL] * 3, [1.0] * 3)
    return [(time, VDD if time <= PULSES[0][0] else pre, current) for time, pre, current in rows]


def test_pulse_without_a_rise_fails(tmp_path):
    write_case(tmp_path)
    # pre already high at the start of the run, so its first fall has no rise
    rows = pre_high_at_start()
    write_run(os.path.join(tmp_path, "boost_start_vss.dat"), rows)
    result = run_measure(tmp_path)
    assert result.returncode == 1
    assert "run vss: 2 rises and 3 falls" in result.stderr


def test_fall_before_its_rise_fails(tmp_path):
    write_case(tmp_path)
    # high at the start and again after the last pulse, so the counts agree and the order does not
    rows = pre_high_at_start()
    rows[-1:] = [(68e-6, 0.0, OFF_CURRENT), (68.001e-6, VDD, OFF_CURRENT), (END, VDD, OFF_CURRENT)]
    write_run(os.path.join(tmp_path, "boost_start_op.dat"), rows)
    result = run_measure(tmp_path)
    assert result.returncode == 1
    assert "run op: pre fell at" in result.stderr
    assert "with no rise before it" in result.stderr


def test_dead_cell_fails(tmp_path):
    write_case(tmp_path, scales={("vdda", 1): 1e-3})
    result = run_measure(tmp_path)
    assert result.returncode == 1
    assert "run vdda: cell current of 0.7 nA at the end of pulse 2" in result.stderr


def test_recorded_starts_alike_are_refused():
    # recorded while the runs from the rails still ramped the supply from 0 V, so both started alike
    result = run_measure(os.path.join(CASES, "clamp_low_ss_cold"))
    assert result.returncode == 1
    assert "runs vss and vdda start alike: probe current -195.1 and -195.1 uA at the first row" in result.stderr


def test_recorded_cell_gate_clamped_low_fails_the_row(tmp_path):
    # the same record with the vdda run's first row as a real start from vdda gives it
    case = tmp_path / "case"
    shutil.copytree(os.path.join(CASES, "clamp_low_ss_cold"), case)
    path = case / "boost_start_vdda.dat"
    lines = path.read_text().splitlines()
    time, pre, _ = lines[1].split()
    lines[1] = f"{time} {pre} -7.0e-07"
    path.write_text("\n".join(lines) + "\n")
    found = figures(run_measure(case))
    assert found["start_us"] == pytest.approx(1.293, abs=0.002)
    assert found["start_us"] > 1
    assert found["start_settled_na"] == pytest.approx(686.2, abs=0.1)
    assert found["start_spread_pct"] < 1


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("vdda_first, refused", [
    (OFF_CURRENT, True),
    (OFF_CURRENT * 1.008, True),
    (OFF_CURRENT * 0.992, True),
    (OFF_CURRENT * 1.015, False),
    (OFF_CURRENT * 0.985, False),
    (OFF_CURRENT * 0.5, False),
    (-OFF_CURRENT, False),
])
def test_starts_alike_are_refused(tmp_path, sign, vdda_first, refused):
    write_case(tmp_path, sign=sign, first={"vdda": vdda_first})
    result = run_measure(tmp_path)
    if refused:
        assert result.returncode == 1
        assert "runs vss and vdda start alike" in result.stderr
        assert "more than 1%" in result.stderr
    else:
        found = figures(result)
        assert found["start_us"] == pytest.approx(TYPICAL_START_US, rel=1e-4)


def test_only_the_rail_runs_are_compared(tmp_path):
    # the run from the operating point may start as either rail run does
    write_case(tmp_path, first={"op": -0.7e-6})
    found = figures(run_measure(tmp_path))
    assert found["start_us"] == pytest.approx(TYPICAL_START_US, rel=1e-4)
