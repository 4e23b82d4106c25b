#!/usr/bin/env python3
"""Post scripts of the lazywake-regfile benches: read what a deck wrote, print its figures.

Usage: python3 benches/post.py BENCH [RUN_FOLDER]
The run folder defaults to $SIGNOFF_DIR. The deck writes waves.txt there (ngspice wrdata with one
time column and vector names); the expected data come from benches/stim/BENCH.json. Each figure is
printed as 'name = number'. A figure that cannot be computed is not printed: the script says why
on stderr and exits 1, so the run fails rather than passing on a missing figure.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BITS = 16
WORDS = 16
CHECK_BEFORE_EDGE = 0.25e-9   # Q is judged this long before the next CLK rising edge


class Missing(Exception):
    """A figure cannot be computed from what the run wrote."""


# ---------------------------------------------------------------- waveform helpers

def load_waves(path):
    """Read ngspice wrdata output (wr_singlescale, wr_vecnames): a header of names, then rows."""
    path = Path(path)
    if not path.exists():
        raise Missing(f"{path} was not written")
    with path.open() as f:
        header = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise Missing(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    waves = {}
    for i, name in enumerate(header):
        key = name.lower()
        waves[key] = data[:, i]
        if not key.startswith(("v(", "i(")) and "#" not in key:
            waves[f"v({key})"] = data[:, i]      # ngspice writes node voltages by bare name
    waves["time"] = data[:, 0]
    return waves


def vec(waves, name):
    key = name.lower()
    if key not in waves:
        raise Missing(f"vector {name} is not in the run's waves")
    return waves[key]


def value_at(t, y, tq):
    return float(np.interp(tq, t, y))


def crossings(t, y, level, t0=None, t1=None):
    """Times where y crosses level (linear interpolation), with +1 rising, -1 falling."""
    above = y > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        y0, y1 = y[i], y[i + 1]
        tc = t[i] + (level - y0) * (t[i + 1] - t[i]) / (y1 - y0)
        if (t0 is None or tc >= t0) and (t1 is None or tc <= t1):
            out.append((float(tc), 1 if y1 > y0 else -1))
    return out


def first_crossing(t, y, level, t0, t1=None, direction=0):
    for tc, d in crossings(t, y, level, t0, t1):
        if direction == 0 or d == direction:
            return tc
    return None


def q_word(waves, tq, vdd):
    t = waves["time"]
    word = 0
    for b in range(BITS):
        if value_at(t, vec(waves, f"v(q{b})"), tq) > vdd / 2:
            word |= 1 << b
    return word


def supply(waves):
    return float(np.max(vec(waves, "v(vdd)")))


def window_mean(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule on the simulator's own steps."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise Missing(f"window {t0:.4g}..{t1:.4g} s lies outside the run")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vals = np.interp(grid, t, y)
    return float(np.sum((vals[1:] + vals[:-1]) * np.diff(grid)) / 2 / (t1 - t0))


def check_time(entry, period):
    return entry["rise"] + period - CHECK_BEFORE_EDGE


def load_meta(bench):
    return json.loads((HERE / "stim" / f"{bench}.json").read_text())


# ---------------------------------------------------------------- the figures

def read_results(waves, meta, vdd):
    """(entry, Q word at the end of its cycle) for every read of the bench."""
    return [(r, q_word(waves, check_time(r, meta["period"]), vdd)) for r in meta["reads"]]


def bits_ok(waves, meta, vdd):
    """Bits read back right at the end of each read's cycle; a bit whose Q then moves during a
    following write cycle (which must leave Q alone) is not counted (design review DR-6)."""
    writes = {w["slot"]: w for w in meta["writes"]}
    ok = 0
    hold_errors = 0
    for entry, got in read_results(waves, meta, vdd):
        good = ~(got ^ entry["expect"]) & 0xFFFF
        nxt = writes.get(entry["slot"] + 1)
        if nxt is not None:
            after = q_word(waves, check_time(nxt, meta["period"]), vdd)
            moved = after ^ got
            hold_errors += bin(moved).count("1")
            good &= ~moved & 0xFFFF
        ok += bin(good).count("1")
    return ok, hold_errors


def write_lines(waves):
    """The 32 write bitlines, WBL0..15 then WBLB0..15."""
    return [vec(waves, f"v(xdut.{line}{b})") for line in ("wbl", "wblb") for b in range(BITS)]


def wl_overlap(waves, meta, vdd):
    """Largest (WWL fall below 10 % VDD) - (next WBL or WBLB edge), over writes (DR-1): negative
    is safe."""
    t = waves["time"]
    worst = None
    for w in meta["writes"]:
        wwl = vec(waves, f"v(xdut.wwl{w['addr']})")
        fall = None
        for tc, d in crossings(t, wwl, 0.1 * vdd, w["rise"]):
            if d < 0:
                fall = tc
                break
        if fall is None:
            raise Missing(f"WWL{w['addr']} never fell after the write at {w['rise']:.4g} s")
        nxt = []
        for line in write_lines(waves):
            tc = first_crossing(t, line, vdd / 2, w["rise"] + meta["period"])
            if tc is not None:
                nxt.append(tc)
        if not nxt:
            continue
        gap = fall - min(nxt)
        worst = gap if worst is None else max(worst, gap)
    if worst is None:
        raise Missing("no write was followed by a WBL edge")
    return worst


def wbl_read_rise(waves, meta):
    """Largest rise of any WBL or WBLB within a read cycle (CLK rising to the next one), taken from
    the lowest level that line had reached earlier in the same cycle. A line parked low that
    glitches up reads its peak; a line that enters high from the write before and only falls to
    its parked level reads 0."""
    t = waves["time"]
    if not meta["reads"]:
        raise Missing("the stimulus has no read")
    lines = write_lines(waves)
    worst = 0.0
    for entry in meta["reads"]:
        sel = (t >= entry["rise"]) & (t <= entry["rise"] + meta["period"])
        if np.count_nonzero(sel) < 2:
            raise Missing(f"no time points in the read at {entry['rise']:.4g} s")
        for line in lines:
            y = line[sel]
            worst = max(worst, float(np.max(y - np.minimum.accumulate(y))))
    return worst


def pch_rwl_overlap(waves, vdd, t_from=0.0):
    """Total time from t_from with PCHB below 90 % VDD (precharge on) while any RWL is above
    10 % VDD. The benches start from 0 V on most nodes, so the count starts at the first access
    slot, after the settle cycles."""
    t = waves["time"]
    pch_on = (vec(waves, "v(xdut.pchb)") < 0.9 * vdd) & (t >= t_from)
    rwl_up = np.zeros_like(pch_on)
    for r in range(WORDS):
        rwl_up |= vec(waves, f"v(xdut.rwl{r})") > 0.1 * vdd
    both = (pch_on & rwl_up).astype(float)
    return float(np.sum(np.maximum(both[1:], both[:-1]) * np.diff(t)))


def first_access(meta):
    """Start of the first read or write slot (its inputs change there, CLK low)."""
    starts = [e["start"] for e in meta["reads"] + meta["writes"]]
    if not starts:
        raise Missing("the stimulus has no access")
    return min(starts)


def qle_pchb_margin(waves, meta, vdd):
    """Least time from QLE falling to PCHB falling, both through VDD/2, at the CLK rising edge
    that closes each read's Q latch (the edge after the read). Negative: the precharge started
    while the latch was still open."""
    t = waves["time"]
    qle = vec(waves, "v(xdut.qle)")
    pchb = vec(waves, "v(xdut.pchb)")
    least = None
    for entry in meta["reads"]:
        edge = pin_edge(waves, "clk", vdd / 2, entry["rise"] + meta["period"] - 1e-9, 1)
        stop = edge + meta["period"] / 2
        closed = first_crossing(t, qle, vdd / 2, edge, stop, direction=-1)
        started = first_crossing(t, pchb, vdd / 2, edge, stop, direction=-1)
        if closed is None or started is None:
            raise Missing(f"QLE or PCHB did not fall after the CLK edge at {edge:.4g} s")
        gap = started - closed
        least = gap if least is None else min(least, gap)
    if least is None:
        raise Missing("the stimulus has no read")
    return least


def rbl_high_min(waves, meta, vdd):
    """Lowest RBL of a column that must stay high (stored 0), from the end of the precharge pulse
    to the end of the cycle, over all reads (DR-7)."""
    t = waves["time"]
    pchb = vec(waves, "v(xdut.pchb)")
    lowest = None
    for entry in meta["reads"]:
        start = first_crossing(t, pchb, 0.9 * vdd, entry["rise"], direction=1)
        if start is None:
            raise Missing(f"PCHB never rose after the read at {entry['rise']:.4g} s")
        stop = entry["rise"] + meta["period"] - CHECK_BEFORE_EDGE
        sel = (t >= start) & (t <= stop)
        for b in range(BITS):
            if (entry["expect"] >> b) & 1:
                continue
            low = float(np.min(vec(waves, f"v(xdut.rbl{b})")[sel]))
            lowest = low if lowest is None else min(lowest, low)
    if lowest is None:
        raise Missing("no read left an RBL high")
    return lowest


def access_time(waves, entry, meta, vdd, start):
    """(time, ok): time from `start` to the last 50 % crossing of any Q bit before the next CLK
    edge, where every bit crosses and Q holds the expected word at the end of the cycle (DR-4).
    A read that never gives the right word has no access time; it is reported as the whole
    window from `start` to the next CLK edge, a lower bound that fails any limit inside the
    cycle, with ok = 0."""
    t = waves["time"]
    end = entry["rise"] + meta["period"]
    got = q_word(waves, end - CHECK_BEFORE_EDGE, vdd)
    if got != entry["expect"]:
        print(f"post: read of word {entry['addr']} gave {got:#06x}, expected "
              f"{entry['expect']:#06x}", file=sys.stderr)
        return end - start, False
    last = None
    for b in range(BITS):
        cs = crossings(t, vec(waves, f"v(q{b})"), vdd / 2, start, end)
        if not cs:
            print(f"post: Q{b} did not change in the read of word {entry['addr']}", file=sys.stderr)
            return end - start, False
        last = cs[-1][0] if last is None else max(last, cs[-1][0])
    return last - start, True


def pin_edge(waves, name, level, t0, direction):
    tc = first_crossing(waves["time"], vec(waves, f"v({name})"), level, t0, direction=direction)
    if tc is None:
        raise Missing(f"{name} has no edge after {t0:.4g} s")
    return tc


# ---------------------------------------------------------------- one function per bench

def post_checkerboard(waves, meta):
    vdd = supply(waves)
    ok, hold = bits_ok(waves, meta, vdd)
    return {"bits_ok": ok, "q_hold_errors": hold,
            "wl_overlap_ns": wl_overlap(waves, meta, vdd) * 1e9,
            "pch_rwl_overlap_ns": pch_rwl_overlap(waves, vdd, first_access(meta)) * 1e9,
            "qle_pchb_margin_ps": qle_pchb_margin(waves, meta, vdd) * 1e12,
            "rbl_high_min_v": rbl_high_min(waves, meta, vdd),
            "wbl_read_max_v": wbl_read_rise(waves, meta)}


def post_read_access(waves, meta):
    vdd = supply(waves)
    entry = next(r for r in meta["reads"] if r["tag"] == "measure")
    clk = pin_edge(waves, "clk", vdd / 2, entry["rise"] - 1e-9, 1)
    t, ok = access_time(waves, entry, meta, vdd, clk)
    return {"t_access_ns": t * 1e9, "read_ok": int(ok)}


def post_wake(waves, meta):
    vdd = supply(waves)
    entry = next(r for r in meta["reads"] if r["tag"] == "measure")
    clk = pin_edge(waves, "clk", vdd / 2, entry["rise"] - 1e-9, 1)
    slp = pin_edge(waves, "sleep", vdd / 2, entry["rise"] - 1e-9, -1)
    start = max(clk, slp)
    t, ok = access_time(waves, entry, meta, vdd, start)
    return {"t_wake_ns": t * 1e9, "read_ok": int(ok)}


def post_wake_edges(waves, meta):
    vdd = supply(waves)
    errors = 0
    for entry, got in read_results(waves, meta, vdd):
        errors += bin(got ^ entry["expect"]).count("1")
    return {"errors": errors, "reads": len(meta["reads"])}


def post_alias(waves, meta):
    vdd = supply(waves)
    wrong = 0
    for entry, got in read_results(waves, meta, vdd):
        wrong += bin(got ^ entry["expect"]).count("1")
    return {"wrong_bits": wrong}


def post_traffic(waves, meta):
    return {**post_alias(waves, meta), "reads": len(meta["reads"])}


def branch_current(waves, source):
    """Current through a voltage source, as ngspice names it in the waves either way."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in waves:
            return waves[name]
    raise Missing(f"the current of {source} is not in the run's waves")


