#!/usr/bin/env python3
"""Figures of the NITRO benches, from the data that each deck writes in its run folder."""

import math
import os
import sys


class MeasureError(Exception):
    pass


# data files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0]
    if "time" not in names:
        raise MeasureError(f"{path}: no time column")
    where = names.index("time")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if rows and values[where] < rows[-1][where]:
            raise MeasureError(f"{path}:{number}: time decreases")
        # At a breakpoint ngspice can write two points with one stamp. We keep the later one, because it is
        # the solution that the run went on from, and two values at one time would break interpolation.
        if rows and values[where] == rows[-1][where]:
            rows[-1] = values
        else:
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_params(path):
    """Lines 'name value' that a deck echoes beside its data."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                params[words[0]] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    return params


def read_points(path, fields, least=2):
    """Lines 'point a b c' that a sweeping deck echoes, one for each point."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if words[0] != "point" or len(words) != len(fields) + 1:
                raise MeasureError(f"{path}:{number}: expected 'point' and {len(fields)} values")
            try:
                points.append(dict(zip(fields, (float(word) for word in words[1:]))))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(points) < least:
        raise MeasureError(f"{path}: fewer than {least} points")
    return points


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; columns are {' '.join(table)}")
    return table[name]


def need(params, name):
    if name not in params:
        raise MeasureError(f"parameter {name} missing")
    return params[name]


# waveform helpers

def value_at(time, values, when):
    """Linear interpolation of a waveform at one time inside the run."""
    slack = 1e-6 * (time[-1] - time[0])
    if time[-1] < when <= time[-1] + slack:
        return values[-1]
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} outside the run ({time[0]:g} to {time[-1]:g})")
    for index in range(1, len(time)):
        if time[index] >= when:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return values[-1]


def crossings(time, values, level, edge):
    """Times where the waveform crosses level, rising or falling."""
    found = []
    for index in range(1, len(time)):
        v0, v1 = values[index - 1], values[index]
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            t0, t1 = time[index - 1], time[index]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def first_crossing(time, values, level, edge, after=None):
    for when in crossings(time, values, level, edge):
        if after is None or when > after:
            return when
    raise MeasureError(f"no {edge} through {level:g} after {after}")


def settle_time(time, values, target, tolerance, start, end=None):
    """Time from start until the waveform enters, and then stays in, target within tolerance (a fraction)."""
    if end is None:
        end = time[-1]
    band = abs(target) * tolerance
    last_out = None
    for index, when in enumerate(time):
        if start <= when <= end and abs(values[index] - target) > band:
            last_out = index
    if last_out is None:
        return 0.0
    if last_out + 1 >= len(time):
        raise MeasureError("the waveform is outside its band at the end of the window")
    # interpolate the exit from the band between the last outside sample and the next one
    t0, t1 = time[last_out], time[last_out + 1]
    v0, v1 = values[last_out], values[last_out + 1]
    edge = target + band if v0 > target else target - band
    when = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    # An exit past the window is no exit. A window end a rounding error after the last outside sample
    # would otherwise take the next sample's slope far beyond the window.
    if when > end or abs(v1 - target) > band:
        raise MeasureError("the waveform is outside its band at the end of the window")
    return when - start


