"""pl_cdac layout: the differential capacitor arrays of the 10-bit and the 12-bit converter."""
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db  # the kit's PCells import pya
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# Core map (rows top to bottom). Columns are single-sided, P P N N N N P P, so that each top-plate bus
# runs between units of its own side only: two buses a side, P in column gaps 1 and 7, N in 3 and 5,
# none beside the grounded dummies (P N N P P N N P had three P buses, two of them along the dummy
# columns: doc/failures/top-plate-parasitic-over-budget.md). Each bit of each side is point-symmetric
# about the centre (P0 with Px, N0 with Nx). A side's columns are of two kinds, outer (P beside the
# dummies, N beside P) and inner (P beside N, N beside N), and so are its rows (outer: beside the
# dummy rows); at the 511/512, 255/256 and 63/64 steps both halves hold as many units of each kind,
# so a neighbour coupling of any kind scales with the weights, and the x^2 and y^2 moments cancel
# (xy at 511/512, and at 255/256 on the N side; neighbour_mix prints the mix).
MAP = ["P3 P1 N3 N1 N2 N3 P2 P3",
       "P2 P3 N2 N3 N3 N0 P3 P0",
       "Px P3 Nx N3 N3 N2 P3 P2",
       "P3 P2 N3 N2 N1 N3 P1 P3"]
NET = {"P3": "bp3", "P2": "bp2", "P1": "bp1", "P0": "bp0", "Px": "xp",
       "N3": "bn3", "N2": "bn2", "N1": "bn1", "N0": "bn0", "Nx": "xn"}
PITCH = 12.0        # 7.3 um MIM + room for a TopMetal1 bus (1.64) 2.03 um from each top plate (TM1.b 1.64)
BUSES = {1: "P", 3: "N", 5: "N", 7: "P"}   # column gap: side of its top-plate bus
COLS, ROWS = 10, 6  # the core and its dummy ring
BUS = 1.64          # top-plate bus width (TM1.a)
SCREEN, SPINE = 0.8, 0.2  # Metal4 strip over a 0.4 um track (0.2 um each side); the spine that grounds it
COLLECT = ["xp", "bp3", "bp2", "bp1", "bp0", "bn0", "bn1", "bn2", "bn3", "xn"]  # M2 lines, north to south
Y_COLLECT, COLLECT_PITCH = -5.0, 0.8
Y_ROW = -23.0       # driver row: y = 0 is the NMOS active top

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0), "NWell": (31, 0),
          "Via1": (19, 0), "Via2": (29, 0), "M3": (30, 0), "Via3": (49, 0), "M4": (50, 0), "Via4": (66, 0),
          "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
LABEL = {"M2": (10, 25), "M3": (30, 25), "M5": (67, 25), "TM1": (126, 25), "TM2": (134, 25)}
VIA = {"Via1": ("M1", "M2", 0.19, 0.22), "Via2": ("M2", "M3", 0.19, 0.22), "Via3": ("M3", "M4", 0.19, 0.22),
       "Via4": ("M4", "M5", 0.19, 0.22), "TV1": ("M5", "TM1", 0.42, 0.42), "TV2": ("TM1", "TM2", 0.9, 1.06)}


def begin(name):
    """A new layout with one top cell, name, into which every function below draws."""
    global ly, top, L, pcells
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    L = {layer: ly.layer(*ld) for layer, ld in LAYERS.items()}
    pcells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, w):
    """A straight wire of width w from (x1, y1) to (x2, y2), horizontal or vertical."""
    if y1 == y2:
        box(layer, x1, y1 - w / 2, x2, y1 + w / 2)
    else:
        box(layer, x1 - w / 2, y1, x1 + w / 2, y2)


def label(layer, text, x, y):
    top.shapes(ly.layer(*LABEL[layer])).insert(db.DText(text, x, y))


