"""Tests of benches/post.py on synthetic waveforms, and of the generated bench files."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "netlist"))
import blocks  # noqa: E402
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


def latch_waves(closes, starts):
    """CLK rising at 50 and 70 ns; QLE and PCHB falling at the given times after each edge."""
    waves = {"time": T, "v(clk)": step(50e-9, 0, VDD, 0.05e-9) - step(60e-9, 0, VDD, 0.05e-9)
             + step(70e-9, 0, VDD, 0.05e-9)}
    qle = np.zeros_like(T)
    pchb = np.full_like(T, VDD)
    for edge, close, start in zip((50e-9, 70e-9), closes, starts):
        qle += step(edge - 5e-9, 0, VDD) - step(edge + close, 0, VDD, 0.05e-9)
        pchb -= step(edge + start, 0, VDD, 0.05e-9) - step(edge + start + 1e-9, 0, VDD, 0.05e-9)
    waves["v(xdut.qle)"] = qle
    waves["v(xdut.pchb)"] = pchb
    return waves


def test_qle_pchb_margin_takes_the_least_over_reads():
    reads = [{"slot": 1, "rise": 30e-9, "expect": 0, "addr": 0},
             {"slot": 2, "rise": 50e-9, "expect": 0, "addr": 1}]
    meta = {"period": PERIOD, "reads": reads, "writes": []}
    waves = latch_waves(closes=(0.10e-9, 0.12e-9), starts=(0.40e-9, 0.16e-9))
    assert post.qle_pchb_margin(waves, meta, VDD) == pytest.approx(40e-12, abs=1e-12)
    # the precharge first: negative
    waves = latch_waves(closes=(0.30e-9, 0.10e-9), starts=(0.20e-9, 0.40e-9))
    assert post.qle_pchb_margin(waves, meta, VDD) == pytest.approx(-100e-12, abs=1e-12)


def test_qle_pchb_margin_needs_the_latch_to_close():
    meta = {"period": PERIOD, "reads": [{"slot": 1, "rise": 30e-9, "expect": 0, "addr": 0}],
            "writes": []}
    waves = latch_waves(closes=(0.10e-9, 0.10e-9), starts=(0.40e-9, 0.40e-9))
    waves["v(xdut.qle)"] = np.zeros_like(T)
    with pytest.raises(post.Missing):
        post.qle_pchb_margin(waves, meta, VDD)


def write_line_waves():
    waves = {"time": T}
    for line in ("wbl", "wblb"):
        for b in range(16):
            waves[f"v(xdut.{line}{b})"] = np.zeros_like(T)
    return waves


def read_meta(rise=30e-9):
    return {"period": PERIOD, "reads": [{"slot": 1, "rise": rise, "expect": 0, "addr": 15}],
            "writes": []}


def test_wbl_read_rise_reads_a_glitch_peak():
    waves = write_line_waves()
    glitch = (T > 41e-9) & (T < 41.7e-9)
    waves["v(xdut.wbl0)"] = np.where(glitch, 0.85, 0.0)
    assert post.wbl_read_rise(waves, read_meta()) == pytest.approx(0.85)
    # the same glitch outside the read cycle is not counted
    assert post.wbl_read_rise(waves, read_meta(rise=60e-9)) == pytest.approx(0.0)


def test_wbl_read_rise_ignores_a_line_that_only_falls():
    waves = write_line_waves()
    waves["v(xdut.wblb5)"] = step(31e-9, VDD, 0.0)
    assert post.wbl_read_rise(waves, read_meta()) == pytest.approx(0.0)
    # but a line that falls and comes back up counts from its low point
    waves["v(xdut.wblb5)"] = np.minimum(step(31e-9, VDD, 0.0) + step(35e-9, 0.0, 0.4), VDD)
    assert post.wbl_read_rise(waves, read_meta()) == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("first, second", [("wbl3", "wblb7"), ("wblb7", "wbl3")])
def test_wbl_read_rise_takes_the_worst_line(first, second):
    waves = write_line_waves()
    waves[f"v(xdut.{first})"] = np.where((T > 35e-9) & (T < 36e-9), 0.3, 0.0)
    waves[f"v(xdut.{second})"] = np.where((T > 38e-9) & (T < 39e-9), 0.6, 0.0)
    assert post.wbl_read_rise(waves, read_meta()) == pytest.approx(0.6)


def test_wbl_read_rise_needs_every_line():
    waves = write_line_waves()
    del waves["v(xdut.wblb15)"]
    with pytest.raises(post.Missing):
        post.wbl_read_rise(waves, read_meta())
    with pytest.raises(post.Missing):
        post.wbl_read_rise(write_line_waves(), read_meta(rise=200e-9))


def test_wl_overlap_takes_the_first_edge_of_either_line():
    waves = write_line_waves()
    for r in range(16):
        waves[f"v(xdut.wwl{r})"] = np.zeros_like(T)
    waves["v(xdut.wwl2)"] = np.where((T > 31e-9) & (T < 40e-9), VDD, 0.0)
    waves["v(xdut.wbl4)"] = step(52e-9, 0.0, VDD)
    waves["v(xdut.wblb4)"] = step(55e-9, 0.0, VDD)
    meta = {"period": PERIOD, "reads": [], "writes": [{"slot": 1, "rise": 30e-9, "addr": 2}]}
    assert post.wl_overlap(waves, meta, VDD) == pytest.approx(-12e-9, abs=0.05e-9)
    waves["v(xdut.wblb4)"] = step(51e-9, 0.0, VDD)
    assert post.wl_overlap(waves, meta, VDD) == pytest.approx(-11e-9, abs=0.05e-9)


def block_waves(array=10e-9, decoder=3e-9, column=8e-9, control=4e-9, core=6e-9):
    """Ammeter currents of the standby deck: the array's core current `core` is drawn through
    the column headers, so it shows in the column ammeter and in the VVDD ammeters."""
    waves = {"time": T}
    waves["i(v.xdut.vmarray)"] = np.full_like(T, array - core)
    waves["i(v.xdut.vmdecoder)"] = np.full_like(T, decoder)
    waves["i(v.xdut.vmcolumn)"] = np.full_like(T, column + core)
    waves["i(v.xdut.vmcontrol)"] = np.full_like(T, control)
    for c in range(16):
        waves[f"i(v.xdut.vmvv{c})"] = np.full_like(T, core / 16)
    waves["i(vdd)"] = -np.full_like(T, array + decoder + column + control)
    return waves


def test_block_currents_move_the_core_to_the_array():
    got = post.block_currents(block_waves(), 20e-9, 80e-9)
    assert got == pytest.approx({"array": 10e-9, "decoder": 3e-9, "column": 8e-9,
                                 "control": 4e-9})
    swapped = post.block_currents(block_waves(array=8e-9, column=10e-9), 20e-9, 80e-9)
    assert (swapped["array"], swapped["column"]) == pytest.approx((8e-9, 10e-9))


def test_block_currents_must_add_up_to_the_macro():
    waves = block_waves()
    waves["i(vdd)"] = waves["i(vdd)"] * 2
    with pytest.raises(post.Missing):
        post.block_currents(waves, 20e-9, 80e-9)
    waves = block_waves()
    del waves["i(v.xdut.vmvv9)"]
    with pytest.raises(post.Missing):
        post.block_currents(waves, 20e-9, 80e-9)


def test_metered_current_is_the_charge_slope():
    # 40 nA steady, plus a charge that comes back each 20 ns cycle (an edge's displacement)
    charge = 40e-9 * T + 2e-15 * (np.mod(T, PERIOD) < 1e-9)
    waves = {"time": T, "v(qdd)": charge / post.METER_FARAD}
    assert post.metered_current(waves, 5e-9, 85e-9) == pytest.approx(40e-9, rel=1e-6)
    with pytest.raises(post.Missing):
        post.metered_current(waves, 5e-9, 105e-9)
    with pytest.raises(post.Missing):
        post.metered_current({"time": T}, 5e-9, 85e-9)


def test_clocked_window_spans_whole_cycles():
    slots = [{"tag": "standby", "start": 0.0}, {"tag": "clocked_settle", "start": 20e-9}]
    slots += [{"tag": "clocked", "start": 40e-9 + n * PERIOD} for n in range(6)]
    t0, t1 = post.clocked_window({"period": PERIOD, "slots": slots})
    assert (t0, t1) == pytest.approx((45e-9, 145e-9))
    with pytest.raises(post.Missing):
        post.clocked_window({"period": PERIOD, "slots": slots[:3]})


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


def test_alias_counts_wrong_bits_of_every_read():
    waves = waves_with_q([(0, 0x0000), (33e-9, 0x5AA5), (53e-9, 0x5AA4)])
    reads = [{"slot": 1, "rise": 30e-9, "expect": 0x5AA5, "addr": 0},
             {"slot": 2, "rise": 50e-9, "expect": 0xA55A, "addr": 8}]
    meta = {"period": PERIOD, "reads": reads, "writes": []}
    assert post.post_alias(waves, meta) == {"wrong_bits": 15}
    reads.reverse()
    assert post.post_alias(waves, meta) == {"wrong_bits": 15}


def test_alias_bench_aliases_rows_0_and_8():
    slots = [(s.kind, s.addr, s.data) for s in stimulus.alias().slots if s.kind != "idle"]
    assert slots[:2] == [("write", 8, 0x5AA5), ("write", 0, 0xA55A)]
    assert [(k, a) for k, a, _ in slots[2:]] == [("read", 0), ("read", 8)]


def test_traffic_reads_expect_the_last_write():
    bench = stimulus.traffic()
    held = dict(bench.ic_words)
    kinds = set()
    for slot in bench.slots[1:-1]:
        kinds.add(slot.kind)
        if slot.kind == "write":
            held[slot.addr] = slot.data
        elif slot.kind == "read":
            assert slot.expect == held[slot.addr]
    assert kinds == {"read", "write", "idle"}
    assert sum(s.kind == "read" for s in bench.slots) >= 10
    # a read of a word written earlier in the run
    written = {s.addr for s in bench.slots if s.kind == "write"}
    assert any(s.kind == "read" and s.addr in written for s in bench.slots)


def test_traffic_counts_wrong_bits_and_reads():
    waves = waves_with_q([(0, 0x0000), (33e-9, 0x5AA5)])
    meta = meta_one_read(0x5AA4)
    assert post.post_traffic(waves, meta) == {"wrong_bits": 1, "reads": 1}


def test_reachable_words_take_each_bit_from_old_or_new():
    assert stimulus.reachable(0, 7) == list(range(8))
    assert stimulus.reachable(7, 0) == list(range(8))
    assert stimulus.reachable(5, 5) == [5]
    assert stimulus.reachable(8, 9) == [8, 9]


def wakes(slots):
    return [(i, s) for i, s in enumerate(slots) if s.sleep_fall is not None]


def issued(slot):
    """The slot's access reaches the registers: it is clocked awake or wakes the macro."""
    return slot.clock and (slot.sleep == 0 or slot.sleep_fall is not None)


