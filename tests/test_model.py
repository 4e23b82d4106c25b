"""Tests of the macro's model (rtl/lw_rf16x16_model.sv) and of the model bench's own measurements
(benches/model_access.py)."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_access  # noqa: E402


# ---------------------------------------------------------------- the model in Icarus

@pytest.fixture(scope="module")
def contract_lines(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the path")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"),
                    str(ROOT / "rtl" / "lw_rf16x16_model.sv"),
                    str(ROOT / "tests" / "cases" / "model_contract_tb.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], check=True, capture_output=True,
                         text=True).stdout
    return {line.split()[0]: line.split()[1:] for line in out.splitlines()
            if line and not line.startswith(" ") and not line.startswith("/")}


def test_read_comes_at_the_sum_of_the_block_terms(contract_lines):
    # 1.0 + 0.5 + 20 fF x (1.2 - 0.8) V / 10 uA + 0.3 + 0.2
    assert contract_lines["read"] == ["1234", "2.800"]


def test_wake_read_counts_from_sleep_falling_and_adds_the_rails(contract_lines):
    # SLEEP falls 0.3 ns after CLK rising: 0.3 + 2.8 + 0.4
    assert contract_lines["wake"] == ["beef", "3.500"]


def test_retention_entered_and_left_in_order_keeps_the_data(contract_lines):
    assert contract_lines["retention_read"] == ["1234"]
    assert contract_lines["breaks_before"] == ["0"]


@pytest.mark.parametrize("case", ["rise_after_write", "rise_clk_high", "late_fall", "ret_early",
                                  "ret_late_exit", "ret_exit_short"])
def test_each_break_of_the_contract_makes_q_unknown(contract_lines, case):
    assert contract_lines[case] == ["xxxx"]


@pytest.mark.parametrize("case", ["written_word", "late_fall_word", "sleep_unknown_word",
                                  "clk_unknown_word", "write_in_retention", "vddr_low_word"])
def test_a_break_makes_the_words_it_can_write_unknown(contract_lines, case):
    assert contract_lines[case] == ["xxxx"]


@pytest.mark.parametrize("case, word", [("other_word", "beef"), ("ret_early_word", "beef"),
                                        ("retention_other_word", "1234")])
def test_a_break_leaves_the_words_it_cannot_write(contract_lines, case, word):
    assert contract_lines[case] == [word]


def test_every_break_is_counted(contract_lines):
    # the unknown SLEEP is reported as it changes and again at CLK rising
    assert contract_lines["breaks_after"] == ["11"]


def test_q_is_unknown_from_the_latch_opening_to_the_access_time(contract_lines):
    assert contract_lines["before_open"] == ["beef"]
    assert contract_lines["window"] == ["xxxx"]
    assert contract_lines["valid"] == ["1234"]


def test_each_supply_current_is_given_apart(contract_lines):
    # periphery 16 (0.2 + 0.3) + 4 + 2 = 14 nA; standby 14 + 256 x 0.05
    # retention VDD: 14 + 16 x 0.1 + 256 x 0.001; VDDR: 256 x 0.02 - 16 x 0.1
    assert contract_lines["currents"] == ["26.800", "15.856", "3.520", "21.139"]


def test_retention_defaults_are_the_tt_block_runs(contract_lines):
    # 256 x 0.01246 - 16 x 0.02625 nA from VDDR
    assert contract_lines["default_retention"] == ["0.786400", "2.769760"]


def test_a_read_cycle_costs_an_idle_cycle_and_its_own_charge(contract_lines):
    # (200 + 100 + 2 x (20 + 20)) fF x 1.2^2 V^2
    assert contract_lines["energy"] == ["0.5472"]


# ---------------------------------------------------------------- the bench's measurements

def test_effective_current_of_a_constant_current_is_that_current():
    rows = [(v / 100, 5e-6) for v in range(0, 121)]
    assert model_access.effective_current(rows, 0.8, 1.2) == pytest.approx(5e-6)


def test_effective_current_of_a_linear_current_is_its_log_mean():
    # I = g V: t / C = ln(v_high / v_low) / g, so I_eff = (v_high - v_low) g / ln(v_high / v_low)
    g = 1e-5
    rows = [(v / 1000, g * v / 1000) for v in range(0, 1201)]
    expect = (1.2 - 0.6) * g / __import__("math").log(1.2 / 0.6)
    assert model_access.effective_current(rows, 0.6, 1.2) == pytest.approx(expect, rel=1e-4)


def test_effective_current_takes_only_the_swing_between_trip_and_vdd():
    low_outside = [(0.1, 1e-9), (0.2, 1e-9)] + [(0.8 + k / 100, 4e-6) for k in range(41)]
    assert model_access.effective_current(low_outside, 0.8, 1.2) == pytest.approx(4e-6)


def test_a_current_that_does_not_discharge_fails():
    rows = [(0.8 + k / 100, 4e-6 if k != 20 else -1e-7) for k in range(41)]
    with pytest.raises(model_access.BenchError):
        model_access.effective_current(rows, 0.8, 1.2)


def test_too_few_points_fail():
    with pytest.raises(model_access.BenchError):
        model_access.effective_current([(0.9, 1e-6), (1.2, 1e-6)], 0.8, 1.2)


def test_measures_reads_every_name_and_fails_on_a_missing_one():
    out = "noise\nMEAS t_ctrl 9.75098E-10\nMEAS t_dec 2.01767e-10\nMEAS q_read\n"
    found = model_access.measures(out, ["t_ctrl", "t_dec"], "front")
    assert found == {"t_ctrl": pytest.approx(9.75098e-10), "t_dec": pytest.approx(2.01767e-10)}
    with pytest.raises(model_access.BenchError):
        model_access.measures(out, ["t_ctrl", "q_read"], "front")


def extraction(tmp_path):
    """A small extracted lw_array in Magic's form: flat devices X<n>, nets joined by '_'."""
    ports = ([f"RWL{r}" for r in range(16)] + [f"WWL{r}" for r in range(16)]
             + [f"{p}{c}" for p in ("RBL", "WBL", "WBLB", "VVDD") for c in range(16)]
             + ["REPL", "VDD", "VSS"])
    lines = ["* lw_array, extracted by Magic", ".subckt lw_array " + " ".join(ports),
             "X0 xc15_0_rx RWL15 RBL0 VSS sg13_lv_nmos w=0.38u l=0.13u",
             "X1 WBL0 WWL15 xc15_0_s VSS sg13_lv_nmos w=0.3u l=0.13u",
             "X2 xc3_0_rx RWL3 RBL0 VSS sg13_lv_nmos w=0.38u l=0.13u",
             "X3 xc3_5_rx RWL3 RBL5 VSS sg13_lv_nmos w=0.38u l=0.13u",
             "X4 WBL2 REPL net_1_2 VSS sg13_lv_nmos w=0.3u l=0.13u",
             "C0 RBL0 RWL15 1f", "C1 xc3_0_s RBL0 2f", "C2 xc3_5_s WBL5 3f",
             "C3 RBL0 VVDD0 4f", "C4 WBL0 WBLB0 5f", "C5 RWL3 RBL0 6f", ".ends"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_front_netlist_keeps_the_read_path_and_the_far_row_only(tmp_path):
    text = model_access.front_netlist(extraction(tmp_path))
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    names = [line.split()[0] for line in lines]
    assert ".subckt" in names and names.count(".ends") == 1
    assert {"XCTRL", "XSLP", "XDEC"} <= set(names)
    assert sum(n.startswith("XCR") for n in names) == 16
    assert not any(n.startswith("XCW") or n == "XARR" for n in names)
    # the far row's and the replica's devices, renamed apart from the macro's instances
    assert {"XA0", "XA1", "XA4"} <= set(names) and not {"XA2", "XA3"} & set(names)
    caps = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("CA")}
    assert caps["CA0"] == ["RBL0", "RWL15"]
    assert caps["CA1"] == ["VSS", "RBL0"] and caps["CA3"] == ["RBL0", "VDD"]
    assert "CA4" not in caps      # WBL0 and WBLB0 both parked low


