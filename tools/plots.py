#!/usr/bin/env python3
"""Datasheet plots from a sign-off run

This script generated the PNG files in doc/plots from the spec folder of a sign-off run: vout_load.png and
efficiency.png from the figures that the dcload bench printed, startup.png from the startup waveforms at 1 mA,
pgate_edges.png from the dcload waveforms, load_step.png from the loadstep waveforms, and rejection.png from
the psrr figures, the extra tone points of doc/plots/psrr_tones.csv and, where a model folder is given, the
model's rejection_CORNER.csv curves.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from aurlock import wave  # noqa: E402
from aurlock.post import read_times  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMIT_STYLE = {"color": "black", "linestyle": "--", "linewidth": 0.8}
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|[-+]?inf|nan)\s*$")


class PlotError(ValueError):
    """A run folder, a figure or an input file is missing or garbled."""


def limits(path):
    """The limits that the plots draw, from the locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
        return {"vout_min": rows["vout_low"]["min"], "vout_max": rows["vout_high"]["max"],
                "eff_min": rows["efficiency"]["min"], "rejection_min": rows["supply_rejection"]["min"]}
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path} is not TOML: {error}") from None
    except KeyError as error:
        raise PlotError(f"{path} lacks {error}") from None


def runs(spec, bench):
    """Run folders of one bench by (corner, iload), leaving out mismatch samples and other parameters."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    found = {}
    for path in sorted(folder.iterdir()):
        for corner in CORNERS:
            if path.name == corner:
                found[(corner, None)] = path
            elif path.name.startswith(corner + "_iload_"):
                rest = path.name[len(corner) + 7:]
                try:
                    found[(corner, float(rest))] = path
                except ValueError:
                    pass
    return found


def pick(found, bench, corner, iload=None):
    for (name, load), path in found.items():
        if name == corner and (load == iload or (iload is not None and load is not None
                                                  and abs(load - iload) < 1e-9)):
            return path
    where = f"{corner} with {iload * 1e3:g} mA" if iload is not None else corner
    raise PlotError(f"the run has no {bench} folder at {where}")


def figures(folder):
    """Figures that the deck and its post-processing printed as 'name = number'."""
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").split("\n"):
                match = FIGURE_LINE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def figure_of(folder, name):
    value = figures(folder).get(name)
    if value is None or not np.isfinite(value):
        raise PlotError(f"{folder} printed no {name}")
    return value


def save(fig, out, name):
    path = out / name
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"plots: wrote {path} ({path.stat().st_size / 1e3:.0f} kB)", flush=True)


def new_figure():
    fig, axes = plt.subplots(figsize=(6.4, 4.0), layout="constrained")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def plot_vout(spec, out, limit):
    found = runs(spec, "dcload")
    loads = [0, 0.5e-3, 1e-3]
    fig, axes = new_figure()
    for corner in CORNERS:
        folders = [pick(found, "dcload", corner, load) for load in loads]
        mean = [figure_of(folder, "vout_mean") for folder in folders]
        low = [figure_of(folder, "vout_min") for folder in folders]
        high = [figure_of(folder, "vout_max") for folder in folders]
        milliamps = [1e3 * load for load in loads]
        axes.plot(milliamps, mean, "o-", color=COLOURS[corner], label=f"{corner} mean")
        axes.fill_between(milliamps, low, high, color=COLOURS[corner], alpha=0.15, label=f"{corner} ripple")
    axes.axhline(limit["vout_min"], **LIMIT_STYLE, label="limits")
    axes.axhline(limit["vout_max"], **LIMIT_STYLE)
    axes.set_ylim(limit["vout_min"] - 0.05, limit["vout_max"] + 0.01)
    axes.set_title("Output voltage against load, ripple band from lowest to highest")
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("Output voltage (V)")
    axes.legend(fontsize=7, ncol=4, loc="lower center")
    save(fig, out, "vout_load.png")


def plot_efficiency(spec, out, limit):
    found = runs(spec, "dcload")
    loads = [0.5e-3, 1e-3]
    fig, axes = new_figure()
    for corner in CORNERS:
        efficiency = [figure_of(pick(found, "dcload", corner, load), "eff_pct") for load in loads]
        axes.plot([1e3 * load for load in loads], efficiency, "o-", color=COLOURS[corner], label=corner)
    # The limit holds at 1 mA alone, so it is drawn there and not across the plot
    axes.hlines(limit["eff_min"], 0.95, 1.05, **LIMIT_STYLE, label="limit at 1 mA")
    axes.set_xlim(0.4, 1.1)
    axes.set_ylim(0, 100)
    axes.set_title("Efficiency against load, all supply, bias and clock power counted")
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("Efficiency (%)")
    axes.legend(fontsize=8, loc="lower right")
    save(fig, out, "efficiency.png")


def plot_load_step(spec, out, limit):
    found = runs(spec, "loadstep")
    fig, axes = new_figure()
    edges = None
    for corner in CORNERS:
        folder = pick(found, "loadstep", corner)
        data = wave.read_wrdata(folder / "wave.dat", ["vout"])
        _, _, first, second, _, _, _ = read_times(folder, 7)
        edges = edges or (first, second)
        shown = data["time"] >= first - 1.5e-6
        axes.plot(1e6 * data["time"][shown], data["vout"][shown], color=COLOURS[corner], linewidth=0.5,
                  label=corner)
    for edge, text in zip(edges, ("0.1 to 1 mA", "1 to 0.1 mA")):
        axes.axvline(1e6 * edge, color="grey", linewidth=0.8, linestyle=":")
        axes.annotate(text, (1e6 * edge, 1), xycoords=("data", "axes fraction"), xytext=(3, -12),
                      textcoords="offset points", fontsize=8)
    axes.set_title("Output during a 0.1 to 1 mA load step and back, 10 ns edges")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Output voltage (V)")
    axes.legend(fontsize=8, loc="lower right")
    save(fig, out, "load_step.png")


def plot_startup(spec, out, limit):
    found = runs(spec, "startup")
    fig, axes = new_figure()
    for corner in CORNERS:
        data = wave.read_wrdata(pick(found, "startup", corner, 1e-3) / "wave.dat",
                                ["vin", "pg", "von", "ckb", "vout", "rel"])
        time = 1e6 * data["time"]
        axes.plot(time, data["vout"], color=COLOURS[corner], linewidth=0.6, label=f"VOUT {corner}")
        axes.plot(time, data["vin"], color=COLOURS[corner], linewidth=0.8, linestyle="--", label=f"VIN {corner}")
    axes.set_title("Start-up from zero with 1 mA load (startup bench)")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    save(fig, out, "startup.png")


def plot_gate_edges(spec, out, limit):
    folder = pick(runs(spec, "dcload"), "dcload", "tt", 1e-3)
    data = wave.read_wrdata(folder / "wave.dat", ["vin", "vout", "pg", "mpon", "ng", "gc", "go"])
    start, period, count = read_times(folder, 3)
    time, gate, supply = data["time"], data["pg"], data["vin"]

    # Take the last whole cycle of the window, with the levels that the edge times are judged between
    begin = start + (int(round(count)) - 1) * period
    inside = (time >= begin) & (time <= begin + period)
    low, high = float(np.min(gate[inside])), float(np.median(supply[inside]))
    middle = 0.5 * (low + high)
    falls = wave.crossings(time, gate, middle, False)
    falls = falls[(falls >= begin) & (falls < begin + period)]
    rises = wave.crossings(time, gate, middle, True)
    rises = rises[rises > falls[0]] if falls.size else rises[:0]
    if not falls.size or not rises.size:
        raise PlotError(f"PG in {folder} has no fall and rise in its last cycle")

    fig, panels = plt.subplots(1, 2, figsize=(6.4, 4.0), sharey=True, layout="constrained")
    for axes, edge, name in zip(panels, (falls[0], rises[0]), ("Fall", "Rise")):
        shown = (time >= edge - 2e-9) & (time <= edge + 2e-9)
        offset = 1e9 * (time[shown] - begin)
        axes.plot(offset, gate[shown], color=COLOURS["tt"], label="PG")
        axes.plot(offset, supply[shown], color="grey", linestyle="--", label="VIN")
        for share in (0.1, 0.9):
            axes.axhline(low + share * (high - low), color="black", linewidth=0.6, linestyle=":")
        axes.set_title(f"{name} at {1e9 * (edge - begin):.1f} ns", fontsize=10)
        axes.set_xlabel(f"Time from {1e6 * begin:.2f} us (ns)")
        axes.grid(True, linewidth=0.4, alpha=0.5)
    panels[0].set_ylabel("Voltage (V)")
    for share in (0.1, 0.9):
        panels[0].annotate(f"{100 * share:.0f} %", (0.02, low + share * (high - low)),
                           xycoords=("axes fraction", "data"), xytext=(0, 3), textcoords="offset points", fontsize=8)
    panels[1].legend(fontsize=8, loc="center right")
    fig.suptitle("P-switch gate in one cycle, tt, 1 mA load (dcload bench)")
    save(fig, out, "pgate_edges.png")


def read_points(path, columns):
    """Rows of a small CSV file with the given numeric columns, '#' lines being comments."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
        raise PlotError(f"{path} lacks the columns {', '.join(columns)}")
    rows = []
    for record in reader:
        try:
            rows.append({**record, **{name: float(record[name]) for name in columns}})
        except (TypeError, ValueError):
            raise PlotError(f"{path} has a line that is not numbers: {record}") from None
    if not rows:
        raise PlotError(f"{path} holds no points")
    return rows