def vias(via, x1, y1, x2, y2, margin=0.06):
    """As many vias as fit in the box, less margin on every side, at the minimum pitch, centred."""
    size, space = VIA[via][2], VIA[via][3]
    nx = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
    sy = space if nx <= 3 or via.startswith("TV") else 0.29   # V*.b1: wider rows in arrays past 3 x 3
    ny = max(1, int((y2 - y1 - 2 * margin + sy) / (size + sy) + 1e-6))
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * sy) / 2
    for i in range(nx):
        for j in range(ny):
            box(via, x0 + i * (size + space), y0 + j * (size + sy),
                x0 + i * (size + space) + size, y0 + j * (size + sy) + size)


def stack(x, y, low, high, half=0.2):
    """A via stack at (x, y) from metal low to metal high (names M1..M5), one via a level, with pads."""
    order = ["M1", "M2", "M3", "M4", "M5"]
    for metal in order[order.index(low):order.index(high) + 1]:
        box(metal, x - half, y - half, x + half, y + half)
    for via, (a, b, size, _) in VIA.items():
        if a in order[order.index(low):order.index(high)]:
            box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(x, y)))


# ---------------------------------------------------------------------------------------- the array
def origin(col, row):
    return PITCH * col, PITCH * (ROWS - 1 - row)


def gap_x(j):
    """Centre of column gap j (between columns j and j + 1)."""
    return PITCH * j + 7.3 + (PITCH - 7.3) / 2


def bus_left(col):
    """Whether column col's top-plate bus runs in the gap on its left."""
    side = MAP[0].split()[col - 1][0]
    return BUSES.get(col - 1) == side


def track_x(col, row):
    """Four bottom-plate tracks a column, one a row, counted from the column's bus side (the top row's
    nearest the bus), so that a track sits alike against its bus in every column."""
    x = PITCH * col
    return x + 0.7 + 2.0 * (row - 1) if bus_left(col) else x + 6.6 - 2.0 * (row - 1)


def unit(col, row, name):
    """One core unit: the cmim, a 2 um TopMetal1 stub to its side's bus, and its bottom-plate stack
    (2 x 2 Via4, 2 x 2 Via3) onto its own Metal3 track; every unit is drawn alike."""
    x, y = origin(col, row)
    place("cmim", {"w": 7.3e-6, "l": 7.3e-6}, x, y)
    gap = col - 1 if BUSES.get(col - 1) == name[0] else col
    assert BUSES.get(gap) == name[0], f"no {name[0]} bus beside column {col}"
    g = gap_x(gap)
    if g > x:
        box("TM1", x + 6.5, y + 2.65, g, y + 4.65)
    else:
        box("TM1", g, y + 2.65, x + 0.8, y + 4.65)
    track = track_x(col, row)
    yv = y + 1.0
    box("M4", track - 0.4, yv - 0.4, track + 0.4, yv + 0.4)
    vias("Via4", track - 0.4, yv - 0.4, track + 0.4, yv + 0.4, margin=0.1)
    box("M3", track - 0.4, yv - 0.4, track + 0.4, yv + 0.4)
    vias("Via3", track - 0.4, yv - 0.4, track + 0.4, yv + 0.4, margin=0.1)
    line = Y_COLLECT - COLLECT_PITCH * COLLECT.index(NET[name])
    wire("M3", track, yv, track, line - 0.2, 0.4)
    box("Via2", track - 0.095, line - 0.095, track + 0.095, line + 0.095)
    return track


def dummy(col, row):
    """A dummy: both plates on vss. Its Metal5 runs out into the vss frame, and a TopMetal1 stub takes
    its top plate through a TopVia1 onto that Metal5."""
    x, y = origin(col, row)
    place("cmim", {"w": 7.3e-6, "l": 7.3e-6}, x, y)
    cx, cy = x + 3.65, y + 3.65
    if row in (0, ROWS - 1):
        s = 1 if row == 0 else -1
        edge = y + 7.9 if s > 0 else y - 0.6
        box("M5", x - 0.6, edge, x + 7.9, edge + 3.1 * s)
        tv = edge + 1.3 * s
        box("TM1", cx - 0.84, cy, cx + 0.84, tv + 0.63 * s)
        box("TV1", cx - 0.21, tv - 0.21, cx + 0.21, tv + 0.21)
    else:
        s = 1 if col == COLS - 1 else -1
        edge = x + 7.9 if s > 0 else x - 0.6
        box("M5", edge, y - 0.6, edge + 3.1 * s, y + 7.9)
        tv = edge + 1.5 * s
        box("TM1", cx, cy - 0.84, tv + 0.63 * s, cy + 0.84)
        box("TV1", tv - 0.21, cy - 0.21, tv + 0.21, cy + 0.21)


