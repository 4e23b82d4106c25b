#!/usr/bin/env python3
"""Figures of the README from a bench's run folder (signoff leaves them under build/signoff/).

    python3 doc/plots.py read_access RUN_FOLDER doc/img/read_access.png
    python3 doc/plots.py butterfly RUN_FOLDER doc/img/butterfly.png
    python3 doc/plots.py butterflies HOLD_SNM_FOLDER CORNER doc/img/butterflies_CORNER.png

read_access: CLK, the farthest word's RWL, two RBLs and two Q bits through the measured read.
butterfly: both half transfer curves of the hold_snm run, with the SNM the post script computes.
butterflies: every mismatch sample of one corner (folders CORNER_sample_N), the worst in colour.
"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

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


def butterfly_samples(folder, corner):
    """(sample number, the four curves, SNM in volts) of every sample folder of one corner."""
    sample_name = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    samples = {}
    for path in sorted(Path(folder).iterdir()):
        if not path.is_dir() or not path.name.startswith(f"{corner}_sample_"):
            continue
        match = sample_name.fullmatch(path.name)
        if not match:
            raise ValueError(f"{path.name} is not named {corner}_sample_N")
        number = int(match.group(1))
        if number in samples:
            raise ValueError(f"sample {number} of {corner} has two folders")
        s_in, sb_out = snm.read_curve(path / "vtc_s.txt")
        sb_in, s_out = snm.read_curve(path / "vtc_sb.txt")
        curves = (s_in, sb_out, sb_in, s_out)
        samples[number] = (number, curves, snm.snm(*curves))
    if not samples:
        raise FileNotFoundError(f"no {corner}_sample_N folders in {folder}")
    return [samples[n] for n in sorted(samples)]


def snm_statistics(samples):
    """Count, mean, sigma and mean - 3 sigma of the SNM in mV, and the worst sample."""
    values = np.array([margin for _n, _c, margin in samples]) * 1e3
    if values.size < 2:
        raise ValueError("a sigma needs at least two samples")
    # sample sigma (n - 1), as the sign-off statistic takes it
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    worst = min(samples, key=lambda sample: sample[2])
    return {"samples": values.size, "snm_mean_mv": mean, "snm_sigma_mv": sigma,
            "snm_mean_minus_3sigma_mv": mean - 3 * sigma, "worst_sample": worst[0],
            "worst_snm_mv": worst[2] * 1e3}


def plot_butterflies(folder, corner, out):
    samples = butterfly_samples(folder, corner)
    stats = snm_statistics(samples)
    fig, ax = plt.subplots(figsize=(5, 5), dpi=100)
    for number, (s_in, sb_out, sb_in, s_out), _margin in samples:
        if number != stats["worst_sample"]:
            ax.plot(s_in, sb_out, color="grey", linewidth=0.4, alpha=0.5)
            ax.plot(s_out, sb_in, color="grey", linewidth=0.4, alpha=0.5)
    _n, (s_in, sb_out, sb_in, s_out), _margin = next(
        sample for sample in samples if sample[0] == stats["worst_sample"])
    ax.plot(s_in, sb_out, color="C0", linewidth=1.4,
            label=f"SB(S), sample {stats['worst_sample']} (worst, {stats['worst_snm_mv']:.0f} mV)")
    ax.plot(s_out, sb_in, color="C3", linewidth=1.4, label="S(SB), same sample")
    ax.set_xlabel("S (V)")
    ax.set_ylabel("SB (V)")
    ax.set_title(f"hold butterflies at {corner}, {stats['samples']} samples\n"
                 f"SNM mean {stats['snm_mean_mv']:.1f} mV, sigma {stats['snm_sigma_mv']:.1f} mV, "
                 f"mean - 3 sigma {stats['snm_mean_minus_3sigma_mv']:.1f} mV", fontsize=9)
    ax.set_aspect("equal")
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return stats


PLOTS = {"read_access": plot_read_access, "butterfly": plot_butterfly,
         "butterflies": plot_butterflies}


def main(argv):
    if len(argv) < 2 or argv[1] not in PLOTS or len(argv) != (5 if argv[1] == "butterflies" else 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        stats = PLOTS[argv[1]](*argv[2:])
    except (OSError, ValueError) as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    for name, value in (stats or {}).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
