"""make's reading of a signoff sim log against signoff/pending."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MET = "row pm_diff, met: 83.5 deg (at least 50) at tt\n"


def status(tmp_path, code, text):
    log = tmp_path / "tt.log"
    log.write_text(text)
    return subprocess.run(["sh", "scripts/open_rows.sh", str(code), str(log)], cwd=ROOT,
                          capture_output=True, text=True).returncode


def test_a_clean_run_passes(tmp_path):
    assert status(tmp_path, 0, MET) == 0


def test_a_pending_row_passes_and_another_fails(tmp_path):
    pending = "row pole_ratio, missed: 1 (at least 2) at tt range_h=1\n"
    assert status(tmp_path, 1, MET + pending) == 0
    assert status(tmp_path, 1, MET + "row pm_cm, missed: 40 deg (at least 45) at tt\n") == 1
    assert status(tmp_path, 1, MET + pending + "row thd_h, missed: -50 dBc (at most -60) at tt\n") == 1


def test_a_failed_run_or_missing_log_fails(tmp_path):
    assert status(tmp_path, 1, MET) == 1
    assert status(tmp_path, 1, "row iq, not measured: 1 of 2 runs gave no value\n") == 1
    assert subprocess.run(["sh", "scripts/open_rows.sh", "1", str(tmp_path / "none.log")], cwd=ROOT).returncode == 1
