"""The listed-corner bench clock and its committed netlist."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import bench_clock  # noqa: E402


def test_corners_match_the_old_pulse():
    points = bench_clock.corners(3000)
    assert points[:9] == [(0, False), (500, False), (501, True), (1000, True), (1001, False),
                          (1500, False), (1501, True), (2000, True), (2001, False)]
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_every_period_has_four_corners():
    points = bench_clock.corners(155000)
    rises = [time for (time, high), (_, before) in zip(points[1:], points) if high and not before]
    assert len(rises) == 155
    assert rises[0] == 501 and rises[-1] == 154501


def test_committed_netlist_is_current():
    with open(os.path.join(ROOT, "tb", "bench_clock.spice")) as handle:
        committed = handle.read()
    assert committed == bench_clock.netlist(400000)
    assert len(re.findall(r"\{vddd\}", committed)) == 2 * 400
