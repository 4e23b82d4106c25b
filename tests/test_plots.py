"""Tests of doc/plots.py on synthetic run folders."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def test_butterfly_png(tmp_path):
    x = np.linspace(0, 1.2, 121)
    y = 0.6 * (1 - np.tanh(10 * (x - 0.6)))
    for name in ("vtc_s.txt", "vtc_sb.txt"):
        rows = "\n".join(f"{a} {a} {b}" for a, b in zip(x, y))
        (tmp_path / name).write_text("v-sweep a b\n" + rows + "\n")
    out = tmp_path / "b.png"
    plots.main(["plots.py", "butterfly", str(tmp_path), str(out)])
    assert out.read_bytes()[:4] == b"\x89PNG"


def test_read_access_png(tmp_path):
    import json
    meta = json.loads((ROOT / "benches" / "stim" / "read_access.json").read_text())
    entry = next(r for r in meta["reads"] if r["tag"] == "measure")
    t = np.linspace(0, meta["tstop"], 2000)
    names = ["clk", f"xdut.rwl{entry['addr']}", "xdut.rbl0", "xdut.rbl1", "q0", "q1"]
    cols = [t] + [1.2 * (t > entry["rise"] + 0.1e-9 * i) for i in range(len(names))]
    data = np.column_stack(cols)
    np.savetxt(tmp_path / "waves.txt", data, header=" ".join(["time"] + names), comments="")
    out = tmp_path / "r.png"
    plots.main(["plots.py", "read_access", str(tmp_path), str(out)])
    assert out.read_bytes()[:4] == b"\x89PNG"
