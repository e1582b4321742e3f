#!/usr/bin/env python3
"""Datasheet rows from a sign-off run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = [ROOT / "signoff/aurlock.limits.toml", ROOT / "signoff/pdrv.limits.toml"]
OUTPUT = ROOT / "doc/datasheet_rows.rst"

# Names of drawn cells in the netlist column
CELL_NAMES = {"pdrv": "driver"}


COLUMNS = ["about", "limit", "worst", "unit", "where", "least", "greatest", "status"]


class DatasheetError(ValueError):
    """A limits file or a run folder is missing or cannot be read."""


class TableError(ValueError):
    """A sign-off table is missing or cannot be read."""


def read_table(path):
    """Rows of a sign-off run's table.md, each a dict of COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise TableError(f"{path} is not a sign-off table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise TableError(f"cannot read the line '{line}'")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def read_toml(path):
    """A limits or configuration file as a dict."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


def read_limits(path):
    """Corner names and [[spec]] rows of a locked limits file."""
    config = read_toml(path)
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = config.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} has no [[corner]] or no [[spec]]")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row.get('name')} has neither min nor max")
    return corners, rows


def read_values(path, corners):
    """Figures of a run's values.csv by row name, each as (corner, condition, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} does not begin with the header row,where,value,unit,netlist")
        values = {}
        for line, record in enumerate(reader, start=2):
            words = (record["where"] or "").split()
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {line}: '{record['value']}' is not a number") from None
            if not words or words[0] not in corners or record["unit"] is None:
                raise DatasheetError(f"{path}, line {line}: cannot read the point '{record['where']}'")
            values.setdefault(record["row"], []).append((words[0], " ".join(words[1:]), value, record["unit"]))
    return values


def margin(value, row):
    """Distance of a figure inside its limits, negative outside; the nearer of the two for a two-sided row."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(points, row):
    """The point nearest its limit, the first one on a tie."""
    return min(points, key=lambda point: margin(point[2], row))


def cells_of(path):
    """Names of the cells in a run's cells.spice, each with whether it was extracted from its layout."""
    lines = path.read_text().split("\n")
    cells = {}
    for above, line in zip(lines, lines[1:]):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or not above.startswith("*"):
            continue
        label = above.lstrip("* ")
        if label.split(",")[0].strip() == words[1]:
            cells[words[1]] = "extracted" in label
    return cells


def top_children(path, top="aurlock"):
    """Cells that the top cell's subcircuit in a deck instantiates."""
    children, inside = set(), False
    for line in path.read_text().lower().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == top
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            children.add([word for word in words if "=" not in word][-1])
    return children


def netlist(folder):
    """What the figure in a bench's run folder was simulated on, and the cells that stayed schematic.

    A bench holds the whole pump when it has every cell of the top cell, whether it instantiates the top cell
    or wires the cells itself (as the loop-gain bench does).
    """
    if (folder / "command.log").is_file() and not (folder / "run.sp").is_file():
        return "model", []
    deck, spice = folder / "run.sp", folder / "cells.spice"
    if not deck.is_file() or not spice.is_file():
        raise DatasheetError(f"{folder} lacks run.sp or cells.spice")
    cells = cells_of(spice)
    if not cells:
        raise DatasheetError(f"{spice} names no cell")
    extracted = [CELL_NAMES.get(name, name) for name, drawn in cells.items() if drawn]
    schematic = [name for name, drawn in cells.items() if not drawn]
    if not extracted:
        return "schematic", schematic
    if not schematic:
        return "extracted", []
    named = " and ".join(extracted)
    children = top_children(deck)
    if children and children <= {name.lower() for name in cells}:
        return f"schematic with the extracted {named}", schematic
    return f"extracted {named} alone", schematic


def condition(text):
    """Readable condition of a point, for example '1 mA, sample 8' from 'iload=0.001 sample 8'."""
    words = text.split()
    parts = []
    index = 0
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 2
            continue
        name, _, value = word.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = None
        if name == "iload" and number is not None:
            parts.append("no load" if number == 0 else f"{number * 1e3:g} mA")
        elif name == "fclk" and number is not None:
            parts.append(f"{number / 1e6:g} MHz")
        else:
            parts.append(word)
        index += 1
    return ", ".join(parts)


