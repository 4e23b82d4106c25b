# Layout of lw_decoder: klayout -zz -t -r layout/lw_decoder.py (KLAYOUT_PATH from the kit), from the
# project root; writes build/gds/lw_decoder.gds.
import os

import pya

OUT = "build/gds/lw_decoder.gds"

# Every gate is a strip between two rails: NMOS at the bottom, PMOS at the top, gate contacts in
# the channel between them. Strips are mirrored in pairs, so even edges carry VSS (Metal1) and
# VGNDd (Metal2) and odd edges carry VDD (Metal1) and VVDDd (Metal2). Nets between strips run
# up the stack on Metal3 and each strip taps them with via2 on its own Metal2 tracks.

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "psd": (14, 0), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "nwell": (31, 0),
}

FINGER = 0.51          # contact-gate-contact pitch of the kit's MOS PCells at L = 0.13 um
COLUMN = 0.15          # first source/drain column centre from the PCell origin
GATE = 0.405           # first gate centre from the PCell origin
SLOT = 0.41            # Metal3 line pitch (0.20 wide, 0.21 apart)

ly = pya.Layout()
ly.dbu = 0.001
lib = pya.Library.library_by_name("SG13_dev")
L = {name: ly.layer(*ld) for name, ld in LAYERS.items()}


def um(v):
    return int(round(v * 1000))


def box(cell, layer, x0, y0, x1, y1):
    lo, hi = pya.Point(um(min(x0, x1)), um(min(y0, y1))), pya.Point(um(max(x0, x1)), um(max(y0, y1)))
    cell.shapes(L[layer]).insert(pya.Box(lo, hi))


def column(j, x0=0.0):
    return x0 + COLUMN + j * FINGER


def gate(j, x0=0.0):
    return x0 + GATE + j * FINGER


def mos(cell, kind, finger_w, fingers, x, y):
    decl = lib.layout().pcell_declaration(kind)
    params = {"w": f"{finger_w * fingers:.2f}u", "l": "0.13u", "ng": str(fingers)}
    variant = ly.add_pcell_variant(lib, decl.id(), params)
    cell.insert(pya.CellInstArray(variant, pya.Trans(um(x), um(y))))
    return x + 0.30 + fingers * FINGER


def tap(cell, kind, x, y):
    # ntap1 is drawn 0.52 um long so that its nBuLay is 1 um wide (NBL.a)
    params = {"w": "1u", "l": "0.52u"} if kind == "ntap1" else {"w": "1u", "l": "0.3u"}
    height = 0.52 if kind == "ntap1" else 0.3
    decl = lib.layout().pcell_declaration(kind)
    cell.insert(pya.CellInstArray(ly.add_pcell_variant(lib, decl.id(), params),
                                  pya.Trans(um(x), um(y - height / 2))))


def via1(cell, x, y, wide=False):
    """Via1 with Metal1 and Metal2 pads; wide puts the end caps along x."""
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    ax, ay = (0.145, 0.105) if wide else (0.105, 0.145)
    box(cell, "m1", x - ax, y - ay, x + ax, y + ay)
    bx, by = (0.145, 0.1) if wide else (0.1, 0.145)
    box(cell, "m2", x - bx, y - by, x + bx, y + by)


