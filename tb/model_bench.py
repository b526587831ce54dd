#!/usr/bin/env python3
"""NITRO model bench: nitro_ref runs at one corner, the model's parameters, and both wake-ups."""

import math
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, column, drift_pct, first_crossing, mean_between, need,  # noqa: E402
                     read_params, read_points, read_table, settle_time, step_time_constant, value_at)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "tb", "model")

# en at 1 us and boost for two synchroniser and six count periods, as nitro_seq gives them
T_EN = 1e-6
T_RELEASE = 8.5e-6
T_END = 150e-6
BAND = 0.005

TEMPERATURES = (0, 35, 70)
TEMP_REF = 35
DRIVE_FRACTIONS = (0.1, 0.3, 0.6, 0.9)

# settled runs, as for the transistor benches
SETTLED_DRIFT_PCT = 0.05
IP_MIN = 5e-9
IP_RATIO = 0.10

PARAMETERS = ("temp_c", "temp_ref_c", "vset_ref", "vset_slope", "vset_curve", "v_pre", "tau_pre_ns",
              "tau_loop_ns", "c_out", "drive_v0", "drive_v1", "drive_v2", "drive_v3", "drive_i0",
              "drive_i1", "drive_i2", "drive_i3", "q_release", "x_release", "tau_x_ns", "i_on", "i_boost", "i_off")


# parameter fits

def fit_quadratic(temperatures, values, reference):
    """v0 + a (T - Tref) + b (T - Tref)^2 through exactly three points, by divided differences."""
    if len(temperatures) != 3 or len(set(temperatures)) != 3:
        raise MeasureError("a quadratic needs three distinct temperatures")
    (x0, y0), (x1, y1), (x2, y2) = [(t - reference, v) for t, v in zip(temperatures, values)]
    first = (y1 - y0) / (x1 - x0)
    curve = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    return [y0 - first * x0 + curve * x0 * x1, first - curve * (x0 + x1), curve]


def read_run(folder, name, end_key):
    """A deck's NAME.dat and NAME.par, refused when the run stopped before the time named by end_key."""
    table = read_table(os.path.join(folder, f"{name}.dat"))
    params = read_params(os.path.join(folder, f"{name}.par"))
    time = column(table, "time")
    end = need(params, end_key)
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{name} run ended at {time[-1]:g} s, before {end:g} s")
    return table, params, time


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
    v0, slope, curve = fit_quadratic([p["temp"] for p in points], [p["vref"] for p in points], TEMP_REF)
    return {"temp_ref_c": TEMP_REF, "vset_ref": v0, "vset_slope": slope, "vset_curve": curve}


def step_params(folder):
    """Settled output, small-step time constant and supply currents at the corner's temperature."""
    table, params, time = read_run(folder, "step", "t_end")
    vref, idda = column(table, "vref"), column(table, "idda")
    t_step, t_off, t_end = need(params, "t_step"), need(params, "t_off"), need(params, "t_end")
    drift = drift_pct(time, vref, t_step - 50e-6, t_step)
    if drift > SETTLED_DRIFT_PCT:
        raise MeasureError(f"step run: vref moved {drift:.3g}% over the 50 us before the step")
    ip = abs(value_at(time, column(table, "ip"), t_step))
    if ip < IP_MIN:
        raise MeasureError(f"step run: I_P of {ip * 1e9:.3g} nA before the step")
    settled = value_at(time, vref, t_step)
    moved = value_at(time, vref, t_off) - settled
    if moved <= 0:
        raise MeasureError("step run: current into vref did not raise it")
    tau = step_time_constant(time, vref, t_step, t_off)
    conductance = need(params, "i_step") / moved
    return {
        "vset": settled,
        "ip": ip,
        "tau_loop_ns": tau * 1e9,
        "c_out": tau * conductance,
        "i_on": abs(mean_between(time, idda, t_step - 10e-6, t_step)),
        "i_off": abs(mean_between(time, idda, t_off + 20e-6, t_end)),
    }


