# P-channel driver layout

import json
import os
import subprocess
from pathlib import Path

import gdstk

GDS = Path("build/gds/pdrv.gds")
PCELLS = Path("build/gds/pdrv_pcells.gds")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
ACTIVE, CONT, POLY, NWELL, TGO = (1, 0), (6, 0), (5, 0), (31, 0), (44, 0)
M4_LABEL = (50, 25)

# Devices of the top row, PMOS, left to right in their wells
# Each entry is name, kind, w, l, ng, strip nets from the left, gate nets by finger.
# A gate net marked with ^ is contacted above the device, the others below.
# The cross pair and the clamp pair each share one PCell and its middle strip, with dummies either side.
PMOS = [
    ("VIN", [
        ("TVIN1", "ntap"),
        ("XMbufp", "p", 4, 1, 1, "VIN pbias", "pbias"),
        ("XMqd", "p", 2, 1, 1, "VIN IERR", "IERR"),
        ("XMqm", "p", 2, 1, 1, "VIN sinkg", "IERR"),
        ("XMpull", "p", 0.4, 1, 1, "VIN von", "pbias"),
        ("TVIN2", "ntap"),
    ]),
    ("rsrc", [
        ("Trsrc", "ntap"),
        ("XMrep", "p", 10, 0.4, 1, "rsrc IERR", "von"),
    ]),
    ("VIN", [
        ("TVIN3", "ntap"),
        ("XMckp", "p", 2, 0.4, 1, "VIN ckbn", "CKB"),
        ("XMinvp", "p", 2, 0.4, 1, "VIN adl_ckbn", "CKB"),
        ("XMd1p", "p", 2, 1, 1, "VIN adl_d1", "CKB"),
        ("XMd2p", "p", 2, 1, 1, "VIN adl_d2", "adl_d1"),
        ("XMd3p", "p", 2, 1, 1, "VIN adl_late_n", "adl_d2"),
        ("XMd4p", "p", 2, 0.4, 1, "VIN adl_late_p", "adl_late_n"),
        ("TVIN4", "ntap"),
        # Leave room so that the latch sits above its input pair
        ("space", 13),
        ("TVIN5", "ntap"),
        ("space", 11),
        ("DPX1", "p", 3, 0.4, 1, "VIN VIN", "VIN"),
        ("XMxl XMxr", "p", 6, 0.4, 2, "disl VIN disr", "disr ^disl"),
        ("DPX2", "p", 3, 0.4, 1, "VIN VIN", "VIN"),
        ("XMcll XMclr", "p", 2, 1, 2, "disl VIN disr", "disl ^disr"),
        ("XMrdp", "p", 4, 0.4, 1, "VIN req", "disr"),
        ("XMrqp", "p", 12, 0.4, 2, "VIN reqn VIN", "req"),
        ("TVIN6", "ntap"),
        ("XMvb1", "p", 2, 0.4, 1, "VIN swvn", "req"),
        ("XMvb2", "p", 2, 0.4, 1, "VIN swvn", "pug"),
        ("XMvb3", "p", 2, 0.4, 1, "VIN swvn", "reln"),
        ("XMvop", "p", 8, 0.4, 1, "VIN swv", "swvn"),
        ("TVIN7", "ntap"),
    ]),
    ("VOUT", [
        ("TVOUT", "ntap"),
        ("XMswb", "p", 1, 0.4, 1, "VOUT swgb", "swg"),
        ("XMswp", "p", 8, 0.4, 2, "VOUT swg VOUT", "swgb"),
    ]),
    ("VIN", [
        ("TVIN8", "ntap"),
        ("XMc1p", "p", 4, 0.4, 1, "VIN rel", "disl"),
        ("XMc2p", "p", 4, 0.4, 1, "VIN reln", "rel"),
        ("XMc3p", "p", 12, 0.4, 2, "VIN clr VIN", "reln"),
        ("XMsop", "p", 8, 0.4, 1, "VIN swoff", "swg"),
        ("XMpb1", "p", 12, 0.4, 2, "VIN pug VIN", "reqn"),
        ("XMpb2", "p", 6, 0.4, 1, "VIN pug", "swoff"),
        ("TVIN9", "ntap"),
        ("XMdp", "p", 6, 0.4, 1, "VIN pgl", "PG"),
        ("XMhp", "p", 2, 0.4, 1, "VIN pgh", "pgl"),
        ("XMm1p", "p", 4, 0.4, 1, "VIN MPON", "pgh"),
        ("XMm2p", "p", 4, 0.4, 1, "VIN MPON", "swoff"),
        ("TVIN10", "ntap"),
        ("XMpu", "p", 80, 0.4, 8, "VIN PG VIN PG VIN PG VIN PG VIN", "pug"),
        ("TVIN11", "ntap"),
    ]),
]

