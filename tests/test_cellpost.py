"""Tests of benches/cellpost.py on synthetic waves whose figures are known."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cellpost  # noqa: E402

VDD = 0.9
NS = 1e-9
T = np.linspace(0, 12 * NS, 12001)


def ramp(t_edge, before, after, width=0.05 * NS):
    """From `before` to `after` volts, centred on t_edge."""
    x = np.clip((T - t_edge) / width + 0.5, 0, 1)
    return before + (after - before) * x


def pulse(t_up, t_down, low=0.0, high=VDD):
    return ramp(t_up, low, high) + ramp(t_down, 0.0, low - high)


def write_file(path, waves):
    names = list(waves)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([waves[n] for n in names]), fmt="%.9e")


def run(bench, folder, capsys):
    code = cellpost.main(["cellpost.py", bench, str(folder)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# write_cell

def write_run(flip_at=2.3 * NS, flt=(2.6, 4.1), vvddc_low=0.80, half_low=0.70, falls_back=False):
    """Word line 2.0 to 10.0 ns, REPL 0.1 ns behind it; S crosses SB at flip_at (None: never)."""
    s = np.zeros_like(T)
    sb = np.full_like(T, VDD)
    if flip_at is not None:
        s = ramp(flip_at, 0.0, VDD, 0.2 * NS)
        sb = ramp(flip_at, VDD, 0.0, 0.2 * NS)
        if falls_back:
            s = s + ramp(10.5 * NS, 0.0, -VDD, 0.2 * NS)
            sb = sb + ramp(10.5 * NS, 0.0, VDD, 0.2 * NS)
    dip = VDD - (VDD - vvddc_low) * np.exp(-(((T - 3.0 * NS) / (0.3 * NS)) ** 2))
    half_sb = VDD - (VDD - half_low) * np.exp(-(((T - 3.0 * NS) / (0.3 * NS)) ** 2))
    return {
        "time": T, "v(vdd)": np.full_like(T, VDD),
        "wwl": pulse(2.0 * NS, 10.0 * NS), "repl": pulse(2.1 * NS, 9.9 * NS),
        "flt": pulse(flt[0] * NS, flt[1] * NS) if flt else np.zeros_like(T),
        "vvddc": dip, "xcell.s": s, "xcell.sb": sb,
        "xhalf.s": np.zeros_like(T), "xhalf.sb": half_sb,
    }


def write_case(tmp_path, float_run, fixed_run):
    write_file(tmp_path / "write_float.txt", float_run)
    write_file(tmp_path / "write_fixed.txt", fixed_run)
    return tmp_path


def test_write_known_figures(tmp_path, capsys):
    folder = write_case(tmp_path, write_run(flip_at=2.3 * NS),
                        write_run(flip_at=2.5 * NS, flt=None, vvddc_low=0.85))
    code, f = run("write_cell", folder, capsys)
    assert code == 0
    assert f["t_flip_ns"] == pytest.approx(0.3, abs=0.01)
    assert f["t_flip_fixed_ns"] == pytest.approx(0.5, abs=0.01)
    assert f["window_ns"] == pytest.approx(8.0, abs=0.01)
    assert f["flt_start_ns"] == pytest.approx(0.6, abs=0.01)
    assert f["flt_width_ns"] == pytest.approx(1.5, abs=0.01)
    assert f["flt_end_margin_ns"] == pytest.approx(5.9, abs=0.01)
    assert f["repl_lag_ns"] == pytest.approx(0.1, abs=0.01)
    assert f["vvddc_min_v"] == pytest.approx(0.80, abs=0.002)
    assert f["vvddc_min_fixed_v"] == pytest.approx(0.85, abs=0.002)
    assert f["half_margin_v"] == pytest.approx(0.70, abs=0.002)
    # a 0.2 ns ramp centred on the flip: S reaches 90 % and SB 10 % 0.08 ns after it
    assert f["t_regen_ns"] == pytest.approx(0.08, abs=0.005)
    assert f["write_ok"] == 1


def test_write_that_never_flips_gets_the_window(tmp_path, capsys):
    folder = write_case(tmp_path, write_run(flip_at=None), write_run(flip_at=None, flt=None))
    code, f = run("write_cell", folder, capsys)
    assert code == 0
    assert f["t_flip_ns"] == pytest.approx(8.0, abs=0.01)
    assert f["t_flip_fixed_ns"] == pytest.approx(8.0, abs=0.01)
    assert f["write_ok"] == 0


def test_write_that_falls_back_after_the_word_line_gets_the_window(tmp_path, capsys):
    folder = write_case(tmp_path, write_run(flip_at=2.3 * NS, falls_back=True),
                        write_run(flip_at=2.3 * NS, flt=None))
    code, f = run("write_cell", folder, capsys)
    assert code == 0
    assert f["t_flip_ns"] == pytest.approx(8.0, abs=0.01)
    assert f["t_flip_fixed_ns"] == pytest.approx(0.3, abs=0.01)
    assert f["write_ok"] == 0


def test_write_takes_the_last_crossing(tmp_path, capsys):
    # S crosses SB at 2.3 ns, falls back at 2.9 ns and crosses again at 3.5 ns
    run_float = write_run()
    s = ramp(2.3 * NS, 0.0, VDD) - ramp(2.9 * NS, 0.0, VDD) + ramp(3.5 * NS, 0.0, VDD)
    run_float["xcell.s"], run_float["xcell.sb"] = s, VDD - s
    folder = write_case(tmp_path, run_float, write_run(flt=None))
    code, f = run("write_cell", folder, capsys)
    assert code == 0
    assert f["t_flip_ns"] == pytest.approx(1.5, abs=0.01)


def test_write_float_that_moves_with_its_enable_low_fails(tmp_path, capsys):
    folder = write_case(tmp_path, write_run(), write_run())
    code, f = run("write_cell", folder, capsys)
    assert code == 1 and f == {}


def test_write_missing_or_garbled_input_fails(tmp_path, capsys):
    write_file(tmp_path / "write_float.txt", write_run())
    code, f = run("write_cell", tmp_path, capsys)
    assert code == 1 and f == {}
    shutil.copy(ROOT / "tests" / "cases" / "cellpost_garbled.txt", tmp_path / "write_fixed.txt")
    code, f = run("write_cell", tmp_path, capsys)
    assert code == 1 and f == {}


# read_column

def read_run(so_at=3.5, q_at=4.0, dips=((8.0, 0.80),), outside_dip=0.3):
    """RWL0 2.0 to 5.0 ns (SO rises at so_at), RWL1 6.0 to 11.0 ns; RBL dips as listed."""
    rbl = np.full_like(T, VDD)
    if so_at is not None:
        rbl = rbl - pulse(2.5 * NS, 5.5 * NS, 0.0, VDD)
    for t_dip, low in dips:
        rbl = rbl - (VDD - low) * np.exp(-(((T - t_dip * NS) / (0.5 * NS)) ** 2))
    # a deeper dip outside the second window, which the margin must not see
    rbl = rbl - outside_dip * np.exp(-(((T - 11.8 * NS) / (0.1 * NS)) ** 2))
    so = pulse(so_at * NS, 5.3 * NS) if so_at is not None else np.zeros_like(T)
    q = pulse(q_at * NS, 6.5 * NS) if so_at is not None else np.zeros_like(T)
    return {"time": T, "vdd": np.full_like(T, VDD), "rwl0": pulse(2.0 * NS, 5.0 * NS),
            "rwl1": pulse(6.0 * NS, 11.0 * NS), "qle": pulse(1.5 * NS, 5.4 * NS)
            + pulse(5.8 * NS, 11.4 * NS), "rbl": rbl, "xcr.so": so, "q": q}


def sweep(trips, ascending=True):
    """SO against an RBL sweep: high below the lowest trip, and crossing at each listed trip."""
    rbl = np.linspace(0, VDD, 91) if ascending else np.linspace(VDD, 0, 91)
    so = np.full_like(rbl, VDD)
    for k, trip in enumerate(sorted(trips)):
        so = np.where(rbl > trip, VDD if k % 2 else 0.0, so)
    return {"v(rbl)": rbl, "v(xcr.so)": so}


def read_case(tmp_path, cycles, trip_sweep):
    write_file(tmp_path / "read_cycles.txt", cycles)
    write_file(tmp_path / "read_trip.txt", trip_sweep)
    return tmp_path


def test_read_known_figures(tmp_path, capsys):
    folder = read_case(tmp_path, read_run(dips=((7.0, 0.80), (9.0, 0.85))), sweep([0.605]))
    code, f = run("read_column", folder, capsys)
    assert code == 0
    assert f["t_read_ns"] == pytest.approx(1.5, abs=0.01)
    assert f["t_so_q_ns"] == pytest.approx(0.5, abs=0.01)
    assert f["rbl_high_min_v"] == pytest.approx(0.80, abs=0.002)
    assert f["sense_trip_v"] == pytest.approx(0.605, abs=0.002)
    assert f["rbl_margin_v"] == pytest.approx(0.195, abs=0.004)
    assert f["q_ok"] == 1


@pytest.mark.parametrize("dips", [((7.0, 0.80), (9.0, 0.85)), ((7.0, 0.85), (9.0, 0.80))])
def test_read_takes_the_lowest_rbl_inside_the_window(tmp_path, capsys, dips):
    folder = read_case(tmp_path, read_run(dips=dips), sweep([0.6]))
    code, f = run("read_column", folder, capsys)
    assert code == 0
    assert f["rbl_high_min_v"] == pytest.approx(0.80, abs=0.002)


@pytest.mark.parametrize("ascending", [True, False])
def test_read_takes_the_highest_trip(tmp_path, capsys, ascending):
    folder = read_case(tmp_path, read_run(), sweep([0.40, 0.50, 0.70], ascending))
    code, f = run("read_column", folder, capsys)
    assert code == 0
    assert f["sense_trip_v"] == pytest.approx(0.70, abs=0.006)


def test_read_that_never_comes_right_gets_the_window(tmp_path, capsys):
    folder = read_case(tmp_path, read_run(so_at=None), sweep([0.6]))
    code, f = run("read_column", folder, capsys)
    assert code == 0
    assert f["t_read_ns"] == pytest.approx(3.0, abs=0.01)
    assert "t_so_q_ns" not in f
    assert f["q_ok"] == 0


def test_read_whose_q_is_late_for_the_latch_gets_the_window(tmp_path, capsys):
    # SO rises in time but Q only after QLE has closed at 5.4 ns
    folder = read_case(tmp_path, read_run(so_at=3.5, q_at=5.6), sweep([0.6]))
    code, f = run("read_column", folder, capsys)
    assert code == 0
    assert f["t_read_ns"] == pytest.approx(3.0, abs=0.01)
    assert f["q_ok"] == 0


def test_read_missing_or_garbled_input_fails(tmp_path, capsys):
    write_file(tmp_path / "read_cycles.txt", read_run())
    code, f = run("read_column", tmp_path, capsys)
    assert code == 1 and f == {}
    shutil.copy(ROOT / "tests" / "cases" / "cellpost_garbled.txt", tmp_path / "read_trip.txt")
    code, f = run("read_column", tmp_path, capsys)
    assert code == 1 and f == {}
