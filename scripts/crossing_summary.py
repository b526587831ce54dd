"""Table of the crossing runs of one bench, from the folders that signoff sim leaves."""

import math
import os
import re
import sys

# column, figure, format
COLUMNS = [
    ("feed vs tt %", "feed_na", "{:+.1f}"),
    ("precharge mV", "precharge_offset_mv", "{:+.1f}"),
    ("pbias %", "pbias_error_pct", "{:+.2f}"),
    ("nbias %", "nbias_error_pct", "{:+.2f}"),
    ("wake-up us", "wakeup_us", "{:.1f}"),
    ("ready margin us", "ready_margin_us", "{:+.1f}"),
    ("tau slow us", "tau_slow_us", "{:.2f}"),
]

# the figure lines that signoff reads, 'name = number' with anything after the number
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
ROW = re.compile(r"row (\S+), ([^:]+):")


class SummaryError(Exception):
    pass


def read_figures(folder):
    """Every value of each 'name = value' line in the run's logs. As in signoff, a name that the post
    prints replaces the deck's."""
    logs = [os.path.join(folder, name) for name in ("run.log", "post.log", "command.log")]
    logs = [path for path in logs if os.path.isfile(path)]
    if not logs:
        raise SummaryError(f"no run log in {folder}")
    figures = {}
    for path in logs:
        found = {}
        with open(path, errors="replace") as handle:
            for line in handle:
                if match := VALUE.match(line):
                    found.setdefault(match[1].lower(), []).append(match[2])
        figures |= found
    return figures


def figure(figures, name, case):
    words = figures.get(name)
    if not words:
        raise SummaryError(f"{case}: no figure {name}")
    if len(set(words)) > 1:
        raise SummaryError(f"{case}: {name} printed with {len(set(words))} different values")
    try:
        value = float(words[-1])
    except ValueError:
        raise SummaryError(f"{case}: {name} = {words[-1]} is not a number") from None
    if not math.isfinite(value):
        raise SummaryError(f"{case}: {name} = {words[-1]} is not finite")
    return value


def missed_rows(log, case):
    """Rows that signoff printed as missed or not measured."""
    if not os.path.isfile(log):
        raise SummaryError(f"{case}: no log {log}")
    with open(log, errors="replace") as handle:
        rows = [row.groups() for row in map(ROW.match, handle) if row]
    if not rows:
        raise SummaryError(f"{case}: {log} holds no row")
    missed = [name for name, status in rows if status.startswith("missed")]
    return missed + [f"{name} (not measured)" for name, status in rows if status == "not measured"]


def case_figures(folder, bench, case):
    run = os.path.join(folder, case, "spec", bench, case)
    if not os.path.isdir(run):
        raise SummaryError(f"{case}: no run folder {run}")
    figures = read_figures(run)
    values = {name: figure(figures, name, case) for _, name, _ in COLUMNS}
    values["missed"] = missed_rows(os.path.join(folder, case + ".log"), case)
    return values


def table(folder, bench, reference, cases):
    """(lines, problems): a line for each case that has every figure, and what kept the others out."""
    found, problems = {}, []
    for case in dict.fromkeys([reference, *cases]):
        try:
            found[case] = case_figures(folder, bench, case)
        except SummaryError as error:
            problems.append(str(error))

    feed = found[reference]["feed_na"] if reference in found else None
    if feed is not None and feed <= 0:
        problems.append(f"{reference}: feed_na = {feed:g}, so no case can be compared with it")
        feed = None

    width = max([4, *map(len, found)])
    lines = [" | ".join(["case".ljust(width), *(title for title, _, _ in COLUMNS), "missed rows"])]
    for case, values in found.items():
        cells = [case.ljust(width)]
        for title, name, form in COLUMNS:
            if name != "feed_na":
                text = form.format(values[name])
            elif feed is None:
                text = "n/a"
            else:
                text = form.format((values[name] / feed - 1) * 100)
            cells.append(text.rjust(len(title)))
        cells.append(", ".join(values["missed"]) or "none")
        lines.append(" | ".join(cells))
    return lines, problems


def main(arguments):
    if len(arguments) < 3:
        print("usage: crossing_summary.py FOLDER BENCH REFERENCE [CASE ...]", file=sys.stderr)
        return 2
    folder, bench, reference, *cases = arguments
    lines, problems = table(folder, bench, reference, cases)
    print("\n".join(lines))
    for problem in problems:
        print(f"crossing_summary: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