# Devices of the bottom row, R1 clear of the thick oxide, then NMOS on the substrate
# The input pair shares one PCell with dummies either side.
# The pulse mirrors are two ABBA arrays either side of XMref, so XMmr, XMml and XMref share a centroid.
NMOS = [
    ("XR1", "r", 1, 12, 1, "VIN rsrc", ""),
    ("gap",),
    ("TVSS1", "ptap"),
    ("XMlatd", "n", 2, 2, 1, "VSS ILAT", "ILAT"),
    ("XMbufd", "n", 4, 2, 1, "VSS IBUF", "IBUF"),
    ("XMbufn", "n", 4, 2, 1, "VSS pbias", "IBUF"),
    ("XMfloor", "n", 0.4, 4, 1, "VSS IERR", "IBUF"),
    ("XMsd", "n", 1, 0.45, 1, "VSS sinkg", "sinkg"),
    ("TVSS2", "ptap"),
    ("XMsink", "n", 40, 0.45, 8, "VSS von VSS von VSS von VSS von VSS", "sinkg"),
    ("TVSS3", "ptap"),
    ("XMckn", "n", 1, 0.45, 1, "VSS ckbn", "CKB"),
    ("XMinvn", "n", 1, 0.45, 1, "VSS adl_ckbn", "CKB"),
    ("XMd1n", "n", 1, 1, 1, "VSS adl_d1", "CKB"),
    ("XMd2n", "n", 1, 1, 1, "VSS adl_d2", "adl_d1"),
    ("XMd3n", "n", 1, 1, 1, "VSS adl_late_n", "adl_d2"),
    ("XMd4n", "n", 1, 0.45, 1, "VSS adl_late_p", "adl_late_n"),
    ("TVSS4", "ptap"),
    ("DNM1", "n", 10, 0.6, 1, "VSS VSS", "VSS"),
    ("XMmr XMml 1", "n", 80, 0.6, 8, "VSS adl_mr VSS adl_ml VSS adl_ml VSS adl_mr VSS", "IADL"),
    ("XMref", "n", 2, 0.6, 1, "VSS IADL", "IADL"),
    ("XMmr XMml 2", "n", 80, 0.6, 8, "VSS adl_mr VSS adl_ml VSS adl_ml VSS adl_mr VSS", "IADL"),
    ("DNM2", "n", 10, 0.6, 1, "VSS VSS", "VSS"),
    ("TVSS5", "ptap"),
    ("XMsr1", "n", 8, 0.45, 2, "adl_mr adl_sr adl_mr", "CKB"),
    ("XMsr2", "n", 8, 0.45, 2, "adl_sr disr adl_sr", "adl_late_n"),
    ("XMtail", "n", 2, 2, 1, "VSS tail", "ILAT"),
    ("DNX1", "n", 2, 0.45, 1, "VSS VSS", "VSS"),
    ("XMinl XMinr", "n", 4, 0.45, 2, "disl tail disr", "ckbn ^CKB"),
    ("DNX2", "n", 2, 0.45, 1, "VSS VSS", "VSS"),
    ("XMsl2", "n", 8, 0.45, 2, "adl_sl disl adl_sl", "adl_late_p"),
    ("XMsl1", "n", 8, 0.45, 2, "adl_ml adl_sl adl_ml", "adl_ckbn"),
    ("TVSS6", "ptap"),
    ("XMrdn", "n", 1, 0.45, 1, "VSS req", "disr"),
    ("XMrqn", "n", 6, 0.45, 1, "VSS reqn", "req"),
    ("XMva1", "n", 4, 0.45, 1, "swv1 swvn", "req"),
    ("XMva2", "n", 4, 0.45, 1, "swv2 swv1", "pug"),
    ("XMva3", "n", 4, 0.45, 1, "VSS swv2", "reln"),
    ("XMvon", "n", 4, 0.45, 1, "VSS swv", "swvn"),
    ("TVSS7", "ptap"),
    ("XMsws1", "n", 6, 0.45, 1, "swsm swgb", "req"),
    ("XMsws2", "n", 6, 0.45, 1, "swsl swsm", "pug"),
    ("XMsws3", "n", 6, 0.45, 1, "VSS swsl", "disl"),
    ("XMswr", "n", 24, 0.45, 4, "VSS swg VSS swg VSS", "clr"),
    ("TVSS8", "ptap"),
    ("XMc1n", "n", 1, 0.45, 1, "VSS rel", "disl"),
    ("XMc2n", "n", 2, 0.45, 1, "VSS reln", "rel"),
    ("XMc3n", "n", 6, 0.45, 1, "VSS clr", "reln"),
    ("XMson", "n", 2, 0.45, 1, "VSS swoff", "swg"),
    ("XMpa1", "n", 16, 0.45, 2, "pugm pug pugm", "reqn"),
    ("XMpa2", "n", 16, 0.45, 2, "VSS pugm VSS", "swoff"),
    ("TVSS9", "ptap"),
    ("XMdn", "n", 1, 0.45, 1, "VSS pgl", "PG"),
    ("XMhn", "n", 1, 0.45, 1, "VSS pgh", "pgl"),
    ("XMm1n", "n", 4, 0.45, 1, "mpm MPON", "pgh"),
    ("XMm2n", "n", 4, 0.45, 1, "VSS mpm", "swoff"),
    ("TVSS10", "ptap"),
    ("XMsw", "n", 40, 0.45, 4, "von PG von PG von", "swg"),
    ("XMsv", "n", 40, 0.45, 4, "von PG von PG von", "swv"),
    ("TVSS11", "ptap"),
]

