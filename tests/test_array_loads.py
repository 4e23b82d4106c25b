"""Tests of benches/array_loads.py, and the committed loads held to the drawn array's extraction."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import array_loads  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "lw_array.spice"


def synthetic(extra=""):
    """An lw_array extraction with 1 fF on every net of a kind, and the pairs the loads split."""
    lines = [".subckt lw_array RBL0 VVDD0", "X0 a b c VSS sg13_lv_nmos w=0.2u l=0.13u"]
    n = 0
    for c in range(array_loads.COLUMNS):
        for net in ("RBL", "WBL", "WBLB", "VVDD"):
            lines.append(f"C{n} {net}{c} VSS 1f")
            n += 1
        lines.append(f"C{n} RBL{c} VVDD{c} 0.5f")
        n += 1
    for r in range(array_loads.ROWS):
        for net in ("RWL", "WWL"):
            lines.append(f"C{n} {net}{r} VSS 2f")
            n += 1
    lines += [f"C{n} REPL VSS 3f", extra, ".ends lw_array", ".subckt other A", "C9 A 0 9f",
              ".ends other"]
    return "\n".join(lines)


def test_loads_split_rbl_and_vvdd_at_their_coupling():
    found = array_loads.loads(array_loads.subckt_caps(synthetic()))
    assert found["c_rbl_vvdd"] == pytest.approx(0.5e-15)
    assert found["c_rbl_rest"] == pytest.approx(1e-15)
    assert found["c_vvdd_rest"] == pytest.approx(1e-15)
    assert found["c_wbl"] == pytest.approx(1e-15)
    assert found["c_rwl"] == pytest.approx(2e-15)
    assert found["c_repl"] == pytest.approx(3e-15)


def test_heaviest_net_of_a_kind_wins():
    found = array_loads.loads(array_loads.subckt_caps(synthetic("C999 WBL7 RWL3 4f")))
    assert found["c_wbl"] == pytest.approx(5e-15)
    assert found["c_rwl"] == pytest.approx(6e-15)


def test_other_subcircuits_are_left_out():
    caps = array_loads.subckt_caps(synthetic())
    assert ("0", "a") not in caps


def test_missing_net_fails():
    text = synthetic().replace("C0 RBL0 VSS 1f", "").replace("RBL0 VVDD0 0.5f", "RBL1 VVDD1 0f")
    with pytest.raises(ValueError):
        array_loads.loads(array_loads.subckt_caps(text))


def test_unreadable_capacitor_fails():
    with pytest.raises(ValueError):
        array_loads.subckt_caps(synthetic("C998 RBL0 VSS"))


def test_committed_loads_match_the_extraction():
    """make pytest extracts the drawn array first (signoff extract signoff/array.toml lw_array)."""
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make array-loads"
    found = array_loads.loads(array_loads.subckt_caps(EXTRACTED.read_text()))
    expected = array_loads.text(found, "signoff extract signoff/array.toml lw_array")
    assert (ROOT / "benches" / "array_loads.sp").read_text() == expected