def array(trunk=5.5):
    """The core, the dummy ring, the vss frame and screens, the top-plate buses and trunks (the topp
    trunk trunk um north of the frame) and the collector lines."""
    tracks = []
    for row in range(ROWS):
        for col in range(COLS):
            if 0 < row < ROWS - 1 and 0 < col < COLS - 1:
                tracks.append(unit(col, row, MAP[row - 1].split()[col - 1]))
            else:
                dummy(col, row)
    x_w, x_e = -3.7, PITCH * (COLS - 1) + 7.9 + 3.1
    y_s, y_n = -3.7, PITCH * (ROWS - 1) + 7.9 + 3.1
    box("M5", x_w, Y_ROW + RAILS["vss"][0], x_w + 3.1, y_n)  # west frame, down to the vss rail
    box("M5", x_e - 3.1, y_s, x_e, y_n)                     # east frame
    box("M5", x_w, y_s, x_e, -0.6)                          # south frame (no bus crosses it)
    cuts = [gap_x(j) for j in BUSES]                        # vss pieces stop short of each bus gap
    for x in [gap_x(j) for j in range(COLS - 1) if j not in BUSES]:
        box("M5", x - 2.0, y_n - 3.1, x + 2.0, y_n)          # north frame: dummies joined where no bus
    for g in cuts:                                          # ... and by Metal4 under each bus
        box("M4", g - 2.2, y_n - 2.2, g + 2.2, y_n - 0.9)
        for x in (g - 1.9, g + 1.9):
            vias("Via4", x - 0.25, y_n - 2.2, x + 0.25, y_n - 0.9)
    # Metal4 screens (vss) over the tracks where they cross a row gap: one strip a track, SCREEN wide,
    # on a spine along the gap's middle, which ends on the vss frame at both sides and is cut at each bus
    # gap (joined there by Metal3 under the bus). A gap takes the tracks of the core rows above it.
    for gap in range(1, ROWS - 1):
        y = PITCH * (ROWS - 2 - gap) + 7.9                  # top of the lower row's bottom plates
        y2, ym = y + PITCH - 8.5, y + (PITCH - 8.5) / 2      # bottom of the upper row's; the middle
        for col in range(1, COLS - 1):
            for row in range(1, gap + 1):
                t = track_x(col, row)
                box("M4", t - SCREEN / 2, y - 0.3, t + SCREEN / 2, y2 + 0.3)
        edges = [x_w + 0.2] + [e for g in cuts for e in (g - 1.2, g + 1.2)] + [x_e - 0.2]
        for x1, x2 in zip(edges[0::2], edges[1::2]):
            box("M4", x1, ym - SPINE / 2, x2, ym + SPINE / 2)
        for g in cuts:
            box("M3", g - 1.6, ym - 0.3, g + 1.6, ym + 0.3)
            for x in (g - 1.4, g + 1.4):
                box("Via3", x - 0.095, ym - 0.095, x + 0.095, ym + 0.095)
        for x1 in (x_w + 0.2, x_e - 3.0):
            box("M4", x1, y - 0.3, x1 + 2.8, y2 + 0.3)
            vias("Via4", x1 + 0.1, y - 0.2, x1 + 2.7, y2 + 0.2)
    # top-plate buses along the core, each up to a TopVia2 beside the top core row's plates, then on
    # TopMetal2 over the dummy row and the frame (a TopMetal1 bus there ran 2 um from the dummies' top
    # plates): N (topn) onto a TopMetal2 trunk, P (topp) down a TopVia2 again onto a TopMetal1 trunk
    y_tv2, y_trunk = y_n + 1.6, y_n + trunk
    y_bus = PITCH + 2.65                                    # the lowest core row's stubs
    yv = PITCH * (ROWS - 2) + 5.5                           # the first TopVia2s
    for j, side in BUSES.items():
        g = gap_x(j)
        box("TM1", g - BUS / 2, y_bus, g + BUS / 2, yv)
        box("TM1", g - 0.95, yv - 0.95, g + 0.95, yv + 0.95)
        box("TV2", g - 0.45, yv - 0.45, g + 0.45, yv + 0.45)
        if side == "P":
            box("TM2", g - 1.0, yv - 0.95, g + 1.0, y_trunk + 1.9)
            box("TV2", g - 0.45, y_trunk + 0.5, g + 0.45, y_trunk + 1.4)
        else:
            box("TM2", g - 1.0, yv - 0.95, g + 1.0, y_tv2)
    ps, ns = [gap_x(j) for j, v in BUSES.items() if v == "P"], [gap_x(j) for j, v in BUSES.items() if v == "N"]
    box("TM1", min(ps) - 0.95, y_trunk, max(ps) + 0.95, y_trunk + 1.9)
    box("TM2", min(ns) - 1.15, y_tv2 - 0.7, max(ns) + 1.15, y_tv2 + 1.6)
    label("TM1", "topp", gap_x(4), y_trunk + 0.95)
    label("TM2", "topn", gap_x(4), y_tv2 + 0.45)
    # collector lines: one Metal2 line a bottom-plate net, under nothing but the array's vss Metal5
    for k, net in enumerate(COLLECT):
        y = Y_COLLECT - COLLECT_PITCH * k
        x1 = -8.0 if net == "xp" else gap_x(0) - 0.6
        x2 = PITCH * (COLS - 1) + 14.0 if net == "xn" else PITCH * (COLS - 2) + 7.5
        wire("M2", x1, y, x2, y, 0.4)
        label("M2", net, x1 + 0.5 if net == "xp" else x2 - 0.5, y)
    return tracks


