#!/usr/bin/env python3
# --------------------------------------------------------------------------
# biquad.py
# Drawn biquad from kit PCells
# --------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "biquad.gds"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0), "nwell": (31, 0), "mim": (36, 0),
}
PORTS = ["inp", "inn", "outp", "outn", "cmfb1_out", "cmfb1_in", "cmfb2_out", "cmfb2_in",
         "vbn", "vbp", "vdd", "vss"]
POWER = {"vdd", "vss"}
PAIRED = {"inp": "inn", "gate_p": "gate_n", "s1p": "s1n", "s2p": "s2n", "s3p": "s3n",
          "mid_p": "mid_n", "outp": "outn"}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

# interdigitated pairs: unit w, l, units per side, (drain, gate, source) of each side
PAIRS = [
    ("xm1", 10, 0.3, 18, ("mid_n", "gate_p", "s1p"), ("mid_p", "gate_n", "s1n")),
    ("xm2", 9, 0.3, 22, ("mid_p", "outp", "s2p"), ("mid_n", "outn", "s2n")),
    ("xm3", 10, 0.3, 36, ("outn", "mid_p", "s3p"), ("outp", "mid_n", "s3n")),
]

# MOS rows: name, w, l, ng, drain, gate, source. Resistors that sit in a MOS
# row (name, w, l, bottom end, top end) keep the CMFB sense taps local.
NMOS = [
    ("xt1p", 45, 0.5, 9, "s1p", "vbn", "vss"),
    ("xt2p", 54, 0.5, 12, "s2p", "vbn", "vss"),
    ("xt3p", 81, 0.5, 18, "s3p", "vbn", "vss"),
    ("xtc1", 10, 0.5, 2, "tail_cm1", "vbn", "vss"),
    ("xcm1p", 0.5, 48.7, "mid_p", "mid_cm"),
    ("xa1", 20, 0.3, 4, "sense1", "mid_cm", "tail_cm1"),
    ("xcm1n", 0.5, 48.7, "mid_n", "mid_cm"),
    ("xb1", 20, 0.3, 4, "cmfb1_out", "cm_ref", "tail_cm1"),
    ("xrs1", 4, 1.0, "s1p", "s1n"),
    ("xrs2", 2, 6.45, "s2p", "s2n"),
    ("xrefd", 5, 0.5, 1, "ref_diode", "ref_diode", "vss"),
    ("xrs3", 2, 3.74, "s3p", "s3n"),
    ("xb2", 20, 0.3, 4, "cmfb2_out", "cm_ref", "tail_cm2"),
    ("xdamp_p", 2, 3.14, "outp", "out_cm"),
    ("xa2", 20, 0.3, 4, "sense2", "out_cm", "tail_cm2"),
    ("xdamp_n", 2, 3.14, "outn", "out_cm"),
    ("xtc2", 10, 0.5, 2, "tail_cm2", "vbn", "vss"),
    ("xt3n", 81, 0.5, 18, "s3n", "vbn", "vss"),
    ("xt2n", 54, 0.5, 12, "s2n", "vbn", "vss"),
    ("xt1n", 45, 0.5, 9, "s1n", "vbn", "vss"),
]
PMOS = [
    ("xl1p", 152, 0.5, 38, "mid_p", "vbp", "vdd"),
    ("xf1p", 60, 0.5, 12, "mid_p", "cmfb1_in", "vdd"),
    ("xl2p", 110, 0.5, 22, "outp", "vbp", "vdd"),
    ("xf2p", 60, 0.5, 12, "outp", "cmfb2_in", "vdd"),
    ("xda1", 30, 0.5, 6, "sense1", "sense1", "vdd"),
    ("xdb1", 15, 0.5, 3, "cmfb1_out", "cmfb1_out", "vdd"),
    ("xrefp", 5, 0.5, 1, "cm_bias", "vbp", "vdd"),
    ("xdb2", 15, 0.5, 3, "cmfb2_out", "cmfb2_out", "vdd"),
    ("xda2", 30, 0.5, 6, "sense2", "sense2", "vdd"),
    ("xf2n", 60, 0.5, 12, "outn", "cmfb2_in", "vdd"),
    ("xl2n", 110, 0.5, 22, "outn", "vbp", "vdd"),
    ("xf1n", 60, 0.5, 12, "mid_n", "cmfb1_in", "vdd"),
    ("xl1n", 152, 0.5, 38, "mid_n", "vbp", "vdd"),
]