def held(slots, i):
    """The slot whose inputs the registers hold when slot i is issued."""
    return next(s for s in reversed(slots[:i]) if issued(s))


def test_wake_edges_wakes_a_read_a_read_and_a_write():
    got = [(s.kind, s.sleep_fall) for _, s in wakes(stimulus.wake_edges().slots)]
    assert got == [("read", -5e-9), ("read", 0.0), ("write", 0.5e-9)]


def test_wake_edges_enters_sleep_by_the_rule():
    slots = stimulus.wake_edges().slots
    for i, s in enumerate(slots):
        if s.kind == "sleep":
            assert not s.clock and slots[i - 1].kind == "idle" and slots[i - 1].sleep == 0


def test_wake_edges_read_wakes_change_every_bit_of_q_and_address():
    slots = stimulus.wake_edges().slots
    for i, s in wakes(slots):
        if s.kind != "read":
            continue
        before = [r for r in slots[:i] if r.kind == "read" and issued(r)][-1]
        assert before.expect == ~s.expect & 0xFFFF
        assert held(slots, i).addr ^ s.addr == 0xF


def test_wake_edges_write_differs_from_every_stored_word():
    bench = stimulus.wake_edges()
    stored = dict(bench.ic_words)
    for i, s in enumerate(bench.slots):
        if s.kind == "write" and issued(s):
            if s.sleep_fall is not None:
                assert all(bin(s.data ^ w).count("1") >= 8 for w in stored.values())
                # the D registers hold the inverse: a half-captured D bit shows
                last = [w for w in bench.slots[:i] if w.kind == "write" and issued(w)][-1]
                assert last.data == ~s.data & 0xFFFF
            stored[s.addr] = s.data


