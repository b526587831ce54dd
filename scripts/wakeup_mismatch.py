#!/usr/bin/env python3
"""Wake-up of nitro_ref alone for each mismatch sample, each against its own settled output."""

import argparse
import os
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

from measure import READY_AFTER_EN, MeasureError, wakeup_ref  # noqa: E402

# figure, heading, unit, format, and whether the worst is the largest
COLUMNS = (
    ("wakeup_us", "wake op", "us", "{:.1f}", True),
    ("wakeup_low_us", "wake vss", "us", "{:.1f}", True),
    ("wakeup_high_us", "wake vdda", "us", "{:.1f}", True),
    ("ready_margin_us", "margin", "us", "{:.1f}", False),
    ("precharge_error_mv", "precharge", "mV", "{:.1f}", True),
    ("precharge_offset_mv", "offset", "mV", "{:+.1f}", None),
    ("bias_error_pct", "bias", "%", "{:.1f}", True),
    ("vref_settled_mv", "vref", "mV", "{:.1f}", None),
    ("ip_na", "I_P", "nA", "{:.2f}", None),
)
WIDTH = 10

# Every sample must wake within the limit, with ready after the output settled and the precharge within
# its budget; the mean plus three sigma of the longest of each sample's three wake-ups must come before
# ready, because the worst of thirty samples shows only about two sigma.
WAKEUP_MAX_US = 50.0
PRECHARGE_MAX_MV = 30.0
READY_US = READY_AFTER_EN * 1e6


def corner_of(label):
    """Corner of a sample folder named CORNER_sample_N."""
    return label.rsplit("_sample_", 1)[0]


def worst(results, name, largest):
    """Sample and value of the worst of one figure."""
    pick = max if largest else min
    label, figures = pick(results, key=lambda item: item[1][name])
    return label, figures[name]


def longest_wake(figures):
    return max(figures["wakeup_us"], figures["wakeup_low_us"], figures["wakeup_high_us"])


def mean_three_sigma(values):
    """Mean plus three sample standard deviations, or None for fewer than two values."""
    if len(values) < 2:
        return None
    return statistics.mean(values) + 3 * statistics.stdev(values)


def sample_misses(figures):
    misses = []
    if longest_wake(figures) > WAKEUP_MAX_US:
        misses.append(f"wake-up {longest_wake(figures):.1f} us")
    if figures["ready_margin_us"] < 0:
        misses.append(f"ready {-figures['ready_margin_us']:.1f} us early")
    if figures["precharge_error_mv"] > PRECHARGE_MAX_MV:
        misses.append(f"precharge {figures['precharge_error_mv']:.1f} mV")
    return misses


def judge(corner, mine):
    """Print both readings of one corner's record."""
    missed = [(label, sample_misses(figures)) for label, figures in mine]
    missed = [(label, misses) for label, misses in missed if misses]
    print(f"every sample at {corner}: {len(mine) - len(missed)} of {len(mine)} within {WAKEUP_MAX_US:g} us, "
          f"ready after settling and precharge within {PRECHARGE_MAX_MV:g} mV")
    for label, misses in missed:
        print(f"  missed {label}: {', '.join(misses)}")
    wake = mean_three_sigma([longest_wake(figures) for _, figures in mine])
    if wake is None:
        print(f"mean plus three sigma at {corner}: not judged, one sample")
        return
    verdict = "before" if wake <= READY_US else "after"
    print(f"mean plus three sigma at {corner}: wake-up {wake:.1f} us, {verdict} ready at {READY_US:.1f} us")
    for name, unit in (("precharge_error_mv", "mV"), ("bias_error_pct", "%")):
        print(f"  {name} = {mean_three_sigma([figures[name] for _, figures in mine]):.1f} {unit}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folder of each sample of the wakeup_ref bench")
    args = parser.parse_args(argv[1:])

    print(f"{'sample':<26}" + "".join(f"{heading:>{WIDTH}}" for _, heading, _, _, _ in COLUMNS))
    print(f"{'':<26}" + "".join(f"{unit:>{WIDTH}}" for _, _, unit, _, _ in COLUMNS))
    results, failures = [], 0
    for folder in args.folders:
        label = os.path.basename(os.path.normpath(folder))
        try:
            figures = wakeup_ref(folder)
        except MeasureError as error:
            failures += 1
            print(f"{label:<26}failed: {error}")
            continue
        results.append((label, figures))
        cells = (form.format(figures[name]) for name, _, _, form, _ in COLUMNS)
        print(f"{label:<26}" + "".join(f"{cell:>{WIDTH}}" for cell in cells))

    print(f"failed samples: {failures} of {len(args.folders)}")
    for corner in sorted({corner_of(label) for label, _ in results}):
        mine = [item for item in results if corner_of(item[0]) == corner]
        print(f"worst of {len(mine)} samples at {corner}:")
        for name, heading, unit, form, largest in COLUMNS:
            if largest is None:
                continue
            label, value = worst(mine, name, largest)
            print(f"  {name} = {form.format(value)} {unit} ({label})")
        judge(corner, mine)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