# name, w, l, bottom end, top end
RESISTORS_BIAS = [
    ("xrgp", 1.5, 7.2, "gate_p", "cm_bias"),
    ("xreft", 0.5, 42, "vdd", "cm_bias"),
    ("xrefb", 0.5, 11.5, "cm_bias", "ref_diode"),
    ("xreff", 0.5, 48.7, "cm_bias", "cm_ref"),
    ("xrgn", 1.5, 7.2, "gate_n", "cm_bias"),
]
# Arrays split each capacitor into four equal squares. The area is kept, and
# the longer plate edge adds under 0.5 % to the value. Side A is the p
# capacitor, side B the n capacitor, each given as (top plate, bottom plate).
PATTERN = ["ABBA", "BAAB"]
INTEGRATOR_ARRAYS = [
    ("xc1", 13.5, ("mid_p", "vss"), ("mid_n", "vss")),
    ("xc2", 11.05, ("outp", "vss"), ("outn", "vss")),
]
SINGLES = [("xrefc", 26, "cm_bias", "vss"), ("xreffc", 36.5, "cm_ref", "vss")]
INPUT_ARRAYS = [("xcc", 31.6, ("inp", "gate_p"), ("inn", "gate_n"))]

# --------------------------------------------------------------------------
# Drawing primitives
# --------------------------------------------------------------------------


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=datatype))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, lower, upper, x, y):
    """Single vias from one metal up to another, with landing pads."""
    stack = ["m1", "m2", "m3", "m4", "m5"]
    for index in range(stack.index(lower), stack.index(upper)):
        square(cell, stack[index], x, y, 0.38)
        square(cell, f"via{index + 1}", x, y, 0.19)
        square(cell, stack[index + 1], x, y, 0.38)


def top_stack(cell, x, y):
    """TopMetal2 down to Metal3 at one point."""
    square(cell, "tm2", x, y, 2.0)
    square(cell, "topvia2", x, y, 0.9)
    square(cell, "tm1", x, y, 2.0)
    square(cell, "topvia1", x, y, 0.42)
    square(cell, "m5", x, y, 1.0)
    via(cell, "m3", "m5", x, y)


def shapes(cell, layer):
    number, datatype = LAYER[layer]
    found = set()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# --------------------------------------------------------------------------
# PCells
# --------------------------------------------------------------------------


def variant(pcell, **params):
    text = "_".join(f"{key}{value}" for key, value in params.items())
    return f"{pcell}_{text}".replace(".", "p")


def generate(jobs):
    """Writes every PCell variant with KLayout and reads them back."""
    WORK.mkdir(parents=True, exist_ok=True)
    listing = []
    for name, (pcell, params) in sorted(jobs.items()):
        listing.append({"name": name, "pcell": pcell, "params": params,
                        "gds": str(WORK / f"{name}.gds")})
    (WORK / "jobs.json").write_text(json.dumps(listing, indent=1))
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"),
                    "-rd", f"jobs={WORK / 'jobs.json'}"], env=environment, check=True)
    return {job["name"]: gdstk.read_gds(job["gds"]).top_level()[0] for job in listing}


def um(value):
    return f"{value:g}u"


def mos_job(model, w, l, ng):
    name = variant(model, w=w, l=l, ng=ng)
    pcell = "nmos" if model == "nmos" else "pmos"
    return name, (pcell, {"model": f"sg13_lv_{model}", "w": um(w), "l": um(l), "ng": str(ng)})


