"""README results table from a sign-off run's spec folder"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet/run"

# Rows of the test run: the datasheet case's limits, its project row, and a dead-time row with figures at two of
# its three points
ROWS = (CASES / "datasheet/limits.toml").read_text() + '''
[[spec]]
name = "project"
about = "A project row"
figure = "bench.project"
max = 1
unit = "V"

[[spec]]
name = "dead"
about = "Dead time"
figure = "bench.dead"
min = 1
max = 3
unit = "ns"
at = {iload = 0.001}
'''


def results(run, rows):
    return subprocess.run([sys.executable, str(ROOT / "tools/results.py"), str(run), "--run", "a test run",
                           "--rows", str(rows)], capture_output=True, text=True)


def partial_run(tmp_path, values):
    """The test run with the dead-time row left unmeasured by sign-off, and its figures in the given order."""
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copytree(run / "bench/tt_iload_0", run / "bench/tt")
    with (run / "table.md").open("a") as table:
        table.write("| Dead time | at least 1, at most 3 |  | ns |  |  |  | not measured |\n")
    with (run / "values.csv").open("a") as csv:
        for corner, value in values:
            csv.write(f"dead,{corner} iload=0.001,{value},ns,schematic\n")
    rows = tmp_path / "rows.toml"
    rows.write_text(ROWS)
    return run, rows


def test_table_keeps_worst_and_status(tmp_path):
    print("results: rows keep sign-off's worst value, where and status, and the caption names the netlist")
    run, rows = partial_run(tmp_path, [("tt", 2.0), ("ss_cold", 2.5)])
    done = results(run, rows)
    assert done.returncode == 0, done.stderr
    assert "| Row with a maximum | at most 5 | 6 | ns | ff_hot iload=0.001 | missed on the schematic |" in done.stdout
    assert "The figures were simulated on: schematic with the extracted driver." in done.stdout


@pytest.mark.parametrize("values", [[("tt", 2.0), ("ss_cold", 3.4)], [("tt", 3.4), ("ss_cold", 2.0)]])
def test_partly_measured_row_shows_its_worst(tmp_path, values):
    print(f"results: a row measured at two of three points shows the worse of {values}, never 'not measured'")
    run, rows = partial_run(tmp_path, values)
    done = results(run, rows)
    assert done.returncode == 0, done.stderr
    line = next(line for line in done.stdout.splitlines() if line.startswith("| Dead time |"))
    corner = next(corner for corner, value in values if value == 3.4)
    assert f"| 3.4 | ns | {corner} iload=0.001 | missed where measured" in line
    assert "no figure at ff_hot_iload_0.001" in line


@pytest.mark.parametrize("values", [[("tt", 2.0), ("ss_cold", 3.4)], [("tt", 3.4), ("ss_cold", 2.0)]])
def test_row_figures_from_the_run_folders(tmp_path, values):
    print(f"results: a row that values.csv lacks takes the worse of {values} from its run folders' post.log")
    run, rows = partial_run(tmp_path, [])
    for corner, value in values:
        (run / f"bench/{corner}_iload_0.001/post.log").write_text(f"other = 9\ndead = {value}\n")
    line = next(line for line in results(run, rows).stdout.splitlines() if line.startswith("| Dead time |"))
    corner = next(corner for corner, value in values if value == 3.4)
    assert f"| 3.4 | ns | {corner} iload=0.001 | missed where measured" in line
    assert "no figure at ff_hot_iload_0.001" in line


def test_garbled_figure_in_a_run_folder_fails(tmp_path):
    print("results: a figure line in a run folder that is no number must fail")
    run, rows = partial_run(tmp_path, [])
    (run / "bench/tt_iload_0.001/post.log").write_text("dead = 1.2.3\n")
    done = results(run, rows)
    assert done.returncode == 1
    assert "is not a number" in done.stderr


def test_met_where_measured(tmp_path):
    print("results: of 2.0 and 2.5 ns inside 1 to 3 ns, 2.5 ns lies nearer its limit and reads met where measured")
    run, rows = partial_run(tmp_path, [("tt", 2.0), ("ss_cold", 2.5)])
    line = next(line for line in results(run, rows).stdout.splitlines() if line.startswith("| Dead time |"))
    assert "| 2.5 | ns | ss_cold iload=0.001 | met where measured" in line


def test_missing_garbled_and_unknown_fail(tmp_path):
    print("results: a missing or garbled table, and a row that no file holds, must fail")
    run, rows = partial_run(tmp_path, [("tt", 2.0)])
    assert results(tmp_path / "absent", rows).returncode == 1
    shutil.copy(CASES / "garbled_table.md", run / "table.md")
    assert results(run, rows).returncode == 1
    other, _ = partial_run(tmp_path / "other", [("tt", 2.0)])
    assert results(other, CASES / "datasheet/limits.toml").returncode == 1


def test_loop_gain_table_needs_the_netlist(tmp_path):
    print("loopgain: a loop run folder without its deck and cells cannot name its netlist and must fail")
    (tmp_path / "tt_iload_0.001").mkdir()
    done = subprocess.run([sys.executable, str(ROOT / "tools/loopgain.py"), str(tmp_path), "--run", "a test run",
                           "--doc", str(tmp_path / "loop.rst")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "lacks run.sp or cells.spice" in done.stderr