def plot_rejection(spec, out, limit, tones, model):
    found = runs(spec, "psrr")
    fig, axes = new_figure()

    # Model curves, one per corner
    if model is not None:
        for corner in CORNERS:
            curve = read_points(Path(model) / f"rejection_{corner}.csv", ["freq_hz", "rejection_db"])
            curve.sort(key=lambda row: row["freq_hz"])
            axes.plot([row["freq_hz"] for row in curve], [row["rejection_db"] for row in curve],
                      color=COLOURS[corner], linewidth=1, label=f"model {corner}")

    # Transistor points of the run, at the frequency each deck printed
    markers = {1e-3: ("o", "1 mA"), 0.1e-3: ("s", "0.1 mA")}
    series = {}
    for corner in CORNERS:
        for load, (marker, text) in markers.items():
            folder = pick(found, "psrr", corner, load)
            frequency, rejection = read_times(folder, 4)[1], figure_of(folder, "rejection_db")
            axes.plot(frequency, rejection, marker, color=COLOURS[corner],
                      fillstyle="full" if load == 1e-3 else "none", label=f"{corner}, {text}")
            series.setdefault((corner, load), []).append((frequency, rejection))

    # Extra tones, drawn like the run's points of the same corner and load
    for row in read_points(tones, ["iload_a", "freq_hz", "rejection_db"]):
        corner = row.get("corner")
        load = min(markers, key=lambda value: abs(value - row["iload_a"]))
        if corner not in COLOURS or abs(load - row["iload_a"]) > 1e-9:
            raise PlotError(f"{tones} has a point at {corner} and {row['iload_a']} A, which the plot cannot show")
        axes.plot(row["freq_hz"], row["rejection_db"], markers[load][0], color=COLOURS[corner],
                  fillstyle="full" if load == 1e-3 else "none")
        series.setdefault((corner, load), []).append((row["freq_hz"], row["rejection_db"]))

    # Join the points of a corner and load that has more than one tone
    for (corner, load), points in series.items():
        if len(points) > 1:
            points.sort()
            axes.plot(*zip(*points), color=COLOURS[corner], linewidth=0.6, linestyle=":")

    # The limit holds at 100 kHz alone
    axes.plot([0.7e5, 1.4e5], [limit["rejection_min"]] * 2, **LIMIT_STYLE, label="limit at 100 kHz")
    axes.set_xscale("log")
    low, high = axes.get_xlim()
    axes.set_xlim(min(low, 3e4), max(high, 3e6))
    axes.set_title("Rejection of a 20 mV supply tone at the output (psrr bench)")
    axes.set_xlabel("Tone frequency (Hz)")
    axes.set_ylabel("Rejection (dB)")
    axes.legend(fontsize=7, ncol=2, loc="best")
    save(fig, out, "rejection.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("run", help="spec folder of a sign-off run, holding dcload, startup, loadstep and psrr")
    parser.add_argument("--tones", default=str(ROOT / "doc/plots/psrr_tones.csv"),
                        help="extra supply-rejection points (corner, iload_a, freq_hz, rejection_db)")
    parser.add_argument("--model", default=None, help="folder of the model's rejection_CORNER.csv files")
    parser.add_argument("--limits", default=str(ROOT / "signoff/aurlock.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots"), help="folder for the PNG files")
    args = parser.parse_args()

    spec, out = Path(args.run), Path(args.out)
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec} is not a folder")
        limit = limits(args.limits)
        out.mkdir(parents=True, exist_ok=True)
        if args.model is None:
            print("plots: no model folder given, so the rejection plot has no model curve", flush=True)
        for step in (plot_vout, plot_efficiency, plot_load_step, plot_startup, plot_gate_edges):
            step(spec, out, limit)
        plot_rejection(spec, out, limit, args.tones, args.model)
    except (PlotError, wave.WaveError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
