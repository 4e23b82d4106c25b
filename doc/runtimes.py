#!/usr/bin/env python3
"""Table of each bench run's simulated time, time steps, iterations and CPU seconds, from its log.

    python3 doc/runtimes.py [RUN_ROOT]    (default build/signoff/lazywake)

Every run.log under RUN_ROOT counts (BENCH/CORNER/run.log, as `signoff run` and `signoff sim`
leave them, faults and mismatch samples included), and every cpu.txt that a command bench writes
beside its command.log (`cpu_s = N`, the CPU seconds of the programs it ran). The samples of a
corner share one line, with their sum. The simulated time is the stop time of the bench's
stimulus (benches/stim/BENCH.json). A run whose log has no analysis time is listed under the
table, and the total is then a lower bound.
"""
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIELDS = {"cpu_s": r"(?:Total analysis time \(seconds\)|^cpu_s) = ([0-9.eE+-]+)",
          "steps": r"Transient timepoints = ([0-9]+)",
          "iterations": r"(?:Transient|Total) iterations = ([0-9]+)"}
SAMPLE = re.compile(r"_sample_[0-9]+$")


def parse_log(text):
    out = {}
    for key, pattern in FIELDS.items():
        found = re.findall(pattern, text, re.M)
        if found:
            out[key] = float(found[0]) if key == "cpu_s" else int(found[0])
    return out


def simulated_us(bench):
    stim = ROOT / "benches" / "stim" / f"{bench}.json"
    return json.loads(stim.read_text())["tstop"] * 1e6 if stim.exists() else None


def rows(run_root):
    """(group, bench, corner, runs, sums, missing) a line, in path order. The group is the path
    above BENCH/CORNER (empty for the benches, a fault's own folder for its reruns)."""
    run_root = Path(run_root)
    lines = defaultdict(lambda: {"runs": 0, "sums": defaultdict(float), "missing": []})
    # a deck's run.log lies beside its run.sp; a fault's own run.log (signoff's) is no run
    logs = [log for log in run_root.rglob("run.log") if (log.parent / "run.sp").exists()]
    logs += [c for c in run_root.rglob("cpu.txt") if not (c.parent / "run.log").exists()]
    for log in sorted(logs):
        rel = log.parent.relative_to(run_root)
        if len(rel.parts) < 2:
            continue
        corner = SAMPLE.sub("", rel.parts[-1])
        bench = rel.parts[-2]
        group = "/".join(p for p in rel.parts[:-2] if p != "spec")
        line = lines[(group, bench, corner)]
        line["runs"] += 1
        figures = parse_log(log.read_text(errors="replace"))
        if "cpu_s" not in figures:
            line["missing"].append(str(rel))
        for key, value in figures.items():
            line["sums"][key] += value
    for (group, bench, corner), line in lines.items():
        yield group, bench, corner, line["runs"], dict(line["sums"]), line["missing"]


def table(run_root):
    out = ["| bench | corner | runs | simulated (us) | time steps | iterations | CPU (s) |",
           "|---|---|---|---|---|---|---|"]
    total = 0.0
    count = 0
    missing = []
    for group, bench, corner, runs, sums, lost in rows(run_root):
        sim = simulated_us(bench)
        name = f"{group}: {bench}" if group else bench
        cells = [name, corner, str(runs), f"{sim:.3f}" if sim is not None else "-"]
        cells += [str(int(sums[k])) if k in sums else "-" for k in ("steps", "iterations")]
        cells.append(f"{sums['cpu_s']:.1f}" if "cpu_s" in sums else "-")
        out.append("| " + " | ".join(cells) + " |")
        total += sums.get("cpu_s", 0.0)
        count += runs
        missing += lost
    if len(out) == 2:
        raise SystemExit(f"no run.log under {run_root}")
    bound = "at least " if missing else ""
    out.append("")
    out.append(f"Total CPU: {bound}{total:.0f} s ({bound}{total / 60:.1f} min) over "
               f"{count} runs.")
    if missing:
        out.append(f"Runs without an analysis time ({len(missing)}): " + ", ".join(missing[:5])
                   + (" ..." if len(missing) > 5 else ""))
    return "\n".join(out)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/lazywake"))
