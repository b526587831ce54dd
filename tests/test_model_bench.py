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


def settle_file(path, values, drift=0.0, ip=1.3e-8):
    lines = [f"point {t:g} {v} {v * (1 - drift)} {ip}" for t, v in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_settle_known_answer(tmp_path):
    def truth(t):
        return 0.5 + 1e-4 * (t - 35) - 2e-6 * (t - 35) ** 2
    values = {t: truth(t) for t in model_bench.TEMPERATURES}
    values[17.5] += 0.001
    quadratic, found = model_bench.settle_params(settle_file(tmp_path / "settle.txt", values))
    assert quadratic["vset_ref"] == pytest.approx(0.5, abs=1e-12)
    assert quadratic["vset_slope"] == pytest.approx(1e-4, rel=1e-9)
    assert quadratic["vset_curve"] == pytest.approx(-2e-6, rel=1e-9)
    # the point between the fitted ones is kept for the comparison, not fitted
    assert found[17.5] == pytest.approx(truth(17.5) + 0.001)
    assert model_bench.quadratic_at(quadratic, 17.5) == pytest.approx(truth(17.5), abs=1e-12)


def test_settle_refuses_a_point_still_moving(tmp_path):
    values = {t: 0.5 for t in model_bench.TEMPERATURES}
    with pytest.raises(MeasureError, match="moved"):
        model_bench.settle_params(settle_file(tmp_path / "settle.txt", values, drift=0.002))


def test_settle_refuses_a_dead_loop(tmp_path):
    values = {t: 0.5 for t in model_bench.TEMPERATURES}
    with pytest.raises(MeasureError, match="I_P"):
        model_bench.settle_params(settle_file(tmp_path / "settle.txt", values, ip=1e-12))


def test_settle_needs_every_temperature(tmp_path):
    values = {t: 0.5 for t in (0, 35, 70)}
    with pytest.raises(MeasureError, match="17.5"):
        model_bench.settle_params(settle_file(tmp_path / "settle.txt", values))


def test_settled_error_picks_the_worst_in_any_order():
    transistor = {t: 0.5 for t in model_bench.TEMPERATURES}
    model = dict(transistor)
    model[52.5] = 0.5005
    assert model_bench.settled_error_pct(model, transistor, 0.5, 0.5) == pytest.approx(0.1)
    assert model_bench.settled_error_pct(transistor, model, 0.5, 0.5) == pytest.approx(0.0005 / 0.5005 * 100)
    # the corner's own temperature counts too
    assert model_bench.settled_error_pct(transistor, transistor, 0.499, 0.5) == pytest.approx(0.2)


# precharge

def precharge_case(folder, level, tail, tau_fast, tau_tail, t_en=1e-6, t_release=8.5e-6):
    rows = []
    for k in range(1701):
        t = t_release * k / 1700
        since = t - t_en
        v = 0.0 if since < 0 else level - tail * math.exp(-since / tau_tail) - (level - tail) * math.exp(-since / tau_fast)
        rows.append((t, v, -3e-6))
    write_table(folder, "precharge.dat", ["vref", "idda"], rows)
    write_par(folder, "precharge.par", {"t_en": t_en, "t_release": t_release})


def test_precharge_tail_known_answer(tmp_path):
    precharge_case(tmp_path, 0.597, 0.05, 0.3e-6, 2e-6)
    found = model_bench.precharge_params(str(tmp_path))
    assert found["v_pre"] == pytest.approx(0.597, abs=1e-5)
    assert found["pre_tail"] == pytest.approx(0.05, rel=1e-3)
    assert found["tau_tail_ns"] == pytest.approx(2000, rel=1e-3)
    assert found["v_release"] == pytest.approx(0.597 - 0.05 * math.exp(-7.5 / 2), rel=1e-6)
    assert found["i_boost"] == pytest.approx(3e-6, rel=1e-6)


def test_precharge_single_rise(tmp_path):
    # one first-order rise is all tail: the three last points give it whole
    precharge_case(tmp_path, 0.55, 0.0, 1.2e-6, 2e-6)
    found = model_bench.precharge_params(str(tmp_path))
    assert found["v_pre"] == pytest.approx(0.55, rel=1e-4)
    assert found["pre_tail"] == pytest.approx(0.55, rel=1e-4)
    assert found["tau_tail_ns"] == pytest.approx(1200, rel=1e-3)


def test_precharge_settled_before_release(tmp_path):
    precharge_case(tmp_path, 0.42, 0.0, 0.2e-6, 2e-6)
    found = model_bench.precharge_params(str(tmp_path))
    assert found["pre_tail"] == 0.0
    assert found["v_pre"] == pytest.approx(0.42, rel=1e-9)
    assert found["tau_pre_ns"] == pytest.approx(200, rel=0.01)


def test_precharge_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.precharge_params(os.path.join(CASES, "garbled"))
    with pytest.raises(MeasureError):
        model_bench.precharge_params(str(tmp_path))


# the two-state step response

MODEL = {"c_out": 2.4e-12, "g_out": 640e-9, "kappa": 0.2, "tau_bias_ns": 12800.0}


def two_state_response(model, step_current, times):
    """x(t) of C x' = g (b - x) + i, tau_b b' = kappa x - b from rest, by its two eigenmodes."""
    c, g, kappa, tau_b = model["c_out"], model["g_out"], model["kappa"], model["tau_bias_ns"] * 1e-9
    a11, a12, a21, a22 = -g / c, g / c, kappa / tau_b, -1 / tau_b
    trace, det = a11 + a22, a11 * a22 - a12 * a21
    root = math.sqrt(trace * trace / 4 - det)
    rates = (trace / 2 + root, trace / 2 - root)
    final = step_current / (g * (1 - kappa))
    # x = final + p exp(r1 t) + q exp(r2 t), with x(0) = 0 and x'(0) = i / C
    q = (step_current / c + final * rates[0]) / (rates[1] - rates[0])
    p = -final - q
    return [final + p * math.exp(rates[0] * t) + q * math.exp(rates[1] * t) for t in times]


def test_two_state_round_trip():
    times = [k * 1e-7 for k in range(1001)]
    response = two_state_response(MODEL, 1e-9, times)
    (fast, slow), (final, minus_fast, minus_slow), rms = model_bench.fit_exponentials(
        times, response, (model_bench.FAST_RANGE, model_bench.SLOW_RANGE), True)
    found = model_bench.two_state(1e-9, final, fast, slow, minus_fast / (minus_fast + minus_slow))
    for name, value in MODEL.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def step_case(folder, model, vset=0.511, i_off=0.7e-9, i_off_late=0.65e-9):
    t_step, t_off, t_end = 250e-6, 350e-6, 450e-6
    times = [k * 0.1e-6 for k in range(4501)]
    rise = two_state_response(model, 1e-9, [max(t - t_step, 0.0) for t in times])
    rows = []
    for t, x in zip(times, rise):
        idda = -2.1e-7 if t < t_off else (-i_off if t < t_off + 60e-6 else -i_off_late)
        rows.append((t, vset + x if t <= t_off else 0.0, -1.34e-8, idda))
    write_table(folder, "step.dat", ["vref", "ip", "idda"], rows)
    write_par(folder, "step.par", {"t_step": t_step, "t_off": t_off, "t_end": t_end, "i_step": 1e-9})


def test_step_known_answer(tmp_path):
    step_case(tmp_path, MODEL)
    found = model_bench.step_params(str(tmp_path))
    for name, value in MODEL.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    assert found["vset"] == pytest.approx(0.511)
    assert found["i_on"] == pytest.approx(2.1e-7)
    assert found["i_off"] == pytest.approx(0.7e-9)
    assert found["i_off_late"] == pytest.approx(0.65e-9)
    assert found["tau_fast_ns"] < found["tau_slow_ns"]


def test_step_with_a_negative_loop_gain(tmp_path):
    model = dict(MODEL, kappa=-0.3)
    step_case(tmp_path, model)
    assert model_bench.step_params(str(tmp_path))["kappa"] == pytest.approx(-0.3, rel=0.02)


def test_step_that_falls_is_refused(tmp_path):
    step_case(tmp_path, dict(MODEL, g_out=-640e-9))
    with pytest.raises(MeasureError):
        model_bench.step_params(str(tmp_path))


# release

def release_case(folder, excess, tau_excess, bias, level=0.507, model=None):
    """Holding-source current of the two-state model with vref held at level, after a 0.1 us spike."""
    model = model or dict(MODEL, vset=0.511)
    g, kappa, tau_b = model["g_out"], model["kappa"], model["tau_bias_ns"] * 1e-9
    held = level - model["vset"]
    t_release, t_end = 8.5e-6, 60e-6
    rows = []
    for k in range(6001):
        t = t_end * k / 6000
        current = g * (-held)
        if t_release <= t < t_release + 0.1e-6:
            current += -50e-9
        if t >= t_release:
            since = t - t_release
            b = kappa * held + (bias - kappa * held) * math.exp(-since / tau_b)
            current = g * (b - held) + excess * math.exp(-since / tau_excess)
            if since < 0.1e-6:
                current += -50e-9
        rows.append((t, 1.3e-8, current))
    write_table(folder, "release.dat", ["ip", "ihold"], rows)
    write_par(folder, "release.par", {"t_release": t_release, "t_end": t_end, "level": level})
    return model


@pytest.mark.parametrize("excess, bias", [(7e-9, -0.0075), (-4e-9, 0.003)])
def test_release_known_answer_both_signs(tmp_path, excess, bias):
    model = release_case(tmp_path, excess, 3e-6, bias)
    found = model_bench.release_params(str(tmp_path), model)
    assert found["b_release"] == pytest.approx(bias, rel=0.02)
    assert found["e_release"] == pytest.approx(excess, rel=0.03)
    assert found["tau_e_ns"] == pytest.approx(3000, rel=0.05)
    # the spike's charge, plus what the decaying currents carry in the first 0.3 us beyond their value there
    assert found["q_release"] == pytest.approx(-5e-15, abs=1.5e-15)
    assert found["dv_release"] == pytest.approx(found["q_release"] / MODEL["c_out"])


def test_run_that_stopped_early_fails(tmp_path):
    model = release_case(tmp_path, 2e-9, 3e-6, -0.005)
    write_par(tmp_path, "release.par", {"t_release": 8.5e-6, "t_end": 80e-6, "level": 0.507})
    with pytest.raises(MeasureError, match="release run ended at 6e-05 s, before 8e-05 s"):
        model_bench.release_params(str(tmp_path), model)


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

def model_trace(folder, settle_at, release=8.5e-6, off=150e-6):
    """en at 1 us, boost falls at release, ready at 42.5 us, vref steps into its band at settle_at, en
    falls at off and the supply current drops to 0.7 nA."""
    path = os.path.join(folder, "model.dat")
    with open(path, "w") as handle:
        handle.write("time en boost ready vref idda\n")
        for k in range(1, 3801):
            t = k * 50e-9
            en = int(1e-6 <= t < off)
            boost = int(1e-6 <= t < release)
            ready = int(42.5e-6 <= t < off)
            vref = 0.0 if not en else (0.5 if t >= settle_at else 0.45)
            idda = 2e-7 if en else 0.7e-9
            handle.write(f"{t:.9e} {en} {boost} {ready} {vref:.9e} {idda}\n")
    return path


def test_model_figures_known_answer(tmp_path):
    found = model_bench.model_figures(model_trace(str(tmp_path), 20e-6), 0.5)
    assert found["t_en"] == pytest.approx(1e-6, abs=60e-9)
    assert found["t_release"] == pytest.approx(8.5e-6, abs=60e-9)
    assert found["ready"] == pytest.approx(41.5e-6, abs=60e-9)
    assert found["wakeup"] == pytest.approx(19e-6, abs=60e-9)
    assert found["settle"] == pytest.approx(11.5e-6, abs=60e-9)
    assert found["t_off"] == pytest.approx(150e-6, abs=60e-9)
    assert found["i_off"] == pytest.approx(0.7e-9)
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


def test_settle_error_when_the_precharge_lands_in_the_band():
    assert model_bench.settle_error_pct(0.0, 0.0) == 0.0
    assert model_bench.settle_error_pct(1e-6, 0.0) == 100.0
    assert model_bench.settle_error_pct(0.0, 1e-6) == pytest.approx(100.0)
    assert model_bench.settle_error_pct(1.2e-6, 1e-6) == pytest.approx(20.0)


def resample_known_answer():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, 0.0]
    assert model_bench.resample(time, values, 0.0, 3.0, 6) == pytest.approx([0, 1, 2, 1.5, 1, 0.5, 0])


