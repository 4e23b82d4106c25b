# Layout of lw_array: klayout -zz -t -r layout/lw_array.py (KLAYOUT_PATH from the kit), from the
# project root; writes build/gds/lw_array.gds.
import os

import pya

OUT = "build/gds/lw_array.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "psd": (14, 0), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "m4pin": (50, 2),
}

# device lengths of lw_cell9t
L_PULL_UP = 0.18        # M1, M2
L_PULL_DOWN = 0.18      # M3, M4 (same poly lines as M1, M2)
L_WRITE = 0.13          # M5, M6
L_STACK = 0.13          # M7, M9
L_READ = 0.13           # M8

ROWS, COLUMNS = 16, 16
HEIGHT = 3.15           # the decoder's row pitch
HALF = 1.5              # cell axis to its left edge
# M8's channel and the Activ step before it (0.23 from M9, Act.c) widen the right half
WIDTH = 2 * HALF + 0.12 + L_READ - 0.13

# x of the column tracks from the cell axis, and their metal. RBL runs on Metal4 over the gap between
# VVDD and WBLB on Metal3: on Metal3 between them it carried 18.9 fF (doc/failures.md).
TRACKS = {"WBL": -1.22, "VVDD": 0.0, "RBL": 0.61, "WBLB": 1.22}
TRACK_METAL = {"WBL": "m3", "VVDD": "m3", "RBL": "m4", "WBLB": "m3"}

# read stack along x from the VSS contact at the axis: M7, M9, M8, then the RBL contact
M7_X = 0.22
M9_X = M7_X + L_STACK + 0.18
STEP_X = M9_X + L_STACK + 0.23  # where the Activ narrows from M9's width to M8's
M8_X = STEP_X + 0.07
RBL_X = M8_X + L_READ + 0.07     # where the Activ widens again for the RBL contact

ly = pya.Layout()
ly.dbu = 0.001
L = {name: ly.layer(*ld) for name, ld in LAYERS.items()}


def um(v):
    return int(round(v * 1000))


def box(cell, layer, x0, y0, x1, y1):
    lo, hi = pya.Point(um(min(x0, x1)), um(min(y0, y1))), pya.Point(um(max(x0, x1)), um(max(y0, y1)))
    cell.shapes(L[layer]).insert(pya.Box(lo, hi))


