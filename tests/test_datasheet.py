"""Datasheet rows from a sign-off run"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def generate(run, out):
    return subprocess.run([sys.executable, str(ROOT / "tools/datasheet.py"), str(run), "--run", "a test run",
                           "--limits", str(CASES / "limits.toml"), "--out", str(out)],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    print("datasheet: the small run gives the known table")
    done = generate(CASES / "run", tmp_path / "rows.rst")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "rows.rst").read_text() == (CASES / "expected.rst").read_text()


def test_worst_in_either_order():
    print("datasheet: the point nearest its limit is the worst, whatever the order")
    rows = {
        "max": ({"max": 5}, ("tt", "iload=0", 4.0, "ns"), ("tt", "iload=0.001", 4.5, "ns")),
        "min": ({"min": 2}, ("tt", "iload=0", 2.5, "V"), ("tt", "iload=0.001", 2.2, "V")),
        "two-sided, near the maximum": ({"min": 1, "max": 3}, ("tt", "iload=0", 1.3, "V"),
                                        ("tt", "iload=0.001", 2.9, "V")),
        "two-sided, near the minimum": ({"min": 1, "max": 3}, ("tt", "iload=0", 2.8, "V"),
                                        ("tt", "iload=0.001", 1.1, "V")),
        "beyond its limit": ({"min": 20}, ("tt", "iload=0", 21.0, "dB"), ("tt", "iload=0.001", 13.0, "dB")),
    }
    for name, (row, better, worse) in rows.items():
        print(f"datasheet: {name}")
        assert datasheet.worst([better, worse], row) == worse
        assert datasheet.worst([worse, better], row) == worse


def test_stretch_row_is_marked(tmp_path):
    print("datasheet: a stretch row is listed with its worst figure and marked as a stretch")
    done = generate(CASES / "run", tmp_path / "rows.rst")
    lines = (tmp_path / "rows.rst").read_text().split("\n")
    at = lines.index("   * - Stretch row")
    assert lines[at + 1:at + 6] == ["     - at least 26 (stretch)", "     - dB", "     - 30.268 at 1 mA",
                                    "     - 13.272 at 1 mA", "     - 45.032 at 1 mA"]
    assert done.returncode == 0


def test_missing_and_garbled_values_fail(tmp_path):
    print("datasheet: a missing or garbled values file must fail")
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "values.csv").unlink()
    done = generate(run, tmp_path / "rows.rst")
    assert done.returncode == 1 and "values.csv is missing" in done.stderr
    assert not (tmp_path / "rows.rst").exists()

    for garbled in ("row,where,value,unit,netlist\nboth,tt iload=0,high,V,schematic\n",
                    "both,tt iload=0,1.2,V,schematic\n",
                    "row,where,value,unit,netlist\nboth,corner9 iload=0,1.2,V,schematic\n"):
        (run / "values.csv").write_text(garbled)
        done = generate(run, tmp_path / "rows.rst")
        assert done.returncode == 1, garbled
        assert "values.csv" in done.stderr


def test_missing_run_folder_fails(tmp_path):
    print("datasheet: a missing run folder must fail")
    done = generate(tmp_path / "absent", tmp_path / "rows.rst")
    assert done.returncode == 1 and "is not a folder" in done.stderr


def test_netlist_is_read_from_the_run_folder(tmp_path):
    print("datasheet: the netlist column follows the run folder's cells and deck")
    top = ".subckt aurlock VIN VSS\nxbias VIN VSS bias\nxdiv VIN VSS fbdiv\nxpdrv VIN VSS pdrv\n.ends aurlock\n"
    cases = {
        "pump": (True, ["bias", "fbdiv"], top + "xdut vin 0 aurlock\n", "schematic with the extracted driver"),
        "wired": (True, ["bias", "fbdiv"], top + "xbias vin 0 bias\nxdiv vin 0 fbdiv\nxpdrv vin 0 pdrv\n",
                  "schematic with the extracted driver"),
        "driver": (True, ["bias"], top + "xbias vin 0 bias\nxpdrv vin 0 pdrv\n", "extracted driver alone"),
        "schematic": (False, ["bias", "fbdiv"], top + "xdut vin 0 aurlock\n", "schematic"),
    }
    for name, (drawn, others, deck, expected) in cases.items():
        folder = tmp_path / name
        folder.mkdir()
        label = "* pdrv, extracted by Magic" if drawn else "* pdrv"
        cells = [f"* The cells of bench {name}", label, ".subckt pdrv VIN VSS", ".ends pdrv"]
        for other in others:
            cells += [f"* {other}", f".subckt {other} VIN VSS", f".ends {other}"]
        (folder / "cells.spice").write_text("\n".join(cells) + "\n")
        (folder / "run.sp").write_text(f"* run\n.include cells.spice\n{deck}.end\n")
        print(f"datasheet: {name} gives {expected}")
        assert datasheet.netlist(folder)[0] == expected

    model = tmp_path / "model"
    model.mkdir()
    (model / "command.log").write_text("ripple_err_pct = 3\n")
    assert datasheet.netlist(model)[0] == "model"