def supply_current(waves):
    """Current drawn from the macro's VDD source (ngspice counts it negative)."""
    return -branch_current(waves, "vdd")


def retention_current(waves):
    """Current drawn from the retention supply VDDR; negative where VDDR takes current in."""
    return -branch_current(waves, "vddr")


def supplies(waves, t0, t1):
    """Each supply's average current and the macro's average power over [t0, t1]. The two
    currents are never summed: the off VDD headers carry current from VDD into VVDDc and on into
    VDDR, which a sum would cancel."""
    t = waves["time"]
    i_vdd, i_vddr = supply_current(waves), retention_current(waves)
    power = vec(waves, "v(vdd)") * i_vdd + vec(waves, "v(vddr)") * i_vddr
    return {"i_vdd": window_mean(t, i_vdd, t0, t1), "i_vddr": window_mean(t, i_vddr, t0, t1),
            "power": window_mean(t, power, t0, t1)}


def slot_named(meta, tag):
    for slot in meta["slots"]:
        if slot["tag"] == tag:
            return slot
    raise Missing(f"the stimulus has no slot {tag}")


def lowest_rbl(waves, t0, t1):
    t = waves["time"]
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise Missing(f"no time point between {t0:.4g} and {t1:.4g} s")
    return min(float(np.min(vec(waves, f"v(xdut.rbl{b})")[sel])) for b in range(BITS))