def precharge_params(folder):
    """Level and time constant of a first-order rise through vref halfway through boost and at its end.

    With a = exp(-T / 2 tau) over the boost time T, v(T/2) / v(T) = 1 / (1 + a), so the model's boost ends
    where the transistors' does.
    """
    table, params, time = read_run(folder, "precharge", "t_release")
    vref, idda = column(table, "vref"), column(table, "idda")
    t_en, t_release = need(params, "t_en"), need(params, "t_release")
    half = value_at(time, vref, 0.5 * (t_en + t_release))
    end = value_at(time, vref, t_release)
    if half <= 0 or end <= 0:
        raise MeasureError("precharge run: vref did not rise while boosting")
    # A precharge that has stopped rising by halfway is taken as settled there.
    a = min(max(end / half - 1, 1e-6), 0.5)
    return {
        "v_pre": end / (1 - a * a),
        "tau_pre_ns": -(t_release - t_en) / (2 * math.log(a)) * 1e9,
        "i_boost": abs(mean_between(time, idda, t_en + 0.5e-6, t_release)),
    }


# Charge into vref over the first 0.3 us after release, beyond the current that follows
KICK_WINDOW = 0.3e-6
EXCESS_FROM = 0.5e-6


def release_params(folder, c_out):
    """Release of boost with vref held at its precharge level.

    The current into the holding source gives the charge step at release and the loop's current excess
    or deficit against its value at the end of the run, which decays to zero.
    """
    table, params, time = read_run(folder, "release", "t_end")
    current = column(table, "ihold")
    t_release, t_end = need(params, "t_release"), need(params, "t_end")
    final = mean_between(time, current, t_end - 5e-6, t_end)
    after = value_at(time, current, t_release + KICK_WINDOW)
    charge = mean_between(time, current, t_release, t_release + KICK_WINDOW) * KICK_WINDOW - after * KICK_WINDOW
    excess = [value - final for value in current]
    start = value_at(time, excess, t_release + EXCESS_FROM)
    # An excess under 0.1 nA has nothing to decay, so the loop's own time constant stands in.
    if abs(start) < 0.1e-9:
        tau = None
    else:
        level = start * math.exp(-1)
        edge = "fall" if start > 0 else "rise"
        tau = first_crossing(time, excess, level, edge, after=t_release + EXCESS_FROM) - t_release - EXCESS_FROM
    return {"q_release": charge, "x_release": start, "tau_x_ns": None if tau is None else tau * 1e9,
            "dv_release": charge / c_out}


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


def model_figures(path, vset):
    """Wake-up and ready of the model's trace against its own settled value."""
    table = read_table(path)
    time = column(table, "time")
    en, boost, ready = column(table, "en"), column(table, "boost"), column(table, "ready")
    vref = column(table, "vref")
    rises = [time[k] for k in range(1, len(time)) if en[k - 1] < 0.5 <= en[k]]
    if len(rises) != 1:
        raise MeasureError(f"{path}: {len(rises)} rising edges of en, not 1")
    t_en = rises[0]
    falls = [time[k] for k in range(1, len(time)) if time[k] > t_en and boost[k - 1] >= 0.5 > boost[k]]
    ready_rises = [time[k] for k in range(1, len(time)) if time[k] > t_en and ready[k - 1] < 0.5 <= ready[k]]
    if not falls or not ready_rises:
        raise MeasureError(f"{path}: boost never fell or ready never rose")
    wake, settled = wakeup_time(time, vref, vset, t_en, time[-1])
    return {"t_en": t_en, "t_release": falls[0], "wakeup": wake, "settled": settled,
            "ready": ready_rises[0] - t_en, "idda": column(table, "idda"), "time": time}


def energy(time, idda, vdd, start, end):
    """Charge drawn from vdda over a window, times the supply."""
    return vdd * abs(mean_between(time, idda, start, end)) * (end - start)


