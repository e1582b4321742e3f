"""ngspice runs for the project's own scripts"""

import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.5, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_cold": {"process": "ss", "vdd": 1.45, "temp": -40, "res": "wcs", "cap": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.65, "temp": 125, "res": "bcs", "cap": "bcs"},
}

# Crossings of the specification's ranges, run once outside sign-off
CROSSINGS = {
    "ss_cold_high": {"process": "ss", "vdd": 1.65, "temp": -40, "res": "wcs", "cap": "wcs"},
    "ff_hot_low": {"process": "ff", "vdd": 1.45, "temp": 125, "res": "bcs", "cap": "bcs"},
    "ss_cold_fastrc": {"process": "ss", "vdd": 1.45, "temp": -40, "res": "bcs", "cap": "bcs"},
    "ff_hot_slowrc": {"process": "ff", "vdd": 1.65, "temp": 125, "res": "wcs", "cap": "wcs"},
    "ff_cold_high": {"process": "ff", "vdd": 1.65, "temp": -40, "res": "bcs", "cap": "bcs"},
    "ss_hot_low": {"process": "ss", "vdd": 1.45, "temp": 125, "res": "wcs", "cap": "wcs"},
}

# Corners of the block benches, and of the start-up from zero with its load
BLOCK_CROSSINGS = ["ss_cold_high", "ff_hot_low", "ss_cold_fastrc", "ff_hot_slowrc"]
STARTUP_CROSSINGS = {"ff_cold_high": "iload=0", "ss_hot_low": "iload=1e-3"}

ALL_CORNERS = {**CORNERS, **CROSSINGS}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise RuntimeError(f"PDK_ROOT must hold {KIT}")
    return Path(root, KIT)


def model_lines(corner):
    """The .lib lines of one corner, as the kit's corner files name them."""
    c = ALL_CORNERS[corner]
    folder = kit_root() / "libs.tech/ngspice/models"
    return [
        f".lib {folder}/cornerMOShv.lib mos_{c['process']}",
        f".lib {folder}/cornerRES.lib res_{c['res']}",
        f".lib {folder}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        ".options method=gear rshunt=1e10",
    ]


def write_init(folder):
    osdi = sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run"):
    """Run one batch deck in its own folder, with one thread, and return its output.

    A run that ngspice reports as failed raises, so no caller reads a stale value.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)\b", text):
        raise RuntimeError(f"ngspice failed in {deck}: see {name}.log")
    return text


def read_table(path):
    """Read an ngspice wrdata file as columns of floats: x, y pairs per vector."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if not rows:
        raise ValueError(f"{path} holds no data")
    return rows


def figures(text):
    """Every 'name = number' line of a run's output."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                continue
    return found
