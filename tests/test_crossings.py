"""Tests of doc/crossings.py on made-up logs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import crossings  # noqa: E402

LOG = ("read_access ss_cold temp=125.0: t_access_ns=5.31, read_ok=1\n"
       "row read_access, met on the schematic: 5.31 ns (at most 8) at ss_cold\n")


def test_figures_parsed_with_settings():
    values = crossings.figures(LOG, "read_access")
    assert values == {"t_access_ns": 5.31, "read_ok": 1.0}


def test_other_bench_line_is_not_taken():
    with pytest.raises(crossings.Unreadable):
        crossings.figures(LOG, "wake")


def test_garbled_value_fails():
    with pytest.raises(crossings.Unreadable):
        crossings.figures("wake ss_cold: t_wake_ns=5.6ns\n", "wake")


def test_table_rows_in_order(tmp_path):
    (tmp_path / "ss_hot_low.read_access.log").write_text(LOG)
    (tmp_path / "ff_hot_low.wake.log").write_text("wake ff_hot vdd=0.9: t_wake_ns=3.25\n")
    text = crossings.table(tmp_path)
    lines = text.splitlines()
    assert lines[2] == "| ff, 0.9 V, 125 C | wake | t_wake_ns 3.25 |"
    assert lines[3].startswith("| ss, 0.9 V, 125 C | read_access | t_access_ns 5.31")


def test_missing_folder_and_bad_name_fail(tmp_path):
    with pytest.raises(crossings.Unreadable):
        crossings.table(tmp_path)
    (tmp_path / "somewhere.read_access.log").write_text(LOG)
    with pytest.raises(crossings.Unreadable):
        crossings.table(tmp_path)
    assert crossings.main(["crossings.py", str(tmp_path)]) == 1