# ------------------------------------------------------------------------------------ the driver row
H = 3.0                                   # NMOS active top at 0, PMOS active bottom at H
RAILS = {"vrefp": (6.0, 8.0), "vdd": (8.6, 9.6), "vrefn": (-5.0, -3.0), "vss": (-6.6, -5.6)}


def strips(ng):
    return [0.07 + 0.51 * i for i in range(ng + 1)]   # the PCell's Metal1 source/drain strips (0.16 wide)


def pair(x0, kind, wn, ngn, wp, ngp, gate_right=False):
    """An NMOS under a PMOS, drains to a Metal1 bar between them. kind: 'inv' (one gate; sources to
    the rails given), 'tg' (gates apart, sources to an outer bar each). Returns the points to wire."""
    y = Y_ROW
    place("nmos", {"w": f"{wn * ngn:g}u", "l": "0.13u", "ng": str(ngn)}, x0, y - wn)
    place("pmos", {"w": f"{wp * ngp:g}u", "l": "0.13u", "ng": str(ngp)}, x0, y + H)
    sn, sp = strips(ngn), strips(ngp)
    right = max(sn[-1], sp[-1]) + 0.23
    gx = right + 0.6 if gate_right else -0.6          # gate column centre
    # poly: fingers out to a bar on the inner side of each device
    for f in range(ngn):
        box("GatPoly", x0 + 0.34 + 0.51 * f, y, x0 + 0.47 + 0.51 * f, y + 0.55)
    for f in range(ngp):
        box("GatPoly", x0 + 0.34 + 0.51 * f, y + H - 0.55, x0 + 0.47 + 0.51 * f, y + H)
    ext = -0.6 if kind == "inv" else -1.2            # the TG's NMOS gate contact sits further out
    nbar = (min(x0 + 0.34, x0 + gx - 0.15), max(x0 + 0.47 + 0.51 * (ngn - 1), x0 + gx + 0.15))
    if kind == "tg":
        nbar = (x0 + ext - 0.15, x0 + 0.47 + 0.51 * (ngn - 1))
    box("GatPoly", nbar[0], y + 0.25, nbar[1], y + 0.55)
    box("GatPoly", min(x0 + 0.34, x0 + gx - 0.15), y + H - 0.55, max(x0 + 0.47 + 0.51 * (ngp - 1), x0 + gx + 0.15), y + H - 0.25)
    pads = {}
    if kind == "inv":
        box("GatPoly", x0 + gx - 0.15, y + 0.25, x0 + gx + 0.15, y + H - 0.25)
        pads["gate"] = (x0 + gx, y + 1.5)
    else:
        pads["gate_p"] = (x0 + gx, y + H - 0.4)
        pads["gate_n"] = (x0 + ext, y + 0.4)
    for gxy in pads.values():
        box("Cont", gxy[0] - 0.08, gxy[1] - 0.08, gxy[0] + 0.08, gxy[1] + 0.08)
        box("M1", gxy[0] - 0.17, gxy[1] - 0.17, gxy[0] + 0.17, gxy[1] + 0.17)
    # drains (odd strips) to the output bar, sources (even strips) outwards to a bar each
    dn = [x0 + s for s in sn[1::2]]
    dp = [x0 + s for s in sp[1::2]]
    for s in dn:
        box("M1", s, y, s + 0.16, y + 1.35)
    for s in dp:
        box("M1", s, y + 1.65, s + 0.16, y + H)
    box("M1", min(dn + dp), y + 1.35, max(dn + dp) + 0.16, y + 1.65)
    out = ((min(dn + dp) + max(dn + dp) + 0.16) / 2, y + 1.5)
    srcn, srcp = [x0 + s for s in sn[0::2]], [x0 + s for s in sp[0::2]]
    for s in srcn:
        box("M1", s, y - wn - 0.25, s + 0.16, y - wn)
    for s in srcp:
        box("M1", s, y + H + wp, s + 0.16, y + H + wp + 0.25)
    box("M1", min(srcn), y - wn - 0.55, max(srcn) + 0.16, y - wn - 0.25)
    box("M1", min(srcp), y + H + wp + 0.25, max(srcp) + 0.16, y + H + wp + 0.55)
    pads["src_n"] = ((min(srcn) + max(srcn) + 0.16) / 2, y - wn - 0.4)
    pads["src_p"] = ((min(srcp) + max(srcp) + 0.16) / 2, y + H + wp + 0.4)
    pads["out"] = out
    pads["right"] = x0 + right
    return pads