def test_wake_edges_reads_back_every_reachable_word():
    bench = stimulus.wake_edges()
    slots = bench.slots
    (i, wake), = [(i, s) for i, s in wakes(slots) if s.kind == "write"]
    old = held(slots, i).addr
    assert old != wake.addr
    stored = dict(bench.ic_words)
    for s in slots[:i + 1]:
        if s.kind == "write" and issued(s):
            stored[s.addr] = s.data
    readback = {s.addr: s.expect for s in slots[i + 1:] if s.kind == "read"}
    assert set(readback) == set(stimulus.reachable(old, wake.addr)) | {wake.addr}
    assert all(readback[w] == stored[w] for w in readback)
    # a write let through while asleep lands in a word read back, and shows there
    ignored = [s for s in slots[:i] if s.kind == "write" and not issued(s)]
    assert ignored and all(readback[s.addr] != s.data for s in ignored)


def test_generated_stimulus_is_current(tmp_path):
    stimulus.write_all(tmp_path)
    for path in sorted(tmp_path.iterdir()):
        committed = ROOT / "benches" / "stim" / path.name
        assert committed.read_text() == path.read_text(), f"run make stimulus: {path.name}"


def test_generated_block_copy_is_current():
    assert (ROOT / "benches" / "lw_rf16x16_blocks.sp").read_text() == blocks.netlist()


