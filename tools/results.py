#!/usr/bin/env python3
"""Results table for the README from a sign-off run's spec folder"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import (DatasheetError, TableError, folder_of, margin, netlist, read_table,  # noqa: E402
                       read_toml, read_values, worst)

ROOT = Path(__file__).resolve().parent.parent
ROWS = [ROOT / "signoff/aurlock.limits.toml", ROOT / "signoff/pdrv.limits.toml", ROOT / "signoff/aurlock.toml",
        ROOT / "signoff/pdrv.toml"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
POINT = re.compile(r"^(tt|ss_cold|ff_hot)((?:_[a-z]+_[-0-9.e+]+)*)$")


def read_rows(paths):
    """Every [[spec]] row of the limits and configuration files, by its 'about'."""
    rows = {}
    for path in paths:
        for row in read_toml(path).get("spec", []):
            rows[row["about"]] = row
    return rows


def point_of(name):
    """Corner and conditions of a run folder's name, for example ('tt', {'iload': 0.001, 'sample': 8})."""
    found = POINT.match(name)
    if not found:
        return None
    words = found.group(2).strip("_").split("_") if found.group(2) else []
    return found.group(1), {key: float(value) for key, value in zip(words[::2], words[1::2])}


def expected_folders(run_folder, row):
    """Run folders of the row's bench whose corner and conditions the row covers."""
    bench = run_folder / row["figure"].split(".")[0]
    if not bench.is_dir():
        return set()
    corners = row.get("corners", CORNERS)
    conditions = {key: value if isinstance(value, list) else [value] for key, value in row.get("at", {}).items()}
    found = set()
    for folder in bench.iterdir():
        point = point_of(folder.name)
        if not folder.is_dir() or point is None or point[0] not in corners:
            continue
        keys = set(point[1]) - {"sample"}
        if keys != set(conditions) or ("sample" in point[1]) != ("samples" in row):
            continue
        if all(any(math.isclose(point[1][key], value, rel_tol=1e-9, abs_tol=1e-15) for value in values)
               for key, values in conditions.items()):
            found.add(folder)
    return found


def where_of(name):
    """Corner and condition of a run folder's name, as values.csv writes them ('tt', 'iload=0.001 sample 8')."""
    corner, conditions = POINT.match(name).groups()
    words = conditions.strip("_").split("_") if conditions else []
    return corner, " ".join(f"{key} {value}" if key == "sample" else f"{key}={value}"
                            for key, value in zip(words[::2], words[1::2]))


def logged_points(run_folder, row):
    """Figures of a row that values.csv lacks, from the post.log or run.log of each run folder that it covers."""
    name = row["figure"].split(".", 1)[1]
    line = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    points = []
    for folder in sorted(expected_folders(run_folder, row)):
        for log in ("post.log", "run.log"):
            path = folder / log
            found = line.findall(path.read_text(errors="replace")) if path.is_file() else []
            if not found:
                continue
            try:
                value = float(found[-1])
            except ValueError:
                raise DatasheetError(f"{path}: '{name} = {found[-1]}' is not a number") from None
            points.append((*where_of(folder.name), value, row["unit"]))
            break
    return points


def measured(run_folder, row, line, points):
    """Worst, where and status of a row that sign-off left without a worst value but with figures."""
    point = worst(points, row)
    missing = expected_folders(run_folder, row) - {folder_of(run_folder, row["figure"].split(".")[0], corner, where)
                                                   for corner, where, _, _ in points}
    verdict = "missed" if margin(point[2], row) < 0 else "met"
    status = f"{verdict} where measured ({line['status']} as a row)"
    if missing:
        status += f"; no figure at {', '.join(sorted(folder.name for folder in missing))}"
    return f"{point[2]:.5g}", " ".join(filter(None, [point[0], point[1]])), status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run or sim (table.md, values.csv, bench folders)")
    parser.add_argument("--run", required=True, help="words that name the run, for the caption")
    parser.add_argument("--rows", nargs="+", default=[str(path) for path in ROWS],
                        help="limits and configuration files that hold the rows")
    args = parser.parse_args()

    try:
        folder = Path(args.spec)
        table = read_table(folder / "table.md")
        rows = read_rows(args.rows)
        values = read_values(folder / "values.csv", CORNERS)

        # Name the netlists that ran, from the run folders of every figure
        kinds = []
        lines = []
        for line in table:
            row = rows.get(line["about"])
            if row is None:
                raise DatasheetError(f"no limits or configuration file holds the row '{line['about']}'")
            points = values.get(row["name"]) or logged_points(folder, row)
            bench = row["figure"].split(".")[0]
            for corner, where, _, _ in points:
                kind = netlist(folder_of(folder, bench, corner, where))[0]
                if kind not in kinds:
                    kinds.append(kind)
            if not line["worst"] and points:
                worst_value, where, status = measured(folder, row, line, points)
            else:
                worst_value, where, status = line["worst"], line["where"], line["status"]
            lines.append(f"| {line['about']} | {line['limit']} | {worst_value} | {line['unit']} | {where} | "
                         f"{status} |")
    except (DatasheetError, TableError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1

    # Print the caption and the table
    print(f"Worst point of each row in {args.run}. The figures were simulated on: {'; '.join(kinds)}.\n")
    print("| Row | Limit | Worst | Unit | Where | Status |")
    print("|---|---|---|---|---|---|")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
