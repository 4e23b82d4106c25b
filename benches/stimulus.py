#!/usr/bin/env python3
"""Stimulus of the lazywake-regfile benches: cycle lists, PWL sources and the expected data.

Each bench is a list of slots. A slot is one clock cycle (20 ns, CLK high in its first half) or
a stretch with CLK held low (sleep phases). Inputs of a slot change at the CLK falling edge before
its rising edge, as the architecture's cycle says. `make stimulus` writes, for each bench,
benches/stim/BENCH.sp (unit-amplitude PWL sources, scaled to {vdd} in benches/harness.sp, and .ic
lines) and benches/stim/BENCH.json (slot times and the data each read must return), which the
post scripts read. The generated files say so in their first line; a test checks they are current.
"""
import json
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 20e-9
HALF = PERIOD / 2
EDGE = 100e-12          # input edge at the kit buffers' inputs
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
HERE = Path(__file__).resolve().parent


def checker(word):
    """Checkerboard: bit b of word w is (w + b) mod 2."""
    return 0xAAAA if word % 2 == 0 else 0x5555


@dataclass
class Slot:
    kind: str = "idle"          # idle, read, write, sleep
    addr: int = 0
    data: int = 0               # D for writes and reads (reads drive the opposite of the expected)
    expect: int | None = None   # expected Q at the end of a read
    clock: bool = True          # False: CLK held low for the whole slot
    length: float = PERIOD
    sleep: int = 0              # SLEEP level during the slot (from its start)
    sleep_fall: float | None = None  # SLEEP falls at this offset from the slot's CLK rising edge
    ret: int = 0                # RET level during the slot (from its start)
    ret_fall: float | None = None    # RET falls at this offset from the slot's CLK rising edge
    force_rails: bool = False   # the bench holds the decoder rails at the worst sleep bound
    force_retention: bool = False    # the bench holds every VVDDc at VDDR for most of the slot
    tag: str = ""


@dataclass
class Bench:
    name: str
    slots: list
    ic_words: dict = field(default_factory=dict)   # word -> data, set by .ic at t = 0
    ramp: float | None = None                       # supplies ramp from ramp_from x vdd over this time
    ramp_from: float = 0.0
    vddr: str = "{vddr}"                            # the retention supply, the corner's unless held
    save_cells: bool = False                        # the deck keeps the preset cells' high nodes
    sweep: bool = False                             # U_SUPPLY follows U_SWEEP up and back down
    tmax: float = 1e-9                              # largest time step (sleep phases: larger)


def read(addr, expect, tag=""):
    return Slot("read", addr, (~expect) & MASK, expect, tag=tag)


def write(addr, data, tag=""):
    return Slot("write", addr, data, tag=tag)


def idle(tag=""):
    return Slot("idle", tag=tag)


# ---------------------------------------------------------------- the benches

def checkerboard():
    slots = [idle("settle"), idle("settle")]
    for w in range(WORDS):
        slots.append(write(w, checker(w)))
    for w in range(WORDS):
        slots.append(read(w, checker(w)))
        slots.append(write(w, (~checker(w)) & MASK))
        slots.append(read(w, (~checker(w)) & MASK))
    slots.append(idle("end"))
    return Bench("checkerboard", slots, ic_words={w: 0 for w in range(WORDS)})


ACCESS_WORD = 0x5AA5


def read_access():
    far = WORDS - 1
    inv = (~ACCESS_WORD) & MASK
    slots = [idle("settle"), write(0, inv), write(far, ACCESS_WORD), read(0, inv, "preset"),
             read(far, ACCESS_WORD, "measure"), idle("end")]
    return Bench("read_access", slots, ic_words={w: 0 for w in range(WORDS)})


