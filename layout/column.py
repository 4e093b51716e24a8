# nerve-store column layout

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "column.gds")
PNG = os.path.join(ROOT, "doc", "column_layout.png")

POLY, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
NWELL = (31, 0)
PSD = (14, 0)
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}

# Column pitch and wordline pitch. A row decoder must stack its two drivers
# (WWL and RWL) of one row within the 2.68 um wordline pitch.
WIDTH = 4.10
PITCH = 2.68
RAIL = 0.30

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LABEL[layer])).insert(pya.Text(text, um(x), um(y)))


def via1(cell, x, y):
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, M1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    box(cell, M2, x - 0.145, y - 0.105, x + 0.145, y + 0.105)


# Kit devices

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", dict(params))
        if pcells[key] is None:
            raise RuntimeError(f"the kit's library has no {name}")
    return pcells[key]


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((shape.bbox() for shape in region.merged().each()), key=lambda b: (b.left, b.bottom))


class Chain:
    """MOS fingers of one width and length in a row, each a kit device of one gate, abutted on shared contacts.

    Diffusion contacts and gates are numbered from the origin. A vertical chain runs up the y axis."""

    def __init__(self, cell, kind, w, l, count, x, y, vertical=False):
        device = pcell(kind, model=f"sg13_lv_{kind}", w=f"{w}u", l=f"{l}u", ng="1")
        metal = shapes_of(device, M1)
        gate = shapes_of(device, POLY)[0]
        step = (metal[1].left - metal[0].left) * layout.dbu
        rotate = pya.Trans(pya.Trans.R90) if vertical else pya.Trans()
        mirror = pya.Trans(pya.Trans.M90) if vertical else pya.Trans()
        self.diffusions, self.gates = [], []
        for n in range(count):
            move = pya.Trans(um(x), um(y)) * (pya.Trans(0, um(n * step)) if vertical else pya.Trans(um(n * step), 0))
            where = move * mirror * rotate
            cell.insert(pya.CellInstArray(device.cell_index(), where))
            self.gates.append((where * gate).to_dtype(layout.dbu))
            for side in metal[:2]:
                self.diffusions.append((where * side).to_dtype(layout.dbu))
        unique = {}
        for item in self.diffusions:
            unique[(round(item.center().x, 3), round(item.center().y, 3))] = item
        self.diffusions = sorted(unique.values(), key=lambda b: (b.center().y, b.center().x) if vertical else (b.center().x, b.center().y))

    def diffusion(self, n):
        return self.diffusions[n]

    def gate(self, n):
        return self.gates[n]


# Bit cell
#
# Row 0 orientation: VSSA rail on the bottom edge, VDDA rail and n-well on the
# top edge. Odd rows are mirrored, so that each rail, its tie and the n-well
# are shared by two rows. Strip A holds WBL | PG_Q | Q | PD_Q | VSS | RD |
# STACK | RA | RBL, strip B holds VSS | PD_QB | QB | PG_QB | WBLB, so RBL lies
# between WBL and WBLB. Gate pads of the wordlines sit under the strips,
# and the cross-coupling over them.

X0 = 0.11
BITLINES = {"WBL": X0 + 0.15, "RBL": X0 + 2.19, "WBLB": X0 + 3.72}
WORDLINES = {"WWL": 0.435, "RWL": 0.845}
STRAPS = {"VDDA": X0 + 2.62, "VSSA": 3.35, "VDD": 1.40, "VSS": 0.80}

# The cells' rails (VSSA below, VDDA above) stop short of the left edge,
# where each boundary holds a tie on a piece of Metal1 of its own: a
# substrate tie up to VSS on the VSSA side, a well tie up to VDD on the VDDA
# side. The rails of neighbouring columns therefore do not touch, and VSSA
# and VDDA cross the tile on Metal3 in every row instead.
RAIL_VSSA = (1.20, WIDTH)
RAIL_VDDA = (1.31, WIDTH)
TIE_X = 0.80
ISLAND = (0.55, 1.02)
VSSA_LINK = 3.0
SUPPLY_LINES = {"VSSA": PITCH - 0.9, "VDDA": PITCH - 0.45}

# Heights follow from the pads between the strips: wordline gate pads under
# strip A and B, the QB and Q gate contacts at two levels over them.
STRIP_Y = 0.72
PMOS_Y = 1.86
NWELL_Y = 1.55


