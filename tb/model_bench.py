#!/usr/bin/env python3
"""NITRO model bench: nitro_ref runs at one corner, the model's parameters, and both wake-ups."""

import math
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, column, drift_pct, first_crossing, mean_between, need,  # noqa: E402
                     read_params, read_points, read_table, settle_time, value_at)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "tb", "model")

# en at 1 us and boost for two synchroniser and six count periods, as nitro_seq gives them; the model's
# bench drops en again at 150 us to show its power-down current
T_EN = 1e-6
T_RELEASE = 8.5e-6
T_END = 150e-6
T_OFF_WINDOW = (170e-6, 190e-6)
OFF_GUARD = 0.2e-6
BAND = 0.005

# The quadratic goes through the settled outputs at 0, 35 and 70 C; the points between check it.
TEMPERATURES = (0, 17.5, 35, 52.5, 70)
FIT_TEMPERATURES = (0, 35, 70)
TEMP_REF = 35
DRIVE_FRACTIONS = (0.1, 0.3, 0.6, 0.9)

# settled runs, as for the transistor benches
SETTLED_DRIFT_PCT = 0.05
IP_MIN = 5e-9
IP_RATIO = 0.10

PARAMETERS = ("temp_c", "temp_ref_c", "vset_ref", "vset_slope", "vset_curve",
              "v_pre", "tau_pre_ns", "pre_tail", "tau_tail_ns",
              "c_out", "g_out", "kappa", "tau_bias_ns", "q_release", "b_release", "e_release", "tau_e_ns",
              "drive_v0", "drive_v1", "drive_v2", "drive_v3", "drive_i0", "drive_i1", "drive_i2", "drive_i3",
              "i_on", "i_boost", "i_off")

# A committed parameter's change is taken in percent of the larger of the two values, or of its floor where
# the parameter can sit near zero (each floor moves vref by well under a tenth of the band). The limit is
# the model_params_current row.
PARAMS_FLOOR = {"temp_c": 1.0, "vset_slope": 1e-5, "vset_curve": 1e-7, "pre_tail": 1e-3, "q_release": 0.5e-15,
                "b_release": 0.5e-3, "e_release": 0.5e-9, "kappa": 0.02, "drive_i0": 1e-9, "drive_i1": 1e-9,
                "drive_i2": 1e-9, "drive_i3": 1e-9, "i_off": 0.1e-9}


# parameter fits

def fit_quadratic(temperatures, values, reference):
    """v0 + a (T - Tref) + b (T - Tref)^2 through exactly three points, by divided differences."""
    if len(temperatures) != 3 or len(set(temperatures)) != 3:
        raise MeasureError("a quadratic needs three distinct temperatures")
    (x0, y0), (x1, y1), (x2, y2) = [(t - reference, v) for t, v in zip(temperatures, values)]
    first = (y1 - y0) / (x1 - x0)
    curve = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    return [y0 - first * x0 + curve * x0 * x1, first - curve * (x0 + x1), curve]


def quadratic_at(values, temperature):
    delta = temperature - values["temp_ref_c"]
    return values["vset_ref"] + values["vset_slope"] * delta + values["vset_curve"] * delta * delta


def read_run(folder, name, end_key):
    """A deck's NAME.dat and NAME.par, refused when the run stopped before the time named by end_key."""
    table = read_table(os.path.join(folder, f"{name}.dat"))
    params = read_params(os.path.join(folder, f"{name}.par"))
    time = column(table, "time")
    end = need(params, end_key)
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{name} run ended at {time[-1]:g} s, before {end:g} s")
    return table, params, time