def wake():
    """Reads the inverse word (Q preset, every bit of the wake read will change), sleeps with CLK
    low while the bench holds the decoder rails at the worst sleep bound (VVDDd at VSS, VGNDd at
    VDD), lets them go 0.5 ns before the CLK rising edge at which SLEEP falls and which issues the
    read of the farthest word."""
    far = WORDS - 1
    inv = (~ACCESS_WORD) & MASK
    words = {w: inv for w in range(WORDS)}
    words[far] = ACCESS_WORD
    first = read(far, ACCESS_WORD, "measure")
    first.sleep = 1
    first.sleep_fall = 0.0
    slots = [idle("settle"), read(0, inv, "preset"), idle("before_sleep"),
             Slot("sleep", clock=False, sleep=1, force_rails=True, tag="asleep"), first, idle("end")]
    return Bench("wake", slots, ic_words=words)


def model_read():
    """The read_access measurement for the model bench: words 0 and 15 hold the data that
    read_access writes into them, by .ic instead of by the two writes, so the transistors run
    80 ns instead of 120."""
    far = WORDS - 1
    inv = (~ACCESS_WORD) & MASK
    slots = [idle("settle"), read(0, inv, "preset"), read(far, ACCESS_WORD, "measure"), idle("end")]
    words = {w: 0 for w in range(WORDS)}
    words[0], words[far] = inv, ACCESS_WORD
    return Bench("model_read", slots, ic_words=words)


def model_front():
    """The model's front-end block run (benches/model_access.py): two idle cycles at a fixed
    address, a read of the farthest word awake and the cycle after it, then the wake read of the
    same word as in the wake bench, rails held at the worst sleep bound until 0.5 ns before the
    edge at which SLEEP falls."""
    far = WORDS - 1
    first = read(far, ACCESS_WORD, "wake")
    first.sleep = 1
    first.sleep_fall = 0.0
    slots = [idle("settle"), idle("idle"), idle("idle"), read(far, ACCESS_WORD, "awake"),
             idle("before_sleep"), Slot("sleep", clock=False, sleep=1, force_rails=True, tag="asleep"),
             first]
    return Bench("model_front", slots)


def edge_words():
    """Distinct data in every word, so that a wrong row shows."""
    return {w: ((w * 0x1111) ^ 0xA5A5) & MASK for w in range(WORDS)}


# Edge words 7 and 8 are each other's inverse. The write data differs from every edge word in
# 8 bits.
WAKE_READS = (7, 8)
WAKE_OLD, WAKE_NEW = 14, 15
WAKE_DATA = 0xAAAA


def reachable(old, new):
    """Words a register bank holding `old` and half-capturing `new` can address: each bit is
    either its old or its new value."""
    return sorted({w for w in range(WORDS) if (w & ~(old | new)) == 0 and (w & old & new) == (old & new)})


def waking(slot, offset):
    """`slot` issued at the CLK rising edge that SLEEP falls `offset` after."""
    slot.sleep = 1
    slot.sleep_fall = offset
    slot.tag = f"wake{offset * 1e9:+.1f}ns"
    return slot


def sleep_entry(addr):
    """An idle cycle that keeps `addr` in the address registers, then SLEEP rises with CLK low."""
    return [Slot("idle", addr, tag="before_sleep"), Slot("sleep", clock=False, sleep=1, tag="enter")]