def test_block_copy_moves_every_supply_pin():
    text = blocks.netlist()
    body = text.split("VMVV15 VVDD15 VVDDA15 0\n")[1].splitlines()
    assert not any(" VDD " in f" {line} " for line in body)
    assert text.count("vdd_array") == 2 and text.count("VMVV") == 16
    with pytest.raises(ValueError):
        blocks.netlist(".subckt lw_rf16x16 A VDD VSS\nXU A VDD VSS lw_mystery\n.ends\n")


def test_generated_array_is_current():
    assert (ROOT / "netlist" / "lw_array.sp").read_text() == lw_array.netlist()


def test_stimulus_json_reads_back():
    meta = json.loads((ROOT / "benches" / "stim" / "wake.json").read_text())
    assert [r["tag"] for r in meta["reads"]] == ["preset", "measure"]
    assert meta["reads"][0]["expect"] == (~meta["reads"][1]["expect"]) & 0xFFFF


# ---------------------------------------------------------------- retention mode

def retention_waves(array=2e-9, decoder=3e-9, column=5e-9, control=4e-9, core=1e-9,
                    vdd=1.2, vddr=0.6):
    """Ammeters of the standby deck in retention: lw_ctrl draws `core` from VDDR through its
    head and passes it on at VRET to the column switches, which pass it on to the cells."""
    waves = {"time": T, "v(vdd)": np.full_like(T, vdd), "v(vddr)": np.full_like(T, vddr),
             "v(xdut.vret)": np.full_like(T, vddr)}
    waves["i(v.xdut.vmarray)"] = np.full_like(T, array / vdd)
    waves["i(v.xdut.vmdecoder)"] = np.full_like(T, decoder / vdd)
    waves["i(v.xdut.vmcolumn)"] = np.full_like(T, column / vdd)
    waves["i(v.xdut.vmcontrol)"] = np.full_like(T, control / vdd)
    waves["i(v.xdut.vmrcontrol)"] = np.full_like(T, core)
    waves["i(v.xdut.vmvret)"] = np.full_like(T, core)
    for c in range(16):
        waves[f"v(xdut.vvdd{c})"] = np.full_like(T, vddr)
        waves[f"i(v.xdut.vmvv{c})"] = np.full_like(T, core / 16)
    waves["i(vdd)"] = -np.full_like(T, (array + decoder + column + control) / vdd)
    waves["i(vddr)"] = -np.full_like(T, core)
    return waves


def test_block_powers_move_the_core_to_the_array():
    got = post.block_powers(retention_waves(), 20e-9, 80e-9)
    assert got == pytest.approx({"array": 2e-9 + 0.6e-9, "decoder": 3e-9, "column": 5e-9,
                                 "control": 4e-9})


def test_block_powers_must_add_up_to_the_macro():
    waves = retention_waves()
    waves["i(vddr)"] = waves["i(vddr)"] * 3
    with pytest.raises(post.Missing):
        post.block_powers(waves, 20e-9, 80e-9)


def test_supplies_keep_a_current_into_vddr_apart():
    # VDD feeds 10 nA, of which 4 nA go on into VDDR: the power counts both, the sum would not
    waves = {"time": T, "v(vdd)": np.full_like(T, 1.2), "v(vddr)": np.full_like(T, 0.6),
             "i(vdd)": np.full_like(T, -10e-9), "i(vddr)": np.full_like(T, 4e-9)}
    got = post.supplies(waves, 20e-9, 80e-9)
    assert got["i_vdd"] == pytest.approx(10e-9) and got["i_vddr"] == pytest.approx(-4e-9)
    assert got["power"] == pytest.approx(12e-9 - 2.4e-9)