def mean_between(time, values, start, end):
    """Time average by the trapezoid rule."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} outside the run")
    area = 0.0
    points = [start] + [when for when in time if start < when < end] + [end]
    for t0, t1 in zip(points, points[1:]):
        area += 0.5 * (value_at(time, values, t0) + value_at(time, values, t1)) * (t1 - t0)
    return area / (end - start)


def drift_pct(time, values, start, end):
    """Span of a waveform over a window, in percent of its value at the end."""
    final = value_at(time, values, end)
    if final == 0:
        raise MeasureError("no output to refer the drift to")
    inside = [value_at(time, values, start), final]
    inside += [value for when, value in zip(time, values) if start < when < end]
    return (max(inside) - min(inside)) / abs(final) * 100


def step_time_constant(time, values, start, end):
    """Time to 63.2% of a step response that has settled by end."""
    initial = value_at(time, values, start)
    final = value_at(time, values, end)
    if final == initial:
        raise MeasureError("no step response")
    level = initial + (1 - math.exp(-1)) * (final - initial)
    edge = "rise" if final > initial else "fall"
    return first_crossing(time, values, level, edge, after=start) - start


def tail_time_constant(time, values, start, end):
    """Time constant of a single exponential with an unknown final value, from its means over three windows.

    For v = a + b exp(-t / tau), the differences of the means over three equal windows of length d fall by
    exp(d / tau) from one pair to the next, whatever a and b are.
    """
    width = (end - start) / 3
    means = [mean_between(time, values, start + index * width, start + (index + 1) * width) for index in range(3)]
    first, second = means[0] - means[1], means[1] - means[2]
    if second == 0 or first / second <= 1:
        raise MeasureError(f"no decaying tail between {start * 1e6:g} and {end * 1e6:g} us")
    return width / math.log(first / second)


def box_tc_ppm(temperatures, values):
    """Box-method temperature coefficient over the swept range."""
    span = max(temperatures) - min(temperatures)
    mean = sum(values) / len(values)
    if span <= 0 or mean <= 0:
        raise MeasureError("no temperature span or no positive output")
    return (max(values) - min(values)) / (mean * span) * 1e6


def least_magnitude(time, values, start, end):
    """Smallest magnitude of a waveform over a window, its ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} outside the run")
    inside = [value_at(time, values, start), value_at(time, values, end)]
    inside += [value for when, value in zip(time, values) if start < when < end]
    return min(abs(value) for value in inside)


# benches

# A self-biased loop can sit near its zero-current state and still give plausible voltages and supply
# currents, so every bench that reads I_P refuses a run whose I_P falls under this floor.
IP_MIN = 5e-9


def check_bias(ip, where):
    if ip < IP_MIN:
        raise MeasureError(f"I_P is {ip * 1e9:.3g} nA {where} (at least {IP_MIN * 1e9:g} nA), a dead loop")


# The independent instance must have settled and run at the macro's bias current where its output is taken.
# The floor on its I_P catches a dead loop in both instances, which the ratio alone would pass.
REFERENCE_WINDOW = 50e-6
REFERENCE_DRIFT_PCT = 0.05
REFERENCE_IP_RATIO = 0.10


def check_reference(table, when, match_macro=True):
    """Drift and bias currents of the settled instance at the time its output is taken.

    The start-up bench passes match_macro=False, because a macro that never started is the very case that
    its figure must show; the instance's own drift and I_P floor still hold there.
    """
    time = column(table, "time")
    drift = drift_pct(time, column(table, "vref_settled"), when - REFERENCE_WINDOW, when)
    macro = abs(value_at(time, column(table, "ip"), when))
    reference = abs(value_at(time, column(table, "ip_settled"), when))
    faults = []
    if drift > REFERENCE_DRIFT_PCT:
        faults.append(f"its vref moved {drift:.3g}% over the {REFERENCE_WINDOW * 1e6:g} us before "
                      f"{when * 1e6:g} us (at most {REFERENCE_DRIFT_PCT:g}%)")
    if reference < IP_MIN:
        faults.append(f"its I_P is {reference * 1e9:.3g} nA (at least {IP_MIN * 1e9:g} nA)")
    if match_macro and abs(reference - macro) > REFERENCE_IP_RATIO * macro:
        faults.append(f"its I_P of {reference * 1e9:.3g} nA is not within {REFERENCE_IP_RATIO:.0%} of "
                      f"the macro's {macro * 1e9:.3g} nA")
    if faults:
        raise MeasureError("reference instance not settled: " + "; ".join(faults))
    return {"settled_drift_pct": drift, "ip_na": macro * 1e9, "ip_settled_na": reference * 1e9}