def wake_edges():
    """SLEEP falls 5 ns before and at the CLK rising edges that issue reads of words 7 and 8, then
    0.5 ns after the edge that issues a write to word 15. A runt clock at a wake can leave each
    input register at its old value.

    Each read wake follows a read of the other word, which holds the inverse data, so every bit of
    Q and every address register changes. A read wake cannot write and needs no read-back.

    The write wake follows a write of the inverse data to word 14, which loads the column D
    registers and leaves address 14 in the address registers. A runt clock can then write a mix of
    old and new data, to word 14 or 15, or give a read or an idle cycle in place of the write.
    Words 14 and 15 are read back."""
    words = edge_words()
    first, second = WAKE_READS
    inverse = ~WAKE_DATA & MASK
    slots = [idle("settle"), read(second, words[second], "preset")]
    slots += sleep_entry(second) + [waking(read(first, words[first]), -5e-9)]
    slots += sleep_entry(first) + [waking(read(second, words[second]), 0.0)]
    slots += [write(WAKE_OLD, inverse, "load_d")] + sleep_entry(WAKE_OLD)
    # A clocked sleep cycle presenting a write to word 14: the clock gate must ignore it.
    slots.append(Slot("write", WAKE_OLD, WAKE_DATA, sleep=1, tag="ignored"))
    slots.append(waking(write(WAKE_NEW, WAKE_DATA), 0.5e-9))
    after = {**words, WAKE_OLD: inverse, WAKE_NEW: WAKE_DATA}
    slots += [read(w, after[w], "readback") for w in reachable(WAKE_OLD, WAKE_NEW)]
    # Half a cycle: the last read's Q is judged just before the next CLK edge.
    slots.append(Slot("idle", clock=False, length=HALF, tag="end"))
    return Bench("wake_edges", slots, ic_words=words)


POWERUP_RAMP = 1e-6
# The power-up ramp starts at 0.3 x vdd: started from 0, the kit's PSP devices stopped ngspice
# with 'timestep too small' between 0.16 and 0.32 V (doc/failures.md).
RAMP_FROM = 0.3
POWERUP_SLEEP = 100e-6
STANDBY_SLEEP = 200e-6
# Sleep with CLK running after the standby window: a few cycles to settle, then whole cycles
# measured. Each cycle costs time steps at its edges, so the window is kept short.
CLOCKED_SETTLE = 3
CLOCKED_MEASURE = 6
RETENTION_SLEEP = 100e-6


def standby():
    """Power-up with SLEEP = 1 (supplies ramp from 0.3 x vdd, DR-5), wake with CLK low, write a pattern
    and an all-ones word, read that word (every RBL discharges) and enter sleep right after it
    (DR-5); then CLK stays low for the standby window, and runs for a few cycles at its end. CLK
    then stays low again and RET rises for the retention window."""
    words = edge_words()
    slots = [Slot("sleep", clock=False, sleep=1, length=POWERUP_SLEEP, tag="powerup"),
             idle("wake")]
    for w in range(4):
        slots.append(write(w, words[w]))
    slots.append(write(WORDS - 1, MASK))
    slots.append(read(WORDS - 1, MASK, "discharging"))
    slots.append(Slot("sleep", clock=False, sleep=1, length=STANDBY_SLEEP, tag="standby"))
    slots += [Slot("sleep", sleep=1, tag="clocked_settle") for _ in range(CLOCKED_SETTLE)]
    slots += [Slot("sleep", sleep=1, tag="clocked") for _ in range(CLOCKED_MEASURE)]
    slots.append(Slot("sleep", clock=False, sleep=1, ret=1, length=RETENTION_SLEEP, tag="retention"))
    # TMAX 1 us: the edges of the PWL inputs still set the steps of the awake phases, and at tt every
    # figure of the bench came out as at 100 ns to four digits in 6,825 Newton iterations for 12,214
    # (doc/failures.md).
    return Bench("standby", slots, ramp=POWERUP_RAMP, ramp_from=RAMP_FROM, tmax=1e-6)


RETENTION_HOLD = 300e-9
HOLD_RELEASE = 20e-9