def transistor_figures(folder, reference, vdd, ready):
    """Wake-up of nitro_ref alone against the settled value of the step run, and its energy up to ready."""
    table, params, time = read_run(folder, "wake", "t_end")
    vref = column(table, "vref")
    t_en, t_end = need(params, "t_en"), need(params, "t_end")
    ip = abs(value_at(time, column(table, "ip"), t_end))
    if abs(ip - reference["ip"]) > IP_RATIO * reference["ip"]:
        raise MeasureError(f"wake run: I_P of {ip * 1e9:.3g} nA at the end is not within {IP_RATIO:.0%} "
                           f"of the settled run's {reference['ip'] * 1e9:.3g} nA")
    wake, settled = wakeup_time(time, vref, reference["vset"], t_en, t_end)
    return {"wakeup": wake, "settled": settled,
            "energy": energy(time, column(table, "idda"), vdd, t_en, t_en + ready)}


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError("no transistor wake-up to compare with")
    return abs(model - transistor) / transistor * 100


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
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("model_vset", "model_temp"):
            values[words[0]] = float(words[1])
    if "model_vset" not in values:
        raise MeasureError("the model run printed no settled value")
    return trace, values["model_vset"]


def bench(folder, header, netlist, corner, temperature, vdd):
    write_spiceinit(folder)
    values = {"temp_c": temperature}

    work = run_deck("settle", folder, header, netlist)
    values.update(settle_params(os.path.join(work, "settle.txt")))
    step = step_params(run_deck("step", folder, header, netlist))
    values.update({key: step[key] for key in ("tau_loop_ns", "c_out", "i_on", "i_off")})
    values.update(precharge_params(run_deck("precharge", folder, header, netlist,
                                            {"t_en": T_EN, "t_release": T_RELEASE})))
    release = release_params(run_deck("release", folder, header, netlist,
                                      {"level": values["v_pre"], "t_en": T_EN, "t_release": T_RELEASE}),
                             values["c_out"])
    values.update({key: release[key] for key in ("q_release", "x_release")})
    values["tau_x_ns"] = release["tau_x_ns"] or values["tau_loop_ns"]
    drive = [run_deck("drive", folder, header, netlist, {"level": fraction * step["vset"]},
                      tag=f"drive_{index}") for index, fraction in enumerate(DRIVE_FRACTIONS)]
    values.update(drive_params([os.path.join(work, "drive.txt") for work in drive]))

    params_path = os.path.join(folder, "params.txt")
    with open(netlist) as handle:
        head = handle.read(400)
    source = "the extracted netlist of nitro_ref" if "extracted" in head else "the nitro_ref netlist"
    write_params(params_path, values, corner, source)
    trace, model_vset = run_model(folder, params_path, temperature, vdd)
    model = model_figures(trace, model_vset)
    if abs(model["t_en"] - T_EN) > 1e-9 or abs(model["t_release"] - T_RELEASE) > 0.06e-6:
        raise MeasureError(f"the sequencer released boost at {model['t_release'] * 1e6:.3f} us, "
                           f"not at {T_RELEASE * 1e6:g} us as the transistor decks assume")

    transistor = transistor_figures(run_deck("wake", folder, header, netlist,
                                             {"t_en": T_EN, "t_release": T_RELEASE, "t_end": T_END}),
                                    step, vdd, model["ready"])
    model_energy = energy(model["time"], model["idda"], vdd, model["t_en"], model["t_en"] + model["ready"])
    return {
        "wakeup_us": model["wakeup"] * 1e6,
        "transistor_wakeup_us": transistor["wakeup"] * 1e6,
        "wakeup_error_pct": error_pct(model["wakeup"], transistor["wakeup"]),
        "model_settled": model["settled"],
        "transistor_settled": transistor["settled"],
        "ready_us": model["ready"] * 1e6,
        "energy_pj": transistor["energy"] * 1e12,
        "model_energy_pj": model_energy * 1e12,
        "vset_mv": step["vset"] * 1e3,
        "model_vset_mv": model_vset * 1e3,
        "vset_error_pct": abs(model_vset - step["vset"]) / step["vset"] * 100,
        "precharge_mv": values["v_pre"] * 1e3,
        "tau_loop_us": values["tau_loop_ns"] * 1e-3,
        "c_out_pf": values["c_out"] * 1e12,
        "release_step_mv": release["dv_release"] * 1e3,
        "release_excess_na": values["x_release"] * 1e9,
        "tau_excess_us": values["tau_x_ns"] * 1e-3,
        "i_on_na": values["i_on"] * 1e9,
        "i_off_na": values["i_off"] * 1e9,
        "i_boost_ua": values["i_boost"] * 1e6,
    }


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