BLOCKS = ("array", "decoder", "column", "control")
METER_FARAD = 1e-9      # the standby deck's charge meter: 1 V on it is 1 nC drawn from VDD


def block_currents(waves, t0, t1):
    """Average current of each block over [t0, t1] from its supply ammeter. The cells' core
    supply comes through the column headers, so the VVDD ammeters move that share from the
    column circuits to the array. The blocks must add up to the whole macro's current."""
    t = waves["time"]

    def mean(name):
        return window_mean(t, branch_current(waves, f"v.xdut.{name}"), t0, t1)

    core = sum(mean(f"vmvv{c}") for c in range(BITS))
    out = {block: mean(f"vm{block}") for block in BLOCKS}
    out["array"] += core
    out["column"] -= core
    whole = window_mean(t, supply_current(waves), t0, t1)
    if abs(sum(out.values()) - whole) > 0.01 * abs(whole):
        raise Missing(f"the blocks add up to {sum(out.values()):.4g} A against {whole:.4g} A")
    return out


def block_powers(waves, t0, t1):
    """Average power of each block over [t0, t1], for a window where VDDR feeds the array. Each
    block's power is what flows in at its pins: lw_ctrl draws VDDR through its retention head and
    passes it on at VRET to the column switches, which pass it on at each VVDDc to the cells, so
    each of these nets moves its voltage times its current from one block to the next. The blocks
    must add up to the macro."""
    t = waves["time"]
    vdd, vddr = vec(waves, "v(vdd)"), vec(waves, "v(vddr)")

    def current(name):
        return branch_current(waves, f"v.xdut.{name}")

    core = sum(vec(waves, f"v(xdut.vvdd{c})") * current(f"vmvv{c}") for c in range(BITS))
    rail = vec(waves, "v(xdut.vret)") * current("vmvret")
    power = {block: vdd * current(f"vm{block}") for block in BLOCKS}
    power["array"] = power["array"] + core
    power["column"] = power["column"] + rail - core
    power["control"] = power["control"] + vddr * current("vmrcontrol") - rail
    out = {block: window_mean(t, p, t0, t1) for block, p in power.items()}
    whole = supplies(waves, t0, t1)["power"]
    if abs(sum(out.values()) - whole) > 0.01 * abs(whole):
        raise Missing(f"the blocks add up to {sum(out.values()):.4g} W against {whole:.4g} W")
    return out


