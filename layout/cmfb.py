# ==============================================================================
# cmfb.py   Layout of the switched-capacitor CMFB
# ==============================================================================

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cmfb")

LAYERS = {
    "Activ":     (1, 0),   "GatPoly": (5, 0),  "Cont":    (6, 0),  "pSD":     (14, 0),
    "NWell":     (31, 0),  "ThickGateOx": (44, 0),
    "Metal1":    (8, 0),   "Via1":    (19, 0), "Metal2":  (10, 0), "Via2":    (29, 0),
    "Metal3":    (30, 0),  "Via3":    (49, 0), "Metal4":  (50, 0), "Via4":    (66, 0),
    "Metal5":    (67, 0),  "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT   = {"Metal1": (8, 25), "Metal2": (10, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# ------------------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------------------
# Every coordinate below is in the second bank's plus quadrant, measured from
# the cell's axes outward, and is mirrored into the other three quadrants.

COLUMNS     = [5.0, 7.0, 9.0, 11.0]    # switch columns, left edge of each device
NMOS_Y      = 2.6                      # active bottom
PMOS_Y      = 7.8
NMOS_GATE_Y = 2.2                      # gate contact centre
PMOS_GATE_Y = 10.2
LEFT_SD     = 0.15                     # source/drain wire centre in a column
RIGHT_SD    = 0.955
TAP_Y       = 12.4                     # ntap bottom
EDGE_X      = 16.5                     # half width of the taps
WIRE        = 0.3

# Metal2 tracks
CLOCK     = {"p1": 1.0, "p2": 1.6, "p1b": 11.0, "p2b": 11.6}
TRACK     = {"vcm": 4.2, "vbp": 4.8, "out": 5.4, "vcmfb": 6.0, "plate": 6.6, "top": 7.2}
TRACK_END = 12.2

# Metal3 risers
CLOCK_X  = {"p1": 12.6, "p2": 13.4, "p1b": 14.2, "p2b": 15.0}
SUPPLY_X = 15.8
CROSS_X  = {"vcmfb": 0.0, "vcm": 0.8, "vbp": 1.6}
OUT_X    = 2.4
PLATE_X  = 8.55
TOP_X    = 10.55

# capacitors
CAP_Y    = 13.8                        # MIM bottom edge
BANK_X   = 7.175                       # MIM inner edge of a bank capacitor
ISLAND_Y = 12.5                        # TopVia1 landing below each MIM

# switch columns: own plate, far net, phase
SWITCHES = [
    ("plate", "out",   "loop"),
    ("plate", "vcm",   "reference"),
    ("top",   "vcmfb", "loop"),
    ("top",   "vbp",   "reference"),
]

FIRST  = {"loop": ("p2", "p2b"), "reference": ("p1", "p1b")}
SECOND = {"loop": ("p1", "p1b"), "reference": ("p2", "p2b")}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def mirror(sx, sy):
    return pya.DTrans({(1, 1): pya.DTrans.R0, (-1, 1): pya.DTrans.M90,
                       (1, -1): pya.DTrans.M0, (-1, -1): pya.DTrans.R180}[(sx, sy)])


def rect(name, x1, y1, x2, y2, sx=1, sy=1):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(mirror(sx, sy) * box)


def via(lower, x, y, sx=1, sy=1, pad=0.39):
    upper = METALS[METALS.index(lower) + 1]
    cut = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}[lower]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095, sx, sy)
    for metal in (lower, upper):
        rect(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2, sx, sy)


def stack(lower, upper, x, y, sx=1, sy=1):
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(metal, x, y, sx, sy)


def landing(x, sy, sx=1):
    """TopMetal1 from a capacitor's top plate down to Metal3, below its MIM."""
    rect("TopMetal1", x - 0.82, ISLAND_Y - 0.82, x + 0.82, CAP_Y + 1.0, sx, sy)
    rect("TopVia1", x - 0.21, ISLAND_Y - 0.21, x + 0.21, ISLAND_Y + 0.21, sx, sy)
    rect("Metal5", x - 0.31, ISLAND_Y - 0.31, x + 0.31, ISLAND_Y + 0.31, sx, sy)
    stack("Metal3", "Metal5", x, ISLAND_Y, sx, sy)


def device(name, x, y, sx=1, sy=1, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    place = mirror(sx, sy) * pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), place))


def riser(x, y1, y2, sx=1, sy=1):
    rect("Metal3", x - WIRE / 2, y1 - 0.195, x + WIRE / 2, y2 + 0.195, sx, sy)


def track(y, x1, x2, sx=1, sy=1):
    rect("Metal2", x1, y - WIRE / 2, x2, y + WIRE / 2, sx, sy)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))


# ------------------------------------------------------------------------------
# One bank on one side
# ------------------------------------------------------------------------------