def test_back_up_is_the_last_rise_through_the_level():
    y = step(40e-9, VDD, 0.5) + step(43e-9, 0, VDD - 0.5)
    # 0.5 V + 0.7 V x (0.5 + (t - 43 ns) / 0.2 ns) reaches 1.14 V at 43.083 ns
    assert post.back_up(T, y, 0.95 * VDD, 39e-9, 60e-9) == pytest.approx(4.083e-9, abs=0.01e-9)
    assert post.back_up(T, np.full_like(T, VDD), 0.95 * VDD, 39e-9, 60e-9) == 0.0
    assert post.back_up(T, y, 0.95 * VDD, 39e-9, 42e-9) is None


def test_high_nodes_name_the_node_at_one():
    nodes = post.high_nodes({"ic_words": {"3": 0x0001}})
    assert nodes[0] == "v(xdut.xarr.xc3_0_s)" and nodes[1] == "v(xdut.xarr.xc3_1_sb)"
    with pytest.raises(post.Missing):
        post.high_nodes({"ic_words": {}})


def sweep(currents, vdd=1.2):
    """One operating-point sweep of VDD up and back down, VDDR's current at each point."""
    half = (len(currents) - 1) // 2
    volts = vdd * np.concatenate([np.linspace(0, 1, half + 1), np.linspace(1, 0, half + 1)[1:]])
    return {"time": np.linspace(0, 2, len(volts)), "v(vdd)": volts,
            "v(vddr)": np.full_like(volts, 0.66), "i(vdd)": -np.full_like(volts, 1e-6),
            "i(vddr)": -np.asarray(currents, float)}


def test_supply_states_take_the_worse_off_end():
    got = post.post_supply_states(sweep([0.5e-9, 3e-9, 0.1e-9, 0.0, 0.0, 0.0, 0.0, 0.0, 0.8e-9]))
    assert got["i_vddr_off_na"] == pytest.approx(0.8)
    assert (got["i_vddr_off_before_na"], got["i_vddr_off_after_na"]) == pytest.approx((0.5, 0.8))
    assert got["i_vddr_low_max_na"] == pytest.approx(3.0)
    assert got["i_vddr_on_na"] == pytest.approx(0.0)


def test_supply_states_need_vdd_up_and_down():
    waves = sweep([0.0] * 9)
    waves["v(vdd)"] = np.linspace(0, 1.2, 9)
    with pytest.raises(post.Missing):
        post.post_supply_states(waves)


def test_retention_enters_and_leaves_by_the_rule():
    bench = stimulus.retention()
    waves, reads, _writes, _tend = stimulus.build(bench)
    sleep = dict(waves["SLEEP"].points)
    ret = waves["RET"].points
    clk = waves["CLK"].points
    rise = next(t for t, v in ret if v == 1)
    sleep_rise = next(t for t, v in waves["SLEEP"].points if v == 1)
    assert rise - sleep_rise >= stimulus.PERIOD - 1e-12
    fall = [t for t, v in ret if v == 0 and t > rise][0]
    clk_falls = [t for t, v in clk if v == 0 and t > 0]
    # RET and SLEEP fall with the same edge as CLK, and no later than SLEEP
    assert any(abs(fall - t) < 1e-12 for t in clk_falls)
    assert fall == max(t for t in sleep if sleep[t] == 0)
    measure = next(r for r in reads if r["tag"] == "measure")
    assert measure["rise"] - fall == pytest.approx(stimulus.HALF, abs=0.1e-9)
    # CLK is low while RET rises
    level = [v for t, v in clk if t <= rise][-1]
    assert level == 0


def test_retention_reads_back_every_word_with_both_values_in_every_column():
    bench = stimulus.retention()
    kept = {s.addr for s in bench.slots if s.kind == "read" and s.tag in ("measure", "kept")}
    assert kept == set(range(16))
    for b in range(16):
        assert {(d >> b) & 1 for d in bench.ic_words.values()} == {0, 1}


def test_only_the_retention_benches_raise_ret():
    for make in stimulus.BENCHES:
        bench = make()
        raised = any(s.ret for s in bench.slots)
        assert raised == (bench.name in ("retention", "standby")), bench.name