def draw_bitcell():
    cell = layout.create_cell("bitcell")
    strip_a = Chain(cell, "nmos", 0.3, 0.13, 4, X0, STRIP_Y)
    strip_b = Chain(cell, "nmos", 0.3, 0.13, 2, X0 + 2.55, STRIP_Y)
    pmos = pcell("pmos", model="sg13_lv_pmos", w="0.15u", l="0.18u", ng="1")
    cell.insert(pya.CellInstArray(pmos.cell_index(), pya.Trans(um(X0 + 0.51), um(PMOS_Y))))
    cell.insert(pya.CellInstArray(pmos.cell_index(), pya.Trans(pya.Trans.M90, um(X0 + 3.36), um(PMOS_Y))))
    top = STRIP_Y + 0.3
    pmos_top = PMOS_Y + 0.28

    # Cell rails and bitlines
    box(cell, M1, RAIL_VSSA[0], -RAIL / 2, RAIL_VSSA[1], RAIL / 2)
    box(cell, M1, RAIL_VDDA[0], PITCH - RAIL / 2, RAIL_VDDA[1], PITCH + RAIL / 2)
    box(cell, NWELL, 0, NWELL_Y, WIDTH, PITCH)
    for x in BITLINES.values():
        box(cell, M2, x - 0.1, 0, x + 0.1, PITCH)

    # Supply lines on Metal4 from edge to edge, and VSSA and VDDA across on Metal3
    for x in STRAPS.values():
        box(cell, M4, x - 0.105, 0, x + 0.105, PITCH)
    for name, y in SUPPLY_LINES.items():
        box(cell, M3, 0, y - 0.1, WIDTH, y + 0.1)
        x = STRAPS[name]
        box(cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # VDDA rail up to its Metal4 line, and its Metal3 line
    x = STRAPS["VDDA"]
    box(cell, VIA1, x - 0.095, PITCH - 0.095, x + 0.095, PITCH + 0.095)
    box(cell, M2, x - 0.1, PITCH - 0.36, x + 0.1, PITCH + 0.36)
    box(cell, VIA2, x - 0.095, PITCH - 0.095, x + 0.095, PITCH + 0.095)
    box(cell, M3, x - 0.145, SUPPLY_LINES["VDDA"] - 0.1, x + 0.145, PITCH + 0.25)
    box(cell, VIA3, x - 0.095, PITCH - 0.095, x + 0.095, PITCH + 0.095)

    # VSSA rail up to its Metal4 line; the Metal2 pad runs long for its least area
    x, x4 = VSSA_LINK, STRAPS["VSSA"]
    box(cell, M1, x - 0.145, -0.105, x + 0.145, 0.105)
    box(cell, VIA1, x - 0.095, -0.095, x + 0.095, 0.095)
    box(cell, M2, 2.61, -0.105, 3.30, 0.105)
    box(cell, VIA2, x - 0.095, -0.095, x + 0.095, 0.095)
    box(cell, M3, x - 0.30, -0.1, x4 + 0.25, 0.1)
    box(cell, VIA3, x4 - 0.095, -0.095, x4 + 0.095, 0.095)

    # Bitline contacts, widened for Via1 and for the least Metal1 area
    for x in (BITLINES["WBL"], BITLINES["WBLB"]):
        box(cell, M1, x - 0.105, STRIP_Y, x + 0.105, top + 0.15)
        box(cell, VIA1, x - 0.095, STRIP_Y + 0.055, x + 0.095, STRIP_Y + 0.245)
    x = BITLINES["RBL"]
    box(cell, M1, x - 0.17, STRIP_Y, x + 0.17, top)
    box(cell, VIA1, x - 0.095, STRIP_Y + 0.055, x + 0.095, STRIP_Y + 0.245)
    x = strip_a.diffusion(3).center().x
    box(cell, M1, x - 0.16, STRIP_Y, x + 0.16, top)

    # Ground contacts down to the rail
    for contact in (strip_a.diffusion(2), strip_b.diffusion(0)):
        box(cell, M1, contact.left, 0, contact.right, STRIP_Y + 0.1)

    # Supply contacts up to the rail
    for x in (X0 + 1.20, X0 + 2.51):
        box(cell, M1, x, PMOS_Y + 0.1, x + 0.16, PITCH)

    # Wordline gates: pads under the strips, Via1 and Via2 up to Metal3
    pad_y = 0.41
    for gate, via_x, m1_x in ((strip_a.gate(0), X0 + 0.655, X0 + 0.80), (strip_b.gate(1), X0 + 3.105, X0 + 2.96)):
        x = gate.center().x
        box(cell, POLY, x - 0.15, pad_y - 0.15, x + 0.15, pad_y + 0.15)
        box(cell, CONT, x - 0.08, pad_y - 0.08, x + 0.08, pad_y + 0.08)
        box(cell, M1, x - 0.13 if x < m1_x else x + 0.13, 0.33, m1_x, 0.54)
        box(cell, VIA1, via_x - 0.095, 0.34, via_x + 0.095, 0.53)
        box(cell, M2, via_x - 0.145, 0.315, via_x + 0.145, 0.815)
        box(cell, VIA2, via_x - 0.095, 0.34, via_x + 0.095, 0.53)
    gate = strip_a.gate(3)
    x = gate.center().x
    via_x = X0 + 1.595
    box(cell, POLY, x - 0.15, pad_y - 0.15, x + 0.15, pad_y + 0.15)
    box(cell, CONT, x - 0.08, pad_y - 0.08, x + 0.08, pad_y + 0.08)
    box(cell, M1, via_x - 0.145, 0.33, x + 0.13, 0.54)
    box(cell, VIA1, via_x - 0.095, 0.34, via_x + 0.095, 0.53)
    box(cell, M2, via_x - 0.145, 0.315, via_x + 0.145, 1.0)
    box(cell, VIA2, via_x - 0.095, 0.75, via_x + 0.095, 0.94)

    # Wordlines from edge to edge, so that abutted columns share them
    for name, y in WORDLINES.items():
        box(cell, M3, 0, y - 0.1, WIDTH, y + 0.1)

    # QB gates of PD_Q and RD joined over the ground contact, up to PU_Q
    g1, g2 = strip_a.gate(1), strip_a.gate(2)
    box(cell, POLY, g1.left, top + 0.11, g2.center().x + 0.15, top + 0.41)
    box(cell, POLY, g1.left, top, g1.right, top + 0.2)
    box(cell, POLY, g2.left, top, g2.right, top + 0.2)
    box(cell, POLY, X0 + 0.88, top + 0.3, X0 + 1.06, PMOS_Y - 0.05)
    qb_pad = g2.center().x
    box(cell, CONT, qb_pad - 0.08, 1.20, qb_pad + 0.08, 1.36)

    # Q gate of PD_QB up to PU_QB, with its pad on the left
    g4 = strip_b.gate(0)
    box(cell, POLY, g4.left, top, g4.right, 1.55)
    box(cell, POLY, X0 + 2.72, 1.47, X0 + 3.02, 1.77)
    box(cell, POLY, X0 + 2.81, 1.70, X0 + 2.99, PMOS_Y - 0.05)
    box(cell, CONT, X0 + 2.79, 1.54, X0 + 2.95, 1.70)

    # Q and QB wiring
    q, qb = strip_a.diffusion(1), strip_b.diffusion(1)
    box(cell, M1, q.left, STRIP_Y, q.right, pmos_top)
    box(cell, M1, q.left, 1.54, X0 + 3.00, 1.70)
    box(cell, M1, qb.left, STRIP_Y, qb.right, 1.36)
    box(cell, M1, qb.left + 0.05, 1.20, qb.right + 0.05, pmos_top)
    box(cell, M1, qb_pad - 0.13, 1.20, qb.right + 0.05, 1.36)
    return cell, q, qb


# Array tile
#
# Sixteen rows from y = 0 to 16 wordline pitches. Every net that the array
# shares runs from edge to edge: wordlines across, bitlines and supply lines
# from the bottom edge to the top edge. Shapes on the top and bottom rails
# straddle the edge, so that a stacked tile draws them again in place.

ARRAY_HEIGHT = 16 * PITCH


def draw_array_tile():
    bitcell, q, qb = draw_bitcell()
    tile = layout.create_cell("column_array")
    for row in range(16):
        if row % 2:
            where = pya.Trans(pya.Trans.M0, 0, um((row + 1) * PITCH))
        else:
            where = pya.Trans(0, um(row * PITCH))
        tile.insert(pya.CellInstArray(bitcell.cell_index(), where))

    # Ties on the left of every rail, each on an island of Metal1, up to the
    # VSS and VDD lines on Metal4
    ptap = pcell("ptap1", w="0.5u", l="0.3u")
    ntap = pcell("ntap1", w="0.52u", l="0.52u")
    for boundary in range(17):
        y = boundary * PITCH
        box(tile, M1, ISLAND[0], y - 0.15, ISLAND[1], y + 0.15)
        via1(tile, TIE_X, y)
        box(tile, VIA2, TIE_X - 0.095, y - 0.095, TIE_X + 0.095, y + 0.095)
        if boundary % 2 == 0:
            tile.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(um(TIE_X - 0.25), um(y - 0.15))))
            # pSD grown to its least area, clear of the wordline gate pads
            box(tile, PSD, TIE_X - 0.30, y - 0.22, TIE_X + 0.30, y + 0.22)
            box(tile, M2, 0.57, y - 0.105, 1.30, y + 0.105)
            box(tile, M3, TIE_X - 0.55, y - 0.1, TIE_X + 0.25, y + 0.1)
            box(tile, VIA3, TIE_X - 0.095, y - 0.095, TIE_X + 0.095, y + 0.095)
        else:
            tile.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(um(TIE_X - 0.26), um(y - 0.26))))
            x4 = STRAPS["VDD"]
            box(tile, M2, TIE_X - 0.145, y - 0.3, TIE_X + 0.145, y + 0.3)
            box(tile, M3, TIE_X - 0.145, y - 0.1, x4 + 0.145, y + 0.1)
            box(tile, VIA3, x4 - 0.095, y - 0.095, x4 + 0.095, y + 0.095)

    # Close the lines whose vias sit on the tile's edges
    for y in (0, ARRAY_HEIGHT):
        for x in (STRAPS["VSS"], STRAPS["VSSA"]):
            box(tile, M4, x - 0.105, y - 0.15, x + 0.105, y + 0.15)
    return tile, q, qb


