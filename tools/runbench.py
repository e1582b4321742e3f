#!/usr/bin/env python3
"""Run one bench deck at one corner with plain ngspice"""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aurlock import spice  # noqa: E402

DEFAULTS = {"fclk": 20e6, "vref": 1.2, "iload": 1e-3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="deck file, for example benches/blocks/regulator.sp")
    parser.add_argument("--corner", default="tt", choices=list(spice.ALL_CORNERS))
    parser.add_argument("--at", default="", help="parameters, for example iload=0,fclk=40e6")
    parser.add_argument("--out", default=None, help="run folder (default build/runs/BENCH_CORNER)")
    args = parser.parse_args()

    bench = Path(args.bench).resolve()
    params = dict(DEFAULTS, vdd=spice.ALL_CORNERS[args.corner]["vdd"])
    for pair in filter(None, args.at.split(",")):
        key, value = pair.split("=")
        params[key.strip()] = value.strip()
    tag = "_".join(f"{k}{v}" for k, v in sorted(params.items()) if k not in DEFAULTS or params[k] != DEFAULTS[k])
    folder = Path(args.out or f"build/runs/{bench.stem}_{args.corner}")

    # Write the deck: corner models, parameters, then the bench
    lines = [f"* {bench.stem} at {args.corner} {tag}", *spice.model_lines(args.corner)]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += [f".include {bench}", ".end", ""]
    root = Path(__file__).resolve().parent.parent
    text = "\n".join(lines).replace("$ROOT", str(root))

    print(f"runbench: {bench.name} at {args.corner} in {folder}", flush=True)
    try:
        output = spice.run(text, folder, "bench")
    except RuntimeError as error:
        print(f"runbench: {error}")
        return 1
    for line in output.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and not line.startswith(" "):
            print(line.strip())
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runbench: done, ngspice used {used.ru_utime + used.ru_stime:.0f} s of CPU; see {folder}/bench.log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