def logic_level(values):
    return 0.5 * max(values)


def wakeup(folder):
    table = read_table(os.path.join(folder, "wakeup.dat"))
    params = read_params(os.path.join(folder, "wakeup.par"))
    time = column(table, "time")
    en, boost, ready = column(table, "en"), column(table, "boost"), column(table, "ready")
    vref, settled = column(table, "vref"), column(table, "vref_settled")
    step, end = need(params, "t_step"), need(params, "t_end")
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"run ended at {time[-1]:g}, before {end:g}")

    reference = check_reference(table, step)
    t_en = first_crossing(time, en, logic_level(en), "rise")
    t_boost = first_crossing(time, boost, logic_level(en), "fall", after=t_en)
    t_ready = first_crossing(time, ready, logic_level(en), "rise", after=t_en)
    target = value_at(time, settled, step)
    # An output still outside the band at the end has a wake-up of at least the whole window.
    try:
        wake, settled_flag = settle_time(time, vref, target, 0.005, t_en, end), 1
    except MeasureError:
        wake, settled_flag = end - t_en, 0
    at_ready = value_at(time, vref, t_ready)
    at_boost = value_at(time, vref, t_boost)
    tau = step_time_constant(time, settled, step, end)
    return {
        "wakeup_us": wake * 1e6,
        "settled": settled_flag,
        "ready_us": (t_ready - t_en) * 1e6,
        "ready_margin_us": (t_ready - t_en - wake) * 1e6,
        "ready_error_pct": abs(at_ready - target) / target * 100,
        "boost_us": (t_boost - t_en) * 1e6,
        "precharge_error_mv": abs(at_boost - target) * 1e3,
        "vref_settled_mv": target * 1e3,
        "tau_us": tau * 1e6,
        **reference,
    }


def cycle(folder):
    table = read_table(os.path.join(folder, "cycle.dat"))
    params = read_params(os.path.join(folder, "cycle.par"))
    time = column(table, "time")
    en, ready = column(table, "en"), column(table, "ready")
    vref, settled = column(table, "vref"), column(table, "vref_settled")
    expected = int(need(params, "cycles"))
    end = need(params, "t_end")
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError("run ended early")

    # The reference runs on steady inputs, so its output at the end serves every cycle.
    reference = check_reference(table, end)
    target = value_at(time, settled, end)

    level = logic_level(en)
    enables = crossings(time, en, level, "rise")
    releases = crossings(time, en, level, "fall")
    rises = crossings(time, ready, level, "rise")
    if len(enables) != expected or len(rises) != expected:
        raise MeasureError(f"{len(enables)} enables and {len(rises)} ready rises, {expected} expected")
    errors, delays = [], []
    for t_en, t_ready in zip(enables, rises):
        if t_ready < t_en:
            raise MeasureError("ready rose before its enable")
        errors.append(abs(value_at(time, vref, t_ready) - target) / target * 100)
        delays.append((t_ready - t_en) * 1e6)

    # state of the macro at the re-enable after the longest off gap
    gaps = []
    for t_en in enables[1:]:
        before = [when for when in releases if when < t_en]
        if not before:
            raise MeasureError("a re-enable with no off gap before it")
        gaps.append((t_en - before[-1], t_en))
    gap, t_long = max(gaps)
    # pbias is clamped to vdda, so it is given as its distance below vdda
    vdda = value_at(time, column(table, "vdda"), t_long)
    return {
        "error_pct": max(errors),
        "cycles": len(rises),
        "ready_min_us": min(delays),
        "vref_settled_mv": target * 1e3,
        "long_gap_us": gap * 1e6,
        "vref_off_mv": value_at(time, vref, t_long) * 1e3,
        "nbias_off_mv": value_at(time, column(table, "nbias"), t_long) * 1e3,
        "pbias_off_mv": (vdda - value_at(time, column(table, "pbias"), t_long)) * 1e3,
        **reference,
    }