def label_array(column):
    for row in range(16):
        flip = row % 2
        for name, y in WORDLINES.items():
            y_row = (row + 1) * PITCH - y if flip else row * PITCH + y
            label(column, M3, f"{name}{row}", WIDTH / 2, y_row)
    for name, x in BITLINES.items():
        label(column, M2, name, x, ARRAY_HEIGHT - 0.5)
    for name, x in STRAPS.items():
        label(column, M4, name, x, ARRAY_HEIGHT - 1.0)


def label_probes(column, q, qb):
    top_row = 15
    y_probe = (top_row + 1) * PITCH - 1.85
    label(column, M1, "xcell15_Q", q.center().x, y_probe)
    label(column, M1, "xcell15_QB", qb.center().x, y_probe)


# Sense tile
#
# Every device of the precharge and the amplifier stands in one column on the
# left, turned so that its gates run across. Gates leave on the left through
# Metal3, diffusions on the right through Metal1, and each net has a Metal2
# track. Supplies use a Metal1 spine on the right and Metal4 lines.
#
# OUTA and OUTB are drawn as mirror images: each pair of the amplifier puts
# its two drains on inner diffusions with a dummy at each end of the same
# diffusion. RBL ends at the top of the input pair and TAIL starts there, so
# the two never run side by side. The inverters and the restore gate sit
# below the PMOS loads: OUTA and OUTB end at the first inverter, DECN and
# SA_OUT stay short and off the output tracks, and RESTORE_N climbs back to
# the restore device on Metal5 at the right.