def to_rail(xy, rail):
    """A Metal1 strap from a source bar to a Metal2 rail, Via1s where it meets the rail."""
    lo, hi = RAILS[rail]
    x, y = xy
    y1, y2 = (Y_ROW + lo, Y_ROW + hi)
    wire("M1", x, y, x, y2 if y2 > y else y1, 0.3)
    vias("Via1", x - 0.15, y1, x + 0.15, y2, margin=0.05)


def taps(x):
    """An NWell tie to vdd and a substrate tie to vss."""
    place("ntap1", {"w": "1u", "l": "1u"}, x, Y_ROW + 3.5)
    place("ptap1", {"w": "1u", "l": "1u"}, x, Y_ROW - 2.2)
    to_rail((x + 0.5, Y_ROW + 4.0), "vdd")
    to_rail((x + 0.5, Y_ROW - 1.7), "vss")


def line_y(net):
    return Y_COLLECT - COLLECT_PITCH * COLLECT.index(net)


def out_offset(ngn, ngp):
    """x of a pair's output bar centre from its origin: the middle of the drain strips."""
    drains = strips(ngn)[1::2] + strips(ngp)[1::2]
    return (min(drains) + max(drains) + 0.16) / 2


def driver_row(bits=(3, 2, 1, 0)):
    """The bottom-plate drivers and bit paths, one slot of two column gaps a bit, west to east. pl12_cdac
    adds r in the slot east of bit 0 (gaps 8 and 9, under the east dummy column), with the unit's sizes;
    its two outputs are returned for redundant() to wire, since r's plates lie outside the core."""
    # sizes as the schematic: drivers n 4u/2, 2u, 1u, 0.5u and p twice that; the bit-path gates n 0.5u, p 1u
    size = {3: (2.0, 2, 2.0, 4), 2: (2.0, 1, 2.0, 2), 1: (1.0, 1, 2.0, 1), 0: (0.5, 1, 1.0, 1), "r": (0.5, 1, 1.0, 1)}
    slot = {3: 0, 2: 1, 1: 2, 0: 3, "r": 4}
    ties, outs = [], {}
    for k in bits:
        wn, ngn, wp, ngp = size[k]
        gp, gn = gap_x(2 * slot[k]), gap_x(2 * slot[k] + 1)      # outputs rise in column gaps
        # P driver (gate on its right), then the TG, the inverter and the N driver
        x_dp = gp - out_offset(ngn, ngp)
        dp = pair(x_dp, "inv", wn, ngn, wp, ngp, gate_right=True)
        tg = pair(dp["right"] + 0.6 + 1.0 + 1.4, "tg", 0.5, 1, 1.0, 1)
        xb = tg["right"] + 0.6                                      # the TG's b line
        inv = pair(xb + 0.6 + 1.0 + 0.8, "inv", 0.5, 1, 1.0, 1)
        dn = pair(gn - out_offset(ngn, ngp), "inv", wn, ngn, wp, ngp)
        assert dn["gate"][0] - 0.6 > inv["right"] + 0.5, "driver row too tight"
        ties += [x_dp - 2.5, dn["right"] + 1.2]
        to_rail(dp["src_p"], "vrefp"), to_rail(dp["src_n"], "vrefn")
        to_rail(dn["src_p"], "vrefp"), to_rail(dn["src_n"], "vrefn")
        to_rail(inv["src_p"], "vdd"), to_rail(inv["src_n"], "vss")
        # the TG: b at both outer bars (a Metal3 line on its right, down to the pin), gates to vdd / vss
        yb = Y_ROW - 8.0
        for src in ("src_p", "src_n"):
            box("M1", tg[src][0], tg[src][1] - 0.15, xb + 0.2, tg[src][1] + 0.15)
            stack(xb, tg[src][1], "M1", "M3")
        wire("M3", xb, yb, xb, tg["src_p"][1], 0.3)
        label("M3", "r" if k == "r" else f"b{k}", xb, yb + 0.3)
        for pad, rail in (("gate_p", "vss"), ("gate_n", "vdd")):
            x, y = tg[pad]
            stack(x, y, "M1", "M3")
            wire("M3", x, y, x, Y_ROW + sum(RAILS[rail]) / 2, 0.3)
            stack(x, Y_ROW + sum(RAILS[rail]) / 2, "M2", "M3")
        # b to the inverter's gate, the TG's output (dp) to the P driver, the inverter's (dn) to the N driver
        ym = Y_ROW + 1.5
        stack(xb, ym, "M2", "M3")
        for a, b in ((tg["out"], dp["gate"]), (inv["out"], dn["gate"]), ((xb, ym), inv["gate"])):
            wire("M2", min(a[0], b[0]), ym, max(a[0], b[0]), ym, 0.4)
        for pad in (tg["out"], inv["out"], dp["gate"], dn["gate"], inv["gate"]):
            stack(pad[0], pad[1], "M1", "M2")
        # outputs: Metal3 north from the bar to the collector line, in the column gap above
        for drv, net in ((dp, f"bp{k}"), (dn, f"bn{k}")):
            x, y = drv["out"]
            stack(x, y, "M1", "M3")
            if k == "r":
                outs[net] = (x, y)
                continue
            wire("M3", x, y, x, line_y(net) + 0.2, 0.4)
            box("Via2", x - 0.095, line_y(net) - 0.095, x + 0.095, line_y(net) + 0.095)
    # ties at both ends and between the bits (LU.a: every PMOS within 20 um of an NWell tie)
    for x in ties[0:1] + ties[1::2]:
        taps(x - 0.5)
    x1, x2 = ties[0] - 1.5, ties[-1] + 1.5
    box("NWell", x1, Y_ROW + H - 0.4, x2, Y_ROW + 6.0)
    for rail, (lo, hi) in RAILS.items():
        box("M2", x1 if rail != "vss" else -3.7, Y_ROW + lo, x2, Y_ROW + hi)
        label("M2", rail, x2 - 1.0, Y_ROW + (lo + hi) / 2)
    # the array's vss Metal5 frame comes down the west side onto the vss rail
    x, lo, hi = -2.15, Y_ROW + RAILS["vss"][0], Y_ROW + RAILS["vss"][1]
    for metal in ("M3", "M4"):
        box(metal, x - 1.3, lo, x + 1.3, hi)
    for via in ("Via2", "Via3", "Via4"):
        vias(via, x - 1.3, lo, x + 1.3, hi, margin=0.1)
    return outs