def quadrant(sx, sy, phases):
    for x, (own, far, phase) in zip(COLUMNS, SWITCHES):
        gate, bar = phases[phase]
        device("nmosHV", x, NMOS_Y, sx, sy, w="1u", l="0.45u", ng="1")
        device("pmosHV", x, PMOS_Y, sx, sy, w="2u", l="0.4u", ng="1")

        # Every gate stub runs to the outer track of its pair, whichever phase
        # it takes, so that all switches see the same clock coupling.
        rect("GatPoly", x + 0.34, NMOS_GATE_Y - 0.18, x + 0.79, NMOS_Y, sx, sy)
        rect("Cont", x + 0.485, NMOS_GATE_Y - 0.08, x + 0.645, NMOS_GATE_Y + 0.08, sx, sy)
        rect("Metal1", x + 0.415, CLOCK["p1"] - 0.195, x + 0.715, NMOS_GATE_Y + 0.13, sx, sy)
        via("Metal1", x + 0.565, CLOCK[gate], sx, sy, pad=0.3)
        rect("GatPoly", x + 0.34, PMOS_Y + 2.0, x + 0.74, PMOS_GATE_Y + 0.18, sx, sy)
        rect("Cont", x + 0.46, PMOS_GATE_Y - 0.08, x + 0.62, PMOS_GATE_Y + 0.08, sx, sy)
        rect("Metal1", x + 0.39, PMOS_GATE_Y - 0.13, x + 0.69, CLOCK["p2b"] + 0.195, sx, sy)
        via("Metal1", x + 0.54, CLOCK[bar], sx, sy, pad=0.3)

        # source and drain bridges across the tracks
        for centre, net in ((LEFT_SD, own), (RIGHT_SD, far)):
            rect("Metal1", x + centre - 0.145, NMOS_Y + 1.0, x + centre + 0.145, PMOS_Y, sx, sy)
            via("Metal1", x + centre, TRACK[net], sx, sy, pad=0.29)

    # bank tracks
    track(TRACK["plate"], COLUMNS[0] - 0.2, PLATE_X + 0.2, sx, sy)
    track(TRACK["top"], COLUMNS[2] - 0.2, COLUMNS[3] + 0.4, sx, sy)

    # bank capacitor
    device("cmim", BANK_X, CAP_Y, sx, sy, w="7u", l="7u")
    riser(PLATE_X, TRACK["plate"], CAP_Y - 0.3, sx, sy)
    via("Metal2", PLATE_X, TRACK["plate"], sx, sy)
    stack("Metal3", "Metal5", PLATE_X, CAP_Y - 0.3, sx, sy)
    landing(TOP_X, sy, sx)
    riser(TOP_X, TRACK["top"], ISLAND_Y, sx, sy)
    via("Metal2", TOP_X, TRACK["top"], sx, sy)

    # clock and supply risers join the two sides
    for name, x in CLOCK_X.items():
        track(CLOCK[name], 0, x + 0.195, sx, sy)
        riser(x, 0, CLOCK[name], sx, sy)
        via("Metal2", x, CLOCK[name], sx, sy)
    riser(SUPPLY_X, 0, TAP_Y + 0.5, sx, sy)
    stack("Metal1", "Metal3", SUPPLY_X, TAP_Y + 0.5, sx, sy)

    # shared tracks
    for name in ("vcm", "vbp", "out", "vcmfb"):
        track(TRACK[name], 0, TRACK_END, sx, sy)


# ------------------------------------------------------------------------------
# Sense capacitor, axis risers and wells of one side
# ------------------------------------------------------------------------------


def half(sy):
    device("cmim", -9.95 / 2, CAP_Y, 1, sy, w="9.95u", l="9.95u")
    landing(0, sy)
    riser(CROSS_X["vcmfb"], 0, ISLAND_Y, 1, sy)
    via("Metal2", CROSS_X["vcmfb"], TRACK["vcmfb"], 1, sy)

    for sx in (1, -1):
        riser(OUT_X, TRACK["out"], CAP_Y - 0.3, sx, sy)
        via("Metal2", OUT_X, TRACK["out"], sx, sy)
        stack("Metal3", "Metal5", OUT_X, CAP_Y - 0.3, sx, sy)
        for name in ("vcm", "vbp"):
            riser(CROSS_X[name], 0, TRACK[name], sx, sy)
            via("Metal2", CROSS_X[name], TRACK[name], sx, sy)

    # The NWell encloses the tap's active by 0.62 um (NW.e1 inside ThickGateOx),
    # far more than the ntap PCell draws.
    rect("NWell", -EDGE_X - 0.62, PMOS_Y - 1.0, EDGE_X + 0.62, TAP_Y + 1.62, 1, sy)
    rect("pSD", -TRACK_END, PMOS_Y - 0.4, TRACK_END, PMOS_GATE_Y + 0.3, 1, sy)
    device("ntap1", -EDGE_X, TAP_Y, 1, sy, w="33u", l="1u")


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

for sy in (1, -1):
    quadrant(-1, sy, FIRST)
    quadrant(1, sy, SECOND)
    half(sy)

device("ptap1", -EDGE_X, -0.39, w="33u", l="0.78u")
rect("ThickGateOx", -EDGE_X - 0.7, -TAP_Y - 1.7, EDGE_X + 0.7, TAP_Y + 1.7)

# ports
label("Metal2", "outp", 3.2, TRACK["out"])
label("Metal2", "outn", 3.2, -TRACK["out"])
for name in ("vcm", "vbp", "vcmfb"):
    label("Metal2", name, 3.2, TRACK[name])
for name, y in CLOCK.items():
    label("Metal2", name, 3.2, y)
label("Metal1", "vdd", 3.2, TAP_Y + 0.5)
label("Metal1", "vss", 3.2, 0)

layout.write(output)