def metered_current(waves, t0, t1):
    """Average VDD current over [t0, t1] from the charge meter's difference."""
    t = waves["time"]
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise Missing(f"window {t0:.4g}..{t1:.4g} s lies outside the run")
    charge = vec(waves, "v(qdd)") * METER_FARAD
    return (value_at(t, charge, t1) - value_at(t, charge, t0)) / (t1 - t0)


def clocked_window(meta):
    """Whole cycles of the CLK-running sleep: from the middle of the first measured slot's low
    phase to the same point of its last slot."""
    starts = [slot["start"] for slot in meta["slots"] if slot["tag"] == "clocked"]
    if len(starts) < 2:
        raise Missing("the stimulus has no CLK-running sleep to measure")
    quarter = meta["period"] / 4
    return starts[0] + quarter, starts[-1] + quarter


def post_standby(waves, meta):
    t = waves["time"]
    cur = supply_current(waves)
    pu = slot_named(meta, "powerup")
    pu0, pu1 = pu["start"] + pu["length"] / 2, pu["start"] + pu["length"]
    sb = slot_named(meta, "standby")
    s0, span = sb["start"], sb["length"]
    late = window_mean(t, cur, s0 + 0.75 * span, s0 + span)
    running = metered_current(waves, *clocked_window(meta))
    blocks = block_currents(waves, s0 + 0.75 * span, s0 + span)
    asleep = supplies(waves, s0 + 0.75 * span, s0 + span)
    ret = slot_named(meta, "retention")
    r0, r1 = ret["start"] + 0.75 * ret["length"], ret["start"] + ret["length"]
    held = supplies(waves, r0, r1)
    powers = block_powers(waves, r0, r1)
    return {
        "i_standby_na": late * 1e9,
        "i_standby_vddr_na": asleep["i_vddr"] * 1e9,
        "p_standby_nw": asleep["power"] * 1e9,
        "i_clk_running_na": running * 1e9,
        "i_clk_share_na": (running - late) * 1e9,
        **{f"i_{block}_na": blocks[block] * 1e9 for block in BLOCKS},
        "i_standby_early_na": window_mean(t, cur, s0 + 0.5 * span, s0 + 0.75 * span) * 1e9,
        "entry_rbl_min_v": lowest_rbl(waves, s0 + 50e-9, s0 + span),
        "powerup_i_na": window_mean(t, cur, pu0, pu1) * 1e9,
        "powerup_rbl_min_v": lowest_rbl(waves, pu0, pu1),
        "i_ret_vdd_na": held["i_vdd"] * 1e9,
        "i_ret_vddr_na": held["i_vddr"] * 1e9,
        "p_ret_nw": held["power"] * 1e9,
        **{f"p_ret_{block}_nw": powers[block] * 1e9 for block in BLOCKS},
        "ret_vvdd_max_v": max(value_at(t, vec(waves, f"v(xdut.vvdd{c})"), r1) for c in range(BITS)),
    }