# Channel tracks from the top, nets that share a track listed on one line, with their widths
TRACKS = """
VIN:0.8
rsrc ckbn swv1 rel pugm mpm
pbias CKB VOUT swsm pgl
IERR adl_ckbn swv2 swsl pgh
von:0.8
sinkg adl_d1 adl_late_p swgb clr MPON
IBUF adl_d2 adl_mr tail adl_sl swoff
adl_late_n req
adl_ml swg
disl
adl_sr reqn
swvn
disr
pug
reln
swv
ILAT PG:0.8
IADL
VSS:0.8
"""

PORTS = "VIN VSS VOUT CKB IERR PG MPON ILAT IBUF IADL".split()

# Label VON as well, because under a planted fault the benches reach only nets labelled in the top cell
PROBED = ["von"]


def snap(value):
    return round(value / 0.005) * 0.005


def pcell_key(kind, w, l, ng):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def pcell_specs():
    entries = [entry for _, group in PMOS for entry in group] + NMOS
    sizes = sorted({entry[1:5] for entry in entries if len(entry) > 2})
    specs = {}
    for kind, w, l, ng in sizes:
        params = {"w": f"{w:g}u", "l": f"{l:g}u"}
        if kind != "r":
            params["ng"] = str(ng)
        specs[pcell_key(kind, w, l, ng)] = ({"p": "pmosHV", "n": "nmosHV", "r": "rppd"}[kind], params)

    # Keep ntap1 1 um wide, because its buried layer must be 1 um wide (NBL.a)
    specs["ntap"] = ("ntap1", {"w": "1u", "l": "1u"})
    specs["ptap"] = ("ptap1", {"w": "1u", "l": "1u"})

    # Draw the 132 um reservoir as four 66 um units in parallel, since one MIM may not exceed 5625 um2 (MIM.g)
    specs["cres"] = ("cmim", {"w": "66u", "l": "66u"})
    specs["cref"] = ("cmim", {"w": "12u", "l": "12u"})
    return specs


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, layer, x, y):
    square(cell, layer, x, y, 0.095)