# Device sizes of xschem/pfos_sense_amp.sch and xschem/precharge.sch:
# finger width (um), length (um), fingers. A chain below draws devices of one
# width and length, and each row of SENSE names the devices that it holds.
DEVICES = {
    "MP": (1.0, 0.13, 1),
    "MP_RESTORE": (0.15, 0.8, 1),
    "MP_NANDA": (0.15, 0.13, 1),
    "MP_NANDB": (0.15, 0.13, 1),
    "MP_NANDC": (0.15, 0.13, 1),
    "MN_NANDA": (0.15, 0.13, 1),
    "MN_NANDB": (0.15, 0.13, 1),
    "MN_NANDC": (0.15, 0.13, 1),
    "MN_KICK": (0.15, 0.13, 1),
    "MN_RBL": (0.5, 0.5, 2),
    "MN_REF": (0.5, 0.5, 2),
    "MN_TAIL": (0.5, 0.2, 1),
    "MN_INVA": (0.15, 0.13, 1),
    "MN_INV1": (0.15, 0.13, 1),
    "MN_INV2": (0.8, 0.13, 1),
    "MP_INV2": (0.3, 0.13, 1),
    "MP_INVA": (1.2, 0.13, 1),
    "MP_INV1": (1.2, 0.13, 1),
    "MP_RESETA": (0.15, 0.13, 1),
    "MP_RESETB": (0.15, 0.13, 1),
    "MP_LOADA": (0.5, 0.2, 2),
    "MP_LOADB": (0.5, 0.2, 2),
    "MP_CROSSA": (1.15, 0.2, 2),
    "MP_CROSSB": (1.15, 0.2, 2),
}

LEFT = 0.80
SPINE = (3.55, 3.85)
SPINE_X = 3.70
SUPPLIES = ("VDD", "VSS")
GAP = 0.25
RBL_X = BITLINES["RBL"]

LOGIC = {"SA_EN": 1.07, "PRE_N": 1.89, "RBL": RBL_X}
PAIR = {"OUTA": 1.07, "TAIL": 1.89, "RBL": RBL_X, "OUTB": 2.71}
LOADS = {"OUTA": 1.07, "OUTB": 2.71}
INVERTERS = {"OUTA": 1.07, "DECN": 1.48, "DECA": 2.30, "OUTB": 2.71}
GATE = {"DECN": 1.48, "RESTORE_N": 1.89, "DECA": 2.30, "SA_OUT": 3.12}
SA_EN_M4 = 1.89
# SA_OUT leaves the inverters on Metal3 to the left edge and runs down to the
# bottom edge on Metal4 there. RESTORE_N runs on Metal5 at the right, and a
# Metal4 line under it links the two substrate sections to VSS.
LEFT_M4 = 0.41
RIGHT_M5 = 3.25
VSS_LINK_X = 3.25
VIA4, M5 = (66, 0), (67, 0)
SHARED = ("PRE_N", "SA_EN")

