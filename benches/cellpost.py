#!/usr/bin/env python3
"""Figures of the cell benches write_cell and read_column, from the waves their decks write.

Usage: python3 benches/cellpost.py write_cell|read_column [RUN_FOLDER]
The run folder defaults to $SIGNOFF_DIR. Each figure is printed as 'name = number'. A figure
that cannot be computed is not printed: the script says why on stderr and exits 1.
"""
import os
import sys
from pathlib import Path

import numpy as np


class Missing(Exception):
    """A figure cannot be computed from what the run wrote."""


# waveforms

def load_waves(path):
    """Read ngspice wrdata output (wr_singlescale, wr_vecnames) into a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise Missing(f"{path} was not written")
    try:
        with path.open() as f:
            header = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except ValueError as err:
        raise Missing(f"{path}: {err}") from err
    if not header or data.shape[0] < 2 or data.shape[1] != len(header):
        columns = data.shape[1] if data.size else 0
        raise Missing(f"{path}: {columns} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise Missing(f"{path}: a value is not finite")
    if header[0].lower() == "time" and np.any(np.diff(data[:, 0]) <= 0):
        raise Missing(f"{path}: time is not increasing")
    waves = {}
    for i, name in enumerate(header):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        waves.setdefault(key, data[:, i])
    return waves


def vec(waves, name):
    if name not in waves:
        raise Missing(f"vector {name} is not in the run's waves")
    return waves[name]


def crossings(t, y, level, direction=0, t0=None, t1=None):
    """Times where y crosses level, by linear interpolation; direction +1 rising, -1 falling."""
    above = y > level
    out = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        rising = y[i + 1] > y[i]
        if direction and (1 if rising else -1) != direction:
            continue
        tc = t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        if (t0 is None or tc >= t0) and (t1 is None or tc <= t1):
            out.append(float(tc))
    return out


def first(times, what):
    if not times:
        raise Missing(f"{what} never happens")
    return times[0]


def supply(waves):
    vdd = float(np.median(vec(waves, "vdd")))
    if not 0.5 < vdd < 2.0:
        raise Missing(f"supply {vdd} V is not a supply")
    return vdd


# write_cell

def word_line_window(waves, vdd):
    t, wwl = vec(waves, "time"), vec(waves, "wwl")
    rise = first(crossings(t, wwl, vdd / 2, +1), "the word line rising")
    fall = first(crossings(t, wwl, vdd / 2, -1, t0=rise), "the word line falling")
    return rise, fall


def flip_time(waves, vdd, rise, fall):
    """Word line rising to the last crossing of S over SB before it falls, if the cell keeps it.

    A cell that is not written, or that falls back after the word line, gets the whole window:
    the write has failed, and the figure must fail a row that holds it inside the window."""
    t = vec(waves, "time")
    gap = vec(waves, "xcell.s") - vec(waves, "xcell.sb")
    ups = crossings(t, gap, 0.0, +1, t0=rise, t1=fall)
    if not ups or gap[-1] < vdd / 2 or t[-1] < fall:
        return fall - rise, None
    return ups[-1] - rise, ups[-1]


def regeneration_time(waves, vdd, t_flip):
    """From the flip to S above 90 % and SB below 10 % of VDD."""
    t = vec(waves, "time")
    s_up = crossings(t, vec(waves, "xcell.s"), 0.9 * vdd, +1, t0=t_flip)
    sb_down = crossings(t, vec(waves, "xcell.sb"), 0.1 * vdd, -1, t0=t_flip)
    if not s_up or not sb_down:
        raise Missing("the written cell never reaches its full levels")
    return max(s_up[-1], sb_down[-1]) - t_flip


def write_figures(float_waves, fixed_waves):
    vdd = supply(float_waves)
    rise, fall = word_line_window(float_waves, vdd)
    t = vec(float_waves, "time")
    figures = {}

    t_flip, _ = flip_time(float_waves, vdd, rise, fall)
    rise_fixed, fall_fixed = word_line_window(fixed_waves, vdd)
    t_flip_fixed, at_fixed = flip_time(fixed_waves, vdd, rise_fixed, fall_fixed)
    figures["t_flip_ns"] = t_flip
    figures["t_flip_fixed_ns"] = t_flip_fixed
    figures["t_regen_ns"] = (regeneration_time(fixed_waves, vdd, at_fixed)
                             if at_fixed is not None else fall_fixed - rise_fixed)
    figures["window_ns"] = fall - rise

    figures["vvddc_min_v"] = float(vec(float_waves, "vvddc").min())
    figures["vvddc_min_fixed_v"] = float(vec(fixed_waves, "vvddc").min())

    flt = vec(float_waves, "flt")
    flt_rise = first(crossings(t, flt, vdd / 2, +1), "FLT rising")
    flt_fall = first(crossings(t, flt, vdd / 2, -1, t0=flt_rise), "FLT falling")
    figures["flt_start_ns"] = flt_rise - rise
    figures["flt_width_ns"] = flt_fall - flt_rise
    figures["flt_end_margin_ns"] = fall - flt_fall
    repl_rise = first(crossings(t, vec(float_waves, "repl"), vdd / 2, +1), "REPL rising")
    figures["repl_lag_ns"] = repl_rise - rise
    if vec(fixed_waves, "flt").max() > 0.1 * vdd:
        raise Missing("FLT moved in the run with the float block's WREN held low")

    # the half-selected cell holds 0, so SB stays above S while it keeps its data
    half = vec(float_waves, "xhalf.sb") - vec(float_waves, "xhalf.s")
    figures["half_margin_v"] = float(half.min())

    gap = vec(float_waves, "xcell.s") - vec(float_waves, "xcell.sb")
    figures["write_ok"] = int(gap[-1] > vdd / 2 and half[-1] > vdd / 2 and t_flip < fall - rise)
    return {k: v * 1e9 if k.endswith("_ns") else v for k, v in figures.items()}


# read_column

def high_window(t, y, vdd, what, t0=None):
    rise = first(crossings(t, y, vdd / 2, +1, t0=t0), f"{what} rising")
    fall = first(crossings(t, y, vdd / 2, -1, t0=rise), f"{what} falling")
    return rise, fall


def sense_trip(waves, vdd):
    """RBL at which SO crosses VDD/2 in the DC sweep: the highest, if it crosses more than once."""
    rbl, so = vec(waves, "rbl"), vec(waves, "xcr.so")
    order = np.argsort(rbl)
    rbl, so = rbl[order], so[order]
    if rbl[0] > 0.1 * vdd or rbl[-1] < 0.9 * vdd:
        raise Missing("the RBL sweep does not span the supply")
    trips = crossings(rbl, so, vdd / 2)
    if not trips:
        raise Missing("SO never crosses VDD/2 in the RBL sweep")
    return max(trips)


def read_figures(cycles, sweep):
    vdd = supply(cycles)
    t = vec(cycles, "time")
    rbl, so, q = vec(cycles, "rbl"), vec(cycles, "xcr.so"), vec(cycles, "q")
    figures = {}

    # cycle 1: cell 0 holds 1, and Q must show it when the latch closes; a read that never
    # comes right gets the whole word-line window
    rise, fall = high_window(t, vec(cycles, "rwl0"), vdd, "RWL0")
    so_up = crossings(t, so, vdd / 2, +1, t0=rise, t1=fall)
    closed = first(crossings(t, vec(cycles, "qle"), vdd / 2, -1, t0=rise), "QLE falling")
    q_one = np.interp(closed, t, q) > vdd / 2
    figures["t_read_ns"] = (so_up[-1] if so_up and q_one else fall) - rise
    if so_up and q_one:
        q_up = crossings(t, q, vdd / 2, +1, t0=so_up[-1], t1=closed)
        if q_up:
            figures["t_so_q_ns"] = q_up[-1] - so_up[-1]

    # cycle 2: cell 1 holds 0 and the other 15 hold 1
    rise1, fall1 = high_window(t, vec(cycles, "rwl1"), vdd, "RWL1", t0=fall)
    inside = (t >= rise1) & (t <= fall1)
    if inside.sum() < 2:
        raise Missing("the second word-line window holds no time points")
    closed1 = first(crossings(t, vec(cycles, "qle"), vdd / 2, -1, t0=rise1), "QLE falling")
    q_zero = np.interp(closed1, t, q) < vdd / 2
    rbl_low = float(rbl[inside].min())
    trip = sense_trip(sweep, vdd)
    figures["rbl_high_min_v"] = rbl_low
    figures["sense_trip_v"] = trip
    figures["rbl_margin_v"] = rbl_low - trip
    figures["q_ok"] = int(q_one and q_zero)
    return {k: v * 1e9 if k.endswith("_ns") else v for k, v in figures.items()}


# entry point

FILES = {"write_cell": ("write_float.txt", "write_fixed.txt"),
         "read_column": ("read_cycles.txt", "read_trip.txt")}
FIGURES = {"write_cell": write_figures, "read_column": read_figures}


def main(argv):
    if len(argv) < 2 or argv[1] not in FILES:
        print(f"usage: {argv[0]} {'|'.join(FILES)} [RUN_FOLDER]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = [load_waves(folder / name) for name in FILES[bench]]
        figures = FIGURES[bench](*waves)
    except Missing as err:
        print(f"{bench}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
