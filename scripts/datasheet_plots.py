#!/usr/bin/env python3
"""The datasheet's plots from a sign-off run folder: output against temperature, and the wake-up."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb"))
from measure import column, first_crossing, logic_level, read_points, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_low", "ff_cold_high")
LABELS = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss, 1.08 V, 0 C", "ff_hot": "ff, 1.32 V, 70 C", "ss_hot_low": "ss, 1.08 V, 70 C",
          "ff_cold_high": "ff, 1.32 V, 0 C"}
# The tc bench sweeps temperature itself, so ss_hot_low and ff_cold_high repeat ss_cold and ff_hot there.
TC_CORNERS = ("tt", "ss_cold", "ff_hot")
TC_LABELS = {"tt": "tt, 1.2 V", "ss_cold": "ss, 1.08 V", "ff_hot": "ff, 1.32 V"}


def output_against_temperature(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in TC_CORNERS:
        points = read_points(os.path.join(run, "spec", "tc", corner, "tc.txt"), ("temp", "vref", "early", "ip"))
        axes.plot([p["temp"] for p in points], [p["vref"] * 1e3 for p in points], marker="o", label=TC_LABELS[corner])
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("Settled output, extracted nitro_ref (tc bench)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(os.path.join(out, "vref_temperature.png"))
    plt.close(figure)


def wakeup(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        table = read_table(os.path.join(run, "spec", "wakeup", corner, "wakeup.dat"))
        time, en = column(table, "time"), column(table, "en")
        t_en = first_crossing(time, en, logic_level(en), "rise")
        shifted = [(t - t_en) * 1e6 for t in time]
        top.plot(shifted, [v * 1e3 for v in column(table, "vref")], label=LABELS[corner])
        if corner == "tt":
            swing = max(en)
            bottom.plot(shifted, [v / swing + 1.2 for v in column(table, "boost")], label="boost")
            bottom.plot(shifted, [v / swing for v in column(table, "ready")], label="ready")
    top.set_ylabel("vref (mV)")
    top.set_title("Wake-up from en, extracted, sequencer in the loop")
    top.grid(True, alpha=0.3)
    top.legend(loc="lower right")
    bottom.set_yticks([0.5, 1.7], ["ready", "boost"])
    bottom.set_xlabel("time after en (us)")
    bottom.set_xlim(-2, 60)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wakeup.png"))
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    output_against_temperature(argv[1], argv[2])
    wakeup(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