# Gates of one net that are joined in poly on the left, and which of them
# (first or last from the bottom) takes the net's Metal3
JOINED = {"VREF": 0, "RBL": -1}

# From the array down: name, devices, kind, then diffusion and gate nets from
# the bottom up; a gate on the net of a diffusion beside it is tied to that
# diffusion on the left, which also makes the dummies at the chain ends. A tie
# names the Metal4 lines that it feeds. A gate whose net has no track in its
# section takes SA_EN straight from its Metal4 line (or RESTORE_N from Metal5),
# and the first such SA_EN gate carries the SA_EN bus across the tile.
SENSE = [
    ("TRACKS", LOGIC),
    ("WELL",),
    ("TIE", "ntap1", [SPINE_X, STRAPS["VDD"]]),
    ("MP_PRECHARGE", ["MP"], "pmos", ["VDD", "RBL"], ["PRE_N"]),
    ("MP_RESTORE", ["MP_RESTORE"], "pmos", ["VDD", "RBL"], ["RESTORE_N"]),
    ("TIE", "ntap1", [SPINE_X]),
    ("WELL",),
    ("TIE", "ptap1", [STRAPS["VSS"], VSS_LINK_X]),
    ("MN_KICK", ["MN_KICK"], "nmos", ["SA_EN", "SA_EN"], ["RBL"]),
    ("LIFT", "SA_EN"),
    ("TRACKS", PAIR),
    ("MN_PAIR", ["MN_REF", "MN_RBL"], "nmos", ["TAIL", "TAIL", "OUTB", "TAIL", "OUTA", "TAIL", "TAIL"],
     ["TAIL", "VREF", "VREF", "RBL", "RBL", "TAIL"]),
    ("MN_TAIL", ["MN_TAIL"], "nmos", ["VSS", "TAIL"], ["SA_EN"]),
    ("WELL",),
    ("TIE", "ntap1", [SPINE_X]),
    ("TRACKS", LOADS),
    ("MP_RESET", ["MP_RESETB", "MP_RESETA"], "pmos", ["OUTB", "VDD", "OUTA"], ["SA_EN", "SA_EN"]),
    ("MP_LOAD", ["MP_LOADB", "MP_LOADA"], "pmos", ["VDD", "VDD", "OUTB", "VDD", "OUTA", "VDD", "VDD"],
     ["VDD", "OUTB", "OUTB", "OUTA", "OUTA", "VDD"]),
    ("MP_CROSS", ["MP_CROSSB", "MP_CROSSA"], "pmos", ["VDD", "VDD", "OUTB", "VDD", "OUTA", "VDD", "VDD"],
     ["VDD", "OUTA", "OUTA", "OUTB", "OUTB", "VDD"]),
    ("TRACKS", INVERTERS),
    ("MP_INV1", ["MP_INV1", "MP_INVA"], "pmos", ["DECN", "VDD", "DECA"], ["OUTB", "OUTA"]),
    ("WELL",),
    ("MN_INV1", ["MN_INVA", "MN_INV1"], "nmos", ["DECA", "VSS", "DECN"], ["OUTA", "OUTB"]),
    ("TRACKS", GATE),
    ("MN_INV2", ["MN_INV2"], "nmos", ["VSS", "SA_OUT"], ["DECN"]),
    ("TIE", "ptap1", [VSS_LINK_X]),
    ("MN_NAND", ["MN_NANDB", "MN_NANDC", "MN_NANDA"], "nmos", ["VSS", "NAND_LOW", "NAND_MID", "RESTORE_N"],
     ["SA_EN", "SA_OUT", "DECA"]),
    ("RIGHT", "RESTORE_N"),
    ("WELL",),
    ("MP_INV2", ["MP_INV2"], "pmos", ["SA_OUT", "VDD"], ["DECN"]),
    ("MP_NAND", ["MP_NANDB", "MP_NANDA", "MP_NANDC"], "pmos", ["RESTORE_N", "VDD", "RESTORE_N", "VDD"],
     ["SA_EN", "DECA", "SA_OUT"]),
    ("LEFT", "SA_OUT"),
    ("TIE", "ntap1", [SPINE_X]),
    ("WELL",),
]

# Metal4 lines that only join ties, as against the supply lines from the array
LINKS = (SPINE_X, VSS_LINK_X)