def startup(folder):
    table = read_table(os.path.join(folder, "startup.dat"))
    params = read_params(os.path.join(folder, "startup.par"))
    time = column(table, "time")
    end = need(params, "t_end")
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError("run ended early")
    reference = check_reference(table, end, match_macro=False)
    vref, settled = column(table, "vref"), column(table, "vref_settled")
    target = value_at(time, settled, end)
    # From the start of the supply ramp; an output still outside the band gives the whole run.
    try:
        settle, settled_flag = settle_time(time, vref, target, 0.005, time[0], end), 1
    except MeasureError:
        settle, settled_flag = end - time[0], 0
    return {
        "error_pct": abs(value_at(time, vref, end) - target) / target * 100,
        "settle_us": settle * 1e6,
        "settled": settled_flag,
        "vref_mv": value_at(time, vref, end) * 1e3,
        "vref_settled_mv": target * 1e3,
        **reference,
    }


def iq(folder):
    table = read_table(os.path.join(folder, "iq.dat"))
    params = read_params(os.path.join(folder, "iq.par"))
    time, current, ip = column(table, "time"), column(table, "idda"), column(table, "ip")
    on_from, on_to = need(params, "on_from"), need(params, "on_to")
    on = mean_between(time, current, on_from, on_to)
    off = mean_between(time, current, need(params, "off_from"), need(params, "off_to"))
    least = least_magnitude(time, ip, on_from, on_to)
    check_bias(least, f"in the on-window {on_from * 1e6:g} to {on_to * 1e6:g} us")
    return {
        "iq_on_na": abs(on) * 1e9,
        "iq_off_na": abs(off) * 1e9,
        "ip_na": abs(value_at(time, ip, on_to)) * 1e9,
        "ip_min_na": least * 1e9,
    }


def settled_points(path, sweep):
    """Points 'point X vref vref_early ip' of a sweep whose every point is its own wake-up.

    Each point gets the drift of vref over its last 50 us in percent. A point that has not settled is
    kept, so that its bench still gives figures, and the drift figure fails its own row. A point with a
    dead loop fails the run.
    """
    points = read_points(path, (sweep, "vref", "vref_early", "ip"))
    for point in points:
        if point["vref"] <= 0:
            raise MeasureError(f"{path}: no positive output at {sweep} {point[sweep]:g}")
        check_bias(abs(point["ip"]), f"at {sweep} {point[sweep]:g}")
        point["drift_pct"] = abs(point["vref"] - point["vref_early"]) / point["vref"] * 100
    return points


def tc(folder):
    points = settled_points(os.path.join(folder, "tc.txt"), "temp")
    temperatures = [point["temp"] for point in points]
    if min(temperatures) > 0 or max(temperatures) < 70:
        raise MeasureError("the sweep does not reach 0 and 70 C")
    values = [point["vref"] for point in points]
    return {
        "tc_ppm": box_tc_ppm(temperatures, values),
        "vref_mv": sum(values) / len(values) * 1e3,
        "ip_min_na": min(abs(point["ip"]) for point in points) * 1e9,
        "drift_max_pct": max(point["drift_pct"] for point in points),
    }


def line(folder):
    points = settled_points(os.path.join(folder, "line.txt"), "vdd")
    supplies = [point["vdd"] for point in points]
    if min(supplies) > 1.08 + 1e-9 or max(supplies) < 1.32 - 1e-9:
        raise MeasureError("the sweep does not reach 1.08 and 1.32 V")
    values = [point["vref"] for point in points]
    return {
        "line_mv": (max(values) - min(values)) * 1e3,
        "ip_min_na": min(abs(point["ip"]) for point in points) * 1e9,
        "drift_max_pct": max(point["drift_pct"] for point in points),
    }