class Row:
    """Footprints side by side on one baseline. Each net strap gets a Metal3 drop in its own 1 um slot."""

    def __init__(self, baseline, offset):
        self.baseline, self.offset = baseline, offset
        self.drops = []
        self.x = 0.0

    def slots(self, x0, width, count):
        # The two rows use slots half a pitch apart, so their drops never meet in the channel.
        slots = [x0 + self.offset + n for n in range(count)]
        if slots and slots[-1] > x0 + width - 0.3:
            raise ValueError(f"footprint at {x0} too narrow for its drops")
        return slots


def read_pcell(cell):
    strips, gates, active = [], [], (0, 0, 0, 0)
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        if layer == M1:
            strips.append((x0, y0, x1, y1))
        elif layer == POLY:
            gates.append((x0, y0, x1, y1))
        elif layer == ACTIVE and (x1 - x0) * (y1 - y0) > (active[2] - active[0]) * (active[3] - active[1]):
            active = (x0, y0, x1, y1)
    return sorted(strips), sorted(gates), active


def place_mos(top, pcells, row, entry):
    _, kind, w, l, ng, strip_nets, gate_nets = entry
    source = pcells[pcell_key(kind, w, l, ng)]
    strips, gates, active = read_pcell(source)
    strip_nets = strip_nets.split()
    gate_nets = gate_nets.split()
    if len(gate_nets) == 1:
        gate_nets = gate_nets * ng
    height = active[3]

    # Plan the straps, drain and source nets then raised gates above, the other gates below
    upper = list(dict.fromkeys(strip_nets))
    raised = list(dict.fromkeys(net[1:] for net in gate_nets if net.startswith("^")))
    lower = list(dict.fromkeys(net for net in gate_nets if not net.startswith("^")))
    level = {net: height + 0.55 + 0.6 * n for n, net in enumerate(upper)}
    lifted = {net: height + 0.55 + 0.6 * (len(upper) + n) for n, net in enumerate(raised)}
    straps = list(level.items()) + list(lifted.items()) + [(net, -0.6) for net in lower]
    width = max(int(active[2] + 1.0) + 1, len(straps) + 1)
    x0, y0 = row.x, row.baseline
    origin = x0 + 0.5 - active[0]
    top.add(gdstk.Reference(source, (snap(origin), snap(y0))))

    # Raise each strip to its strap
    for (sx0, _, sx1, sy1), net in zip(strips, strip_nets):
        xc, yc = origin + (sx0 + sx1) / 2, y0 + level[net]
        box(top, M1, xc - 0.08, y0 + sy1 - 0.1, xc + 0.08, yc)
        square(top, M1, xc, yc, 0.155)
        via(top, VIA1, xc, yc)

    # Contact each gate finger above or below the device
    below = []
    for (gx0, gy0, gx1, gy1), net in zip(gates, gate_nets):
        xc = origin + (gx0 + gx1) / 2
        if net.startswith("^"):
            yc = y0 + lifted[net[1:]]
            box(top, POLY, origin + gx0, y0 + gy1 - 0.05, origin + gx1, yc + 0.23)
        else:
            yc = y0 - 0.6
            below.append(xc)
            box(top, POLY, origin + gx0, yc - 0.23, origin + gx1, y0 + gy0 + 0.05)
        square(top, CONT, xc, yc, 0.08)
        square(top, M1, xc, yc, 0.155)
        via(top, VIA1, xc, yc)
    if below:
        box(top, M1, min(below) - 0.155, y0 - 0.755, max(below) + 0.155, y0 - 0.445)

    lay_straps(top, row, x0, width, straps)


