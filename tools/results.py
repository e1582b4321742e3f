#!/usr/bin/env python3
"""Results table for the README from a sign-off run's table.md"""

import argparse
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of a signoff run or sim")
    parser.add_argument("--run", required=True, help="words that name the run, for the caption")
    args = parser.parse_args()

    path = Path(args.table)
    if not path.is_file():
        print(f"results: {path} is missing", file=sys.stderr)
        return 1
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        print(f"results: {path} is not a sign-off table", file=sys.stderr)
        return 1

    # Keep row, limit, worst value, unit, where it was found and status
    print(f"Worst point of each row in {args.run}, on schematic transistors with the P-channel driver "
          f"extracted from its layout.\n")
    print("| Row | Limit | Worst | Unit | Where | Status |")
    print("|---|---|---|---|---|---|")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            print(f"results: cannot read the line '{line}'", file=sys.stderr)
            return 1
        about, limit, worst, unit, where, _, _, status = cells
        print(f"| {about} | {limit} | {worst} | {unit} | {where} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