def chain_size(name, devices, gates, diffusions):
    """Finger width and length of a chain, checked against the devices that it draws"""
    sizes = {DEVICES[device][:2] for device in devices}
    if len(sizes) != 1:
        raise ValueError(f"{name}: {devices} differ in finger width or length")
    dummies = sum(1 for n, net in enumerate(gates) if net == diffusions[n] == diffusions[n + 1])
    fingers = sum(DEVICES[device][2] for device in devices)
    if fingers + dummies != len(gates):
        raise ValueError(f"{name}: {len(gates)} gates for {fingers} fingers and {dummies} dummies")
    return sizes.pop()


def bar_right(cell, bar, x_end, via_x=None):
    # A bar runs at least 0.62 um, for the least Metal1 area of a lone dogbone contact
    y = bar.center().y
    box(cell, M1, bar.left, y - 0.08, max(x_end, bar.left + 0.62), y + 0.08)
    if via_x is not None:
        # The track itself encloses the cut, so no Metal2 pad is drawn
        box(cell, M1, via_x - 0.145, y - 0.105, via_x + 0.145, y + 0.105)
        box(cell, VIA1, via_x - 0.095, y - 0.095, via_x + 0.095, y + 0.095)


def gate_left(cell, gate, pad_only=False):
    y = gate.center().y
    x = LEFT - 0.40
    box(cell, POLY, LEFT - 0.55, y - 0.15, LEFT - 0.25, y + 0.15)
    box(cell, POLY, LEFT - 0.30, gate.bottom, gate.left + 0.01, gate.top)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, M1, LEFT - 0.62, y - 0.145, LEFT - 0.20, y + 0.145)
    if pad_only:
        return
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, M2, LEFT - 0.65, y - 0.145, LEFT - 0.15, y + 0.145)
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def jumper(cell, y, x_from, x_to):
    box(cell, M3, x_from - 0.145, y - 0.10, x_to + 0.145, y + 0.10)
    box(cell, VIA2, x_to - 0.095, y - 0.095, x_to + 0.095, y + 0.095)


