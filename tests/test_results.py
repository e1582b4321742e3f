"""README results table from a sign-off table"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def results(table):
    return subprocess.run([sys.executable, str(ROOT / "tools/results.py"), str(table), "--run", "a test run"],
                          capture_output=True, text=True)


def test_table_keeps_worst_and_status():
    print("results: one row keeps its worst value, where and status")
    done = results(CASES / "table.md")
    assert done.returncode == 0
    assert "| Output after start-up | at least 2.425, at most 2.575 | 2.5 | V | tt iload=0.001 | met on the schematic |" \
        in done.stdout


def test_missing_and_garbled_tables_fail(tmp_path):
    print("results: a missing or garbled table must fail")
    assert results(tmp_path / "absent.md").returncode == 1
    assert results(CASES / "garbled_table.md").returncode == 1
