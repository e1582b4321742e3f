#!/usr/bin/env python3
"""gm/ID and delay tables"""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aurlock import spice  # noqa: E402

DEVICES = {"nmos": ("sg13_hv_nmos", 0.45), "pmos": ("sg13_hv_pmos", 0.40)}
LENGTHS = [None, 0.6, 1.0, 2.0, 4.0]
WIDTH = 10.0
VDS = 0.75
FANOUTS = [1, 2, 4, 8, 16]
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth"]


def device_deck(device, corner, length):
    model, _ = DEVICES[device]
    vdd = spice.CORNERS[corner]["vdd"]
    inst = "xd d g s s {} w={}u l={}u".format(model, WIDTH, length)
    probe = f"@n.xd.n{model}"
    if device == "nmos":
        bias = ["vs s 0 0", f"vd d 0 {VDS}", "vg g 0 0"]
    else:
        bias = [f"vs s 0 {vdd}", f"vd d 0 {vdd - VDS}", f"vg g 0 {vdd}"]
    saves = " ".join(f"{probe}[{q}]" for q in QUANTITIES)
    sweep = f"dc vg 0 {vdd} 0.01" if device == "nmos" else f"dc vg {vdd} 0 -0.01"
    return "\n".join([f"* {device} {corner} l={length}", *spice.model_lines(corner), *bias, inst,
                      ".control", f"save {saves}", sweep, f"wrdata sweep.dat {saves}", ".endc", ".end", ""])


def device_rows(device, corner, length, folder):
    spice.run(device_deck(device, corner, length), folder, "sweep")
    vdd = spice.CORNERS[corner]["vdd"]
    for row in spice.read_table(Path(folder, "sweep.dat")):
        vg = row[0]
        ids, gm, gds, cgg, vth = (abs(row[2 * k + 1]) for k in range(len(QUANTITIES)))
        vgs = vg if device == "nmos" else vdd - vg
        if ids < 1e-12 or vgs < 0.2:
            continue
        yield {"device": device, "corner": corner, "l_um": length, "vgs": round(vgs, 4),
               "id_per_um": ids / WIDTH, "gm_id": gm / ids, "gm_gds": gm / max(gds, 1e-15),
               "ft_ghz": gm / (2 * 3.14159265 * max(cgg, 1e-18)) / 1e9, "vth": vth,
               "cgg_ff_per_um": cgg / WIDTH * 1e15}


def inverter_deck(corner, wn, ratio, fanout):
    vdd = spice.CORNERS[corner]["vdd"]
    wp = wn * ratio
    stage = "sg13_hv_pmos w={wp}u l=0.4u\n"
    lines = [f"* inverter {corner} fo{fanout}", *spice.model_lines(corner), f"vdd vdd 0 {vdd}",
             f"vin a 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)"]
    lines += [f"xpa b a vdd vdd sg13_hv_pmos w={wp}u l=0.4u", f"xna b a 0 0 sg13_hv_nmos w={wn}u l=0.45u"]
    lines += [f"xpb c b vdd vdd sg13_hv_pmos w={wp}u l=0.4u", f"xnb c b 0 0 sg13_hv_nmos w={wn}u l=0.45u"]
    for k in range(fanout):
        lines += [f"xpl{k} d{k} c vdd vdd sg13_hv_pmos w={wp}u l=0.4u",
                  f"xnl{k} d{k} c 0 0 sg13_hv_nmos w={wn}u l=0.45u", f"cl{k} d{k} 0 2f"]
    half = vdd / 2
    lines += [".tran 5p 22n", f".meas tran tphl trig v(b) val={half} rise=2 targ v(c) val={half} fall=2",
              f".meas tran tplh trig v(b) val={half} fall=2 targ v(c) val={half} rise=2",
              f".meas tran tf trig v(c) val={0.9 * vdd} fall=2 targ v(c) val={0.1 * vdd} fall=2",
              f".meas tran tr trig v(c) val={0.1 * vdd} rise=2 targ v(c) val={0.9 * vdd} rise=2",
              ".control", "run", ".endc", ".end", ""]
    del stage
    return "\n".join(lines)


def measured(text, name):
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"measure {name} missing")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="*", default=list(spice.CORNERS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Sweep each device at each corner and length
    rows = []
    for corner in args.corners:
        for device, (_, lmin) in DEVICES.items():
            for length in LENGTHS:
                length = length or lmin
                print(f"tables: {device} {corner} l={length}u", flush=True)
                rows += device_rows(device, corner, length, out / "runs" / f"{device}_{corner}_{length}")
    with open(out / "gmid.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # Time an HV inverter against fan-out
    delays = []
    for corner in args.corners:
        for ratio in (2, 3):
            for fanout in FANOUTS:
                print(f"tables: inverter {corner} p/n={ratio} fo={fanout}", flush=True)
                text = spice.run(inverter_deck(corner, 1.0, ratio, fanout),
                                 out / "runs" / f"inv_{corner}_{ratio}_{fanout}", "inv")
                delays.append({"corner": corner, "wn_um": 1.0, "p_over_n": ratio, "fanout": fanout,
                               **{k: measured(text, k) * 1e9 for k in ("tphl", "tplh", "tf", "tr")}})
    with open(out / "delay.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(delays[0]))
        writer.writeheader()
        writer.writerows(delays)
    print(f"tables: wrote {out / 'gmid.csv'} and {out / 'delay.csv'}")


if __name__ == "__main__":
    main()