# nitro_ref alone: a settled reference with a small step, then wake-ups from the operating point and with
# every node started at vss and at vdda. ready rises 41.0 us after en at the earliest phase, which these
# runs take.
READY_AFTER_EN = 41.0e-6
WAKE_RUNS = (("op", "t_op_end"), ("low", "t_rail_end"), ("high", "t_rail_end"))
FAST_MODE_GONE = 25e-6
# Three 10 us windows see the slow mode (8 to 10 us extracted) fall by about 3 each; later ones see only leakage drift at 70 C.
TAIL_WINDOW = 30e-6
# The boost edge kicks the bias-line probes through the switches' gates for a few ns, so the state at the
# release is read just before the edge.
RELEASE_GUARD = 20e-9


def wakeup_ref_run(folder, name, end):
    table = read_table(os.path.join(folder, f"wakeup_ref_{name}.dat"))
    time = column(table, "time")
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"run {name} ended at {time[-1] * 1e6:.2f} us, before {end * 1e6:g} us")
    for label in ("en", "boost", "vref", "pbias_current", "nbias_current", "feed_current"):
        column(table, label)
    return table


def wakeup_ref(folder):
    params = read_params(os.path.join(folder, "wakeup_ref.par"))
    step = need(params, "t_step")

    # settled reference
    settled = wakeup_ref_run(folder, "settled", need(params, "t_settled_end"))
    time = settled["time"]
    end = time[-1]
    target = value_at(time, settled["vref"], step)
    drift = drift_pct(time, settled["vref"], step - REFERENCE_WINDOW, step)
    if drift > REFERENCE_DRIFT_PCT:
        raise MeasureError(f"reference not settled: vref moved {drift:.3g}% over the {REFERENCE_WINDOW * 1e6:g} "
                           f"us before {step * 1e6:g} us (at most {REFERENCE_DRIFT_PCT:g}%)")
    ip = abs(value_at(time, settled["pbias_current"], step))
    check_bias(ip, f"in the reference at {step * 1e6:g} us")
    nbias_settled = abs(value_at(time, settled["nbias_current"], step))
    if nbias_settled == 0:
        raise MeasureError("no current in the nbias probe of the reference")
    tau = step_time_constant(time, settled["vref"], step, end)
    tau_slow = tail_time_constant(time, settled["vref"], step + FAST_MODE_GONE, step + FAST_MODE_GONE + TAIL_WINDOW)

    # wake-ups
    runs = {}
    for name, end_key in WAKE_RUNS:
        table = wakeup_ref_run(folder, name, need(params, end_key))
        time = table["time"]
        level = logic_level(table["en"])
        t_en = first_crossing(time, table["en"], level, "rise")
        t_release = first_crossing(time, table["boost"], level, "fall", after=t_en)
        # Still outside the band at the end, the wake-up reads as the whole window.
        try:
            wake, in_band = settle_time(time, table["vref"], target, 0.005, t_en, time[-1]), True
        except MeasureError:
            wake, in_band = time[-1] - t_en, False
        runs[name] = {
            "wake": wake,
            "in_band": in_band,
            "precharge": value_at(time, table["vref"], t_release - RELEASE_GUARD) - target,
            "pbias": (abs(value_at(time, table["pbias_current"], t_release - RELEASE_GUARD)) / ip - 1) * 100,
            "nbias": (abs(value_at(time, table["nbias_current"], t_release - RELEASE_GUARD)) / nbias_settled - 1)
            * 100,
        }
        if name == "op":
            feed = abs(mean_between(time, table["feed_current"], t_release - 1e-6, t_release))

    wake = {name: run["wake"] for name, run in runs.items()}
    pbias = max(abs(run["pbias"]) for run in runs.values())
    nbias = max(abs(run["nbias"]) for run in runs.values())
    return {
        "wakeup_us": wake["op"] * 1e6,
        "wakeup_low_us": wake["low"] * 1e6,
        "wakeup_high_us": wake["high"] * 1e6,
        "wakeup_spread_us": max(abs(wake["low"] - wake["op"]), abs(wake["high"] - wake["op"])) * 1e6,
        "ready_margin_us": (READY_AFTER_EN - max(wake.values())) * 1e6,
        "settled": int(all(run["in_band"] for run in runs.values())),
        "precharge_error_mv": max(abs(run["precharge"]) for run in runs.values()) * 1e3,
        "precharge_offset_mv": runs["op"]["precharge"] * 1e3,
        "pbias_error_pct": pbias,
        "nbias_error_pct": nbias,
        "bias_error_pct": max(pbias, nbias),
        "feed_na": feed * 1e9,
        "vref_settled_mv": target * 1e3,
        "ip_na": ip * 1e9,
        "settled_drift_pct": drift,
        "tau_us": tau * 1e6,
        "tau_slow_us": tau_slow * 1e6,
    }