def resample(time, values, start, end, count):
    """count + 1 evenly spaced samples of a waveform over a window, by linear interpolation."""
    if not time[0] <= start < end <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {end:g} outside the run")
    samples = []
    index = 1
    for k in range(count + 1):
        when = min(start + (end - start) * k / count, time[-1])
        while index < len(time) - 1 and time[index] < when:
            index += 1
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        samples.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0) if t1 > t0 else v1)
    return samples


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(rows[row][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise MeasureError("singular least-squares system")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for row in range(col + 1, size):
            factor = rows[row][col] / rows[col][col]
            for k in range(col, size + 1):
                rows[row][k] -= factor * rows[col][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


def least_squares(basis, target):
    """Coefficients and residual sum of squares of target against the basis columns."""
    count = len(basis)
    normal = [[sum(a * b for a, b in zip(basis[i], basis[j])) for j in range(count)] for i in range(count)]
    right = [sum(a * y for a, y in zip(basis[i], target)) for i in range(count)]
    coefficients = solve(normal, right)
    residual = sum((y - sum(c * column[k] for c, column in zip(coefficients, basis))) ** 2
                   for k, y in enumerate(target))
    return coefficients, residual


def log_grid(low, high, count):
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def fit_exponentials(times, values, taus, constant):
    """Best time constants from the grids in taus, with the amplitudes (and a constant) by least squares."""
    best = None
    def visit(candidate):
        nonlocal best
        basis = ([[1.0] * len(times)] if constant else []) + [[math.exp(-t / tau) for t in times]
                                                              for tau in candidate]
        coefficients, residual = least_squares(basis, values)
        if best is None or residual < best[0]:
            best = (residual, candidate, coefficients)
    def grids(centres, spread, count):
        axes = [log_grid(centre / spread, centre * spread, count) for centre in centres]
        if len(axes) == 1:
            return [(tau,) for tau in axes[0]]
        return [(a, b) for a in axes[0] for b in axes[1] if b > 1.2 * a]
    for candidate in grids([math.sqrt(low * high) for low, high in taus],
                           math.sqrt(taus[0][1] / taus[0][0]), 24):
        if all(low <= tau <= high for tau, (low, high) in zip(candidate, taus)):
            visit(candidate)
    if best is None:
        raise MeasureError("no time constants inside the search ranges")
    spread = 1.6
    for _ in range(6):
        for candidate in grids(best[1], spread, 9):
            visit(candidate)
        spread = math.sqrt(spread)
    residual, found, coefficients = best
    return found, coefficients, math.sqrt(residual / len(values))


def settle_params(path):
    """Quadratic of the settled output against temperature, from points 'point T vref vref_early ip'."""
    points = read_points(path, ("temp", "vref", "vref_early", "ip"))
    for point in points:
        if point["vref"] <= 0:
            raise MeasureError(f"{path}: no positive output at {point['temp']:g} C")
        drift = abs(point["vref"] - point["vref_early"]) / point["vref"] * 100
        if drift > SETTLED_DRIFT_PCT:
            raise MeasureError(f"{path}: vref moved {drift:.3g}% over the last 50 us at {point['temp']:g} C")
        if abs(point["ip"]) < IP_MIN:
            raise MeasureError(f"{path}: I_P of {abs(point['ip']) * 1e9:.3g} nA at {point['temp']:g} C")
    found = {point["temp"]: point["vref"] for point in points}
    missing = [t for t in TEMPERATURES if t not in found]
    if missing:
        raise MeasureError(f"{path}: no settled point at {' '.join(f'{t:g}' for t in missing)} C")
    v0, slope, curve = fit_quadratic(FIT_TEMPERATURES, [found[t] for t in FIT_TEMPERATURES], TEMP_REF)
    return {"temp_ref_c": TEMP_REF, "vset_ref": v0, "vset_slope": slope, "vset_curve": curve}, found


# The step response is fitted over 100 us, 1000 intervals, with a fast mode of 0.2 to 20 us and a slow one
# of 1 to 100 us.
STEP_SAMPLES = 1000
FAST_RANGE = (0.2e-6, 20e-6)
SLOW_RANGE = (1e-6, 100e-6)


def two_state(step_current, final, fast, slow, share_fast):
    """Output capacitance, conductance, bias-loop gain and time constant of the two-state model.

    The model is C dx/dt = g (b - x) + i and tau_b db/dt = kappa x - b, with x the output's distance from
    its settled value. Its response to a current step i is final - a_f exp(-t/fast) - a_s exp(-t/slow);
    the initial slope gives C, the final value g (1 - kappa), and the sum and product of the two rates
    the rest.
    """
    a_fast = share_fast * final
    a_slow = final - a_fast
    slope = a_fast / fast + a_slow / slow
    if final <= 0 or slope <= 0:
        raise MeasureError("the step response does not rise")
    capacitance = step_current / slope
    rate_sum, rate_product = 1 / fast + 1 / slow, 1 / (fast * slow)
    loop = step_current / (capacitance * final)
    bias_rate = rate_product / loop
    output_rate = rate_sum - bias_rate
    if bias_rate <= 0 or output_rate <= 0:
        raise MeasureError("the two modes give no positive bias-loop rate")
    kappa = 1 - loop / output_rate
    if not -1 < kappa < 1:
        raise MeasureError(f"bias-loop gain of {kappa:.3g} from the step response")
    return {"c_out": capacitance, "g_out": output_rate * capacitance, "kappa": kappa, "tau_bias_ns": 1e9 / bias_rate}


def step_params(folder):
    """Settled output, both modes of a small current step, and the supply currents at the corner."""
    table, params, time = read_run(folder, "step", "t_end")
    vref, idda = column(table, "vref"), column(table, "idda")
    t_step, t_off, t_end = need(params, "t_step"), need(params, "t_off"), need(params, "t_end")
    i_step = need(params, "i_step")
    drift = drift_pct(time, vref, t_step - 50e-6, t_step)
    if drift > SETTLED_DRIFT_PCT:
        raise MeasureError(f"step run: vref moved {drift:.3g}% over the 50 us before the step")
    ip = abs(value_at(time, column(table, "ip"), t_step))
    if ip < IP_MIN:
        raise MeasureError(f"step run: I_P of {ip * 1e9:.3g} nA before the step")
    settled = value_at(time, vref, t_step)
    samples = resample(time, vref, t_step, t_off, STEP_SAMPLES)
    times = [(t_off - t_step) * k / STEP_SAMPLES for k in range(STEP_SAMPLES + 1)]
    rise = [value - settled for value in samples]
    if rise[-1] <= 0:
        raise MeasureError("step run: current into vref did not raise it")
    (fast, slow), (final, minus_fast, minus_slow), rms = fit_exponentials(times, rise, (FAST_RANGE, SLOW_RANGE), True)
    if minus_fast + minus_slow >= 0:
        raise MeasureError(f"step run: the modes of {fast * 1e6:.3g} and {slow * 1e6:.3g} us give no rise")
    share = minus_fast / (minus_fast + minus_slow)
    figures = two_state(i_step, final, fast, slow, share)
    figures.update({
        "vset": settled,
        "ip": ip,
        "tau_fast_ns": fast * 1e9,
        "tau_slow_ns": slow * 1e9,
        "slow_share": 1 - share,
        "step_fit_rms": rms,
        "i_on": abs(mean_between(time, idda, t_step - 10e-6, t_step)),
        "i_off": abs(mean_between(time, idda, t_off + 20e-6, t_off + 40e-6)),
        "i_off_late": abs(mean_between(time, idda, t_end - 20e-6, t_end)),
    })
    return figures


# The precharge's slow tail is taken from three points 1 us apart that end at the release.
TAIL_SPACING = 1e-6


def precharge_params(folder):
    """Precharge of vref while boost is high: a fast rise on the boost path and the replica's slow tail.

    The model gives v = v_pre - d exp(-t / tau_tail) - (v_pre - d) exp(-t / tau_pre) from en, so that it
    starts at 0 V. The tail's level, amplitude and time constant go exactly through the last three points,
    where the fast rise has long gone; a tail that does not slow down there is taken as settled. tau_pre is
    the time to 63% of v_pre.
    """
    table, params, time = read_run(folder, "precharge", "t_release")
    vref, idda = column(table, "vref"), column(table, "idda")
    t_en, t_release = need(params, "t_en"), need(params, "t_release")
    first, second, last = (value_at(time, vref, t_release - k * TAIL_SPACING) for k in (2, 1, 0))
    if last <= 0:
        raise MeasureError("precharge run: vref did not rise while boosting")
    rise, late = second - first, last - second
    if rise > 0 and late > 0 and rise > late:
        ratio = rise / late
        tau_tail = TAIL_SPACING / math.log(ratio)
        level = last + late / (ratio - 1)
        tail = (level - first) * math.exp((t_release - 2 * TAIL_SPACING - t_en) / tau_tail)
    else:
        tau_tail, level, tail = TAIL_SPACING, last, 0.0
    # A tail larger than the level would make the fast part fall, so it is held at the level.
    tail = min(tail, level)
    fast = first_crossing(time, vref, (1 - math.exp(-1)) * level, "rise", after=t_en) - t_en
    return {
        "v_pre": level,
        "tau_pre_ns": fast * 1e9,
        "pre_tail": tail,
        "tau_tail_ns": tau_tail * 1e9,
        "v_release": last,
        "i_boost": abs(mean_between(time, idda, t_en + 0.5e-6, t_release)),
    }


# Charge into vref over the first 0.3 us after release, beyond the current that follows; the loop's
# currents are fitted from there on, 500 intervals, with an excess of 0.1 to 20 us.
KICK_WINDOW = 0.3e-6
RELEASE_SAMPLES = 500
EXCESS_RANGE = (0.1e-6, 20e-6)


def release_params(folder, model):
    """Release of boost with vref held at its precharge level.

    The current into the holding source is the model's g (b - x) + e with x held at the precharge's
    distance from the settled output. b starts at b_release and relaxes toward kappa x with the bias
    loop's time constant, and the excess e decays with its own. With g, kappa and tau_b from the step
    run, b_release and e_release follow by least squares for each trial time constant of the excess.
    """
    table, params, time = read_run(folder, "release", "t_end")
    current = column(table, "ihold")
    t_release, t_end, level = need(params, "t_release"), need(params, "t_end"), need(params, "level")
    after = value_at(time, current, t_release + KICK_WINDOW)
    charge = (mean_between(time, current, t_release, t_release + KICK_WINDOW) - after) * KICK_WINDOW
    held = level - model["vset"]
    g, kappa, tau_bias = model["g_out"], model["kappa"], model["tau_bias_ns"] * 1e-9
    samples = resample(time, current, t_release + KICK_WINDOW, t_end, RELEASE_SAMPLES)
    times = [KICK_WINDOW + (t_end - t_release - KICK_WINDOW) * k / RELEASE_SAMPLES for k in range(RELEASE_SAMPLES + 1)]
    # what is left once the steady part of g (b - x) is taken off: the decaying part of b, and the excess
    target = [value + g * held - g * kappa * held for value in samples]
    best = None
    for tau in log_grid(*EXCESS_RANGE, 80):
        basis = [[g * math.exp(-t / tau_bias) for t in times], [math.exp(-t / tau) for t in times]]
        (bias_part, excess), residual = least_squares(basis, target)
        if best is None or residual < best[0]:
            best = (residual, tau, bias_part, excess)
    residual, tau, bias_part, excess = best
    return {"q_release": charge, "b_release": bias_part + kappa * held, "e_release": excess,
            "tau_e_ns": tau * 1e9, "dv_release": charge / model["c_out"],
            "release_fit_rms": math.sqrt(residual / len(target))}


def drive_params(paths):
    """Drive current into vref at each held level, in rising order of level."""
    points = []
    for path in paths:
        found = read_points(path, ("level", "idrive", "ip"), least=1)
        if len(found) != 1:
            raise MeasureError(f"{path}: expected one point")
        points.extend(found)
    points.sort(key=lambda point: point["level"])
    if len(points) != 4:
        raise MeasureError(f"{len(points)} drive levels, not 4")
    figures = {}
    for index, point in enumerate(points):
        figures[f"drive_v{index}"] = point["level"]
        # The current that flows into the holding source is the current that would charge vref. A loop
        # that sinks it at a level below its settled value gives the model no drive there.
        figures[f"drive_i{index}"] = max(point["idrive"], 0.0)
    return figures


def wakeup_time(time, vref, target, t_en, t_end):
    """Enable to vref staying within the band, or the whole window if it never stays."""
    try:
        return settle_time(time, vref, target, BAND, t_en, t_end), 1
    except MeasureError:
        return t_end - t_en, 0


def edges(time, values, edge, after=None):
    found = []
    for k in range(1, len(time)):
        if after is not None and time[k] <= after:
            continue
        if (edge == "rise" and values[k - 1] < 0.5 <= values[k]) or (edge == "fall" and values[k - 1] >= 0.5 > values[k]):
            found.append(time[k])
    return found


def model_figures(path, vset):
    """Wake-up, settling after release, ready and power-down current of the model's trace."""
    table = read_table(path)
    time = column(table, "time")
    en, boost, ready = column(table, "en"), column(table, "boost"), column(table, "ready")
    vref, idda = column(table, "vref"), column(table, "idda")
    rises = edges(time, en, "rise")
    if len(rises) != 1:
        raise MeasureError(f"{path}: {len(rises)} rising edges of en, not 1")
    t_en = rises[0]
    falls = edges(time, boost, "fall", after=t_en)
    ready_rises = edges(time, ready, "rise", after=t_en)
    en_falls = edges(time, en, "fall", after=t_en)
    if not falls or not ready_rises or not en_falls:
        raise MeasureError(f"{path}: boost never fell, ready never rose or en never fell")
    # the window ends just before en falls, where the model clamps vref
    t_off = en_falls[0]
    wake, settled = wakeup_time(time, vref, vset, t_en, t_off - OFF_GUARD)
    release, _ = wakeup_time(time, vref, vset, falls[0], t_off - OFF_GUARD)
    return {"t_en": t_en, "t_release": falls[0], "wakeup": wake, "settle": release, "settled": settled,
            "ready": ready_rises[0] - t_en, "t_off": t_off,
            "i_off": abs(mean_between(time, idda, *T_OFF_WINDOW)), "idda": idda, "time": time}


def energy(time, idda, vdd, start, end):
    """Charge drawn from vdda over a window, times the supply."""
    return vdd * abs(mean_between(time, idda, start, end)) * (end - start)


def transistor_figures(folder, reference, vdd, ready):
    """Wake-up and settling after release of nitro_ref alone against the settled value of the step run,
    and its energy up to ready."""
    table, params, time = read_run(folder, "wake", "t_end")
    vref = column(table, "vref")
    t_en, t_release, t_end = need(params, "t_en"), need(params, "t_release"), need(params, "t_end")
    ip = abs(value_at(time, column(table, "ip"), t_end))
    if abs(ip - reference["ip"]) > IP_RATIO * reference["ip"]:
        raise MeasureError(f"wake run: I_P of {ip * 1e9:.3g} nA at the end is not within {IP_RATIO:.0%} "
                           f"of the settled run's {reference['ip'] * 1e9:.3g} nA")
    wake, settled = wakeup_time(time, vref, reference["vset"], t_en, t_end)
    release, _ = wakeup_time(time, vref, reference["vset"], t_release, t_end)
    return {"wakeup": wake, "settle": release, "settled": settled,
            "energy": energy(time, column(table, "idda"), vdd, t_en, t_en + ready)}


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError("no transistor wake-up to compare with")
    return abs(model - transistor) / transistor * 100


def settle_error_pct(model, transistor):
    """Settling after release can be zero when the precharge lands inside the band; two zeros agree."""
    if transistor <= 0:
        return 0.0 if model <= 0 else 100.0
    return error_pct(model, transistor)


def read_model_params(path):
    """A parameter file as written by write_params: comment lines, then 'name value' lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 2 or words[0] not in PARAMETERS or words[0] in values:
                raise MeasureError(f"{path}:{number}: expected one 'name value' for a model parameter")
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path}: parameters missing: {' '.join(missing)}")
    return values


def params_change_pct(committed, fresh):
    """Largest change of a parameter in percent of the larger value or of its floor, and its name."""
    worst, where = -1.0, None
    for name in PARAMETERS:
        scale = max(abs(committed[name]), abs(fresh[name]), PARAMS_FLOOR.get(name, 0.0))
        change = 0.0 if scale == 0 else abs(fresh[name] - committed[name]) / scale * 100
        if change > worst:
            worst, where = change, name
    return worst, where


def write_params(path, values, corner, source):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"parameters missing: {' '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# nitro_ref_model parameters at {corner}, generated by tb/model_bench.py from {source}\n")
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]:.9g}\n")


# runs

def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, f"{name}.osdi")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(name, folder, header, netlist, params=None, tag=None):
    """One deck of tb/model in a folder of its own, behind the corner's header and netlist."""
    work = os.path.join(folder, tag or name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(DECKS, f"{name}.spice")) as handle:
        title, *body = handle.readlines()
    lines = [title, f".include {header}\n", f".include {netlist}\n"]
    lines += [f".param {key}={value:.9g}\n" for key, value in (params or {}).items()]
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.writelines(lines + body)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(os.path.join(work, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, stdout=log,
                              stderr=subprocess.STDOUT)
    with open(os.path.join(work, "run.log")) as log:
        text = log.read()
    if done.returncode != 0 or "simulation interrupted" in text or "Error" in text:
        raise MeasureError(f"ngspice failed on {tag or name}, see {work}/run.log")
    return work


def run_model(folder, params_path, temperature, vdd):
    """The model with nitro_seq in Icarus: its trace, and its settled output at the corner and at each
    temperature point."""
    work = os.path.join(folder, "model")
    os.makedirs(work, exist_ok=True)
    sources = [os.path.join(ROOT, "model", "nitro_ref_model.sv"), os.path.join(ROOT, "rtl", "nitro_seq.sv"),
               os.path.join(ROOT, "tb", "model_tb.sv")]
    binary = os.path.join(work, "model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    trace = os.path.join(work, "model.dat")
    done = subprocess.run(["vvp", "-n", binary, f"+nitro_params={params_path}", f"+nitro_temp={temperature}",
                           f"+vdda={vdd}", f"+trace={trace}"], capture_output=True, text=True)
    with open(os.path.join(work, "vvp.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"the model run failed, see {work}/vvp.log")
    settled, points = None, {}
    for line in done.stdout.splitlines():
        words = line.split()
        try:
            if len(words) == 2 and words[0] == "model_vset":
                settled = float(words[1])
            elif len(words) == 3 and words[0] == "model_vset_at":
                points[float(words[1])] = float(words[2])
        except ValueError:
            raise MeasureError(f"the model run printed '{line}'") from None
    if settled is None or sorted(points) != sorted(TEMPERATURES):
        raise MeasureError("the model run printed no settled value or not every temperature point")
    return trace, settled, points


def settled_error_pct(model_points, transistor_points, model_vset, transistor_vset):
    """Largest distance of the model's settled output from the transistors', over the temperature points
    and the corner's own temperature, in percent."""
    pairs = [(model_points[t], transistor_points[t]) for t in TEMPERATURES] + [(model_vset, transistor_vset)]
    return max(abs(model - transistor) / transistor * 100 for model, transistor in pairs)


def bench(folder, header, netlist, corner, temperature, vdd):
    write_spiceinit(folder)
    values = {"temp_c": temperature}

    work = run_deck("settle", folder, header, netlist)
    quadratic, settled_points = settle_params(os.path.join(work, "settle.txt"))
    values.update(quadratic)
    step = step_params(run_deck("step", folder, header, netlist))
    values.update({key: step[key] for key in ("c_out", "g_out", "kappa", "tau_bias_ns", "i_on", "i_off")})
    values.update(precharge_params(run_deck("precharge", folder, header, netlist,
                                            {"t_en": T_EN, "t_release": T_RELEASE})))
    release = release_params(run_deck("release", folder, header, netlist,
                                      {"level": values["v_release"], "t_en": T_EN, "t_release": T_RELEASE}), step)
    values.update({key: release[key] for key in ("q_release", "b_release", "e_release", "tau_e_ns")})
    drive = [run_deck("drive", folder, header, netlist, {"level": fraction * step["vset"]},
                      tag=f"drive_{index}") for index, fraction in enumerate(DRIVE_FRACTIONS)]
    values.update(drive_params([os.path.join(work, "drive.txt") for work in drive]))

    params_path = os.path.join(folder, "params.txt")
    with open(netlist) as handle:
        head = handle.read(400)
    source = "the extracted netlist of nitro_ref" if "extracted" in head else "the nitro_ref netlist"
    write_params(params_path, values, corner, source)
    trace, model_vset, model_points = run_model(folder, params_path, temperature, vdd)
    model = model_figures(trace, model_vset)
    if abs(model["t_en"] - T_EN) > 1e-9 or abs(model["t_release"] - T_RELEASE) > 0.06e-6:
        raise MeasureError(f"the sequencer released boost at {model['t_release'] * 1e6:.3f} us, "
                           f"not at {T_RELEASE * 1e6:g} us as the transistor decks assume")

    transistor = transistor_figures(run_deck("wake", folder, header, netlist,
                                             {"t_en": T_EN, "t_release": T_RELEASE, "t_end": T_END}),
                                    step, vdd, model["ready"])
    model_energy = energy(model["time"], model["idda"], vdd, model["t_en"], model["t_en"] + model["ready"])
    figures = {
        "wakeup_us": model["wakeup"] * 1e6,
        "transistor_wakeup_us": transistor["wakeup"] * 1e6,
        "wakeup_error_pct": error_pct(model["wakeup"], transistor["wakeup"]),
        "settle_us": model["settle"] * 1e6,
        "transistor_settle_us": transistor["settle"] * 1e6,
        "settle_error_pct": settle_error_pct(model["settle"], transistor["settle"]),
        "model_settled": model["settled"],
        "transistor_settled": transistor["settled"],
        "ready_us": model["ready"] * 1e6,
        "energy_pj": transistor["energy"] * 1e12,
        "model_energy_pj": model_energy * 1e12,
        "vset_mv": step["vset"] * 1e3,
        "model_vset_mv": model_vset * 1e3,
        "vset_error_pct": abs(model_vset - step["vset"]) / step["vset"] * 100,
        "settled_error_pct": settled_error_pct(model_points, settled_points, model_vset, step["vset"]),
        "off_na": model["i_off"] * 1e9,
        "transistor_off_na": step["i_off_late"] * 1e9,
        "off_error_pct": error_pct(model["i_off"], step["i_off_late"]),
        "precharge_mv": values["v_release"] * 1e3,
        "precharge_final_mv": values["v_pre"] * 1e3,
        "precharge_tail_us": values["tau_tail_ns"] * 1e-3,
        "tau_fast_us": step["tau_fast_ns"] * 1e-3,
        "tau_slow_us": step["tau_slow_ns"] * 1e-3,
        "slow_share_pct": step["slow_share"] * 100,
        "step_fit_rms_uv": step["step_fit_rms"] * 1e6,
        "c_out_pf": values["c_out"] * 1e12,
        "g_out_ns": values["g_out"] * 1e9,
        "kappa": values["kappa"],
        "tau_bias_us": values["tau_bias_ns"] * 1e-3,
        "release_step_mv": release["dv_release"] * 1e3,
        "release_bias_mv": values["b_release"] * 1e3,
        "release_excess_na": values["e_release"] * 1e9,
        "tau_excess_us": values["tau_e_ns"] * 1e-3,
        "release_fit_rms_na": release["release_fit_rms"] * 1e9,
        "i_on_na": values["i_on"] * 1e9,
        "i_off_na": values["i_off"] * 1e9,
        "i_boost_ua": values["i_boost"] * 1e6,
    }
    for temperature_point in TEMPERATURES:
        label = f"{temperature_point:g}".replace(".", "p")
        figures[f"vset_{label}c_mv"] = settled_points[temperature_point] * 1e3
        figures[f"model_vset_{label}c_mv"] = model_points[temperature_point] * 1e3

    # The sequencer's bench reads the committed parameters, so they must be this run's. A file of other
    # parameters counts as wholly changed; a missing one leaves the figure unprinted.
    committed = os.path.join(ROOT, "model", "params", f"{corner}.txt")
    if os.path.isfile(committed):
        try:
            change, name = params_change_pct(read_model_params(committed), values)
        except MeasureError as error:
            change, name = 100.0, str(error)
        figures["params_change_pct"] = change
        print(f"model bench: largest change against {committed}: {change:.3g}% ({name})", file=sys.stderr)
    else:
        print(f"model bench: no committed parameters at {committed}", file=sys.stderr)
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: environment incomplete ({error})", file=sys.stderr)
        return 2
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"model bench: missing tool {tool}", file=sys.stderr)
            return 2
    try:
        figures = bench(folder, header, netlist, corner, temperature, vdd)
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
