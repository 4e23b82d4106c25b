#!/usr/bin/env python3
"""Table of each bench run's simulated time, time steps and CPU seconds, from its ngspice log.

    python3 doc/runtimes.py [RUN_ROOT]    (default build/signoff/lazywake/spec)

RUN_ROOT holds BENCH/CORNER/run.log as `signoff run` leaves them; the simulated time is the
stop time of the bench's stimulus (benches/stim/BENCH.json). Prints a Markdown table.
"""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIELDS = {"cpu_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
          "steps": r"Transient timepoints = ([0-9]+)",
          "iterations": r"Transient iterations = ([0-9]+)"}


def parse_log(text):
    out = {}
    for key, pattern in FIELDS.items():
        found = re.findall(pattern, text)
        if found:
            out[key] = float(found[0]) if key == "cpu_s" else int(found[0])
    return out


def rows(run_root):
    for log in sorted(Path(run_root).glob("*/*/run.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        stim = ROOT / "benches" / "stim" / f"{bench}.json"
        sim_us = json.loads(stim.read_text())["tstop"] * 1e6 if stim.exists() else None
        yield bench, corner, sim_us, parse_log(log.read_text(errors="replace"))


def table(run_root):
    lines = ["| bench | corner | simulated (us) | time steps | iterations | CPU (s) |",
             "|---|---|---|---|---|---|"]
    for bench, corner, sim_us, f in rows(run_root):
        if corner.endswith(tuple(f"_sample_{n}" for n in range(2, 1000))):
            continue  # one line for the mismatch samples of a corner
        sim = f"{sim_us:.3f}" if sim_us is not None else "dc"
        lines.append(f"| {bench} | {corner} | {sim} | {f.get('steps', '-')} | "
                     f"{f.get('iterations', '-')} | {f.get('cpu_s', '-')} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/lazywake/spec"))