EXIT_LEVEL = 0.95    # t_ret_exit: every VVDDc and every cell's high node back above this x VDD


def high_nodes(meta):
    """The node at 1 of every cell preset by .ic: S where the cell stores 1, SB where it stores 0."""
    nodes = []
    for word, data in meta["ic_words"].items():
        for b in range(BITS):
            nodes.append(f"v(xdut.xarr.xc{word}_{b}_{'s' if (data >> b) & 1 else 'sb'})")
    if not nodes:
        raise Missing("the stimulus presets no cell")
    return nodes


def back_up(t, y, level, t0, t1):
    """Time from t0 to the last rise of y through `level` before t1; None if y is below it at t1."""
    if value_at(t, y, t1) < level:
        return None
    rises = [tc for tc, d in crossings(t, y, level, t0, t1) if d > 0]
    return (rises[-1] - t0) if rises else 0.0


def post_retention(waves, meta):
    t = waves["time"]
    vdd = supply(waves)
    entry = next(r for r in meta["reads"] if r["tag"] == "measure")
    ret_fall = pin_edge(waves, "ret", vdd / 2, entry["rise"] - meta["period"], -1)
    clk = pin_edge(waves, "clk", vdd / 2, entry["rise"] - 1e-9, 1)
    slp = pin_edge(waves, "sleep", vdd / 2, entry["rise"] - meta["period"], -1)
    t_wake, ok = access_time(waves, entry, meta, vdd, max(clk, slp, ret_fall))
    end = entry["rise"] + meta["period"] - CHECK_BEFORE_EDGE
    nodes = [f"v(xdut.vvdd{c})" for c in range(BITS)] + high_nodes(meta)
    exit_time = 0.0
    for node in nodes:
        back = back_up(t, vec(waves, node), EXIT_LEVEL * vdd, ret_fall, end)
        if back is None:
            print(f"post: {node} is not back above {EXIT_LEVEL} VDD by the end of the wake read",
                  file=sys.stderr)
            back = end - ret_fall
        exit_time = max(exit_time, back)
    wrong = 0
    kept = [r for r in meta["reads"] if r["tag"] in ("measure", "kept")]
    for r, got in read_results(waves, {**meta, "reads": kept}, vdd):
        wrong += bin(got ^ r["expect"]).count("1")
    ret = slot_named(meta, "retention")
    release = ret["start"] + ret["length"]
    held = supplies(waves, release - 15e-9, release)
    before = ret_fall - 0.2e-9
    return {"wrong_bits": wrong, "reads": len(kept),
            "t_ret_exit_ns": exit_time * 1e9,
            "t_wake_ns": t_wake * 1e9, "read_ok": int(ok),
            "ret_vvdd_max_v": max(value_at(t, vec(waves, n), before) for n in nodes[:BITS]),
            "ret_high_min_v": min(value_at(t, vec(waves, n), before) for n in nodes[BITS:]),
            "ret_high_max_v": max(value_at(t, vec(waves, n), before) for n in nodes[BITS:]),
            "i_ret_vdd_na": held["i_vdd"] * 1e9, "i_ret_vddr_na": held["i_vddr"] * 1e9,
            "p_ret_nw": held["power"] * 1e9}