def place_resistor(top, pcells, row, entry):
    _, kind, w, l, ng, nets, _ = entry
    source = pcells[pcell_key(kind, w, l, ng)]
    ends = sorted((p.bounding_box() for p in source.polygons if (p.layer, p.datatype) == M1), key=lambda b: b[0][1])
    origin = row.x + 1.0
    top.add(gdstk.Reference(source, (snap(origin), snap(row.baseline))))

    # Take both ends up to Metal2
    straps = []
    for ((px0, py0), (px1, py1)), net in zip(ends, nets.split()):
        yc = (py0 + py1) / 2
        via(top, VIA1, origin + (px0 + px1) / 2, row.baseline + yc)
        straps.append((net, yc))
    lay_straps(top, row, row.x, 4, straps)


def place_tap(top, pcells, row, kind, net):
    top.add(gdstk.Reference(pcells[kind], (snap(row.x + 0.75), snap(row.baseline))))
    via(top, VIA1, row.x + 1.25, row.baseline + 0.5)
    lay_straps(top, row, row.x, 3, [(net, 0.5)])


def lay_straps(top, row, x0, width, straps):
    """Lay a Metal2 strap for each net across the footprint, note its drop, and close the footprint."""
    for (net, y), x in zip(straps, row.slots(x0, width, len(straps))):
        yc = row.baseline + y
        box(top, M2, x0 + 0.15, yc - 0.15, x0 + width - 0.15, yc + 0.15)
        via(top, VIA2, x, yc)
        row.drops.append((net, x, yc))
    row.x = x0 + width


def stack_to_top(cell, x, y):
    via(cell, VIA4, x, y)
    square(cell, M5, x, y, 0.5)
    square(cell, TVIA1, x, y, 0.21)
    square(cell, TM1, x, y, 1.0)


def place_capacitors(top, pcells, tracks, right, ceiling):
    # Place the mirror reference capacitor beside the channel, IADL on top and VSS below
    iadl, vss = tracks["IADL"][0], tracks["VSS"][0]
    cx, cy = right + 8.0, snap((iadl + vss) / 2 - 6.0)
    top.add(gdstk.Reference(pcells["cref"], (cx, cy)))
    stack_to_top(top, right + 1.0, iadl)
    box(top, TM1, right + 1.0, iadl - 1.0, cx + 6.0, iadl + 1.0)
    via(top, VIA4, right + 5.0, vss)
    box(top, M5, right + 4.5, min(vss - 0.5, cy - 0.6), cx, max(vss + 0.5, cy + 12.6))

    # Place the reservoir units above the PMOS row, VON on top and VIN below
    von, vin = tracks["von"][0], tracks["VIN"][0]
    unit, pitch = 66.0, 69.0
    units = [right + 25.0 - unit - n * pitch for n in range(4)]
    for x in units:
        top.add(gdstk.Reference(pcells["cres"], (x, ceiling)))
    box(top, M5, units[-1] - 0.6, ceiling - 0.6, units[0] + unit + 0.6, ceiling + unit + 0.6)
    for left, right_unit in zip(units[1:], units):
        box(top, TM1, left + unit - 2.0, ceiling + 10.0, right_unit + 2.0, ceiling + 14.0)

    # Bring VIN up on Metal5 and VON on TopMetal1 past the end of the rows
    via(top, VIA4, right + 8.0, vin)
    box(top, M5, right + 6.5, vin - 0.5, right + 9.5, ceiling)
    stack_to_top(top, right + 3.0, von)
    box(top, TM1, right + 2.0, von, right + 4.0, ceiling + 20.0)