def retention():
    """Reads word 0, sleeps with CLK low, and a cycle later enters retention. The bench holds every
    VVDDc at VDDR (which the retention switches do not reach by themselves at VDD = 0.9 V, where
    they stop near VDD - Vtn) and the decoder rails at the worst sleep bound (a retention long
    enough for leakage to take them there), lets VVDDc go 20 ns before a clocked cycle in
    retention, and RET and SLEEP fall at that cycle's falling edge. The next rising edge issues the read of the
    farthest word, the inverse of word 0 (every bit of Q changes), and every other word is read
    after it. The words start from edge_words(), so every column holds both values."""
    far = WORDS - 1
    words = edge_words()
    first = read(far, words[far], "measure")
    first.sleep, first.sleep_fall = 1, -HALF
    first.ret, first.ret_fall = 1, -HALF
    slots = [idle("settle"), read(0, words[0], "preset"), idle("before_sleep"),
             Slot("sleep", clock=False, sleep=1, tag="enter"),
             Slot("sleep", clock=False, sleep=1, ret=1, length=RETENTION_HOLD, force_rails=True,
                  force_retention=True, tag="retention"),
             Slot("sleep", sleep=1, ret=1, tag="exit"), first]
    slots += [read(w, words[w], "kept") for w in range(far)]
    slots.append(Slot("idle", clock=False, length=HALF, tag="end"))
    return Bench("retention", slots, ic_words=words, save_cells=True)


SUPPLY_VDDR = 0.66


def supply_states():
    """Every input low (RET = 0) and VDDR held at its highest value; the deck sweeps U_SWEEP from 0
    to 2, which takes VDD up to vdd and back to 0 V in one sweep."""
    return Bench("supply_states", [Slot("idle", clock=False, tag="sweep")], vddr=f"{SUPPLY_VDDR}",
                 sweep=True)


ALIAS_WORD = 0x5AA5


def alias():
    """Word 8, then word 0 with the inverse data: a decoder that selects rows r and r + 8 together
    (the A[3] true line stuck high) overwrites word 8, so its read returns every bit wrong. Word 0
    is read first, so that Q changes on every bit when word 8 is read right."""
    inv = (~ALIAS_WORD) & MASK
    slots = [idle("settle"), write(8, ALIAS_WORD), write(0, inv), read(0, inv, "preset"),
             read(8, ALIAS_WORD, "measure"), idle("end")]
    return Bench("alias", slots, ic_words={w: 0 for w in range(WORDS)})


def active_power():
    slots = [idle("settle")]
    ones, zeros = MASK, 0
    # words 0 and 1 hold 0x0000 and 0xFFFF; writes go to words 2 and 3 with D toggling
    for n in range(5):
        slots.append(write(2 + (n % 2), ones if n % 2 == 0 else zeros, "measure"))
        slots.append(read(n % 2, zeros if n % 2 == 0 else ones, "measure"))
    slots.append(idle("end"))
    return Bench("active_power", slots, ic_words={0: zeros, 1: ones, 2: zeros, 3: ones})



TRAFFIC_SEED = 1213
TRAFFIC_CYCLES = 30


def traffic():
    """Random reads, writes and idle cycles from a fixed seed, as a system around the macro issues
    them, with a random address and data in every cycle (idle ones too). The words start from
    edge_words(), so every read has a known answer."""
    rng = random.Random(TRAFFIC_SEED)
    words = edge_words()
    held = dict(words)
    slots = [idle("settle")]
    for _ in range(TRAFFIC_CYCLES):
        draw = rng.random()
        addr, data = rng.randrange(WORDS), rng.getrandbits(BITS)
        if draw < 0.4:
            slots.append(read(addr, held[addr]))
        elif draw < 0.8:
            held[addr] = data
            slots.append(write(addr, data))
        else:
            slots.append(Slot("idle", addr, data))
    slots.append(idle("end"))
    return Bench("traffic", slots, ic_words=words)

BENCHES = [checkerboard, read_access, wake, wake_edges, standby, active_power, alias,
           model_read, model_front, traffic, retention, supply_states]

# ---------------------------------------------------------------- writing