def test_column_netlist_is_column_0_with_its_rbl_loads(tmp_path):
    lines = model_access.column_netlist(extraction(tmp_path)).splitlines()
    names = [line.split()[0] for line in lines]
    assert {"xa0", "xa1", "xa2"} <= set(names) and not {"xa3", "xa4"} & set(names)
    # every word line but the read word line of word 15 is held low
    assert lines[names.index("xa2")].split()[1:5] == ["xc3_0_rx", "vss", "rbl0", "vss"]
    caps = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("ca")}
    assert caps["ca0"] == ["rbl0", "rwl15"] and caps["ca5"] == ["vss", "rbl0"]
    assert caps["ca1"] == ["xc3_0_s", "rbl0"] and caps["ca3"] == ["rbl0", "vdd"]
    assert "ca2" not in caps and "ca4" not in caps
    assert "xcr rbl0 pchb qle q vdd vss lw_colread" in lines


def test_missing_extracted_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lw_decoder A\n.ends\n")
    with pytest.raises(model_access.BenchError):
        model_access.column_netlist(path)


def test_vectors_follow_the_transistors_sequence_with_its_preset_words():
    text = model_access.vectors().splitlines()
    meta = json.loads((ROOT / "benches" / "stim" / f"{model_access.SEQUENCE}.json").read_text())
    count, rise, expect, presets = text[0].split()
    assert int(presets) == len(meta["ic_words"]) == 16
    assert text[1:17] == [f"{w} {d}" for w, d in meta["ic_words"].items()]
    assert int(count) == len(meta["slots"]) == len(text) - 17
    measure = next(r for r in meta["reads"] if r["tag"] == "measure")
    assert float(rise) == pytest.approx(measure["rise"] * 1e9)
    assert int(expect) == measure["expect"]
    kinds = [int(line.split()[0]) for line in text[17:]]
    assert kinds == [{"read": 1, "write": 2}.get(s["kind"], 0) for s in meta["slots"]]