# The settled value is taken just before pre falls, clear of its edge. A dead cell sits within the band of
# its own near-zero current at once, so a floor on the settled current refuses it.
START_BAND = 0.05
START_GUARD = 10e-9
START_CURRENT_MIN = 100e-9
START_RUNS = ("op", "vss", "vdda")
# A run from vss starts with feed_gate low and the probe at tens of uA, one from vdda with the probe near
# zero. Two runs of one start agree to ten digits at their first row (tests/cases/boost_start), so 1%
# refuses rail runs that start alike and stays far below the real difference.
START_ALIKE = 0.01


def boost_start(folder):
    params = read_params(os.path.join(folder, "boost_start.par"))
    end = need(params, "t_end")
    expected = int(need(params, "pulses"))
    starts, settled, first_probe = [], [], {}
    for run in START_RUNS:
        table = read_table(os.path.join(folder, f"boost_start_{run}.dat"))
        time, pre, probe = column(table, "time"), column(table, "pre"), column(table, "probe")
        first_probe[run] = probe[0]
        if time[-1] < end * (1 - 1e-6):
            raise MeasureError(f"run {run} ended at {time[-1]:g}, before {end:g}")
        level = logic_level(pre)
        rises = crossings(time, pre, level, "rise")
        falls = crossings(time, pre, level, "fall")
        if len(rises) != expected or len(falls) != expected:
            raise MeasureError(f"run {run}: {len(rises)} rises and {len(falls)} falls of pre, {expected} expected")
        for index, (rise, fall) in enumerate(zip(rises, falls)):
            following = rises[index + 1] if index + 1 < expected else math.inf
            if fall <= rise:
                raise MeasureError(f"run {run}: pre fell at {fall:g} with no rise before it")
            if fall >= following:
                raise MeasureError(f"run {run}: pre rose again at {following:g} before falling")
            stop = fall - START_GUARD
            target = value_at(time, probe, stop)
            if abs(target) < START_CURRENT_MIN:
                raise MeasureError(f"run {run}: cell current of {abs(target) * 1e9:.3g} nA at the end of pulse "
                                   f"{index + 1} (at least {START_CURRENT_MIN * 1e9:g} nA)")
            starts.append(settle_time(time, probe, target, START_BAND, rise, stop))
            settled.append(abs(target))

    low, high = first_probe["vss"], first_probe["vdda"]
    if abs(low - high) <= START_ALIKE * max(abs(low), abs(high)):
        raise MeasureError(f"runs vss and vdda start alike: probe current {low * 1e6:.4g} and {high * 1e6:.4g} uA "
                           f"at the first row (they must differ by more than {START_ALIKE * 100:g}%)")

    return {
        "start_us": max(starts) * 1e6,
        "start_settled_na": settled[0] * 1e9,
        "start_spread_pct": (max(settled) - min(settled)) / settled[0] * 100,
    }


BENCHES = {"wakeup": wakeup, "wakeup_ref": wakeup_ref, "cycle": cycle, "startup": startup, "iq": iq, "tc": tc,
           "line": line, "boost_start": boost_start}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