class Wave:
    """A unit-amplitude PWL built from level changes at given times."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, t, level, edge=EDGE):
        last_t, last = self.points[-1]
        if level == last:
            return
        if t < last_t + EDGE and not (t == last_t == 0.0):
            raise ValueError(f"edges too close at {t:.4g}")
        if t > last_t:
            self.points.append((t, last))
        self.points.append((t + edge, level))

    def pwl(self):
        body = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in self.points)
        return f"pwl({body})"


def timeline(bench):
    """Slot start times and CLK rising times; the first slot starts at t = 0 with CLK low,
    a clocked slot's CLK rises HALF after its start, so its inputs change at its start."""
    t = 0.0
    rows = []
    for slot in bench.slots:
        rise = t + HALF if slot.clock else None
        rows.append((t, rise))
        t += slot.length
    return rows, t


def build(bench):
    rows, tend = timeline(bench)
    names = ["CLK", "A0", "A1", "A2", "A3", "WE", "EN", "SLEEP", "RET"] + [f"D{b}" for b in range(BITS)]
    first = bench.slots[0]
    waves = {n: Wave(0) for n in names}
    waves["SLEEP"] = Wave(first.sleep)
    waves["RET"] = Wave(first.ret)
    rails = Wave(0)
    hold = Wave(0)
    reads, writes = [], []
    for i, (slot, (start, rise)) in enumerate(zip(bench.slots, rows)):
        active = slot.kind in ("read", "write")
        if slot.kind != "sleep" or slot.sleep_fall is not None:
            for b in range(4):
                waves[f"A{b}"].set(start, (slot.addr >> b) & 1)
            waves["WE"].set(start, 1 if slot.kind == "write" else 0)
            waves["EN"].set(start, 1 if active else 0)
            for b in range(BITS):
                waves[f"D{b}"].set(start, (slot.data >> b) & 1)
        if slot.sleep_fall is None:
            waves["SLEEP"].set(start + (0.0 if slot.clock else 1e-9), slot.sleep)
        if slot.ret_fall is None:
            waves["RET"].set(start + (0.0 if slot.clock else 1e-9), slot.ret)
        if rise is not None:
            waves["CLK"].set(rise - EDGE / 2, 1)
            waves["CLK"].set(rise + HALF - EDGE / 2, 0)
        if slot.sleep_fall is not None:
            rails.set(rise + slot.sleep_fall - 0.5e-9 - EDGE, 0)
            waves["SLEEP"].set(rise + slot.sleep_fall - EDGE / 2, 0)
        if slot.ret_fall is not None:
            waves["RET"].set(rise + slot.ret_fall - EDGE / 2, 0)
        if slot.force_rails:
            rails.set(start + 2e-9, 1)
        if slot.force_retention:
            hold.set(start + 5e-9, 1)
            hold.set(start + slot.length - HOLD_RELEASE, 0)
        end = start + slot.length
        entry = {"slot": i, "tag": slot.tag, "start": start, "rise": rise, "end": end,
                 "addr": slot.addr, "data": slot.data}
        if slot.kind == "read":
            entry["expect"] = slot.expect
            reads.append(entry)
        elif slot.kind == "write":
            writes.append(entry)
    waves["RAILS"] = rails
    waves["HOLD"] = hold
    supply = Wave(bench.ramp_from if bench.ramp else 1)
    if bench.ramp:
        supply.set(0.0, 1, edge=bench.ramp)
    waves["SUPPLY"] = supply
    return waves, reads, writes, tend


STARTUP_STEP = 0.1e-9
STARTUP_END = 12e-9


def startup_points():
    """A 1 mV PWL into 1 GOhm with a corner every 0.1 ns over the first 12 ns, so the simulator
    takes no longer step there. Started from 0 V (uic), a register of lw_ctrl comes up metastable
    and resolves some 7 ns in at ss_cold; with 1 ns steps it snapped within one step and the run
    stopped with a time step too small (doc/failures.md)."""
    count = int(round(STARTUP_END / STARTUP_STEP))
    body = " ".join(f"{k * STARTUP_STEP * 1e9:.2f}n {k % 2}m" for k in range(count + 1))
    return f"VSTART u_start 0 pwl({body})\nRSTART u_start 0 1e9"


JOIN = "_"


