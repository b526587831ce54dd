#!/usr/bin/env python3
"""Wake-up of each mismatch sample against the macro's own settled output."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

from measure import (  # noqa: E402
    MeasureError, column, first_crossing, logic_level, need, read_params, read_table, settle_time,
    value_at)

BAND = 0.005
DRIFT_WINDOW = 50e-6
DRIFT_LIMIT_PCT = 0.05
IP_LEAST_NA = 5.0


def sample(folder):
    """Figures of one sample run, or MeasureError when the run can't give them."""
    table = read_table(os.path.join(folder, "wakeup.dat"))
    params = read_params(os.path.join(folder, "wakeup.par"))
    time = column(table, "time")
    en, boost, vref = column(table, "en"), column(table, "boost"), column(table, "vref")
    end = need(params, "t_end")
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"run stopped at {time[-1] * 1e6:.1f} us, before {end * 1e6:.1f} us")

    # The macro's own end value stands in for its settled output, so it must have stopped moving.
    own = value_at(time, vref, end)
    if own <= 0:
        raise MeasureError(f"no output at the end ({own * 1e3:.1f} mV)")
    drift = abs(own - value_at(time, vref, end - DRIFT_WINDOW)) / own * 100
    if drift > DRIFT_LIMIT_PCT:
        raise MeasureError(f"output still drifts {drift:.3f}% over the last 50 us")
    ip = abs(column(table, "ip")[-1]) * 1e9
    if ip < IP_LEAST_NA:
        raise MeasureError(f"bias current {ip:.2f} nA at the end")

    level = logic_level(en)
    t_en = first_crossing(time, en, level, "rise")
    t_boost = first_crossing(time, boost, level, "fall", after=t_en)
    precharge = value_at(time, vref, t_boost) - own
    return {
        "precharge_mv": precharge * 1e3,
        "precharge_pct": precharge / own * 100,
        "wakeup_us": settle_time(time, vref, own, BAND, t_en, end) * 1e6,
        "vref_mv": own * 1e3,
        "drift_pct": drift,
        "ip_na": ip,
    }


def worst(results, name):
    """Sample and value of the largest magnitude of one figure."""
    label, figures = max(results, key=lambda item: abs(item[1][name]))
    return label, figures[name]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folder of each sample, with wakeup.dat and wakeup.par")
    args = parser.parse_args(argv[1:])

    print(f"{'sample':<24} {'precharge':>10} {'precharge':>10} {'wake-up':>8} {'vref':>8} "
          f"{'drift':>8} {'I_P':>7}")
    print(f"{'':<24} {'mV':>10} {'%':>10} {'us':>8} {'mV':>8} {'%/50us':>8} {'nA':>7}")
    results, failures = [], 0
    for folder in args.folders:
        label = os.path.basename(os.path.normpath(folder))
        try:
            figures = sample(folder)
        except MeasureError as error:
            failures += 1
            print(f"{label:<24} failed: {error}")
            continue
        results.append((label, figures))
        print(f"{label:<24} {figures['precharge_mv']:>10.1f} {figures['precharge_pct']:>10.2f} "
              f"{figures['wakeup_us']:>8.1f} {figures['vref_mv']:>8.1f} {figures['drift_pct']:>8.4f} "
              f"{figures['ip_na']:>7.2f}")

    print(f"failed samples: {failures} of {len(args.folders)}")
    if results:
        label, value = worst(results, "wakeup_us")
        print(f"longest wake-up: {value:.1f} us ({label})")
        label, value = worst(results, "precharge_mv")
        print(f"largest precharge error: {value:.1f} mV ({label})")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