def all_jobs():
    jobs = {}
    for _, w, l, _, _, _ in PAIRS:
        jobs.update([mos_job("nmos", w, l, 2)])
    for model, table in (("nmos", NMOS), ("pmos", PMOS)):
        for _, w, l, ng, *_ in (entry for entry in table if len(entry) == 7):
            jobs.update([mos_job(model, w, l, ng)])
    for _, w, l, *_ in RESISTORS_BIAS + [entry for entry in NMOS if len(entry) == 5]:
        jobs[variant("rppd", w=w, l=l)] = ("rppd", {"model": "res_rppd", "w": um(w), "l": um(l), "b": "0"})
    for _, side, *_ in INTEGRATOR_ARRAYS + INPUT_ARRAYS + SINGLES:
        jobs[variant("cmim", s=side)] = ("cmim", {"model": "cap_cmim", "w": um(side), "l": um(side)})
    return jobs


# --------------------------------------------------------------------------
# MOS rows
# --------------------------------------------------------------------------
# Every terminal ends on a Metal2 line across its device slot. The point list
# holds (net, x, y, start layer) where a Metal3 stub leaves for the channel.

LINE = 0.3
STUB = 0.8


def mos_geometry(pcell):
    active = shapes(pcell, "activ")
    x0, y0 = min(b[0] for b in active), min(b[1] for b in active)
    x1, y1 = max(b[2] for b in active), max(b[3] for b in active)
    height = y1 - y0
    fingers = sorted({(b[0], b[2]) for b in shapes(pcell, "poly") if b[3] - b[1] > height})
    strips = sorted({(b[0] + b[2]) / 2 for b in shapes(pcell, "m1") if b[3] - b[1] >= height - 0.01})
    return {"origin": (x0, y0), "width": x1 - x0, "height": height, "fingers": fingers, "strips": strips}


def place_mos(cell, pcell, x, y):
    """Device with its active area's lower left corner at (x, y)."""
    shape = mos_geometry(pcell)
    cell.add(gdstk.Reference(pcell, (snap(x - shape["origin"][0]), snap(y - shape["origin"][1]))))
    fingers = [(x + a - shape["origin"][0], x + b - shape["origin"][0]) for a, b in shape["fingers"]]
    strips = [x + s - shape["origin"][0] for s in shape["strips"]]
    return fingers, strips, shape["height"], shape["width"]


def gate_bar(cell, fingers, y_active_top):
    """Poly strap over the finger ends, contacted at every finger."""
    top = y_active_top
    box(cell, "poly", fingers[0][0], top + 0.18, fingers[-1][1], top + 0.58)
    centres = [(a + b) / 2 for a, b in fingers]
    for centre in centres:
        square(cell, "cont", centre, top + 0.38, 0.16)
    box(cell, "m1", centres[0] - 0.2, top + 0.23, centres[-1] + 0.2, top + 0.53)
    return centres


def strip_pad(cell, x, y):
    square(cell, "m1", x, y, 0.38)
    square(cell, "via1", x, y, 0.19)


def mos_row(cell, devices, pcells, model):
    """Plain multi-finger devices in one row. Returns points, extent, top."""
    points = []
    x = 0.0
    tallest = 0.0
    for entry in devices:
        if len(entry) == 5:
            found, slot, height = place_resistor(cell, pcells, x, entry)
            points += found
            tallest = max(tallest, height - 1.3)
            x += slot
            continue
        _, w, l, ng, drain, gate, source = entry
        pcell = pcells[mos_job(model, w, l, ng)[0]]
        fingers, strips, height, width = place_mos(cell, pcell, x + 0.6, 0.0)
        slot = max(width + 1.2, 3 * STUB + 0.4)
        tallest = max(tallest, height)

        # source and drain lines
        source_y, drain_y = 1.15, height - 1.15
        for index, strip in enumerate(strips):
            strip_pad(cell, strip, source_y if index % 2 == 0 else drain_y)
        for line_y in (source_y, drain_y):
            box(cell, "m2", x, line_y - LINE / 2, x + slot, line_y + LINE / 2)

        # gate
        centres = gate_bar(cell, fingers, height)
        gate_y = height + 0.38
        for centre in centres:
            square(cell, "via1", centre, gate_y, 0.19)
        box(cell, "m2", x, gate_y - LINE / 2, x + slot, gate_y + LINE / 2)

        points += [(gate, x + 0.4, gate_y, "m2"), (source, x + 0.4 + STUB, source_y, "m2"),
                   (drain, x + 0.4 + 2 * STUB, drain_y, "m2")]
        x += slot + 1.0
    return points, x, tallest + 1.3