VDD_RANGE_LOW = 0.9    # the lowest VDD of the operating range


def post_supply_states(waves):
    """VDDR's current over VDD swept up and back down (operating points, the sweep's value in
    "time"): at VDD = 0 at either end, its extremes while VDD lies below its range, and each
    supply's current and the power at the top."""
    top = int(np.argmax(vec(waves, "v(vdd)")))
    if top in (0, len(waves["time"]) - 1):
        raise Missing("VDD does not go up and back down in the sweep")
    up = {name: values[:top + 1] for name, values in waves.items()}
    down = {name: values[top:] for name, values in waves.items()}
    figures = {}
    for name, waves, at in (("off_before", up, 0), ("off_after", down, -1), ("on", up, -1)):
        i_vdd, i_vddr = supply_current(waves)[at], retention_current(waves)[at]
        figures[f"i_vdd_{name}_na"] = float(i_vdd) * 1e9
        figures[f"i_vddr_{name}_na"] = float(i_vddr) * 1e9
        power = vec(waves, "v(vdd)")[at] * i_vdd + vec(waves, "v(vddr)")[at] * i_vddr
        figures[f"p_{name}_nw"] = float(power) * 1e9
    drawn = np.concatenate([retention_current(w)[vec(w, "v(vdd)") < VDD_RANGE_LOW] for w in (up, down)])
    if drawn.size == 0:
        raise Missing("VDD never lies below its range")
    return {"i_vddr_off_na": max(figures["i_vddr_off_before_na"], figures["i_vddr_off_after_na"]),
            "i_vddr_low_max_na": float(np.max(drawn)) * 1e9,
            "i_vddr_low_min_na": float(np.min(drawn)) * 1e9,
            **figures}


def post_active_power(waves, meta):
    t = waves["time"]
    cycles = [r for r in meta["reads"] + meta["writes"] if r["tag"] == "measure"]
    if not cycles:
        raise Missing("the stimulus has no measured cycles")
    t0 = min(c["rise"] for c in cycles)
    t1 = max(c["rise"] for c in cycles) + meta["period"]
    power = vec(waves, "v(vdd)") * supply_current(waves)
    return {"p_active_uw": window_mean(t, power, t0, t1) * 1e6,
            "e_cycle_pj": window_mean(t, power, t0, t1) * meta["period"] * 1e12}


FIGURES = {"checkerboard": post_checkerboard, "read_access": post_read_access,
           "wake": post_wake, "wake_edges": post_wake_edges, "standby": post_standby,
           "active_power": post_active_power, "alias": post_alias, "traffic": post_traffic,
           "retention": post_retention}
# Benches of operating-point sweeps, written as sweep.txt
SWEEPS = {"supply_states": post_supply_states}


def main(argv):
    if len(argv) < 2 or argv[1] not in {**FIGURES, **SWEEPS}:
        print(f"usage: post.py {{{','.join({**FIGURES, **SWEEPS})}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if bench in SWEEPS:
            figures = SWEEPS[bench](load_waves(folder / "sweep.txt"))
        else:
            figures = FIGURES[bench](load_waves(folder / "waves.txt"), load_meta(bench))
    except Missing as err:
        print(f"post {bench}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