def bit_cell():
    """The 9T cell, drawn about its vertical axis at x = HALF; dx below is from that axis."""
    cell = ly.create_cell("lw_array_bit")

    def r(layer, x0, y0, x1, y1):
        box(cell, layer, HALF + x0, y0, HALF + x1, y1)

    def pair(layer, x0, y0, x1, y1):
        r(layer, x0, y0, x1, y1)
        r(layer, -x1, y0, -x0, y1)

    def via1(x, y, m1=(0.105, 0.145)):
        r("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        r("m1", x - m1[0], y - m1[1], x + m1[0], y + m1[1])

    right = WIDTH - HALF

    # rails, word lines, well and implant
    r("m1", -HALF, -0.15, right, 0.15)              # VSS
    r("m2", -HALF, 3.0, right, 3.3)                 # VDD
    r("m1", -HALF, 2.825, right, 3.06)              # WWL
    r("m2", -HALF, 0.82, right, 1.02)               # RWL
    r("nwell", -HALF, 2.08, right, HEIGHT)
    r("psd", -1.08, 2.14, 1.08, HEIGHT)

    # taps on the left edge, each shared with the mirrored column
    r("activ", -1.68, -0.18, -1.32, 0.18)           # substrate, on the VSS rail
    r("psd", -1.75, -0.25, -1.25, 0.25)
    r("cont", -1.58, -0.08, -1.42, 0.08)
    r("activ", -1.68, 2.34, -1.32, 2.70)            # well, up to VDD on Metal2
    r("cont", -1.58, 2.44, -1.42, 2.60)
    via1(-1.5, 2.52, m1=(0.22, 0.105))
    r("m2", -1.6, 2.375, -1.4, HEIGHT)

    # 6T pull-downs and write access: WBL | M5 | S | M3 | VSS | M4 | SB | M6 | WBLB
    r("activ", -1.37, 1.47, 1.37, 1.77)
    pair("cont", 1.14, 1.54, 1.30, 1.70)            # WBL, WBLB
    pair("cont", 0.51, 1.54, 0.67, 1.70)            # S, SB
    for side in (-1, 1):
        x = side * 1.22
        r("m1", x - 0.105, 1.40, x + 0.105, 1.84)
        r("via1", x - 0.095, 1.525, x + 0.095, 1.715)
        r("m2", x - 0.1, 1.26, x + 0.1, 1.98)
        r("via2", x - 0.095, 1.525, x + 0.095, 1.715)
        r("m3", x - 0.1, 1.475, x + 0.1, 1.765)

    # pull-ups on VVDD: S | M1 | VVDD | M2 | SB, contacts set back from the gates by the Activ
    # that widens around them (the channel is 0.15 wide, a contact needs 0.30)
    r("activ", -0.77, 2.54, 0.77, 2.69)
    pair("activ", 0.47, 2.39, 0.77, 2.69)
    r("activ", -0.15, 2.39, 0.15, 2.69)
    pair("cont", 0.54, 2.46, 0.70, 2.62)
    r("cont", -0.08, 2.46, 0.08, 2.62)
    via1(0.0, 2.54, m1=(0.31, 0.105))               # VVDD
    r("m2", -0.1, 1.96, 0.1, 2.685)
    r("via2", -0.095, 2.445, 0.095, 2.635)
    r("m3", -0.1, 2.395, 0.1, 2.685)

    # inverter gates: one poly line each from the pull-down to the pull-up
    for side in (-1, 1):
        x = side * 0.31
        r("poly", x - L_PULL_DOWN / 2, 1.29 if side < 0 else 1.28, x + L_PULL_DOWN / 2, 2.0)
        r("poly", x - L_PULL_UP / 2, 2.0, x + L_PULL_UP / 2, 2.87)

    # write access gates up past the pull-ups to WWL
    for side in (-1, 1):
        x = side * 0.965
        r("poly", x - L_WRITE / 2, 1.29, x + L_WRITE / 2, 2.8)
        r("poly", x - 0.15, 2.755, x + 0.15, 3.055)
        r("cont", x - 0.08, 2.825, x + 0.08, 2.985)

    # cross-couple: S on the left strap, SB on the right strap and across to its gate
    r("m1", -0.75, 1.05, -0.49, 2.62)               # S
    r("m1", 0.49, 1.49, 0.75, 2.62)                 # SB
    r("poly", -0.40, 1.93, 0.04, 2.23)
    r("cont", -0.19, 2.00, -0.03, 2.16)
    r("m1", -0.24, 2.00, 0.75, 2.16)

    # M3 and M4 share their source with M7 through a neck of Activ down to the read stack's VSS
    # contact, so the pull-down row needs no contact between its gates and S can cross under it
    r("activ", -0.12, 0.76, 0.12, 1.47)

    # read stack: VSS | M7 | M9 | M8 | RBL, M7 and M9 0.48 wide, M8 0.38; their gates end 0.2 from
    # those of the row mirrored below
    r("activ", -0.15, 0.28, STEP_X, 0.76)
    r("activ", STEP_X, 0.28, RBL_X + 0.30, 0.66)
    r("cont", -0.08, 0.48, 0.08, 0.64)
    r("m1", -0.08, -0.15, 0.08, 0.69)               # VSS
    r("poly", M7_X, 0.10, M7_X + L_STACK, 1.0)
    r("poly", M9_X, 0.10, M9_X + L_STACK, 1.0)

    # S reaches M7 and M9 on a poly bar from M4, contacted from the left strap
    r("poly", 0.19, 0.98, M9_X + L_STACK, 1.28)
    r("cont", 0.30, 1.05, 0.46, 1.21)
    r("m1", -0.75, 1.05, 0.51, 1.21)

    # M8 and its RWL contact, set right of M9 so that the pad clears S's bar and M6's end
    r("poly", M8_X, 0.10, M8_X + L_READ, 0.74)
    r("poly", M8_X, 0.56, M8_X + 0.13, 0.77)
    r("poly", M8_X, 0.77, M8_X + 0.30, 1.07)
    r("cont", M8_X + 0.07, 0.84, M8_X + 0.23, 1.00)
    r("m1", M8_X - 0.05, 0.815, M8_X + 0.40, 1.025)
    r("via1", M8_X + 0.055, 0.825, M8_X + 0.245, 1.015)

    # RBL contact, over to its track on Metal2, then up to Metal4
    x = RBL_X + 0.15
    r("cont", x - 0.08, 0.43, x + 0.08, 0.59)
    r("m1", RBL_X - 0.16, 0.405, x + 0.145, 0.615)
    r("via1", x - 0.095, 0.415, x + 0.095, 0.605)
    t = TRACKS["RBL"]
    r("m2", t - 0.145, 0.41, x + 0.145, 0.61)
    r("via2", t - 0.095, 0.415, t + 0.095, 0.605)
    r("via3", t - 0.095, 0.415, t + 0.095, 0.605)
    r("m3", t - 0.2, 0.31, t + 0.2, 0.71)         # 0.4 um square: the pads' least area (M3.d, M4.d)
    r("m4", t - 0.2, 0.31, t + 0.2, 0.71)
    return cell


def label(cell, layer, text, x, y, half=0.08):
    box(cell, layer + "pin", x - half, y - half, x + half, y + half)
    cell.shapes(L[layer + "pin"]).insert(pya.Text(text, um(x), um(y)))


# ---------------------------------------------------------------------------------------------
# tiling: rows mirror in y (VSS rail at even edges, VDD at odd ones), columns in x (taps shared
# at the left edge of the odd columns); row 16 is the replica load of REPL

top = ly.create_cell("lw_array")
BIT = bit_cell()
REPLICA = ROWS


def axis(c):
    """x of column c's cell axis; even columns are mirrored so that pairs share their taps."""
    return c * WIDTH + (WIDTH - HALF if c % 2 == 0 else HALF)


def side(c):
    return -1 if c % 2 == 0 else 1


for r in range(ROWS + 1):
    for c in range(COLUMNS):
        mirror_x, mirror_y = c % 2 == 0, r % 2 == 1
        x = (c + 1) * WIDTH if mirror_x else c * WIDTH
        y = (r + 1) * HEIGHT if mirror_y else r * HEIGHT
        rotation = {(False, False): pya.Trans.R0, (True, False): pya.Trans.M90,
                    (False, True): pya.Trans.M0, (True, True): pya.Trans.R180}[mirror_x, mirror_y]
        top.insert(pya.CellInstArray(BIT.cell_index(), pya.Trans(rotation, um(x), um(y))))

# column tracks, cut between row 15 and the replica row
CUT = ROWS * HEIGHT
track_top = {"WBL": CUT - 1.475, "VVDD": CUT - 2.395, "RBL": CUT - 0.31, "WBLB": CUT - 1.475}
replica_via = {"WBL": 1.765, "VVDD": 2.685, "RBL": 0.71, "WBLB": 1.765}
for c in range(COLUMNS):
    for net, dx in TRACKS.items():
        x = axis(c) + side(c) * dx
        box(top, TRACK_METAL[net], x - 0.1, -0.15, x + 0.1, track_top[net])
        # the replica's own piece ties its pad to VSS on the Metal2 strap along the cut
        if net == "RBL":   # clear of row 15's RBL pad (M3.b)
            box(top, "m3", x - 0.145, CUT - 0.1, x + 0.145, CUT + replica_via[net])
        else:
            box(top, "m3", x - 0.1, CUT - 0.145, x + 0.1, CUT + replica_via[net])
        box(top, "via2", x - 0.095, CUT - 0.095, x + 0.095, CUT + 0.095)

# supplies: VSS (Metal1 rails) and VDD (Metal2 rails) joined by Metal3 straps on the right
X_END = COLUMNS * WIDTH
X_VSS, X_VDD = X_END + 0.4, X_END + 1.2
box(top, "m2", 0.0, CUT - 0.1, X_VSS + 0.145, CUT + 0.1)
for c in range(COLUMNS):
    x = axis(c) - 0.6 * side(c)
    box(top, "via1", x - 0.095, CUT - 0.095, x + 0.095, CUT + 0.095)
for i in range(ROWS + 2):
    y = i * HEIGHT
    if i % 2 == 0:
        box(top, "m1", X_END, y - 0.15, X_VSS + 0.145, y + 0.15)
        box(top, "via1", X_VSS - 0.095, y - 0.095, X_VSS + 0.095, y + 0.095)
        box(top, "m2", X_VSS - 0.145, y - 0.25, X_VSS + 0.145, y + 0.25)
        box(top, "via2", X_VSS - 0.095, y - 0.095, X_VSS + 0.095, y + 0.095)
    else:
        box(top, "m2", X_END, y - 0.15, X_VDD + 0.145, y + 0.15)
        box(top, "via2", X_VDD - 0.095, y - 0.095, X_VDD + 0.095, y + 0.095)
TOP = (ROWS + 1) * HEIGHT
box(top, "m3", X_VSS - 0.2, -0.3, X_VSS + 0.2, TOP + 0.3)
box(top, "m3", X_VDD - 0.2, -0.3, X_VDD + 0.2, TOP + 0.3)

# the replica's RWL to VSS at the strap
y = CUT + 0.92
box(top, "m2", X_END, y - 0.1, X_VSS + 0.145, y + 0.1)
box(top, "via2", X_VSS - 0.095, y - 0.095, X_VSS + 0.095, y + 0.095)

# A WWL couples most to the WWL of the row mirrored across its VDD rail. REPL has no such row, so
# a Metal1 line on VDD in that place keeps its load a WWL's (24.5 against 25.0 fF extracted).
box(top, "m1", 0.0, TOP + 0.09, X_END + 0.3, TOP + 0.325)
box(top, "via1", X_END + 0.055, TOP + 0.115, X_END + 0.245, TOP + 0.305)
box(top, "m2", X_END, TOP - 0.15, X_END + 0.3, TOP + 0.35)

# pins: word lines on the decoder side, column nets at the row 0 edge
for r in range(ROWS + 1):
    base = r * HEIGHT
    at = (lambda v: base + HEIGHT - v) if r % 2 == 1 else (lambda v: base + v)
    label(top, "m1", "REPL" if r == REPLICA else f"WWL{r}", 0.1, at(2.94))
    if r < ROWS:
        label(top, "m2", f"RWL{r}", 0.1, at(0.92))
for c in range(COLUMNS):
    for net, dx in TRACKS.items():
        label(top, TRACK_METAL[net], f"{net}{c}", axis(c) + side(c) * dx, 0.0)
label(top, "m3", "VSS", X_VSS, -0.1)
label(top, "m3", "VDD", X_VDD, -0.1)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"{OUT}: cell {WIDTH:.2f} x {HEIGHT:.2f} um, array {X_VDD + 0.2:.2f} x {TOP:.2f} um")
