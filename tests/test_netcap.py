"""Tests of doc/netcap.py on a small made-up extraction."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import netcap  # noqa: E402

CASE = ROOT / "tests" / "cases" / "netcap_small.spice"


def test_each_net_sums_its_ground_and_coupling_parts():
    caps = netcap.capacitances(CASE.read_text())
    assert caps["a"] == pytest.approx(2.5e-15)
    assert caps["b"] == pytest.approx(3.5e-15)
    assert caps["vss"] == pytest.approx(5.0e-15)


def test_main_prints_ff_in_the_order_asked(capsys):
    assert netcap.main(["netcap", str(CASE), "B", "A"]) == 0
    assert capsys.readouterr().out == "B 3.50\nA 2.50\n"


def test_unknown_net_and_garbled_value_fail(tmp_path, capsys):
    assert netcap.main(["netcap", str(CASE), "A", "Z"]) == 1
    bad = tmp_path / "bad.spice"
    bad.write_text("Cw0 A VSS 2xf\n")
    with pytest.raises(ValueError):
        netcap.capacitances(bad.read_text())
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert netcap.main(["netcap", str(empty), "A"]) == 1
