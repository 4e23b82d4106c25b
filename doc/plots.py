#!/usr/bin/env python3
"""Figures of the README from a bench's run folder (signoff leaves them under build/signoff/).

    python3 doc/plots.py read_access RUN_FOLDER doc/img/read_access.png
    python3 doc/plots.py butterfly RUN_FOLDER doc/img/butterfly.png

read_access: CLK, the farthest word's RWL, two RBLs and two Q bits through the measured read.
butterfly: both half transfer curves of the hold_snm run, with the SNM the post script computes.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402
import snm  # noqa: E402


def plot_read_access(folder, out):
    waves = post.load_waves(Path(folder) / "waves.txt")
    meta = post.load_meta("read_access")
    entry = next(r for r in meta["reads"] if r["tag"] == "measure")
    t = waves["time"]
    t0, t1 = entry["rise"] - 2e-9, entry["rise"] + meta["period"]
    sel = (t >= t0) & (t <= t1)
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=100)
    traces = [("clk", "CLK"), (f"xdut.rwl{entry['addr']}", f"RWL{entry['addr']}"),
              ("xdut.rbl0", "RBL0"), ("xdut.rbl1", "RBL1"), ("q0", "Q0"), ("q1", "Q1")]
    for name, label in traces:
        ax.plot((t[sel] - entry["rise"]) * 1e9, post.vec(waves, f"v({name})")[sel], label=label)
    ax.set_xlabel("time from CLK rising edge issuing the read (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"read of word {entry['addr']} ({entry['expect']:#06x}), Q preset to its inverse")
    ax.legend(loc="center right", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_butterfly(folder, out):
    s_in, sb_out = snm.read_curve(Path(folder) / "vtc_s.txt")
    sb_in, s_out = snm.read_curve(Path(folder) / "vtc_sb.txt")
    margin = snm.snm(s_in, sb_out, sb_in, s_out)
    fig, ax = plt.subplots(figsize=(4, 4), dpi=100)
    ax.plot(s_in, sb_out, label="SB(S)")
    ax.plot(s_out, sb_in, label="S(SB)")
    ax.set_xlabel("S (V)")
    ax.set_ylabel("SB (V)")
    ax.set_title(f"hold butterfly, SNM {margin * 1e3:.0f} mV")
    ax.set_aspect("equal")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


PLOTS = {"read_access": plot_read_access, "butterfly": plot_butterfly}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(__doc__, file=sys.stderr)
        return 2
    PLOTS[argv[1]](argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
