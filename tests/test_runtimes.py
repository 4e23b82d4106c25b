"""Tests of doc/runtimes.py on a made-up run folder."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import runtimes  # noqa: E402

LOG = """Transient iterations = 4221
Transient timepoints = 906
Total analysis time (seconds) = 102.884
"""


def test_parse_log_reads_the_three_figures():
    assert runtimes.parse_log(LOG) == {"cpu_s": 102.884, "steps": 906, "iterations": 4221}


def test_table_has_a_row_per_run(tmp_path):
    (tmp_path / "read_access" / "ss_cold").mkdir(parents=True)
    (tmp_path / "read_access" / "ss_cold" / "run.log").write_text(LOG)
    text = runtimes.table(tmp_path)
    assert "| read_access | ss_cold | 0.120 | 906 | 4221 | 102.884 |" in text
