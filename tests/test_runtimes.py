"""Tests of doc/runtimes.py on made-up run folders."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import runtimes  # noqa: E402

LOG = """Transient iterations = 4221
Transient timepoints = 906
Total analysis time (seconds) = 102.884
"""


def put(root, rel, text=LOG):
    (root / rel).mkdir(parents=True)
    (root / rel / "run.sp").write_text("deck\n")
    (root / rel / "run.log").write_text(text)


def test_parse_log_reads_the_three_figures():
    assert runtimes.parse_log(LOG) == {"cpu_s": 102.884, "steps": 906, "iterations": 4221}
    assert runtimes.parse_log("garbled\n") == {}


def test_parse_log_reads_a_dc_run():
    dc = "Total analysis time (seconds) = 0.0477\nTotal iterations = 1332\n"
    assert runtimes.parse_log(dc) == {"cpu_s": 0.0477, "iterations": 1332}


def test_table_has_a_row_per_run_and_the_total(tmp_path):
    put(tmp_path, "spec/read_access/ss_cold")
    put(tmp_path, "spec/wake/ss_cold", LOG.replace("102.884", "50.116"))
    text = runtimes.table(tmp_path)
    assert "| read_access | ss_cold | 1 | 0.120 | 906 | 4221 | 102.9 |" in text
    assert "| wake | ss_cold | 1 |" in text
    assert "Total CPU: 153 s (2.5 min) over 2 runs." in text


def test_samples_share_a_line_and_faults_have_their_own(tmp_path):
    for n in (1, 2, 3):
        put(tmp_path, f"spec/write_cell/sf_cold_sample_{n}")
    put(tmp_path, "faults/decoder_a3_stuck_high/spec/alias/tt")
    text = runtimes.table(tmp_path)
    assert "| write_cell | sf_cold | 3 | - | 2718 | 12663 | 308.7 |" in text
    assert "| faults/decoder_a3_stuck_high: alias | tt | 1 |" in text
    assert "over 4 runs." in text


def test_a_run_without_analysis_time_makes_the_total_a_bound(tmp_path):
    put(tmp_path, "spec/hold_snm/ss_cold_sample_1", "no times here\n")
    put(tmp_path, "spec/read_access/ss_cold")
    text = runtimes.table(tmp_path)
    assert "| hold_snm | ss_cold | 1 | - | - | - | - |" in text
    assert "Total CPU: at least 103 s" in text
    assert "hold_snm/ss_cold_sample_1" in text


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        runtimes.table(tmp_path)


def test_a_command_bench_counts_by_its_cpu_file(tmp_path):
    (tmp_path / "spec/model_access/tt").mkdir(parents=True)
    (tmp_path / "spec/model_access/tt/command.log").write_text("t_model_ns = 1.7\n")
    (tmp_path / "spec/model_access/tt/cpu.txt").write_text("cpu_s = 294.2\n")
    put(tmp_path, "spec/read_access/ss_cold")
    text = runtimes.table(tmp_path)
    assert "| model_access | tt | 1 | - | - | - | 294.2 |" in text
    assert "Total CPU: 397 s (6.6 min) over 2 runs." in text


def test_a_cpu_line_must_start_its_line():
    assert runtimes.parse_log("note: cpu_s = 5\n") == {}


def test_a_faults_own_log_is_no_run(tmp_path):
    (tmp_path / "faults/sleep_header_off").mkdir(parents=True)
    (tmp_path / "faults/sleep_header_off/run.log").write_text("SIGNOFF FAIL\n")
    put(tmp_path, "faults/sleep_header_off/run/spec/wake/ss_cold")
    text = runtimes.table(tmp_path)
    assert "| faults/sleep_header_off/run: wake | ss_cold | 1 |" in text
    assert "over 1 runs." in text
