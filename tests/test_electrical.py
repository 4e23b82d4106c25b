"""Tests of doc/electrical.py, the datasheet's electrical table."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import electrical  # noqa: E402

SPECS = {
    "read_access": {"name": "read_access", "figure": "read_access.t_access_ns", "max": 8,
                    "unit": "ns", "about": "Read access"},
    "hold_snm": {"name": "hold_snm", "figure": "hold_snm.snm_mv", "min": 120, "unit": "mV",
                 "about": "Hold SNM"},
    "standby_hot": {"name": "standby_hot", "figure": "standby.i_standby_na", "max": 12000,
                    "stretch": True},
}


def write_csv(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_table_gives_each_value_its_limit_source_and_status(tmp_path):
    values = electrical.read_values(write_csv(tmp_path / "v.csv", [
        "read_access,ss_cold,5.40628,ns,schematic", "hold_snm,fs_hot,118.2,mV,schematic"]))
    text = electrical.table(values, "CI run of commit 0000000", SPECS)
    lines = text.splitlines()
    assert "CI run of commit 0000000" in lines[0]
    assert lines[4] == ("| read_access | Read access | <= 8 | ss_cold | 5.4063 | ns | "
                        f"{electrical.MACRO} | met |")
    assert lines[5].startswith("| hold_snm | Hold SNM | >= 120 | fs_hot | 118.2 | mV | schematic, one cell | unmet |")


@pytest.mark.parametrize("value, status", [(7.99, "met"), (8.01, "unmet")])
def test_a_max_row_is_met_only_at_or_below_its_limit(value, status):
    assert electrical.met(SPECS["read_access"], value) is (status == "met")


@pytest.mark.parametrize("value, status", [(119.9, "unmet"), (120.1, "met")])
def test_a_min_row_is_met_only_at_or_above_its_limit(value, status):
    assert electrical.met(SPECS["hold_snm"], value) is (status == "met")


def test_stretch_rows_say_so(tmp_path):
    values = electrical.read_values(write_csv(tmp_path / "v.csv", ["standby_hot,ff_hot,5050.8,nA,schematic"]))
    assert "| met (stretch) |" in electrical.table(values, "run", SPECS)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(electrical.TableError):
        electrical.read_values(write_csv(tmp_path / "v.csv", ["read_access,ss_cold,fast,ns,schematic"]))


def test_empty_or_foreign_file_fails(tmp_path):
    with pytest.raises(electrical.TableError):
        electrical.read_values(write_csv(tmp_path / "v.csv", []))
    other = tmp_path / "other.csv"
    other.write_text("a,b\n1,2\n")
    with pytest.raises(electrical.TableError):
        electrical.read_values(other)


def test_unknown_row_fails(tmp_path):
    values = electrical.read_values(write_csv(tmp_path / "v.csv", ["nokit_row,tt,1,ns,schematic"]))
    with pytest.raises(electrical.TableError):
        electrical.table(values, "run", SPECS)


def test_every_row_of_the_configuration_has_a_source():
    for name, spec in electrical.rows().items():
        assert spec["figure"].split(".")[0] in electrical.SOURCES, name


def test_every_sample_rows_share_one_line_with_their_span(tmp_path):
    specs = {"write_ok": {"figure": "write_cell.write_ok", "min": 1, "about": "Write"}}
    values = electrical.read_values(write_csv(tmp_path / "v.csv", [
        "write_ok,sf_cold sample 1,1,,schematic", "write_ok,sf_cold sample 2,0,,schematic",
        "write_ok,ss_cold sample 1,1,,schematic"]))
    lines = electrical.table(values, "run", specs).splitlines()[4:]
    assert len(lines) == 2
    assert "| sf_cold, every sample | 0 to 1 (2 samples) |" in lines[0] and lines[0].endswith("| unmet |")
    assert "| ss_cold, every sample | 1 |" in lines[1] and lines[1].endswith("| met |")


@pytest.mark.parametrize("order", [(371.45, 419.4), (419.4, 371.45)])
def test_a_statistic_gives_both_ends_on_one_line(tmp_path, order):
    values = electrical.read_values(write_csv(tmp_path / "v.csv", [
        f'hold_snm,"ss_cold, 3sigma of 100 samples",{v},mV,schematic' for v in order]))
    lines = electrical.table(values, "run", SPECS).splitlines()[4:]
    assert len(lines) == 1
    assert "| 371.45 (mean - 3 sigma), 419.4 (mean + 3 sigma) | mV |" in lines[0]