def via2(cell, x, y, along_x=False):
    """Via2; along_x for a via on a Metal2 track (the track is its Metal2)."""
    box(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if along_x:
        box(cell, "m2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    else:
        box(cell, "m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    box(cell, "m3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def label(cell, layer, text, x, y, half=0.08):
    box(cell, layer + "pin", x - half, y - half, x + half, y + half)
    cell.shapes(L[layer + "pin"]).insert(pya.Text(text, um(x), um(y)))


class Strip:
    """Vertical plan of a strip whose NMOS are up to wn and PMOS up to wp tall."""

    def __init__(self, wn, wp):
        self.yn0 = 0.34
        self.yn1 = self.yn0 + wn
        self.t1 = 0.88                               # Metal2 tracks over the NMOS
        self.t2 = 1.29
        low = round(max(self.yn1 + 0.18, 1.60), 3)
        self.pad = (low, low + 0.29)                 # gate contacts, via1 and via2 side by side
        self.ch = (self.pad[0] + self.pad[1]) / 2
        self.l2 = (self.pad[1] + 0.18, self.pad[1] + 0.34)   # PMOS output strap, driver gate bar
        self.t3 = self.pad[1] + 0.31                 # Metal2 track over the PMOS
        self.yp0 = self.l2[1] + 0.18
        self.yp1 = self.yp0 + wp
        self.h = round(self.yp1 + 0.34, 3)
        self.well = round((self.yn1 + self.yp0) / 2, 3)


ROW = Strip(1.0, 0.4)
STAGE = Strip(1.5, 0.8)
NOR = Strip(0.5, 1.6)


def gate_pad(cell, strip, x_gate, side, y_lo, y_hi, mode, track=None, reach=0.0):
    """Poly from the NMOS to the PMOS gate and its contact in the channel, moved by 0.11 um to
    side (-1 or +1, away from an output strap), with via1 beside it. The input arrives by mode:
    "m2", a Metal2 drop to a track; "m3", a Metal3 jog to a track; "line", a Metal3 line passing
    above. For "m3" and "line" the via lands on a Metal2 bar along the channel, reach long, so
    that it meets the minimum area. Returns the via's x."""
    x_cont = x_gate + side * 0.11
    x_via = x_gate + side * 0.195
    box(cell, "poly", x_gate - 0.065, y_lo, x_gate + 0.065, y_hi)
    box(cell, "poly", x_cont - 0.15, strip.ch - 0.15, x_cont + 0.15, strip.ch + 0.15)
    box(cell, "cont", x_cont - 0.08, strip.ch - 0.08, x_cont + 0.08, strip.ch + 0.08)
    box(cell, "m1", x_gate + side * 0.03, strip.pad[0], x_gate + side * 0.36, strip.pad[1])
    box(cell, "via1", x_via - 0.095, strip.ch - 0.095, x_via + 0.095, strip.ch + 0.095)
    if mode == "m2":
        box(cell, "m2", x_via - 0.1, min(track - 0.1, strip.ch - 0.145),
            x_via + 0.1, max(track + 0.1, strip.ch + 0.145))
        return x_via
    box(cell, "m2", min(x_via - 0.145, x_via + reach), strip.ch - 0.1,
        max(x_via + 0.145, x_via + reach), strip.ch + 0.1)
    box(cell, "via2", x_via - 0.095, strip.ch - 0.095, x_via + 0.095, strip.ch + 0.095)
    box(cell, "m3", x_via - 0.1, strip.ch - 0.145, x_via + 0.1, strip.ch + 0.145)
    if mode == "m3":
        via2(cell, x_via, track, along_x=True)
        box(cell, "m3", x_via - 0.1, min(track, strip.ch) - 0.145,
            x_via + 0.1, max(track, strip.ch) + 0.145)
    return x_via


def p_source_to_vvddd(cell, strip, x):
    """A PMOS source on VVDDd: via1 at the top of its column, Metal2 up to the rail."""
    box(cell, "via1", x - 0.095, strip.yp1 - 0.24, x + 0.095, strip.yp1 - 0.05)
    box(cell, "m1", x - 0.145, strip.yp1 - 0.29, x + 0.145, strip.yp1)
    box(cell, "m2", x - 0.1, strip.yp1 - 0.29, x + 0.1, strip.h)


def stage(name, strip, nand_n, nand_p, inputs, drv_n, drv_p, exit_len):
    """NAND of len(inputs) inputs and its inverting driver; output on Metal1 at channel height.
    inputs gives (mode, track, reach) of each gate from the VGNDd end, as gate_pad takes them."""
    cell = ly.create_cell(name)
    s, k = strip, len(inputs)
    nand_end = mos(cell, "nmos", nand_n, k, 0.0, s.yn0)
    mos(cell, "pmos", nand_p, k, 0.0, s.yp1 - nand_p)

    # NAND: NMOS stack from VGNDd (column 0) to the output (column k)
    x = column(0)
    box(cell, "via1", x - 0.095, s.yn0 + 0.01, x + 0.095, s.yn0 + 0.2)
    box(cell, "m1", x - 0.145, s.yn0, x + 0.145, s.yn0 + 0.21)
    box(cell, "m2", x - 0.145, 0.0, x + 0.145, s.yn0 + 0.205)
    box(cell, "m1", column(k) - 0.08, s.yn0 + nand_n, column(k) + 0.08, s.l2[1])

    # NAND: parallel PMOS, output columns strapped below the PMOS, VDD columns up to the rail
    pad_x = nand_end + 0.17
    outputs = [j for j in range(k + 1) if (k - j) % 2 == 0]
    for j in range(k + 1):
        if j in outputs:
            box(cell, "m1", column(j) - 0.08, s.l2[0], column(j) + 0.08, s.yp1 - nand_p)
        else:
            box(cell, "m1", column(j) - 0.08, s.yp1, column(j) + 0.08, s.h)
    box(cell, "m1", column(outputs[0]) - 0.08, s.l2[0], pad_x + 0.13, s.l2[1])

    # NAND gates: contacts moved away from the output strap
    pads = []
    for j, (mode, track, reach) in enumerate(inputs):
        pads.append(gate_pad(cell, s, gate(j), -1, s.yn0 + nand_n + 0.18, s.yp1 - nand_p - 0.18,
                             mode, None if track is None else getattr(s, track), reach))

    # driver: gates joined by a poly bar at the strap height, contacted at its NAND end
    xd = nand_end + 0.25
    (nf_n, wf_n), (nf_p, wf_p) = drv_n, drv_p
    end_n = mos(cell, "nmos", wf_n, nf_n, xd, s.yn0)
    end_p = mos(cell, "pmos", wf_p, nf_p, xd, s.yp1 - wf_p)
    box(cell, "poly", pad_x - 0.15, s.l2[0] - 0.07, pad_x + 0.15, s.l2[1] + 0.07)
    box(cell, "cont", pad_x - 0.08, s.l2[0], pad_x + 0.08, s.l2[1])
    box(cell, "poly", pad_x, s.l2[0], gate(max(nf_n, nf_p) - 1, xd) + 0.065, s.l2[1])
    for j in range(nf_n):
        box(cell, "poly", gate(j, xd) - 0.065, s.yn0 + wf_n + 0.18, gate(j, xd) + 0.065, s.l2[1])
    for j in range(nf_p):
        box(cell, "poly", gate(j, xd) - 0.065, s.l2[0], gate(j, xd) + 0.065, s.yp1 - wf_p - 0.18)

    # driver: sources to VSS and VVDDd, drains to the output bar in the channel
    for j in range(nf_n + 1):
        if j % 2 == 0:
            box(cell, "m1", column(j, xd) - 0.08, 0.0, column(j, xd) + 0.08, s.yn0)
        else:
            box(cell, "m1", column(j, xd) - 0.08, s.yn0 + wf_n, column(j, xd) + 0.08, s.pad[1])
    for j in range(nf_p + 1):
        if j % 2 == 0:
            p_source_to_vvddd(cell, s, column(j, xd))
        else:
            box(cell, "m1", column(j, xd) - 0.08, s.pad[0], column(j, xd) + 0.08, s.yp1 - wf_p)
    out_end = max(end_n, end_p) + exit_len
    box(cell, "m1", column(1, xd) - 0.08, s.pad[0], out_end, s.pad[1])
    return cell, pads, out_end


def nor2(name):
    """Address gate Y = NOR(A, SLP): series PMOS from VVDDd, parallel NMOS to VSS; output at left."""
    cell = ly.create_cell(name)
    s = NOR
    mos(cell, "nmos", 0.5, 2, 0.0, s.yn0)
    mos(cell, "pmos", 1.6, 2, 0.0, s.yp1 - 1.6)

    # output: column 0 through the channel, NMOS column 2 joined to it on track 2
    box(cell, "m1", column(0) - 0.08, s.yn0 + 0.5, column(0) + 0.08, s.yp1 - 1.6)
    box(cell, "m1", column(2) - 0.08, s.yn0 + 0.5, column(2) + 0.08, s.t2)
    via1(cell, column(0), s.t2, wide=True)
    via1(cell, column(2), s.t2, wide=True)
    box(cell, "m2", column(0), s.t2 - 0.1, column(2), s.t2 + 0.1)
    box(cell, "m1", column(1) - 0.08, 0.0, column(1) + 0.08, s.yn0)
    p_source_to_vvddd(cell, s, column(2))
    box(cell, "m1", -1.0, s.pad[0], column(0) + 0.08, s.pad[1])

    # gates: A next to the output, SLP next to VVDDd
    y_lo, y_hi = s.yn0 + 0.5 + 0.18, s.yp1 - 1.6 - 0.18
    pads = [gate_pad(cell, s, gate(0), 1, y_lo, y_hi, "m3", s.t1, -0.6),
            gate_pad(cell, s, gate(1), 1, y_lo, y_hi, "m2", s.t3)]
    return cell, pads, -1.0


# ---------------------------------------------------------------------------------------------
# cells

ROW_INPUTS = [("m3", "t1", -0.6), ("m2", "t2", 0.0), ("line", None, 0.6)]   # PL, PH, enable
FOOT_INPUTS = [("m2", "t2", 0.0), ("m3", "t1", 0.6)]                      # B, A
ROW_READ, ROW_READ_PADS, ROW_READ_END = stage(
    "lw_decoder_row_read", ROW, 1.0, 0.3, ROW_INPUTS, (1, 0.4), (6, 0.4), 0.7)
ROW_WRITE, ROW_WRITE_PADS, ROW_WRITE_END = stage(
    "lw_decoder_row_write", ROW, 1.0, 0.3, ROW_INPUTS, (1, 0.6), (9, 0.4), 0.4)
PRE, PRE_PADS, PRE_END = stage(
    "lw_decoder_pre", STAGE, 1.4, 0.6, FOOT_INPUTS, (1, 0.6), (8, 0.5), 0.5)
ENABLE, ENABLE_PADS, ENABLE_END = stage(
    "lw_decoder_en", STAGE, 1.5, 0.8, FOOT_INPUTS, (2, 1.0), (8, 0.75), 0.5)
GATE_CELL, GATE_PADS, GATE_OUT = nor2("lw_decoder_nor2")

# columns of the stack: supply straps, then Metal3 lines, then the devices
STRAPS = {"VSS": 0.3, "VDD": 1.0, "VGNDd": 1.7, "VVDDd": 2.4}
M2_RAIL_START = 1.45
# The address lines end in the foot, so in the rows each predecoded line has a free column on
# either side; at minimum spacing the neighbours' coupling was two thirds of a line's load.
LINES = ["PH0", "AC2", "PH1", "AC3", "PH2", "AT2", "PH3", "AT3",
         "WWEc", "AC0", "PL0", "AC1", "PL1", "AT0", "PL2", "AT1", "PL3", "SLP", "La", "Lb"]
LINE_X = {net: 3.2 + i * SLOT for i, net in enumerate(LINES)}
# SLP, La and Lb end in the foot and pass over the left end of its gates, where they have no Metal3
X_DEV = LINE_X["PL3"] + 0.6
WRITE_X = X_DEV + ROW_READ_END + 1.6
X_RIGHT = WRITE_X + ROW_WRITE_END
X_RWE = X_DEV + ROW_READ_PADS[2]
X_WWE = WRITE_X + ROW_WRITE_PADS[2]
TAP_LEFT = 0.3 + STRAPS["VVDDd"] + 0.3
TAP_RIGHT = X_RIGHT + 0.3
X_RAIL_END = X_RIGHT + 1.6


def strip_frame(cell, strip):
    box(cell, "m1", 0.0, -0.16, X_RAIL_END, 0.16)
    box(cell, "m1", 0.0, strip.h - 0.16, X_RAIL_END, strip.h + 0.16)
    box(cell, "m2", M2_RAIL_START, -0.15, X_RAIL_END, 0.15)
    box(cell, "m2", M2_RAIL_START, strip.h - 0.15, X_RAIL_END, strip.h + 0.15)
    box(cell, "nwell", 0.0, strip.well, X_RAIL_END, strip.h)
    box(cell, "psd", X_DEV - 0.5, strip.yp0 - 0.3, X_RIGHT - 0.2, strip.h)


def track_stub(cell, y, x_from, x_to):
    box(cell, "m2", x_from - 0.145, y - 0.1, x_to + 0.145, y + 0.1)


def build_row():
    cell = ly.create_cell("lw_decoder_row")
    strip_frame(cell, ROW)
    cell.insert(pya.CellInstArray(ROW_READ.cell_index(), pya.Trans(um(X_DEV), 0)))
    cell.insert(pya.CellInstArray(ROW_WRITE.cell_index(), pya.Trans(um(WRITE_X), 0)))

    # PL on track 1 and PH on track 2 from their lines to both NANDs
    track_stub(cell, ROW.t1, LINE_X["WWEc"], WRITE_X + ROW_WRITE_PADS[0])
    track_stub(cell, ROW.t2, LINE_X["PH0"], WRITE_X + ROW_WRITE_PADS[1])

    # RWL: up from the read driver's output to track 3 and over the write half
    x = X_DEV + ROW_READ_END - 0.15
    via1(cell, x, ROW.ch)
    box(cell, "m2", x - 0.1, ROW.ch, x + 0.1, ROW.t3 + 0.1)
    box(cell, "m2", x - 0.1, ROW.t3 - 0.1, X_RIGHT, ROW.t3 + 0.1)
    return cell


def build_foot(name, kind, inputs, output):
    """A foot strip: the gate, its input tracks from their lines, its output to its line."""
    cell = ly.create_cell(name)
    if kind == "nor":
        strip, body, pads, out_x = NOR, GATE_CELL, GATE_PADS, X_DEV + 0.2
        cell.insert(pya.CellInstArray(body.cell_index(), pya.Trans(um(out_x - GATE_OUT), 0)))
        pads = [out_x - GATE_OUT + p for p in pads]
        tracks = [NOR.t1, NOR.t3]
    else:
        strip = STAGE
        if kind == "pre":
            body, local_pads, end = PRE, PRE_PADS, PRE_END
        else:
            body, local_pads, end = ENABLE, ENABLE_PADS, ENABLE_END
        out_x = X_DEV if kind == "pre" else {"RWE": X_DEV, "WWE": X_WWE - 1.2}[output]
        dx = out_x + end
        cell.insert(pya.CellInstArray(body.cell_index(), pya.Trans(pya.Trans.M90, um(dx), 0)))
        pads = [dx - p for p in reversed(local_pads)]      # gate next to the output first
        tracks = [STAGE.t1, STAGE.t2]
    strip_frame(cell, strip)
    for net, x_pad, y in zip(inputs, pads, tracks):
        track_stub(cell, y, LINE_X[net], x_pad)

    # output: via1 at the end of the output bar, Metal2 along the channel to the line
    x = out_x + 0.15
    via1(cell, x, strip.ch)
    target = LINE_X.get(output, {"RWE": X_RWE, "WWE": X_WWE}.get(output))
    box(cell, "m2", min(x, target) - 0.145, strip.ch - 0.1, max(x, target) + 0.145, strip.ch + 0.1)
    return cell, strip, pads, tracks, target


# ---------------------------------------------------------------------------------------------
# stack: address gates, predecoders, enables, 16 rows and the replica row

top = ly.create_cell("lw_decoder")
ROW_CELL = build_row()

# each predecoder group right above the four address gates that feed it, to keep AC and AT short
FOOT = []
for low in (0, 2):
    for i in (low, low + 1):
        FOOT.append(("nor", [f"AQ{i}", "SLP"], f"AC{i}"))
        FOOT.append(("nor", [f"AC{i}", "SLP"], f"AT{i}"))
    for j in range(4):
        a, b = (f"AT{low + 1}" if j & 2 else f"AC{low + 1}"), (f"AT{low}" if j & 1 else f"AC{low}")
        FOOT.append(("pre", [a, b], f"{'PL' if low == 0 else 'PH'}{j}"))
FOOT.append(("en", ["WLEN", "WREN"], "WWE"))
FOOT.append(("en", ["WLEN", "RDEN"], "RWE"))

taps = {}          # net -> list of (x, y) where a via2 joins it to a strip
edges = [0.0]
y = 0.0


def place(cell, strip, index, y):
    mirror = index % 2 == 1
    trans = pya.Trans(pya.Trans.M0, 0, um(y + strip.h)) if mirror else pya.Trans(0, um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return (lambda v: y + strip.h - v) if mirror else (lambda v: y + v)


for index, (kind, inputs, output) in enumerate(FOOT):
    # AQi, WLEN and the enables are pins of their own strip: short lines on the La and Lb columns
    lines = [{"AQ0": "La", "AQ1": "La", "AQ2": "La", "AQ3": "La", "WLEN": "La",
              "RDEN": "Lb", "WREN": "Lb"}.get(net, net) for net in inputs]
    cell, strip, pads, tracks, target = build_foot(f"lw_decoder_foot{index}", kind, lines, output)
    at = place(cell, strip, index, y)
    for net, line, track in zip(inputs, lines, tracks):
        taps.setdefault(net, []).append((LINE_X[line], at(track)))
    taps.setdefault(output, []).append((target, at(strip.ch)))
    y += strip.h
    edges.append(y)

ROW_TAPS = []
for r in range(17):
    at = place(ROW_CELL, ROW, len(FOOT) + r, y)
    pl, ph = (f"PL{r % 4}", f"PH{r // 4}") if r < 16 else ("WWEc", "WWEc")
    taps.setdefault(pl, []).append((LINE_X[pl], at(ROW.t1)))
    taps.setdefault(ph, []).append((LINE_X[ph], at(ROW.t2)))
    taps.setdefault("RWE", []).append((X_RWE, at(ROW.ch)))
    taps.setdefault("WWE", []).append((X_WWE, at(ROW.ch)))
    ROW_TAPS.append(at)
    y += ROW.h
    edges.append(y)
TOP = y

# WWEc joins WWE above the replica row
y_join = TOP + 0.5
box(top, "m2", LINE_X["WWEc"] - 0.145, y_join - 0.1, X_WWE + 0.145, y_join + 0.1)
taps["WWEc"].append((LINE_X["WWEc"], y_join))
taps["WWE"].append((X_WWE, y_join))

# Metal3 lines: each spans its taps
for net, points in taps.items():
    x = points[0][0]
    if any(abs(px - x) > 1e-6 for px, py in points):
        raise SystemExit(f"{net}: taps on two columns")
    for px, py in points:
        via2(top, px, py, along_x=True)
    ys = [py for px, py in points]
    if len(ys) == 1:
        ys.append(ys[0] + 0.6)      # a pin alone: long enough for the Metal3 minimum area
    box(top, "m3", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

# supply straps on Metal3, joined to the rails at every edge; taps at both ends of each edge
for net, x in STRAPS.items():
    box(top, "m3", x - 0.2, -0.3, x + 0.2, TOP + 0.3)
for i, y in enumerate(edges):
    even = i % 2 == 0
    rail_m1, rail_m2 = ("VSS", "VGNDd") if even else ("VDD", "VVDDd")
    x = STRAPS[rail_m1]
    box(top, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(top, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    x = STRAPS[rail_m2]
    box(top, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for x_tap in (TAP_LEFT, TAP_RIGHT):
        tap(top, "ptap1" if even else "ntap1", x_tap, y)

# pins
for net, x in STRAPS.items():
    label(top, "m3", net, x, -0.1)
for i in range(4):
    label(top, "m3", f"AQ{i}", LINE_X["La"], taps[f"AQ{i}"][0][1])
for net in ("WLEN", "RDEN", "WREN", "SLP"):
    label(top, "m3", net, taps[net][0][0], taps[net][0][1])
for r, at in enumerate(ROW_TAPS):
    wwl = "REPL" if r == 16 else f"WWL{r}"
    label(top, "m1", wwl, X_RIGHT - 0.1, at(ROW.ch))
    if r < 16:
        label(top, "m2", f"RWL{r}", X_RIGHT - 0.1, at(ROW.t3))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"{OUT}: {X_RIGHT:.2f} x {TOP:.2f} um, row pitch {ROW.h:.2f} um")