def test_the_model_sequence_is_the_read_access_measurement_with_its_writes_preset():
    def load(name):
        return json.loads((ROOT / "benches" / "stim" / f"{name}.json").read_text())
    full, short = load("read_access"), load(model_access.SEQUENCE)
    measured = [next(r for r in m["reads"] if r["tag"] == t) for m in (full, short) for t in ("preset", "measure")]
    assert [(r["addr"], r["expect"]) for r in measured[:2]] == [(r["addr"], r["expect"]) for r in measured[2:]]
    written = {w["addr"]: w["data"] for w in full["writes"]}
    assert all(short["ic_words"][str(a)] == d for a, d in written.items())


def test_model_params_scale_to_the_model_units():
    p = {"corner": "tt", "vdd": 1.2, "t_ctrl": 1e-9, "t_dec": 2e-10, "c_rbl": 1.8e-14,
         "v_trip": 0.83, "i_read": 4.3e-5, "t_sense": 2.5e-10, "t_out": 1.5e-10, "t_rail": 1.4e-10,
         "i_cell0": 4e-11, "i_cell1": 6e-11, "i_cr0": 2e-10, "i_cr1": 3e-10, "i_cw0": 1e-10,
         "i_cw1": 3e-10, "i_ctrl_asleep": 4.6e-9, "i_dec": 2.4e-9, "q_read": -1.56e-12,
         "q_idle": -1.44e-12}
    p.update(RETENTION)
    p.update(model_access.energy_terms(p))
    text = model_access.model_params(p)
    for item in (".T_CTRL_NS(1)", ".C_RBL_FF(18)", ".I_READ_UA(43)", ".I_CELL_NA(0.05)",
                 ".I_COLREAD_NA(0.25)", ".I_COLWRITE_NA(0.2)", ".C_READ_FF(100)", ".C_IDLE_FF(600)",
                 ".T_RET_EXIT_NS(0.8)", ".I_CELL_RET_NA(0.0125)", ".I_BULK_RET_NA(0.005)",
                 ".I_HEADER_RET_NA(0.025)", "`define LW_MODEL_VDDR 0.6\n"):
        assert item in text


# retention terms as the block runs give them, each stored value apart
RETENTION = {"vddr": 0.6, "t_ret_exit": 0.8e-9, "i_cell_ret0": 12e-12, "i_cell_ret1": 13e-12,
             "i_bulk_ret0": 2e-12, "i_bulk_ret1": 8e-12, "i_header_ret0": 25e-12,
             "i_header_ret1": 25e-12}


