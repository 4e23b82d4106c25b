"""Layout of lw_sleep: the decoder's header and footer with their gate drivers.

Run by `make layout` as `klayout -zz -t -r layout/lw_sleep.py`, which writes build/gds/lw_sleep.gds.
Devices are the kit's PCells (SG13_dev nmos, pmos, ptap1, ntap1); wires are straight Metal1 to
Metal3. Units are um.
"""
import os

import pya

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0))
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

STRIP = 0.16          # source/drain Metal1 strip of a PCell finger
FIRST_STRIP = 0.07    # its left edge from the Activ edge
GATE_START = 0.34     # first gate's left edge from the Activ edge

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lw_sleep")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def device(kind, x, y, w, l, ng):
    params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    pitch = l + 0.38
    strips = [x + FIRST_STRIP + i * pitch + STRIP / 2 for i in range(ng + 1)]
    gates = [x + GATE_START + g * pitch + l / 2 for g in range(ng)]
    return strips, gates, y + w / ng


def tap(kind, x, y, w):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": "0.78u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via1(x, y, across=False):
    """Via1 centred at (x, y), with pads large enough for the minimum-area rules; its Metal1
    pad runs along a strip, or across it where it lands on a horizontal bar."""
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if across:
        box(METAL1, x - 0.225, y - 0.105, x + 0.225, y + 0.105)
    else:
        box(METAL1, x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def gate_contact(x, y):
    """Poly pad with one contact and its Metal1, centred at (x, y)."""
    box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def strip(x, y1, y2):
    box(METAL1, x - STRIP / 2, y1, x + STRIP / 2, y2)


def label(layer, name, x1, y1, x2, y2):
    box(PIN[layer], x1, y1, x2, y2)
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# footer XF: 60 um in 12 fingers of 5 um; sources down to the substrate tap, drains on Metal2
f_strips, f_gates, f_top = device("nmos", 0.0, 0.0, 60, 0.13, 12)
tap("ptap1", 0.0, -1.78, 6.42)
for i, x in enumerate(f_strips):
    if i % 2 == 0:
        strip(x, -1.3, 0.0)
    else:
        via1(x, 2.5)
box(METAL2, 0.0, 2.1, 6.45, 2.9)
label(METAL2, "VGNDd", 0.0, 2.1, 0.8, 2.9)

# footer gate bar FG across the finger tops
box(GATPOLY, f_gates[0] - 0.15, 5.10, f_gates[-1] + 0.15, 5.58)
for x in f_gates:
    box(CONT, x - 0.08, 5.26, x + 0.08, 5.42)
box(METAL1, f_gates[0] - 0.08, 5.21, 7.0, 5.47)

# header XH: 224 um at L 0.35 um in 28 fingers of 8 um; sources up to the well tap, drains on Metal2
h_strips, h_gates, h_top = device("pmos", 0.0, 6.6, 224, 0.35, 28)
tap("ntap1", 0.0, 15.2, 29.0)
for i, x in enumerate(h_strips):
    if i % 2 == 0:
        strip(x, 14.6, 15.5)
    else:
        via1(x, 10.6)
box(METAL2, 0.0, 10.2, 21.0, 11.0)
label(METAL2, "VVDDd", 0.0, 10.2, 0.8, 11.0)

# header gate bar HG below the fingers, carried right to the gate driver
box(GATPOLY, h_gates[0] - 0.15, 6.02, h_gates[-1] + 0.15, 6.50)
for x in h_gates:
    box(CONT, x - 0.08, 6.18, x + 0.08, 6.34)
box(METAL1, h_gates[0] - 0.13, 6.13, 25.7, 6.39)

# supply rails: VDD on the well tap, VSS on the substrate taps
for x in [0.4 + 0.6 * k for k in range(47)]:
    box(VIA1, x - 0.095, 15.495, x + 0.095, 15.685)
box(METAL2, 0.0, 15.33, 29.0, 15.85)
label(METAL2, "VDD", 0.0, 15.33, 0.8, 15.85)
tap("ptap1", 22.8, -1.78, 7.0)
for x in [0.4 + 0.6 * k for k in range(10)] + [23.2 + 0.6 * k for k in range(11)]:
    box(VIA1, x - 0.095, -1.495, x + 0.095, -1.305)
box(METAL2, 0.0, -1.66, 29.8, -1.14)
label(METAL2, "VSS", 0.0, -1.66, 0.8, -1.14)

# header gate driver: XDN2 (VSS side) and XDN1 (HG side) in series, gates SLPB on top
n2_strips, n2_gates, _ = device("nmos", 23.0, 0.0, 8, 0.13, 2)
n1_strips, n1_gates, _ = device("nmos", 24.8, 0.0, 8, 0.13, 2)
strip(n2_strips[0], -1.3, 0.0)
strip(n2_strips[2], -1.3, 0.0)
for x in (n2_strips[1], n1_strips[0], n1_strips[2]):
    via1(x, 1.0)
box(METAL2, n2_strips[1] - 0.145, 0.80, n1_strips[2] + 0.145, 1.20)
box(GATPOLY, n2_gates[0] - 0.15, 4.10, n1_gates[-1] + 0.15, 4.58)
for x in n2_gates + n1_gates:
    box(CONT, x - 0.08, 4.26, x + 0.08, 4.42)
box(METAL1, n2_gates[0] - 0.08, 4.21, n1_gates[-1] + 0.41, 4.47)
via1(n1_strips[1], 2.8)
box(METAL2, n1_strips[1] - 0.145, 2.8, n1_strips[1] + 0.145, 6.26)
via1(n1_strips[1], 6.26)

# XDP pulls the header gate up; FGB = not SLPB (XFIP, XFIN), FG = not FGB (XFP, XFN)
p_strips, p_gates, _ = device("pmos", 23.0, 7.5, 2, 0.13, 1)
fip_strips, fip_gates, _ = device("pmos", 26.6, 7.5, 0.3, 0.13, 1)
fp_strips, fp_gates, _ = device("pmos", 28.2, 7.5, 1.6, 0.13, 1)
fin_strips, fin_gates, _ = device("nmos", 27.0, 0.0, 0.6, 0.13, 1)
fn_strips, fn_gates, _ = device("nmos", 28.4, 0.0, 1.0, 0.13, 1)
strip(p_strips[0], 9.5, 15.5)
strip(fip_strips[0], 7.8, 15.5)
strip(fp_strips[0], 9.1, 15.5)
strip(fin_strips[0], -1.3, 0.0)
strip(fn_strips[0], -1.3, 0.0)
strip(p_strips[1], 6.39, 7.5)

# gate pads: above the NMOS, below the PMOS
slpb_x = 22.6
pads = {"p": (slpb_x, 7.0), "fip": (fip_gates[0], 7.0), "fp": (fp_gates[0], 7.0),
        "fin": (fin_gates[0], 1.15), "fn": (fn_gates[0], 1.55)}
for name, (x, y) in pads.items():
    gate_contact(x, y)
    if name == "p":
        continue
    y_edge = 7.5 if y > 5 else y - 0.5
    box(GATPOLY, x - 0.065, min(y, y_edge), x + 0.065, max(y, y_edge))
box(GATPOLY, pads["p"][0], 6.85, p_gates[0] + 0.065, 7.15)
box(GATPOLY, p_gates[0] - 0.065, 6.935, p_gates[0] + 0.065, 7.5)

# SLPB: Metal2 down the left of the drivers, Metal3 across to each gate
slpb_taps = [(n1_gates[-1] + 0.3, 4.34), pads["fin"], pads["fip"]]
for x, y in slpb_taps:
    via1(x, y, across=True)
    via2(x, y)
    via2(slpb_x, y)
    box(METAL3, slpb_x - 0.145, y - 0.105, x + 0.145, y + 0.105)
via1(*pads["p"], across=True)
box(METAL2, slpb_x - 0.1, 0.7, slpb_x + 0.1, 7.25)
label(METAL2, "SLPB", slpb_x - 0.1, 2.0, slpb_x + 0.1, 3.0)

# FGB on Metal2: XFIN and XFIP drains to the XFN and XFP gates
fgb_x = 28.0
for x, y in ((fin_strips[1], 0.15), (fip_strips[1], 7.65), pads["fn"], pads["fp"]):
    via1(x, y)
    box(METAL2, min(x, fgb_x - 0.1), y - 0.2, max(x, fgb_x + 0.1), y + 0.2)
box(METAL2, fgb_x - 0.1, -0.05, fgb_x + 0.1, 7.85)

# FG on Metal3: XFN and XFP drains to the footer gate bar
fg_y = 5.34
for x, y in ((fn_strips[1], 0.5), (fp_strips[1], 8.1), (6.75, fg_y)):
    via1(x, y, across=(y == fg_y))
    via2(x, y)
box(METAL3, fn_strips[1] - 0.145, 0.4, fn_strips[1] + 0.145, 8.2)
box(METAL3, fp_strips[1] - 0.145, 8.0, fn_strips[1] + 0.145, 8.2)
box(METAL3, 6.55, fg_y - 0.105, fn_strips[1] + 0.145, fg_y + 0.105)

# wells: one NWell over the header, the small PMOS and the well tap
box(NWELL, -0.31, 6.29, 29.24, 16.22)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/lw_sleep.gds")