def bench_cells(names):
    names = sorted(names)
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"cell {listed}" if len(names) == 1 else f"cells {listed}"


def escape(text):
    for mark in "\\*`|":
        text = text.replace(mark, "\\" + mark)
    return text


def folder_of(run_folder, bench, corner, where):
    """Run folder of one point, named as sign-off names it (tt_iload_0.001_sample_8)."""
    return run_folder / bench / "_".join(f"{corner} {where}".replace("=", " ").split())


def row_cells(row, corners, points, run_folder, notes):
    """The table cells of one limits row: its figure at each corner, then the netlist."""
    bench = row["figure"].split(".")[0]
    listed = row.get("corners", corners)
    conditions = {where for _, where, _, _ in points}
    cells = []
    for corner in corners:
        here = [point for point in points if point[0] == corner]
        if here:
            _, where, value, _ = worst(here, row)
            cells.append(f"{value:.5g} at {condition(where)}" if where else f"{value:.5g}")
            continue

        # A row with figures elsewhere and no run folder of its conditions here was not run at this corner
        ran = any(folder_of(run_folder, bench, corner, where).is_dir() for where in conditions)
        if corner not in listed or (conditions and not ran):
            cells.append("not run at this corner")
        else:
            cells.append("no figure")

    kinds = []
    for corner, where, _, _ in points:
        folder = folder_of(run_folder, bench, corner, where)
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing, so the netlist of row {row['name']} cannot be read")
        kind, schematic = netlist(folder)
        if kind not in kinds:
            kinds.append(kind)
        if kind.endswith(" alone"):
            notes.setdefault(kind, set()).update(schematic)
    cells.append(", ".join(kinds) if kinds else "no figure")
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="spec folders of sign-off runs (holding table.md and values.csv)")
    parser.add_argument("--run", required=True, help="words that name the run, for the caption")
    parser.add_argument("--limits", nargs="+", default=[str(path) for path in LIMITS], help="locked limits files")
    parser.add_argument("--out", default=str(OUTPUT), help="RST file to write")
    args = parser.parse_args()

    try:
        # Read every run folder's table and values
        runs = []
        for name in args.runs:
            folder = Path(name)
            if not folder.is_dir():
                raise DatasheetError(f"{folder} is not a folder")
            runs.append((folder, {row["about"]: row for row in read_table(folder / "table.md")}))

        # Find each locked row in the run that holds it
        body = []
        notes = {}
        columns = None
        for path in args.limits:
            corners, rows = read_limits(path)
            if columns not in (None, corners):
                raise DatasheetError(f"{path} has the corners {', '.join(corners)}, not {', '.join(columns)}")
            columns = corners
            for row in rows:
                found = [(folder, table[row["about"]]) for folder, table in runs if row["about"] in table]
                if not found:
                    raise DatasheetError(f"no run folder holds row {row['name']} of {path}")
                folder, line = found[0]
                points = read_values(folder / "values.csv", corners).get(row["name"], [])
                for point in points:
                    if point[3] != row["unit"]:
                        raise DatasheetError(f"row {row['name']} is in {point[3]} in {folder}, not {row['unit']}")
                limit = line["limit"] + (" (stretch)" if row.get("stretch") else "")
                body.append([escape(row["about"]), limit, row["unit"],
                             *row_cells(row, corners, points, folder, notes)])
                print(f"datasheet: {row['name']} from {folder}", flush=True)
    except (DatasheetError, TableError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Write the table
    header = ["Row", "Limit", "Unit", *columns, "Netlist"]
    lines = [".. This file was generated by tools/datasheet.py. Do not edit it.", "",
             f".. list-table:: Worst figure of each locked row at each corner, {args.run}",
             "   :header-rows: 1", "   :widths: 36 12 6 14 14 14 14", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    for kind, schematic in notes.items():
        lines += ["", f"The {bench_cells(schematic)} stay schematic in the testbench of the {kind[:-6]}."]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"datasheet: wrote {out} with {len(body)} rows", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
