#!/usr/bin/env python3
"""Write the benches' 1 MHz clock as a PWL source that lists every edge corner."""

# ngspice 45 finds a PULSE source's next breakpoint by folding the time into its period with
# floor((t - td) / per). At some rising edges the landing time rounds to just under a whole period, the
# breakpoint at the end of the rise is lost, and the next step (10 ns) carries the whole edge. A PWL
# source with every corner listed lands on each corner exactly and finds the next one by comparison.

import argparse
import sys

PERIOD_NS = 1000
FIRST_RISE_NS = 500
EDGE_NS = 1
HIGH_NS = 499


def corners(length_ns):
    """(time in ns, high) for every corner of the clock up to length_ns."""
    points = [(0, False)]
    start = FIRST_RISE_NS
    while start < length_ns:
        fall = start + EDGE_NS + HIGH_NS
        points += [(start, False), (start + EDGE_NS, True), (fall, True), (fall + EDGE_NS, False)]
        start += PERIOD_NS
    return points


def netlist(length_ns):
    lines = [
        f"* 1 MHz bench clock to {length_ns // 1000} us, written by scripts/bench_clock.py, do not edit",
        ".subckt bench_clock out vss",
        "vclock out vss pwl(",
    ]
    row = []
    for time, high in corners(length_ns):
        row.append(f"{time}n {'{vddd}' if high else '0'}")
        if len(row) == 4:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    lines += ["+ )", ".ends bench_clock"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length-us", type=int, default=400, help="last time covered")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv[1:])
    with open(args.output, "w") as handle:
        handle.write(netlist(args.length_us * 1000))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
