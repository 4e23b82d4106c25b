#!/usr/bin/env python3
"""Table of the crossing runs for doc/crossings.md, from the logs that `make crossings` keeps.

Usage: python3 doc/crossings.py [LOG_FOLDER]    (default build/crossings)
Each log is the output of one `signoff sim` run, named CROSSING.BENCH.log. Every line of the form
"BENCH CORNER [SETTINGS]: name=value, ..." becomes a row of the table; a log without such a line,
or with a line whose values do not parse, is an error.
"""
import re
import sys
from pathlib import Path

CROSSINGS = {
    "ss_hot_low": "ss, 0.9 V, 125 C",
    "ff_hot_low": "ff, 0.9 V, 125 C",
    "ss_cold_high": "ss, 1.32 V, -40 C",
    "ff_cold_high": "ff, 1.32 V, -40 C",
}
FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (\w+=.*)$")


class Unreadable(Exception):
    """A log holds no figures, or figures that do not parse."""


def figures(text, bench):
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError as err:
                raise Unreadable(f"{bench}: '{item}' is no figure") from err
        return values
    raise Unreadable(f"no figures of {bench} in the log")


def table(folder):
    folder = Path(folder)
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise Unreadable(f"no logs in {folder}")
    rows = ["| crossing | bench | figures |", "|---|---|---|"]
    for log in logs:
        crossing, _, bench = log.stem.partition(".")
        if crossing not in CROSSINGS or not bench:
            raise Unreadable(f"{log.name} is not named CROSSING.BENCH.log")
        values = figures(log.read_text(), bench)
        text = ", ".join(f"{name} {value:.4g}" for name, value in values.items())
        rows.append(f"| {CROSSINGS[crossing]} | {bench} | {text} |")
    return "\n".join(rows) + "\n"


def main(argv):
    try:
        print(table(argv[1] if len(argv) > 1 else "build/crossings"), end="")
    except Unreadable as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
