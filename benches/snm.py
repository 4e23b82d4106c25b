#!/usr/bin/env python3
"""Hold static noise margin of the bit cell from its butterfly curves (post script of hold_snm).

Usage: python3 benches/snm.py [RUN_FOLDER]   (default $SIGNOFF_DIR)
The deck writes vtc_s.txt (S forced, SB read: the inverter that drives SB) and vtc_sb.txt (SB
forced, S read), both from the same cell instance. In the butterfly plane (x = S, y = SB) the
first is y = fa(x), the second x = fb(y). The largest square inside each eye is found the way
Seevinck, List and Lohstroh did ("Static-noise margin analysis of MOS SRAM cells", IEEE JSSC 1987):
turn the plane by 45 degrees, where a square's diagonal lies along v, so its side is the largest
gap between the two curves in v over that eye, divided by sqrt(2). The SNM is the smaller eye's
square. A cell with fewer than two eyes (monostable) has SNM 0. Prints 'snm_mv = N'.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT2 = np.sqrt(2.0)


def rotate(x, y):
    return (x - y) / ROOT2, (x + y) / ROOT2


def snm(s_in, sb_out, sb_in, s_out, points=4001):
    """SNM in volts from the two half transfer curves: sb_out(s_in) and s_out(sb_in)."""
    ua, va = rotate(np.asarray(s_in, float), np.asarray(sb_out, float))
    ub, vb = rotate(np.asarray(s_out, float), np.asarray(sb_in, float))
    # a decreasing curve makes u monotonic along it; order both by u for interpolation
    ia, ib = np.argsort(ua), np.argsort(ub)
    ua, va, ub, vb = ua[ia], va[ia], ub[ib], vb[ib]
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if hi <= lo:
        return 0.0
    u = np.linspace(lo, hi, points)
    gap = np.interp(u, ua, va) - np.interp(u, ub, vb)
    # In a bistable butterfly curve a (y = fa(x)) lies above curve b in v on the low-u side of the
    # metastable point and below it on the high-u side, so the metastable point is a crossing
    # where the gap turns from + to -. A monostable pair crosses once the other way (- to +)
    # and has no eye. Beyond the stable points, slivers of the wrong sign do not count.
    falls = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    best = 0.0
    for c in falls:
        left = float(np.max(gap[:c + 1]))
        right = float(np.max(-gap[c + 1:])) if c + 1 < gap.size else 0.0
        best = max(best, min(left, right) / ROOT2)
    return max(best, 0.0)


def read_curve(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected a swept input and its output, got {data.shape}")
    # wrdata with one scale: columns are the sweep, forced node, read node
    return data[:, 1], data[:, 2]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        s_in, sb_out = read_curve(folder / "vtc_s.txt")
        sb_in, s_out = read_curve(folder / "vtc_sb.txt")
    except (OSError, ValueError) as err:
        print(f"snm: {err}", file=sys.stderr)
        return 1
    print(f"snm_mv = {snm(s_in, sb_out, sb_in, s_out) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
