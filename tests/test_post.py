"""Tests of benches/post.py on synthetic waveforms, and of the generated bench files."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "netlist"))
import lw_array  # noqa: E402
import post  # noqa: E402
import stimulus  # noqa: E402

VDD = 1.2
PERIOD = 20e-9
T = np.linspace(0, 100e-9, 10001)


def step(t_edge, before, after, width=0.2e-9):
    """A ramp from `before` to `after` volts centred on t_edge."""
    x = np.clip((T - t_edge) / width + 0.5, 0, 1)
    return before + (after - before) * x


def waves_with_q(word_at):
    """Q bits that take the words in `word_at` [(time, word), ...] with 0.2 ns ramps."""
    waves = {"time": T, "v(vdd)": np.full_like(T, VDD)}
    for b in range(16):
        y = np.full_like(T, VDD if (word_at[0][1] >> b) & 1 else 0.0)
        for (t0, w0), (t1, w1) in zip(word_at[:-1], word_at[1:]):
            old, new = (w0 >> b) & 1, (w1 >> b) & 1
            if old != new:
                y = np.where(T >= t1 - 0.1e-9, step(t1, old * VDD, new * VDD), y)
        waves[f"v(q{b})"] = y
    return waves


def meta_one_read(expect, rise=30e-9, then_write=False):
    reads = [{"slot": 1, "tag": "measure", "rise": rise, "expect": expect, "addr": 15}]
    writes = [{"slot": 2, "tag": "", "rise": rise + PERIOD, "addr": 0}] if then_write else []
    return {"period": PERIOD, "reads": reads, "writes": writes, "slots": []}


def test_crossings_find_direction_and_time():
    y = step(40e-9, 0, VDD)
    (tc, d), = post.crossings(T, y, VDD / 2)
    assert d == 1 and tc == pytest.approx(40e-9, abs=1e-12)


def test_window_mean_of_a_step_is_its_share():
    y = np.where(T < 50e-9, 0.0, 2.0)
    assert post.window_mean(T, y, 40e-9, 60e-9) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(post.Missing):
        post.window_mean(T, y, 90e-9, 120e-9)


def test_access_time_is_the_last_crossing_of_any_bit():
    waves = waves_with_q([(0, 0xA55A), (33e-9, 0x5AA5)])
    # one bit later than the others
    waves["v(q0)"] = step(36e-9, 0, VDD)
    meta = meta_one_read(0x5AA5)
    t, ok = post.access_time(waves, meta["reads"][0], meta, VDD, 30e-9)
    assert ok and t == pytest.approx(6e-9, abs=5e-12)


def test_a_bit_that_never_moves_gives_the_whole_window():
    waves = waves_with_q([(0, 0xA55A), (33e-9, 0x5AA5)])
    waves["v(q0)"] = np.full_like(T, VDD)  # stuck at the expected value, never crossed
    waves["v(q1)"] = np.full_like(T, 0.0)
    meta = meta_one_read(0x5AA5 & ~0x3 | 0x1)
    t, ok = post.access_time(waves, meta["reads"][0], meta, VDD, 30e-9)
    assert not ok and t == pytest.approx(20e-9)  # fails any limit inside the cycle


def test_wrong_word_gives_the_whole_window():
    waves = waves_with_q([(0, 0xA55A), (33e-9, 0x5AA4)])
    meta = meta_one_read(0x5AA5)
    t, ok = post.access_time(waves, meta["reads"][0], meta, VDD, 30e-9)
    assert not ok and t == pytest.approx(20e-9)


def test_bits_ok_counts_right_bits_and_q_moved_by_a_write():
    # read right at 49.75 ns; during the following write Q moves on two bits
    waves = waves_with_q([(0, 0x0000), (33e-9, 0xFFFF), (55e-9, 0xFFFC)])
    meta = meta_one_read(0xFFFF, then_write=True)
    ok, moved = post.bits_ok(waves, meta, VDD)
    assert (ok, moved) == (14, 2)


def test_bits_ok_counts_wrong_bits_out():
    waves = waves_with_q([(0, 0x0000), (33e-9, 0x00FF)])
    meta = meta_one_read(0xFFFF)
    assert post.bits_ok(waves, meta, VDD) == (8, 0)


def test_pch_rwl_overlap_measures_the_shared_time():
    waves = {"time": T, "v(xdut.pchb)": np.where((T > 20e-9) & (T < 30e-9), 0.0, VDD)}
    for r in range(16):
        waves[f"v(xdut.rwl{r})"] = np.zeros_like(T)
    assert post.pch_rwl_overlap(waves, VDD) == pytest.approx(0.0)
    waves["v(xdut.rwl3)"] = np.where((T > 28e-9) & (T < 40e-9), VDD, 0.0)
    assert post.pch_rwl_overlap(waves, VDD) == pytest.approx(2e-9, abs=0.05e-9)
    # counted only from t_from on: the start-up from 0 V is not a cycle
    assert post.pch_rwl_overlap(waves, VDD, t_from=29e-9) == pytest.approx(1e-9, abs=0.05e-9)


def test_missing_waves_fail_the_run(tmp_path):
    assert post.main(["post.py", "checkerboard", str(tmp_path)]) == 1


def test_load_waves_reads_wrdata(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(q0) i(vdd)\n0 0 -1e-9\n1e-9 1.2 -2e-9\n")
    waves = post.load_waves(path)
    assert list(waves["v(q0)"]) == [0, 1.2]
    assert list(post.supply_current(waves)) == [1e-9, 2e-9]


def test_checkerboard_is_march_order():
    bench = stimulus.checkerboard()
    kinds = [(s.kind, s.addr) for s in bench.slots if s.kind in ("read", "write")]
    assert len(kinds) == 64
    assert kinds[:16] == [("write", w) for w in range(16)]
    assert kinds[16:19] == [("read", 0), ("write", 0), ("read", 0)]
    reads = [s for s in bench.slots if s.kind == "read"]
    assert all(s.data == (~s.expect) & 0xFFFF for s in reads)  # D opposite in reads
    assert sum(16 for _ in reads) == 512


def test_generated_stimulus_is_current(tmp_path):
    stimulus.write_all(tmp_path)
    for path in sorted(tmp_path.iterdir()):
        committed = ROOT / "benches" / "stim" / path.name
        assert committed.read_text() == path.read_text(), f"run make stimulus: {path.name}"


def test_generated_array_is_current():
    assert (ROOT / "netlist" / "lw_array.sp").read_text() == lw_array.netlist()


def test_stimulus_json_reads_back():
    meta = json.loads((ROOT / "benches" / "stim" / "wake.json").read_text())
    assert [r["tag"] for r in meta["reads"]] == ["preset", "measure"]
    assert meta["reads"][0]["expect"] == (~meta["reads"][1]["expect"]) & 0xFFFF