# ------------------------------------------------------------------- pl12_cdac: the redundant half unit
# r = Cu / 2 a side, outside the core's map and its dummy ring (r's weight is measured by the controller,
# so its matching is free): in the band north of the vss frame, between the topn trunk (TopMetal2) and
# the topp trunk (TopMetal1), r_P west of the centre and r_N east of it, mirrored. Each reaches its own
# trunk with one 2 um TopMetal1 stub as a unit does, and no top-plate wire crosses the other's; r_N's stub
# lands on a TopVia2 at the end of the topn trunk. The topp trunk moves 2.8 um north (TRUNK12): at 1.3 um
# r_N's plate 2.7 um below it gave C(topp, topn) 2.21 fF, at 2.8 um 1.95 (pl_cdac 1.78). The
# bottom-plate tracks leave south under the vss frame (Metal2 for bpr, Metal3 for bnr, so that they cross
# where they turn), run east under it, then south outside the east frame on Metal4 to r's drivers in the
# driver row's fifth slot.
RW, RL = 7.3, 3.65               # r's MIM, um: w (x) and l (y), half the unit's area
TRUNK12 = 8.3                    # the topp trunk's offset north of the frame (pl_cdac: 5.5)
R_Y = 0.4 + 0.6                  # r's MIM bottom edge above the frame: its Metal5 rim 0.4 um clear of it
R_X = {"P": 35.1, "N": 2 * gap_x(4) - 35.1 - RW}   # r_P's rim 1.5 um west of the topn trunk; r_N mirrored
R_LINE = {"P": ("M2", -2.0), "N": ("M3", -1.0)}     # each track's layer and y under the frame (from its top)
R_EAST = {"P": 123.0, "N": 121.0}  # x of its Metal4 run south, outside the east vss frame
R_JOG = {"P": -4.3, "N": -6.0}    # y where each driver output turns east, between the collectors and the frame