def test_resample_known_answer():
    resample_known_answer()
    with pytest.raises(MeasureError):
        model_bench.resample([0.0, 1.0], [0.0, 1.0], 0.5, 2.0, 4)


# parameter files

def full_params(**changes):
    values = {name: 1.0 for name in model_bench.PARAMETERS}
    values.update(changes)
    return values


def test_parameters_complete(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.write_params(str(tmp_path / "params.txt"), {"temp_c": 27}, "tt", "cells.spice")


def test_parameter_file_round_trip(tmp_path):
    path = str(tmp_path / "params.txt")
    values = full_params(v_pre=0.507, b_release=-0.0075)
    model_bench.write_params(path, values, "tt", "cells.spice")
    assert model_bench.read_model_params(path) == pytest.approx(values)


def test_parameter_file_garbled_or_old(tmp_path):
    path = tmp_path / "params.txt"
    model_bench.write_params(str(path), full_params(), "tt", "cells.spice")
    text = path.read_text()
    path.write_text(text.replace("kappa 1", "kappa one"))
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.read_model_params(str(path))
    path.write_text(text.replace("kappa 1", "tau_loop_ns 1"))
    with pytest.raises(MeasureError):
        model_bench.read_model_params(str(path))
    with pytest.raises(MeasureError, match="missing"):
        model_bench.read_model_params(str(tmp_path / "none.txt"))


def test_params_change_in_both_orders():
    committed = full_params(v_pre=0.50)
    fresh = full_params(v_pre=0.51)
    forward, name = model_bench.params_change_pct(committed, fresh)
    backward, _ = model_bench.params_change_pct(fresh, committed)
    assert name == "v_pre"
    assert forward == pytest.approx(0.01 / 0.51 * 100)
    assert backward == pytest.approx(forward)


def test_params_change_floor_near_zero():
    # 0.2 mV on a bias state of about zero is 40% of its 0.5 mV floor, not an infinite change
    change, name = model_bench.params_change_pct(full_params(b_release=0.0), full_params(b_release=0.2e-3))
    assert name == "b_release"
    assert change == pytest.approx(40.0)
    assert model_bench.params_change_pct(full_params(), full_params())[0] == 0.0


# The transistors' wake-up at tt against the two-state model and against a trivial model, a step from the
# precharge to the settled value at the release. The rows on the wake-up and on the settling after release
# must pass the first and fail the second.

TT = os.path.join(CASES, "tt")
TT_REFERENCE = {"vset": 0.510997, "ip": 13.45e-9}


def step_model_trace(folder, precharge, vset):
    path = os.path.join(folder, "model.dat")
    with open(path, "w") as handle:
        handle.write("time en boost ready vref idda\n")
        for k in range(1, 3801):
            t = k * 50e-9
            en = int(1e-6 <= t < 150e-6)
            boost = int(1e-6 <= t < 8.5e-6)
            ready = int(42.5e-6 <= t < 150e-6)
            vref = 0.0 if not en else (precharge * (1 - math.exp(-(t - 1e-6) / 0.5e-6)) if boost else vset)
            handle.write(f"{t:.9e} {en} {boost} {ready} {vref:.9e} 2e-7\n")
    return path


def comparison(model):
    transistor = model_bench.transistor_figures(TT, TT_REFERENCE, 1.2, model["ready"])
    return (model_bench.error_pct(model["wakeup"], transistor["wakeup"]),
            model_bench.settle_error_pct(model["settle"], transistor["settle"]))


def test_two_state_model_meets_the_rows_at_tt():
    wakeup, settle = comparison(model_bench.model_figures(os.path.join(TT, "model.dat"), 0.511085))
    assert wakeup < 20
    assert settle < 20


def test_step_model_fails_the_rows_at_tt(tmp_path):
    trace = step_model_trace(str(tmp_path), 0.5069, TT_REFERENCE["vset"])
    wakeup, settle = comparison(model_bench.model_figures(trace, TT_REFERENCE["vset"]))
    assert wakeup > 20
    assert settle > 20
