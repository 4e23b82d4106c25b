"""Tests of doc/plots.py on synthetic run folders."""
import sys
from pathlib import Path

import numpy as np
import pytest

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


def write_sample(folder, trip_s=0.6, trip_sb=0.6):
    """A butterfly from two tanh inverters; moving one trip point off VDD/2 shrinks an eye."""
    folder.mkdir(parents=True)
    x = np.linspace(0, 1.2, 121)
    for name, trip in (("vtc_s.txt", trip_s), ("vtc_sb.txt", trip_sb)):
        y = 0.6 * (1 - np.tanh(10 * (x - trip)))
        rows = "\n".join(f"{a} {a} {b}" for a, b in zip(x, y))
        (folder / name).write_text("v-sweep a b\n" + rows + "\n")


def test_snm_statistics_known_answer():
    samples = [(1, None, 0.30), (2, None, 0.20), (3, None, 0.25)]
    stats = plots.snm_statistics(samples)
    assert stats["samples"] == 3
    assert stats["snm_mean_mv"] == pytest.approx(250)
    assert stats["snm_sigma_mv"] == pytest.approx(50)
    assert stats["snm_mean_minus_3sigma_mv"] == pytest.approx(100)
    assert (stats["worst_sample"], stats["worst_snm_mv"]) == (2, pytest.approx(200))
    stats = plots.snm_statistics([(1, None, 0.20), (2, None, 0.30)])
    assert stats["worst_sample"] == 1


@pytest.mark.parametrize("weak", [2, 10])
def test_butterflies_worst_sample_and_png(tmp_path, capsys, weak):
    for n in (2, 10):
        write_sample(tmp_path / f"ss_cold_sample_{n}", trip_s=0.5 if n == weak else 0.6)
    write_sample(tmp_path / "fs_hot_sample_1", trip_s=0.3)
    samples = plots.butterfly_samples(tmp_path, "ss_cold")
    assert [n for n, _curves, _margin in samples] == [2, 10]
    margins = {n: margin for n, _curves, margin in samples}
    assert margins[weak] < min(m for n, m in margins.items() if n != weak)

    out = tmp_path / "b.png"
    assert plots.main(["plots.py", "butterflies", str(tmp_path), "ss_cold", str(out)]) == 0
    assert out.read_bytes()[:4] == b"\x89PNG"
    printed = capsys.readouterr().out
    assert "samples = 2\n" in printed
    assert f"worst_sample = {weak}\n" in printed
    assert f"worst_snm_mv = {margins[weak] * 1e3:.6g}\n" in printed


def test_butterflies_unreadable_fail(tmp_path):
    out = tmp_path / "b.png"
    args = ["plots.py", "butterflies", str(tmp_path), "ss_cold", str(out)]
    assert plots.main(args) == 1
    write_sample(tmp_path / "ss_cold_sample_1")
    assert plots.main(args) == 1

    write_sample(tmp_path / "ss_cold_sample_2")
    (tmp_path / "ss_cold_sample_2" / "vtc_sb.txt").unlink()
    assert plots.main(args) == 1

    write_sample(tmp_path / "ss_cold_sample_3")
    (tmp_path / "ss_cold_sample_2").rename(tmp_path / "ss_cold_sample_2b")
    assert plots.main(args) == 1
    assert not out.exists()