def main():
    # Draw the PCells in KLayout, one after the other in one process
    PCELLS.parent.mkdir(parents=True, exist_ok=True)
    spec = PCELLS.with_suffix(".json")
    spec.write_text(json.dumps(pcell_specs(), indent=1))
    print(f"drawing {len(pcell_specs())} PCells into {PCELLS}", flush=True)
    subprocess.run(["klayout", "-zz", "-r", "layout/pcells.py", "-rd", f"spec={spec}", "-rd", f"out={PCELLS}"],
                   check=True, env=dict(os.environ, KLAYOUT_PATH=str(KIT)))
    library = gdstk.Library("pdrv", unit=1e-6, precision=1e-9)
    pcells = {cell.name: cell for cell in gdstk.read_gds(str(PCELLS)).cells}
    for cell in pcells.values():
        library.add(cell)
    top = library.new_cell("pdrv")

    # Stack the channel tracks downwards from y = 0
    tracks, y = {}, 0.0
    for line in TRACKS.strip().splitlines():
        words = [word.partition(":") for word in line.split()]
        width = max(float(given or 0.3) for _, _, given in words)
        y -= width / 2
        for net, _, _ in words:
            tracks[net] = (snap(y), width)
        y -= width / 2 + 0.5

    # Fill the bottom row, thick oxide over the MOS only
    print("placing the NMOS row", flush=True)
    bottom = Row(snap(y - 13.0), 1.25)
    for entry in NMOS:
        if entry[0] == "gap":
            bottom.x += 3.0
            oxide = bottom.x
        elif entry[1] == "ptap":
            place_tap(top, pcells, bottom, "ptap", "VSS")
        elif entry[1] == "r":
            place_resistor(top, pcells, bottom, entry)
        else:
            place_mos(top, pcells, bottom, entry)
    box(top, TGO, oxide, bottom.baseline - 1.5, bottom.x, bottom.baseline + 11.0)

    # Fill the top row, one well for each bulk net
    print("placing the PMOS row", flush=True)
    upper = Row(2.0, 0.75)
    for bulk, group in PMOS:
        start = upper.x
        for entry in group:
            if entry[0] == "space":
                upper.x += entry[1]
            elif entry[1] == "ntap":
                place_tap(top, pcells, upper, "ntap", bulk)
            else:
                place_mos(top, pcells, upper, entry)
        box(top, NWELL, start, upper.baseline - 1.5, upper.x + 1.0, upper.baseline + 11.5)
        box(top, TGO, start, upper.baseline - 1.5, upper.x + 1.0, upper.baseline + 11.5)
        upper.x += 5.0

    # Drop every strap into the channel
    spans = {}
    for row in (upper, bottom):
        for net, x, yc in row.drops:
            ty, width = tracks[net]
            low, high = sorted((yc, ty))
            box(top, M3, x - 0.13, low - 0.15, x + 0.13, high + 0.15)
            via(top, VIA3, x, ty)
            spans.setdefault(net, []).append(x)

    # Join the drops of each net along its track, and label the ports and probed nets
    right = max(upper.x, bottom.x) + 2.0
    pieces = {}
    for net, (ty, width) in tracks.items():
        x0, x1 = min(spans[net]) - 0.3, max(spans[net]) + 0.3
        x1 = right + 9.0 if net in ("VIN", "von", "VSS", "IADL") else max(x1, x0 + 2.0)
        box(top, M4, x0, ty - width / 2, x1, ty + width / 2)
        pieces.setdefault(ty, []).append((x0, x1, net))
        if net in PORTS + PROBED:
            top.add(gdstk.Label(net, (snap(x0 + 0.5), ty), layer=M4_LABEL[0], texttype=M4_LABEL[1]))

    # Stop where two nets planned onto one track meet
    for shared in pieces.values():
        shared.sort()
        for (_, end, left), (begin, _, following) in zip(shared, shared[1:]):
            if begin - end < 0.5:
                raise ValueError(f"{left} and {following} overlap on their shared track")

    place_capacitors(top, pcells, tracks, right, upper.baseline + 14.0)
    library.write_gds(str(GDS))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {GDS}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()
