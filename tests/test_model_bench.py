import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def write_table(folder, name, columns, rows):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_par(folder, name, values):
    with open(os.path.join(folder, name), "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} {value}\n")


# settled output against temperature

def test_quadratic_known_answer():
    def truth(t):
        return 0.5 + 1e-4 * (t - 35) - 2e-6 * (t - 35) ** 2
    v0, slope, curve = model_bench.fit_quadratic([0, 35, 70], [truth(t) for t in (0, 35, 70)], 35)
    assert v0 == pytest.approx(0.5, abs=1e-12)
    assert slope == pytest.approx(1e-4, rel=1e-9)
    assert curve == pytest.approx(-2e-6, rel=1e-9)


def test_quadratic_any_order():
    temperatures = [70, 0, 35]
    values = [0.49, 0.51, 0.505]
    forward = model_bench.fit_quadratic(temperatures, values, 35)
    backward = model_bench.fit_quadratic(temperatures[::-1], values[::-1], 35)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward[1] < 0


def test_quadratic_needs_three_temperatures():
    with pytest.raises(MeasureError):
        model_bench.fit_quadratic([0, 70, 70], [0.5, 0.5, 0.5], 35)


def test_settle_refuses_a_point_still_moving(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("point 0 0.51 0.51 1.3e-8\npoint 35 0.50 0.499 1.3e-8\npoint 70 0.49 0.49 1.3e-8\n")
    with pytest.raises(MeasureError):
        model_bench.settle_params(str(path))


# precharge

def test_precharge_first_order_known_answer(tmp_path):
    level, tau, t_en, t_release = 0.55, 1.2e-6, 1e-6, 8.5e-6
    rows = []
    for k in range(1001):
        t = t_release * k / 1000
        v = 0.0 if t < t_en else level * (1 - math.exp(-(t - t_en) / tau))
        rows.append((t, v, -3e-6))
    write_table(tmp_path, "precharge.dat", ["vref", "idda"], rows)
    write_par(tmp_path, "precharge.par", {"t_en": t_en, "t_release": t_release})
    found = model_bench.precharge_params(str(tmp_path))
    assert found["v_pre"] == pytest.approx(level, rel=1e-4)
    assert found["tau_pre_ns"] == pytest.approx(tau * 1e9, rel=1e-2)
    assert found["i_boost"] == pytest.approx(3e-6, rel=1e-6)


def test_precharge_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.precharge_params(os.path.join(CASES, "garbled"))
    with pytest.raises(MeasureError):
        model_bench.precharge_params(str(tmp_path))


# release

def release_case(folder, excess, tau):
    """Holding-source current: a 0.1 us charge spike of -50 nA, then an excess that decays to 1 nA."""
    t_release, t_end = 8.5e-6, 60e-6
    rows = []
    for k in range(6001):
        t = t_end * k / 6000
        current = 1e-9
        if t_release <= t < t_release + 0.1e-6:
            current += -50e-9
        if t >= t_release:
            current += excess * math.exp(-(t - t_release) / tau)
        rows.append((t, 1.3e-8, current))
    write_table(folder, "release.dat", ["ip", "ihold"], rows)
    write_par(folder, "release.par", {"t_release": t_release, "t_end": t_end})


@pytest.mark.parametrize("excess", [2e-9, -15e-9])
def test_release_known_answer_both_signs(tmp_path, excess):
    tau = 8e-6
    release_case(tmp_path, excess, tau)
    found = model_bench.release_params(str(tmp_path), 2.5e-12)
    # the spike's charge, plus the first 0.3 us of the excess above its value at 0.3 us
    extra = excess * (tau * (1 - math.exp(-0.3e-6 / tau)) - 0.3e-6 * math.exp(-0.3e-6 / tau))
    assert found["q_release"] == pytest.approx(-5e-15 + extra, rel=0.05)
    assert found["dv_release"] == pytest.approx(found["q_release"] / 2.5e-12)
    # the excess is referred to the end of the run, where a little of it is left
    left = excess * math.exp(-(60e-6 - 8.5e-6) / tau)
    assert found["x_release"] == pytest.approx(excess * math.exp(-0.5e-6 / tau) - left, rel=0.02)
    assert found["tau_x_ns"] == pytest.approx(tau * 1e9, rel=0.05)


def test_release_without_excess(tmp_path):
    release_case(tmp_path, 0.0, 8e-6)
    assert model_bench.release_params(str(tmp_path), 2.5e-12)["tau_x_ns"] is None


# drive levels

def test_drive_sorted_by_level_in_any_order(tmp_path):
    paths = []
    for index, (level, current) in enumerate([(0.45, 18e-9), (0.05, 20e-9), (0.3, 40e-9), (0.15, -1e-9)]):
        path = tmp_path / f"drive_{index}.txt"
        path.write_text(f"point {level} {current} 1.3e-8\n")
        paths.append(str(path))
    forward = model_bench.drive_params(paths)
    backward = model_bench.drive_params(paths[::-1])
    assert forward == backward
    assert [forward[f"drive_v{k}"] for k in range(4)] == [0.05, 0.15, 0.3, 0.45]
    assert forward["drive_i0"] == 20e-9
    assert forward["drive_i1"] == 0.0
    assert forward["drive_i2"] == 40e-9


def test_drive_needs_four_levels(tmp_path):
    path = tmp_path / "drive.txt"
    path.write_text("point 0.1 2e-8 1e-8\n")
    with pytest.raises(MeasureError):
        model_bench.drive_params([str(path)] * 3)


# wake-up of the model's trace

def model_trace(folder, settle_at):
    """en at 1 us, boost falls at 8.5 us, ready at 42.5 us, vref steps into its band at settle_at."""
    path = os.path.join(folder, "model.dat")
    with open(path, "w") as handle:
        handle.write("time en boost ready vref idda\n")
        for k in range(1, 3001):
            t = k * 50e-9
            en = int(t >= 1e-6)
            boost = int(1e-6 <= t < 8.5e-6)
            ready = int(t >= 42.5e-6)
            vref = 0.0 if not en else (0.5 if t >= settle_at else 0.45)
            handle.write(f"{t:.9e} {en} {boost} {ready} {vref:.9e} 2e-7\n")
    return path


def test_model_figures_known_answer(tmp_path):
    found = model_bench.model_figures(model_trace(str(tmp_path), 20e-6), 0.5)
    assert found["t_en"] == pytest.approx(1e-6, abs=60e-9)
    assert found["t_release"] == pytest.approx(8.5e-6, abs=60e-9)
    assert found["ready"] == pytest.approx(41.5e-6, abs=60e-9)
    assert found["wakeup"] == pytest.approx(19e-6, abs=60e-9)
    assert found["settled"] == 1


def test_model_figures_garbled():
    with pytest.raises(MeasureError):
        model_bench.model_figures(os.path.join(CASES, "garbled", "model.dat"), 0.5)


def test_energy_known_answer():
    time = [k * 1e-6 for k in range(21)]
    idda = [-3e-6 if k <= 4 else -0.2e-6 for k in range(21)]
    # from 1 to 11 us: 3 uA to 4 us, a linear step to 0.2 uA at 5 us, then 0.2 uA, at 1.2 V
    charge = 3e-6 * 3e-6 + 1.6e-6 * 1e-6 + 0.2e-6 * 6e-6
    assert model_bench.energy(time, idda, 1.2, 1e-6, 11e-6) == pytest.approx(1.2 * charge, rel=1e-9)


def test_error_both_orders():
    assert model_bench.error_pct(12.0, 10.0) == pytest.approx(20.0)
    assert model_bench.error_pct(8.0, 10.0) == pytest.approx(20.0)
    assert model_bench.error_pct(10.0, 8.0) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        model_bench.error_pct(10.0, 0.0)


def test_parameters_complete(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.write_params(str(tmp_path / "params.txt"), {"temp_c": 27}, "tt", "cells.spice")


def test_run_that_stopped_early_fails(tmp_path):
    release_case(tmp_path, 2e-9, 8e-6)
    write_par(tmp_path, "release.par", {"t_release": 8.5e-6, "t_end": 80e-6})
    with pytest.raises(MeasureError, match="release run ended at 6e-05 s, before 8e-05 s"):
        model_bench.release_params(str(tmp_path), 2.5e-12)