def test_the_model_bench_gives_each_supply_in_retention_and_the_power(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the path")
    p = {"corner": "tt", "vdd": 1.2, "t_ctrl": 1e-9, "t_dec": 2e-10, "c_rbl": 1.8e-14,
         "v_trip": 0.83, "i_read": 4.3e-5, "t_sense": 2.5e-10, "t_out": 1.5e-10, "t_rail": 1.4e-10,
         "i_cell0": 4e-11, "i_cell1": 6e-11, "i_cr0": 2e-10, "i_cr1": 3e-10, "i_cw0": 1e-10,
         "i_cw1": 3e-10, "i_ctrl_asleep": 4.6e-9, "i_dec": 2.4e-9, "c_read": 1e-13, "c_idle": 2e-13}
    p.update(RETENTION)
    (tmp_path / "model_params.svh").write_text(model_access.model_params(p))
    figures = model_access.run_model(tmp_path)
    # periphery 16 (0.25 + 0.2) + 4.6 + 2.4 = 14.2 nA; VDD adds 16 x 0.025 + 256 x 0.005,
    # VDDR draws 256 x 0.0125 less 16 x 0.025
    assert figures["t_ret_exit_model_ns"] == pytest.approx(0.8)
    assert figures["i_ret_vdd_model_na"] == pytest.approx(15.88)
    assert figures["i_ret_vddr_model_na"] == pytest.approx(2.8)
    assert figures["p_ret_model_nw"] == pytest.approx(1.2 * 15.88 + 0.6 * 2.8)


def test_corner_vddr_comes_from_the_header_and_fails_without_it(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot\n.temp 125\n.param vdd=1.32\n.param vddr=0.66\n")
    assert model_access.corner_vddr(header) == pytest.approx(0.66)
    header.write_text("* ff_hot\n.param vdd=1.32\n")
    with pytest.raises(model_access.BenchError):
        model_access.corner_vddr(header)


def test_retention_column_leaves_its_vvdd_free(tmp_path):
    lines = model_access.retention_column_netlist(extraction(tmp_path))
    names = [line.split()[0] for line in lines]
    assert {"xa0", "xa1", "xa2"} <= set(names) and not {"xa3", "xa4"} & set(names)
    # every word line low, RBL0 kept for its source
    assert lines[names.index("xa0")].split()[1:5] == ["xc15_0_rx", "vss", "rbl0", "vss"]
    caps = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("ca")}
    assert caps["ca3"] == ["rbl0", "vvdd0"]
    assert caps["ca1"] == ["xc3_0_s", "rbl0"] and "ca2" not in caps


def test_lines_of_takes_named_statements_and_fails_on_a_missing_one(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lw_colwrite D VVDDc VDD VSS\nXMPH VVDDc FLT VDD VDD sg13_lv_pmos w=1u\n"
                    "+ l=0.13u\nXMNR VRET RETI VVDDc VSS sg13_lv_nmos w=0.15u l=0.13u\n.ends\n"
                    ".subckt other A\nXMNC A A A A sg13_lv_nmos\n.ends\n")
    assert model_access.lines_of(path, "lw_colwrite", ["XMNR", "XMPH"]) == [
        "XMNR VRET RETI VVDDc VSS sg13_lv_nmos w=0.15u l=0.13u",
        "XMPH VVDDc FLT VDD VDD sg13_lv_pmos w=1u l=0.13u"]
    with pytest.raises(model_access.BenchError):
        model_access.lines_of(path, "lw_colwrite", model_access.COLUMN_SUPPLY)


def test_a_read_is_its_two_cycles_less_two_idle_cycles():
    terms = model_access.energy_terms({"vdd": 1.2, "q_read": -1.56e-12, "q_idle": -1.44e-12})
    assert terms["c_read"] == pytest.approx(100e-15)
    assert terms["c_idle"] == pytest.approx(600e-15)


def test_energy_windows_hold_the_read_with_its_next_cycle_and_two_idle_cycles():
    meta = json.loads((ROOT / "benches" / "stim" / "model_front.json").read_text())
    windows = model_access.energy_windows(meta)
    read = next(r for r in meta["reads"] if r["tag"] == "awake")
    asleep = next(s for s in meta["slots"] if s["tag"] == "asleep")
    assert windows["q_read"] == pytest.approx((read["start"], read["start"] + 40e-9))
    # SLEEP rises 1 ns into the sleep slot, after the read's window ends
    assert windows["q_read"][1] == pytest.approx(asleep["start"])
    idles = [s for s in meta["slots"] if s["tag"] == "idle"]
    assert windows["q_idle"] == pytest.approx((idles[0]["start"], idles[0]["start"] + 40e-9))
    assert windows["q_idle"][1] == pytest.approx(read["start"])


def test_energy_windows_refuse_an_idle_cycle_missing():
    meta = json.loads((ROOT / "benches" / "stim" / "model_front.json").read_text())
    meta["slots"] = [s for s in meta["slots"] if s["tag"] != "idle"][:1] + meta["slots"][2:]
    with pytest.raises(model_access.BenchError):
        model_access.energy_windows(meta)


def test_rbl_term_error_is_signed_against_the_column_read():
    # 20 fF x 0.4 V / 10 uA = 0.8 ns against 1.0 ns simulated: 20 % short
    t_rbl, error = model_access.rbl_term({"c_rbl": 20e-15, "vdd": 1.2, "v_trip": 0.8,
                                          "i_read": 10e-6, "t_rbl_sim": 1e-9})
    assert t_rbl == pytest.approx(0.8e-9)
    assert error == pytest.approx(-20.0)