def stack(cell, x, y):
    """Via2 and Via3 from a Metal2 track up to a Metal4 line."""
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, M3, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    box(cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_sense_tile():
    column = layout.create_cell("column_sense")
    ports = {}
    buses = set()
    tracks = {}
    spans = {}
    segment = {}
    lifts = {}
    cursor = -0.05
    well_edges = []
    supply = None
    spine_pieces = []
    spine_top = None
    ties = []

    def use(net, y):
        key = (net, tracks[net], segment.get(net, 0))
        low, high = spans.get(key, (y, y))
        spans[key] = (min(low, y), max(high, y))

    for item in SENSE:
        name = item[0]
        if name == "TRACKS":
            tracks = item[1]
            continue
        if name in ("LIFT", "DROP", "LEFT", "RIGHT"):
            net = item[1]
            y = cursor - 0.25
            use(net, y)
            if name == "RIGHT":
                x = tracks[net]
                box(column, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                box(column, M3, x - 0.145, y - 0.1, RIGHT_M5 + 0.145, y + 0.1)
                box(column, VIA3, RIGHT_M5 - 0.095, y - 0.095, RIGHT_M5 + 0.095, y + 0.095)
                box(column, M3, RIGHT_M5 - 0.105, y - 0.35, RIGHT_M5 + 0.105, y + 0.35)
                box(column, M4, RIGHT_M5 - 0.105, y - 0.35, RIGHT_M5 + 0.105, y + 0.35)
                box(column, VIA4, RIGHT_M5 - 0.095, y - 0.095, RIGHT_M5 + 0.095, y + 0.095)
            elif name == "LEFT":
                x = tracks[net]
                box(column, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                box(column, M3, LEFT_M4 - 0.145, y - 0.1, x + 0.145, y + 0.1)
                box(column, VIA3, LEFT_M4 - 0.095, y - 0.095, LEFT_M4 + 0.095, y + 0.095)
            else:
                stack(column, tracks[net], y)
            lifts.setdefault(net, []).append((tracks[net], y))
            # A track that leaves upwards at a lift starts afresh below it
            if name == "LIFT" or (name == "RIGHT" and len(lifts[net]) == 1):
                segment[net] = segment.get(net, 0) + 1
            cursor -= 0.5
            continue
        if name == "WELL":
            edge = cursor - 0.35
            well_edges.append(edge)
            if supply is not None:
                spine_pieces.append((supply, edge + 0.09, spine_top))
            supply = "VSS" if supply == "VDD" else "VDD"
            spine_top = edge - 0.09
            cursor = edge - 0.35
            continue
        if name == "TIE":
            height = 0.3 if item[1] == "ptap1" else 0.52
            tie = pcell(item[1], w="1u", l=f"{height}u")
            y = cursor - height
            # Keep the well tie's buried layer inside the one that the rule deck
            # derives from this wide n-well, to avoid a notch between the two
            x = 1.55 if item[1] == "ntap1" else 2.85
            column.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(um(x), um(y))))
            box(column, M1, x + 0.5, y + height / 2 - 0.08, SPINE[0] + 0.05, y + height / 2 + 0.08)
            ties.append((supply, y + height / 2, item[2]))
            cursor = y - GAP - (0.1 if item[1] == "ntap1" else 0)
            continue

        devices, kind, diffusions, gates = item[1:]
        w, l = chain_size(name, devices, gates, diffusions)
        count = len(gates)
        probe = pcell(kind, model=f"sg13_lv_{kind}", w=f"{w}u", l=f"{l}u", ng="1")
        metal = shapes_of(probe, M1)
        step = (metal[1].left - metal[0].left) * layout.dbu
        length = count * step + 0.3
        chain = Chain(column, kind, w, l, count, LEFT, cursor - length, vertical=True)
        for n, net in enumerate(diffusions):
            bar = chain.diffusion(n)
            if net in SUPPLIES:
                bar_right(column, bar, SPINE[0] + 0.05)
            elif net in ("OUTA", "OUTB"):
                # Both outputs' bars run as far as the farther track, so that they match
                bar_right(column, bar, max(tracks["OUTA"], tracks["OUTB"]) + 0.145, tracks[net])
                use(net, bar.center().y)
            elif net in tracks:
                bar_right(column, bar, tracks[net] + 0.145, tracks[net])
                use(net, bar.center().y)
            else:
                bar_right(column, bar, bar.left)
        joined = {net: [gate for gate, name in zip(chain.gates, gates) if name == net]
                  for net in JOINED if net in gates and gates.count(net) > 1}
        for net, group in joined.items():
            box(column, POLY, LEFT - 0.55, group[0].center().y, LEFT - 0.25, group[-1].center().y)
        for n, net in enumerate(gates):
            gate = chain.gate(n)
            if net in joined and gate is not joined[net][JOINED[net]]:
                gate_left(column, gate, pad_only=True)
                continue
            if net == "VREF":
                gate_left(column, gate, pad_only=True)
                continue

            # A gate on the net of its own drain (the diode loads) is tied on the left,
            # which keeps OUTA and OUTB off each other's Metal3
            drain = n if diffusions[n] == net else n + 1 if diffusions[n + 1] == net else None
            if diffusions[n] == diffusions[n + 1] == net and n == count - 1:
                # a dummy at the top end ties to the outer diffusion, clear of its neighbour's pad
                drain = n + 1
            if drain is not None:
                gate_left(column, gate, pad_only=True)
                bar = chain.diffusion(drain)
                box(column, M1, LEFT - 0.62, bar.bottom, bar.right, bar.top)
                y = gate.center().y
                box(column, M1, LEFT - 0.62, min(y, bar.bottom), LEFT - 0.20, max(y, bar.top))
                continue
            gate_left(column, gate)
            if net == "RESTORE_N" and net not in tracks:
                # the restore device takes RESTORE_N from Metal5 over its own gate
                y = gate.center().y
                box(column, M3, LEFT - 0.545, y - 0.10, RIGHT_M5 + 0.145, y + 0.10)
                box(column, VIA3, RIGHT_M5 - 0.095, y - 0.095, RIGHT_M5 + 0.095, y + 0.095)
                box(column, M4, RIGHT_M5 - 0.105, y - 0.35, RIGHT_M5 + 0.105, y + 0.35)
                box(column, VIA4, RIGHT_M5 - 0.095, y - 0.095, RIGHT_M5 + 0.095, y + 0.095)
                lifts.setdefault(net, []).append((RIGHT_M5, y))
                continue
            if net not in tracks:
                # SA_EN below its lift: straight up from the gate's Metal3 to its Metal4
                y = gate.center().y
                box(column, M3, LEFT - 0.545, y - 0.10, SA_EN_M4 + 0.145, y + 0.10)
                box(column, VIA3, SA_EN_M4 - 0.095, y - 0.095, SA_EN_M4 + 0.095, y + 0.095)
                lifts.setdefault("SA_EN_GATE", []).append((SA_EN_M4, y))
                if net in SHARED and net not in buses:
                    box(column, M3, 0, y - 0.10, WIDTH, y + 0.10)
                    ports[net] = (M3, WIDTH / 2, y)
                    buses.add(net)
                continue
            jumper(column, gate.center().y, LEFT - 0.40, tracks[net])
            use(net, gate.center().y)
            if net in SHARED and net not in buses:
                y = gate.center().y
                box(column, M3, 0, y - 0.10, WIDTH, y + 0.10)
                ports[net] = (M3, WIDTH / 2, y)
                buses.add(net)

        # VREF crosses the tile on Metal3, with a VSS shield between it and RBL
        if "VREF" in gates:
            vref = [gate for gate, net in zip(chain.gates, gates) if net == "VREF"][JOINED["VREF"]]
            y = vref.center().y
            gate_left(column, vref)
            box(column, M3, 0, y - 0.10, WIDTH, y + 0.10)
            ports["VREF"] = (M3, WIDTH / 2, y)
            rbl = [gate.center().y for gate, net in zip(chain.gates, gates) if net == "RBL"]
            near = min(rbl, key=lambda g: abs(g - y))
            y_shield = (y + near) / 2
            box(column, M3, 0, y_shield - 0.10, WIDTH, y_shield + 0.10)
            via1(column, SPINE_X, y_shield)
            box(column, M2, SPINE_X - 0.145, y_shield - 0.26, SPINE_X + 0.145, y_shield + 0.26)
            box(column, VIA2, SPINE_X - 0.095, y_shield - 0.095, SPINE_X + 0.095, y_shield + 0.095)
        cursor -= length + GAP

    # Tracks
    for (net, x, part), (low, high) in spans.items():
        high = 0.0 if net == "RBL" else max(high + 0.15, low + 0.6)
        box(column, M2, x - 0.1, low - 0.15, x + 0.1, high)
    # RESTORE_N on Metal5, SA_OUT on Metal4 down to the bottom edge, and SA_EN
    # down the middle
    bottom = cursor
    (_, high), (_, low) = lifts["RESTORE_N"]
    box(column, M5, RIGHT_M5 - 0.105, low - 0.145, RIGHT_M5 + 0.105, high + 0.145)
    (_, high), = lifts["SA_OUT"]
    box(column, M4, LEFT_M4 - 0.105, bottom, LEFT_M4 + 0.105, high + 0.145)
    ports["SA_OUT"] = (M4, LEFT_M4, bottom + 0.3)
    reach_sa_en = lifts["SA_EN"] + lifts["SA_EN_GATE"]
    for x, y in lifts["SA_EN"]:
        box(column, M4, min(x, SA_EN_M4) - 0.105, y - 0.145, max(x, SA_EN_M4) + 0.105, y + 0.145)
    low, high = min(y for _, y in reach_sa_en), max(y for _, y in reach_sa_en)
    box(column, M4, SA_EN_M4 - 0.105, low - 0.145, SA_EN_M4 + 0.105, high + 0.145)

    # Spines and wells
    for net, low, high in spine_pieces:
        box(column, M1, SPINE[0], low, SPINE[1], high)
    for top, bottom in zip(well_edges[0::2], well_edges[1::2]):
        box(column, NWELL, 0, bottom, WIDTH, top)

    # Ties up to the Metal4 supply lines: the array's straps and a supply link on the spine
    reach = {}
    for net, y, targets in ties:
        via1(column, SPINE_X, y)
        box(column, M2, SPINE_X - 0.145, y - 0.25, SPINE_X + 0.145, y + 0.25)
        box(column, VIA2, SPINE_X - 0.095, y - 0.095, SPINE_X + 0.095, y + 0.095)
        box(column, M3, SPINE_X - 0.145, y - 0.25, SPINE_X + 0.145, y + 0.25)
        for x in targets:
            box(column, M3, min(x, SPINE_X) - 0.145, y - 0.105, max(x, SPINE_X) + 0.145, y + 0.105)
            box(column, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            low, high = reach.get(x, (y, y if x in LINKS else 0.0))
            reach[x] = (min(low, y), max(high, y))
    for x, (low, high) in reach.items():
        box(column, M4, x - 0.105, low - 0.145, x + 0.105, high + (0.145 if x in LINKS else 0))
    return column, ports, bottom


def main():
    array, q, qb = draw_array_tile()
    sense, ports, bottom = draw_sense_tile()

    # Abut the array tile on the sense tile, and label the ports in the top cell
    column = layout.create_cell("column")
    column.insert(pya.CellInstArray(array.cell_index(), pya.Trans()))
    column.insert(pya.CellInstArray(sense.cell_index(), pya.Trans()))
    label_array(column)
    label_probes(column, q, qb)
    for name, (layer, x, y) in ports.items():
        label(column, layer, name, x, y)
    print(f"array tile is {WIDTH:.2f} um by {ARRAY_HEIGHT:.2f} um, sense tile {WIDTH:.2f} um by {-bottom:.2f} um")
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"wrote {GDS}")

    # Render a small picture with the kit's layer colours
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, 260, 1400)
    print(f"wrote {PNG}")


main()
