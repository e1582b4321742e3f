#!/usr/bin/env python3
"""Results table for the README from a sign-off run's table.md"""

import argparse
import sys
from pathlib import Path

COLUMNS = ["about", "limit", "worst", "unit", "where", "least", "greatest", "status"]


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of a signoff run or sim")
    parser.add_argument("--run", required=True, help="words that name the run, for the caption")
    args = parser.parse_args()

    try:
        rows = read_table(args.table)
    except TableError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1

    # Keep row, limit, worst value, unit, where it was found and status
    print(f"Worst point of each row in {args.run}, on schematic transistors with the P-channel driver "
          f"extracted from its layout.\n")
    print("| Row | Limit | Worst | Unit | Where | Status |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['about']} | {row['limit']} | {row['worst']} | {row['unit']} | {row['where']} | "
              f"{row['status']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
