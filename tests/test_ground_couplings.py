"""Tests of netlist/ground_couplings.py on small extractions, and on the drawn array's."""
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "netlist"))
sys.path.insert(0, str(ROOT / "doc"))
import ground_couplings  # noqa: E402
from netcap import value  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "lw_array.spice"

SMALL = """* lw_array, extracted by Magic
.subckt lw_array RBL0 RWL0 VSS
X0 RBL0 RWL0 xc0_0_rx VSS sg13_lv_nmos w=0.38u l=0.13u
C0 RBL0 RWL0 1f
C1 RBL0 xc0_0_s 2f
C2 xc0_0_s xc1_0_sb 3f
C3 RBL0 VSS 4f
C4 net_1_2 REPL 5f
.ends
.subckt other A B
C9 A B 9f
.ends
"""


def totals(text, name="lw_array"):
    """Each net's capacitance inside subcircuit `name`, in F."""
    total = defaultdict(float)
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == name
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "cC":
            for net in fields[1:3]:
                total[net.lower()] += value(fields[3])
    return dict(total)


def test_own_couplings_stay_and_inner_ones_go_to_vss():
    text, kept, split = ground_couplings.ground(SMALL)
    assert "C0 RBL0 RWL0 1f" in text
    assert "C1a RBL0 VSS 2f" in text and "C1b xc0_0_s VSS 2f" in text
    assert "C2a xc0_0_s VSS 3f" in text and "C2b xc1_0_sb VSS 3f" in text
    assert "C4a net_1_2 VSS 5f" in text and "C4b REPL VSS 5f" in text
    assert "C3 RBL0 VSS 4f" in text
    assert (kept, split) == (2, 3)


def test_other_subcircuits_are_untouched():
    text, _kept, _split = ground_couplings.ground(SMALL)
    assert "C9 A B 9f" in text


def test_every_net_keeps_its_total():
    before = totals(SMALL)
    after = totals(ground_couplings.ground(SMALL)[0])
    for net, c in before.items():
        if net != "vss":
            assert after[net] == pytest.approx(c)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        ground_couplings.ground(SMALL.replace("lw_array", "lw_other"))


def test_short_capacitor_line_fails():
    with pytest.raises(ValueError):
        ground_couplings.ground(SMALL.replace("C3 RBL0 VSS 4f", "C3 RBL0 VSS"))


def test_drawn_array_keeps_every_net_total():
    """make layout extracts the drawn array (signoff extract signoff/array.toml lw_array)."""
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make layout"
    text = EXTRACTED.read_text()
    grounded, kept, split = ground_couplings.ground(text)
    assert split > 0 and kept > 0
    before, after = totals(text), totals(grounded)
    for net, c in before.items():
        if net != "vss":
            assert after[net] == pytest.approx(c, rel=1e-9)