def redundant(outs):
    """Both r units, their top-plate stubs and their bottom-plate tracks round the east side to the
    drivers (outs: their output bars, from driver_row)."""
    y_n = PITCH * (ROWS - 1) + 7.9 + 3.1                    # the frame's north edge
    y_tv2, y_trunk = y_n + 1.6, y_n + TRUNK12
    for side in "PN":
        x, y = R_X[side], y_n + R_Y
        params = {"w": RW * 1e-6, "l": RL * 1e-6}
        place("cmim", params, x, y)
        plate = pcells[("cmim", tuple(sorted(params.items())))].dbbox_per_layer(L["TM1"])
        if side == "P":
            # the stub north onto the topp trunk, 0.3 um into the plate as a unit's
            cx = x + RW / 2
            box("TM1", cx - 1.0, y + plate.top - 0.3, cx + 1.0, y_trunk + 1.0)
            track = x + 0.7
        else:
            # the stub west onto a TopVia2 at the topn trunk's end, which TopMetal2 extends to it
            yc, g = y + RL / 2, x - 2.35
            box("TM1", g, yc - 1.0, x + plate.left + 0.3, yc + 1.0)
            box("TM1", g - 0.95, yc - 0.95, g + 0.95, yc + 0.95)
            box("TV2", g - 0.45, yc - 0.45, g + 0.45, yc + 0.45)
            box("TM2", g - 1.0, y_tv2 - 0.7, g + 1.0, yc + 1.0)   # 2 um wide (TM2.a), down to the trunk's foot
            track = x + 6.6
        # the unit's bottom-plate stack (2 x 2 Via4, 2 x 2 Via3) onto a Metal3 track that leaves south
        net = "bpr" if side == "P" else "bnr"
        yv = y + 1.0
        box("M4", track - 0.4, yv - 0.4, track + 0.4, yv + 0.4)
        vias("Via4", track - 0.4, yv - 0.4, track + 0.4, yv + 0.4, margin=0.1)
        box("M3", track - 0.4, yv - 0.4, track + 0.4, yv + 0.4)
        vias("Via3", track - 0.4, yv - 0.4, track + 0.4, yv + 0.4, margin=0.1)
        metal, dy = R_LINE[side]
        yl, xe, yj = y_n + dy, R_EAST[side], R_JOG[side]
        wire("M3", track, yv, track, yl - 0.2, 0.4)
        if metal == "M2":
            stack(track, yl, "M2", "M3")
            wire("M2", track, yl, xe + 0.2, yl, 0.4)
            stack(xe, yl, "M2", "M4")
        else:
            wire("M3", track, yl, xe + 0.2, yl, 0.4)
            stack(xe, yl, "M3", "M4")
        wire("M4", xe, yj - 0.2, xe, yl + 0.2, 0.4)
        xo, yo = outs[net]
        wire("M3", xo, yo, xo, yj + 0.2, 0.4)
        if side == "P":
            # east on Metal3, under bnr's Metal4 run, and up a Via3 at its own
            wire("M3", xo - 0.2, yj, xe + 0.2, yj, 0.4)
            stack(xe, yj, "M3", "M4")
            label("M3", net, xo + 2.0, yj)
        else:
            # east on Metal4 to its run
            stack(xo, yj, "M3", "M4")
            wire("M4", xo - 0.2, yj, xe + 0.2, yj, 0.4)
            label("M3", net, xo, yj - 2.0)