def cell_node(instance, word, bit, node):
    """A storage node of cell (word, bit) in lw_array's extraction, which is flat: the cell's
    instance and node names are joined by an underscore (xc3_4.s becomes xc3_4_s)."""
    return f"{instance}.xc{word}_{bit}{JOIN}{node}"


def array_read_ic():
    """.ic lines of the array_read bench: word 15 holds 1 in every column, the other words 0,
    and every RBL starts precharged."""
    lines = ["* Generated by benches/stimulus.py (make stimulus) for the bench array_read; "
             "do not edit by hand."]
    for w in range(WORDS):
        s, sb = ("{vdd}", "0") if w == WORDS - 1 else ("0", "{vdd}")
        lines += [f".ic v({cell_node('xarr', w, b, 's')})={s} v({cell_node('xarr', w, b, 'sb')})={sb}"
                  for b in range(BITS)]
    lines += [f".ic v(rbl{b})={{vdd}}" for b in range(BITS)]
    return "\n".join(lines) + "\n"


def deck_text(bench):
    waves, reads, writes, tend = build(bench)
    lines = [f"* Generated by benches/stimulus.py (make stimulus) for the bench {bench.name}; "
             "do not edit by hand.",
             "* Unit-amplitude input waveforms; benches/harness.sp scales them to {vdd}. U_RAILS and",
             "* U_HOLD are the bench's own switches that hold the decoder rails at the worst sleep",
             "* bound and VVDDc at VDDR. U_SUPPLY is VDD over {vdd}."]
    for name, wave in waves.items():
        if name == "SUPPLY" and bench.sweep:
            lines.append("VU_SWEEP U_SWEEP 0 0")
            lines.append("BU_SUPPLY U_SUPPLY 0 V = 1 - abs(v(U_SWEEP) - 1)")
        else:
            lines.append(f"VU_{name} U_{name} 0 {wave.pwl()}")
    ic = []
    for w, data in sorted(bench.ic_words.items()):
        for b in range(BITS):
            bit = (data >> b) & 1
            s, sb = ("{vdd}", "0") if bit else ("0", "{vdd}")
            ic.append(f"v({cell_node('xdut.xarr', w, b, 's')})={s} "
                      f"v({cell_node('xdut.xarr', w, b, 'sb')})={sb}")
    for chunk in ic:
        lines.append(f".ic {chunk}")
    if bench.save_cells:
        for w, data in sorted(bench.ic_words.items()):
            high = [cell_node('xdut.xarr', w, b, 's' if (data >> b) & 1 else 'sb') for b in range(BITS)]
            lines.append(".save " + " ".join(f"v({node})" for node in high))
    if not bench.ramp:
        lines.append(startup_points())
    lines.append(f".param tstop={tend * 1e9:.3f}n tmax={bench.tmax * 1e9:.3f}n")
    lines.append(f".param vddr_bench={bench.vddr}")
    rows, _ = timeline(bench)
    slots = [{"tag": s.tag, "kind": s.kind, "start": start, "length": s.length}
             for s, (start, _rise) in zip(bench.slots, rows)]
    return "\n".join(lines) + "\n", {"bench": bench.name, "tstop": tend, "period": PERIOD,
                                     "ramp": bench.ramp or 0.0,
                                     "ic_words": {str(w): d for w, d in sorted(bench.ic_words.items())},
                                     "reads": reads, "writes": writes, "slots": slots}


def write_all(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "array_read.sp").write_text(array_read_ic())
    for make in BENCHES:
        bench = make()
        text, meta = deck_text(bench)
        (folder / f"{bench.name}.sp").write_text(text)
        meta_text = json.dumps(meta, indent=1)
        (folder / f"{bench.name}.json").write_text(
            '{"generated": "by benches/stimulus.py (make stimulus); do not edit by hand",\n'
            + meta_text[1:] + "\n")


if __name__ == "__main__":
    write_all(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "stim")
