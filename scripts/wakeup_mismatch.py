#!/usr/bin/env python3
"""Wake-up of nitro_ref alone for each mismatch sample, each against its own settled output."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

from measure import MeasureError, wakeup_ref  # noqa: E402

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


def corner_of(label):
    """Corner of a sample folder named CORNER_sample_N."""
    return label.rsplit("_sample_", 1)[0]


def worst(results, name, largest):
    """Sample and value of the worst of one figure."""
    pick = max if largest else min
    label, figures = pick(results, key=lambda item: item[1][name])
    return label, figures[name]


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
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