def pair_row(cell, pair, pcells):
    """Two devices interdigitated unit by unit, a dummy unit at each end."""
    _, w, l, units, side_a, side_b = pair
    pcell = pcells[mos_job("nmos", w, l, 2)[0]]
    order = "D" + "ABBA" * (units // 2) + "D"
    pitch = mos_geometry(pcell)["width"] + 0.5
    height = mos_geometry(pcell)["height"]
    lines = {"sA": 0.75, "dA": 1.45, "sB": height - 1.45, "dB": height - 0.75,
             "gA": height + 0.38, "gB": height + 1.48}
    start = 1.0
    for index, kind in enumerate(order):
        fingers, strips, _, width = place_mos(cell, pcell, start + index * pitch, 0.0)
        centres = gate_bar(cell, fingers, height)
        if kind == "D":
            # dummy: gate, drain and source shorted onto the substrate tap
            box(cell, "m1", start + index * pitch, -1.6, start + index * pitch + width, height + 0.52)
            continue
        strip_pad(cell, strips[0], lines["s" + kind])
        strip_pad(cell, strips[2], lines["s" + kind])
        strip_pad(cell, strips[1], lines["d" + kind])
        if kind == "B":
            box(cell, "m1", centres[0] - 0.14, height + 0.24, centres[-1] + 0.14, height + 1.64)
        for centre in centres:
            square(cell, "via1", centre, lines["g" + kind], 0.19)
    end = start + len(order) * pitch
    for line_y in lines.values():
        box(cell, "m2", start + pitch - 0.2, line_y - LINE / 2, end - pitch, line_y + LINE / 2)
    nets = {"dA": side_a[0], "gA": side_a[1], "sA": side_a[2],
            "dB": side_b[0], "gB": side_b[1], "sB": side_b[2]}
    # each stub leaves at the end of the row that faces its net's trunk
    points = []
    left, right = start + pitch, end - pitch - 0.2
    for key in ["gA", "sA", "dA", "gB", "sB", "dB"]:
        if nets[key] in PAIRED.values():
            points.append((nets[key], right, lines[key], "m2"))
            right -= STUB
        else:
            points.append((nets[key], left, lines[key], "m2"))
            left += STUB
    return points, end + 1.0, height + 1.8


def tap_strip(cell, pcells, kind, length, net, points):
    """Substrate or well tap along the row, under the devices."""
    pcell = pcells[variant(kind, w=1, l=length)]
    # the tap is drawn upright, so turn it to lie along the row
    cell.add(gdstk.Reference(pcell, (snap(length), -2.0), rotation=math.pi / 2))
    x = length - 0.6
    square(cell, "m1", x, -1.5, 0.38)
    via(cell, "m1", "m2", x, -1.5)
    points.append((net, x, -1.5, "m2"))


# --------------------------------------------------------------------------
# Resistors
# --------------------------------------------------------------------------


def place_resistor(cell, pcells, x, entry):
    """Resistor in a slot from x, both ends brought to Metal2."""
    _, w, l, bottom, top = entry
    pcell = pcells[variant("rppd", w=w, l=l)]
    cell.add(gdstk.Reference(pcell, (snap(x + 0.6), 0.0)))
    ends = sorted(shapes(pcell, "m1"), key=lambda b: b[1])
    centre = x + 0.6 + w / 2
    low_y = (ends[0][1] + ends[0][3]) / 2
    high_y = (ends[-1][1] + ends[-1][3]) / 2
    via(cell, "m1", "m2", centre, low_y)
    via(cell, "m1", "m2", centre, high_y)
    box(cell, "m2", centre - 0.19, high_y - LINE / 2, centre + w / 2 + 1.2, high_y + LINE / 2)
    points = [(bottom, centre, low_y, "m2"), (top, centre + w / 2 + 1.0, high_y, "m2")]
    return points, w + 3.0, l + 1.0


def resistor_row(cell, pcells, table):
    points = []
    x = 0.0
    tallest = 0.0
    for entry in table:
        found, slot, height = place_resistor(cell, pcells, x, entry)
        points += found
        tallest = max(tallest, height)
        x += slot
    return points, x, tallest


def bias_row(cell, pcells):
    """Bias resistors with the bias capacitors beside them, plates brought out on top."""
    points, x, height = resistor_row(cell, pcells, RESISTORS_BIAS)
    for _, side, top_net, bottom_net in SINGLES:
        found, x = cap_single(cell, pcells, x + 1.0, 0.0, side, top_net, bottom_net)
        points += found
        height = max(height, side + 4.0)
    return points, x, height


# --------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------

GAP = 2.0       # between plates of one row
TAB_GAP = 5.6   # under a row whose plates drop tabs to the bottom-plate lines
MARGIN = 4.1    # dummy ring sheet beyond the outer plates


def cap_array(cell, pcells, x0, y0, side, side_a, side_b):
    """Four units a side in common centroid, ringed by dummies on vss.

    Top plates go out on TopMetal2 lines, bottom plates drop Metal5 tabs onto
    Metal4 lines in the gap under their row. Side A leaves on the left,
    side B on the right. Returns the drop points, the next free x and the top."""
    pcell = pcells[variant("cmim", s=side)]
    plate = shapes(pcell, "tm1")[0]
    columns = len(PATTERN[0]) + 2
    rows = len(PATTERN) + 2
    row_y = [0.0]
    for row in range(1, rows):
        row_y.append(row_y[-1] + side + (TAB_GAP if row <= len(PATTERN) else GAP))
    column_x = [column * (side + GAP) for column in range(columns)]
    left = -MARGIN
    right = column_x[-1] + side + MARGIN
    bottom = -MARGIN
    top = row_y[-1] + side + MARGIN
    spine_a_top, spine_b_top = left - 3.0, right + 3.0
    spine_a_bottom, spine_b_bottom = left - 0.7, right + 0.7
    reach = {"A": [], "B": []}

    for row in range(rows):
        for column in range(columns):
            x, y = column_x[column], row_y[row]
            cell.add(gdstk.Reference(pcell, (snap(x0 + x), snap(y0 + y))))
            inside = 0 < row < rows - 1 and 0 < column < columns - 1
            if not inside:
                # dummy top plate tied outward onto the ring sheet
                centre_x, centre_y = x + side / 2, y + side / 2
                if row == 0:
                    box(cell, "tm1", x0 + centre_x - 1, y0 + y + plate[1] + 0.5, x0 + centre_x + 1, y0 + y - 3.0)
                    square(cell, "topvia1", x0 + centre_x, y0 + y - 2.3, 0.42)
                elif row == rows - 1:
                    box(cell, "tm1", x0 + centre_x - 1, y0 + y + plate[3] - 0.5, x0 + centre_x + 1, y0 + y + side + 3.0)
                    square(cell, "topvia1", x0 + centre_x, y0 + y + side + 2.3, 0.42)
                elif column == 0:
                    box(cell, "tm1", x0 + x + plate[0] + 0.5, y0 + centre_y - 1, x0 + x - 3.0, y0 + centre_y + 1)
                    square(cell, "topvia1", x0 + x - 2.3, y0 + centre_y, 0.42)
                else:
                    box(cell, "tm1", x0 + x + plate[2] - 0.5, y0 + centre_y - 1, x0 + x + side + 3.0, y0 + centre_y + 1)
                    square(cell, "topvia1", x0 + x + side + 2.3, y0 + centre_y, 0.42)
                continue
            kind = PATTERN[row - 1][column - 1]
            centre_x = x + side / 2
            reach[kind].append(centre_x)

            # bottom plate tab down to its line
            line_y = y - (1.7 if kind == "A" else 3.6)
            box(cell, "m5", x0 + centre_x - 0.5, y0 + y - 0.6, x0 + centre_x + 0.5, y0 + line_y - 0.4)
            square(cell, "via4", x0 + centre_x, y0 + line_y, 0.19)

            # top plate up to its line, the two sides' lines a half plate apart
            top_y = y + (snap(side / 4) if kind == "A" else side - snap(side / 4))
            square(cell, "topvia2", x0 + centre_x, y0 + top_y, 0.9)

    # bottom-plate and top-plate lines of the inner rows
    for row in range(1, rows - 1):
        y = row_y[row]
        quarter = snap(side / 4)
        box(cell, "m4", x0 + spine_a_bottom - 0.3, y0 + y - 2.0, x0 + max(reach["A"]) + 0.5, y0 + y - 1.4)
        box(cell, "m4", x0 + min(reach["B"]) - 0.5, y0 + y - 3.9, x0 + spine_b_bottom + 0.3, y0 + y - 3.3)
        box(cell, "tm2", x0 + spine_a_top - 1, y0 + y + quarter - 1, x0 + max(reach["A"]) + 1, y0 + y + quarter + 1)
        box(cell, "tm2", x0 + min(reach["B"]) - 1, y0 + y + side - quarter - 1, x0 + spine_b_top + 1, y0 + y + side - quarter + 1)

    # spines down to the drop points under the array
    drop_y = bottom - 3.0
    upper = row_y[len(PATTERN)] + 3 * side / 4 + 1
    box(cell, "tm2", x0 + spine_a_top - 1, y0 + drop_y - 1, x0 + spine_a_top + 1, y0 + upper)
    box(cell, "tm2", x0 + spine_b_top - 1, y0 + drop_y - 1, x0 + spine_b_top + 1, y0 + upper)
    box(cell, "m4", x0 + spine_a_bottom - 0.3, y0 + drop_y, x0 + spine_a_bottom + 0.3, y0 + row_y[len(PATTERN)] - 1.4)
    box(cell, "m4", x0 + spine_b_bottom - 0.3, y0 + drop_y, x0 + spine_b_bottom + 0.3, y0 + row_y[len(PATTERN)] - 3.3)
    top_stack(cell, x0 + spine_a_top, y0 + drop_y)
    top_stack(cell, x0 + spine_b_top, y0 + drop_y)
    via(cell, "m3", "m4", x0 + spine_a_bottom, y0 + drop_y)
    via(cell, "m3", "m4", x0 + spine_b_bottom, y0 + drop_y)

    # dummy ring sheet
    inner_top = row_y[-1] - 0.6
    inner_bottom = row_y[0] + side + 0.6
    box(cell, "m5", x0 + left, y0 + bottom, x0 + right, y0 + inner_bottom)
    box(cell, "m5", x0 + left, y0 + inner_top, x0 + right, y0 + top)
    box(cell, "m5", x0 + left, y0 + bottom, x0 + side + 0.6, y0 + top)
    box(cell, "m5", x0 + column_x[-1] - 0.6, y0 + bottom, x0 + right, y0 + top)
    ring_x = (left + right) / 2
    via(cell, "m3", "m5", x0 + ring_x, y0 + bottom + 0.5)

    points = [(side_a[0], x0 + spine_a_top, y0 + drop_y, None),
              (side_a[1], x0 + spine_a_bottom, y0 + drop_y, None),
              (side_b[0], x0 + spine_b_top, y0 + drop_y, None),
              (side_b[1], x0 + spine_b_bottom, y0 + drop_y, None),
              ("vss", x0 + ring_x, y0 + bottom + 0.5, None)]
    return points, x0 + right + 15.0, y0 + top


def cap_single(cell, pcells, x0, y0, side, top_net, bottom_net):
    """One capacitor, both plates brought out above it."""
    pcell = pcells[variant("cmim", s=side)]
    plate = shapes(pcell, "tm1")[0]
    cell.add(gdstk.Reference(pcell, (snap(x0), snap(y0))))
    edge = y0 + side
    top_x, bottom_x = x0 + 0.3 * side, x0 + 0.7 * side
    box(cell, "tm1", top_x - 1, y0 + plate[3] - 0.5, top_x + 1, edge + 3.2)
    square(cell, "topvia1", top_x, edge + 2.3, 0.42)
    box(cell, "m5", top_x - 0.5, edge + 3.0, top_x + 0.5, edge + 1.4)
    via(cell, "m3", "m5", top_x, edge + 1.8)
    box(cell, "m5", bottom_x - 0.5, edge + 0.6, bottom_x + 0.5, edge + 2.4)
    via(cell, "m3", "m5", bottom_x, edge + 2.0)
    return [(top_net, top_x, edge + 1.8, None), (bottom_net, bottom_x, edge + 2.0, None)], x0 + side + 6.0


# --------------------------------------------------------------------------
# Channels and trunks
# --------------------------------------------------------------------------
# Each channel holds a Metal4 track for every net it meets. Stubs and drops
# are Metal3 and run to the tracks, and the tracks of one net meet on a Metal3
# trunk at the edge. A net that stays in one channel gets no trunk.

SPACE = 1.0


def width_of(net):
    return 1.0 if net in POWER else 0.4


def order(net):
    """Sort key that keeps the two sides of a differential net apart."""
    if net in PAIRED:
        return (0, net)
    if net in PAIRED.values():
        return (2, net)
    return (1, net)


def channel_height(points):
    return 1.0 + sum(width_of(net) + SPACE for net in {point[0] for point in points})


def channel(cell, points, base, tracks):
    y = base + 0.6
    position = {}
    for net in sorted({point[0] for point in points}, key=order):
        position[net] = y + width_of(net) / 2
        y += width_of(net) + SPACE
    for net, x, start, layer in points:
        track_y = position[net]
        if layer == "m2":
            via(cell, "m2", "m3", x, start)
        box(cell, "m3", x - 0.15, start, x + 0.15, track_y)
        square(cell, "m3", x, start, 0.38)
        via(cell, "m3", "m4", x, track_y)
        tracks.setdefault(net, []).append((track_y, x))
    return y + 0.4


def trunks(cell, tracks, edges):
    """Trunks of the n side of each pair run on the right, all others on the left."""
    edges = dict(edges)
    for net in sorted(tracks, key=order):
        side = "right" if net in PAIRED.values() else "left"
        sign = 1 if side == "right" else -1
        half = width_of(net) / 2
        heights = sorted({y for y, _ in tracks[net]})
        if len(heights) == 1 and net not in PORTS:
            reaches = [px for _, px in tracks[net]]
            box(cell, "m4", min(reaches) - 0.2, heights[0] - half, max(reaches) + 0.2, heights[0] + half)
            continue
        x = edges[side] + sign * half
        edges[side] += sign * (2 * half + SPACE)
        box(cell, "m3", x - half, heights[0] - half, x + half, heights[-1] + half)
        for track_y in heights:
            reaches = [px for y, px in tracks[net] if y == track_y]
            far = max(reaches) + 0.2 if side == "left" else min(reaches) - 0.2
            box(cell, "m4", x + sign * half, track_y - half, far, track_y + half)
            via(cell, "m3", "m4", x, track_y)
        if net in PORTS:
            middle = (heights[0] + heights[-1]) / 2
            box(cell, "m3", x - half, middle - 0.5, x + half, middle + 0.5)
            cell.add(gdstk.rectangle((x - half, middle - 0.5), (x + half, middle + 0.5), layer=30, datatype=2))
            cell.add(gdstk.Label(net, (x, middle), layer=30, texttype=2))
            cell.add(gdstk.Label(net, (x, middle), layer=30, texttype=25))


# --------------------------------------------------------------------------
# Assembly
# --------------------------------------------------------------------------


def build():
    pcells = generate(all_jobs())
    library = gdstk.Library("biquad_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("biquad")
    tracks = {}

    def row_cell(name):
        cell = gdstk.Cell(f"biquad_{name}")
        library.add(cell)
        return cell

    def cap_row(name, arrays):
        cell = row_cell(name)
        points = []
        x = 10.0
        height = 0.0
        for _, side, side_a, side_b in arrays:
            found, x, upper = cap_array(cell, pcells, x, 0.0, side, side_a, side_b)
            points += found
            height = max(height, upper)
        lowest = min(py for _, _, py, _ in points) - 1.0
        return cell, points, x, height, lowest

    # MOS rows are drawn at the origin first, so the taps can be sized to them
    rows = {}
    for pair in PAIRS:
        cell = row_cell(pair[0])
        rows[pair[0]] = (cell, *pair_row(cell, pair, pcells), "ptap1", "vss")
    for name, table in (("nmos", NMOS), ("pmos", PMOS)):
        cell = row_cell(name)
        tap, net = ("ntap1", "vdd") if name == "pmos" else ("ptap1", "vss")
        rows[name] = (cell, *mos_row(cell, table, pcells, name), tap, net)
    taps = {}
    for cell, points, length, height, kind, net in rows.values():
        taps[variant(kind, w=1, l=round(length, 2))] = (kind, {"w": "1u", "l": um(round(length, 2))})
    pcells.update(generate(taps))
    for cell, points, length, height, kind, net in rows.values():
        tap_strip(cell, pcells, kind, round(length, 2), net, points)
        if kind == "ntap1":
            box(cell, "nwell", -0.8, -2.6, length + 0.8, height - 0.9)
    cell = row_cell("bias")
    rows["bias"] = (cell, *bias_row(cell, pcells), None, None)
    upper_rows = [cap_row(f"caps_{array[0]}", [array]) for array in INTEGRATOR_ARRAYS]

    # trunks run beside the widest row, clear of the input capacitor drops
    cell, points, width, height, lowest = cap_row("caps_input", INPUT_ARRAYS)
    centre = max([row[2] for row in rows.values()] + [row[2] for row in upper_rows]) / 2
    shift = snap(centre - width / 2)
    drops = [px + shift for _, px, _, _ in points]
    edges = {"left": min(0.0, min(drops) - 3.0), "right": max(2 * centre, max(drops) + 3.0)}

    # input capacitors at the bottom, turned over so that their drops face up
    y = height + 2.6
    top.add(gdstk.Reference(cell, (shift, snap(y)), x_reflection=True))
    y = channel(top, [(n, px + shift, y - py, None) for n, px, py, _ in points], snap(y - lowest + 1.0), tracks) + 3.0

    # device rows, each with its channel above
    for name in ["bias", "xm1", "xm2", "xm3", "nmos", "pmos"]:
        cell, points, length, height, kind, net = rows[name]
        shift = snap(centre - length / 2)
        base = y + (2.6 if kind else 1.0)
        top.add(gdstk.Reference(cell, (shift, snap(base))))
        shifted = [(n, px + shift, py + base, layer) for n, px, py, layer in points]
        y = channel(top, shifted, snap(base + height), tracks) + 3.0

    # integrating capacitors on top, each with its channel below
    for cell, points, width, height, lowest in upper_rows:
        shift = snap(centre - width / 2)
        offset = y + channel_height(points) + 1.0 - lowest
        top.add(gdstk.Reference(cell, (shift, snap(offset))))
        channel(top, [(n, px + shift, py + offset, None) for n, px, py, _ in points], y, tracks)
        y = offset + height + 3.0

    trunks(top, tracks, edges)
    library.add(top)
    for cell in pcells.values():
        library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (xmin, ymin), (xmax, ymax) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {xmax - xmin:.1f} x {ymax - ymin:.1f} um")


if __name__ == "__main__":
    sys.exit(build())