def neighbour_mix():
    """Each bit's neighbours (same side, other side, dummy), up/down and left/right, with the x^2 and
    y^2 moments of each bit about the centre. The up/down ones couple top plate to rim across the row
    gap, and so do left/right ones across a gap without a bus (across a bus gap the bus screens them)."""
    cell = {(r, c): MAP[r].split()[c] for r in range(4) for c in range(8)}
    print("bit  units  up/down same other dummy  left/right same other dummy  sum x^2  sum y^2")
    for bit in "3210x":
        mine = [(rc, n) for rc, n in cell.items() if n[1] == bit]
        row = [len(mine)]
        for steps in (((-1, 0), (1, 0)), ((0, -1), (0, 1))):
            mix = [0, 0, 0]
            for (r, c), n in mine:
                for dr, dc in steps:
                    other = cell.get((r + dr, c + dc))
                    mix[2 if other is None else 0 if other[0] == n[0] else 1] += 1
            row += mix
        row += [sum((c - 3.5) ** 2 for (r, c), _ in mine), sum((r - 1.5) ** 2 for (r, c), _ in mine)]
        print(f"{bit:>3}  {row[0]:5d}  {row[1]:14d} {row[2]:5d} {row[3]:5d}  {row[4]:15d} {row[5]:5d} {row[6]:5d}  {row[7]:7.2f}  {row[8]:7.2f}")


def picture(gds, path):
    """A small PNG of the drawing, for the datasheet."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(path, 900, 760)


OUT = "build/layout/pl_cdac.gds"
OUT12 = "build/layout/pl12_cdac.gds"
if __name__ == "__main__":
    # pl_cdac, the 10-bit array
    begin("pl_cdac")
    array()
    driver_row()
    neighbour_mix()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
    if "--png" in sys.argv:
        picture(OUT, sys.argv[sys.argv.index("--png") + 1])
    # pl12_cdac, the 12-bit array: the same core, ring and drivers, and r a side
    begin("pl12_cdac")
    array(TRUNK12)
    redundant(driver_row((3, 2, 1, 0, "r")))
    ly.write(OUT12)
    print(f"wrote {OUT12}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
    if "--png12" in sys.argv:
        picture(OUT12, sys.argv[sys.argv.index("--png12") + 1])
