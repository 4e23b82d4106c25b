"""Tests of doc/sweeps.py on made-up sweep folders."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import sweeps  # noqa: E402

CORNERS = sweeps.corner_table()
POINTS = ROOT / "doc" / "sweeps" / "transistor_points.csv"


def log_text(t_model, t_wake, standby, energy):
    figures = {name: 1.0 for name in sweeps.FIGURES}
    figures.update(t_model_ns=t_model, t_wake_model_ns=t_wake, i_standby_model_na=standby,
                   e_read_model_pj=energy)
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def add_run(out, name, text=None):
    folder = out / "spec" / "model_access" / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)
    return folder


def table_rows(path):
    return [line for line in path.read_text().splitlines() if line.startswith("| ")][1:]


# tables

def test_tables_value_by_value(tmp_path):
    add_run(tmp_path, "tt_temp_27.0_vdd_1.2", log_text(1.78058, 1.9, 24.7171, 0.41234))
    add_run(tmp_path, "ss_cold_temp_-40.0_vdd_0.9", log_text(5.225, 5.61654, 0.701793, 0.586731))
    add_run(tmp_path, "ff_hot_temp_125.0_vdd_1.32",
            "model_access: iverilog: model_access_tb.sv:16: error | elaboration\n"
            "2 error(s) during elaboration.\n")
    sweeps.write_tables(tmp_path, tmp_path / "doc")

    access = (tmp_path / "doc" / "access.md").read_text().splitlines()
    assert access[0] == sweeps.HEADLINE
    assert table_rows(tmp_path / "doc" / "access.md") == [
        "| tt | 27 | 1.2 | 1.781 | 1.9 | 0.4123 | ok |",
        "| ss | -40 | 0.9 | 5.225 | 5.617 | 0.5867 | ok |",
        "| ff | 125 | 1.32 |  |  |  | failed: model_access: iverilog: model_access_tb.sv:16: "
        "error \\| elaboration |",
    ]
    assert "ss_cold corner, so res and cap are at wcs" in access[-1]
    assert "ff_hot corner, so res and cap are at bcs" in access[-1]

    standby = (tmp_path / "doc" / "standby.md").read_text().splitlines()
    assert standby[0] == sweeps.HEADLINE
    assert table_rows(tmp_path / "doc" / "standby.md") == [
        "| tt | 27 | 1.2 | 24.72 | ok |",
        "| ss | -40 | 0.9 | 0.7018 | ok |",
        "| ff | 125 | 1.32 |  | failed: model_access: iverilog: model_access_tb.sv:16: "
        "error \\| elaboration |",
    ]


def test_rows_sort_by_number_not_by_name(tmp_path):
    # names sort 125 before 27 and 0.9 before 1.2; ff_hot before tt, unlike the corner order
    for name in ("tt_temp_125.0_vdd_0.9", "tt_temp_27.0_vdd_1.2", "tt_temp_27.0_vdd_0.9",
                 "tt_temp_-40.0_vdd_1.32", "ff_hot_temp_27.0_vdd_1.2"):
        add_run(tmp_path, name, log_text(1.0, 2.0, 3.0, 4.0))
    runs = sweeps.read_sweep(tmp_path, CORNERS)
    assert [(r.corner, r.temp, r.vdd) for r in runs] == [
        ("tt", -40.0, 1.32), ("tt", 27.0, 0.9), ("tt", 27.0, 1.2), ("tt", 125.0, 0.9),
        ("ff_hot", 27.0, 1.2)]


def test_failed_runs_are_kept(tmp_path):
    add_run(tmp_path, "tt_temp_27.0_vdd_0.9")
    add_run(tmp_path, "tt_temp_27.0_vdd_1.08", "")
    add_run(tmp_path, "tt_temp_27.0_vdd_1.2", "t_ctrl_ns = 2.2855\nt_dec_ns = 0.661168\n")
    add_run(tmp_path, "tt_temp_27.0_vdd_1.32",
            log_text(1.0, 2.0, 3.0, 4.0) + "model_access: model run failed, see model.log\n")
    runs = sweeps.read_sweep(tmp_path, CORNERS)
    assert [r.error for r in runs] == [
        "no command.log",
        "command.log holds no figures and no error line",
        "command.log lacks " + ", ".join(sweeps.FIGURES[2:]),
        "model_access: model run failed, see model.log",
    ]
    sweeps.write_tables(tmp_path, tmp_path / "doc")
    assert len(table_rows(tmp_path / "doc" / "access.md")) == 4


@pytest.mark.parametrize("name, text", [
    ("tt_vdd_1.2", None),
    ("tt_temp_27.0", None),
    ("xx_temp_27.0_vdd_1.2", None),
    ("tt_temp_27.0_vdd_1.2v", None),
    ("tt_temp_27.0_vdd_1.2", "t_model_ns = 1.2ns\n"),
    ("tt_temp_27.0_vdd_1.2", "t_model_ns = nan\n"),
    ("tt_temp_27.0_vdd_1.2", "t_model_ns = 1.2\nt_model_ns = 1.3\n"),
])
def test_unreadable_sweep_fails(tmp_path, capsys, name, text):
    add_run(tmp_path, name, text if text is not None else log_text(1.0, 2.0, 3.0, 4.0))
    with pytest.raises(sweeps.SweepError):
        sweeps.read_sweep(tmp_path, CORNERS)
    assert sweeps.main(["sweeps.py", "tables", str(tmp_path), str(tmp_path / "doc")]) == 1
    assert "sweeps:" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "access.md").exists()


def test_empty_or_missing_sweep_fails(tmp_path):
    assert sweeps.main(["sweeps.py", "tables", str(tmp_path), str(tmp_path / "doc")]) == 1
    (tmp_path / "spec" / "model_access").mkdir(parents=True)
    assert sweeps.main(["sweeps.py", "tables", str(tmp_path), str(tmp_path / "doc")]) == 1


def test_same_point_twice_fails(tmp_path):
    add_run(tmp_path, "tt_temp_27.0_vdd_1.2", log_text(1.0, 2.0, 3.0, 4.0))
    add_run(tmp_path, "tt_temp_27_vdd_1.20", log_text(1.0, 2.0, 3.0, 4.0))
    with pytest.raises(sweeps.SweepError):
        sweeps.read_sweep(tmp_path, CORNERS)


# transistor points

def test_points_file_reads():
    points = sweeps.read_points(POINTS, CORNERS)
    access = {p.corner for p in points if p.figure == "t_access"}
    assert access == {"tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"}
    assert {(p.figure, p.corner) for p in points if p.figure != "t_access"} == {
        ("t_wake", "ss_cold"), ("standby", "tt"), ("standby", "ff_hot")}
    assert all(p.value > 0 and p.run for p in points)


@pytest.mark.parametrize("row", [
    "t_access,ss_cold,0.9,-40,5.406",
    "t_access,ss_cold,0.9,-40,5.406,CI,extra",
    "t_access,ss_cold,0.9,-40,5.4o6,CI",
    "t_access,ss_cold,0.9 V,-40,5.406,CI",
    "t_read,ss_cold,0.9,-40,5.406,CI",
    "t_access,ss,0.9,-40,5.406,CI",
    "standby,tt,1.2,27,0,CI",
    "t_access,ss_cold,0.9,-40,5.406,",
])
def test_garbled_point_fails(tmp_path, row):
    path = tmp_path / "points.csv"
    path.write_text(",".join(sweeps.POINT_FIELDS) + "\nstandby,tt,1.2,27,24.7,CI\n" + row + "\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_points(path, CORNERS)


def test_points_header_checked(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text("figure,corner,temp,vdd,value,run\nstandby,tt,27,1.2,24.7,CI\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_points(path, CORNERS)


# figures

def full_sweep(out, skip=()):
    for k, corner in enumerate(CORNERS):
        for temp in (-40.0, 27.0, 125.0):
            for vdd in (0.9, 1.08, 1.2, 1.32):
                name = f"{corner}_temp_{temp}_vdd_{vdd}"
                if (corner, vdd) in skip:
                    continue
                text = log_text(2.0 / vdd + k, 2.2 / vdd + k, 10.0 * (k + 1) * (temp + 50), 0.5)
                if corner == "sf_cold" and temp == 125.0 and vdd == 1.08:
                    text = "model_access: ngspice front failed (exit 1), see front.log\n"
                add_run(out, name, text)


def test_plots_written(tmp_path, capsys):
    full_sweep(tmp_path)
    img = tmp_path / "img"
    assert sweeps.main(["sweeps.py", "plots", str(tmp_path), str(POINTS), str(img)]) == 0
    assert "60 runs, 1 failed" in capsys.readouterr().out
    for name in ("model_access.png", "model_standby.png"):
        assert (img / name).read_bytes()[:4] == b"\x89PNG"


def test_point_off_the_sweep_fails(tmp_path):
    full_sweep(tmp_path)
    path = tmp_path / "points.csv"
    header = ",".join(sweeps.POINT_FIELDS)
    path.write_text(header + "\nt_access,ss_cold,0.9,40,5.406,CI\n")
    assert sweeps.main(["sweeps.py", "plots", str(tmp_path), str(path), str(tmp_path)]) == 1
    path.write_text(header + "\nstandby,tt,1.32,27,24.7,CI\n")
    assert sweeps.main(["sweeps.py", "plots", str(tmp_path), str(path), str(tmp_path)]) == 1


def test_standby_line_needs_its_vdd(tmp_path):
    full_sweep(tmp_path, skip=[("ff_hot", 1.32)])
    assert sweeps.main(["sweeps.py", "plots", str(tmp_path), str(POINTS), str(tmp_path)]) == 1
