# ==============================================================================
# bootstrap.py   Layout of the bootstrapped input switch
# ==============================================================================

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bootstrap")

LAYERS = {
    "Activ":     (1, 0),   "GatPoly": (5, 0),   "Cont":    (6, 0),   "pSD":       (14, 0),
    "NWell":     (31, 0),  "ThickGateOx": (44, 0),
    "Metal1":    (8, 0),   "Via1":    (19, 0),  "Metal2":  (10, 0),  "Via2":      (29, 0),
    "Metal3":    (30, 0),  "Via3":    (49, 0),  "Metal4":  (50, 0),  "Via4":      (66, 0),
    "Metal5":    (67, 0),  "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT   = {"Metal1": (8, 25), "Metal2": (10, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Lines are 0.21 um wide, the least that encloses a via, so a gate line next to
# a column line of a 0.4 um PMOS is exactly 0.18 um (M1.b) away from it.
LINE  = 0.105     # half width of a Metal1 line
BUS   = 0.2       # half height of a Metal2 bus
REACH = 0.145     # a line runs this far past the via at its end


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def via(lower, x, y, pad=0.39):
    upper = METALS[METALS.index(lower) + 1]
    cut = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}[lower]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, upper):
        box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def stack(lower, upper, x, y):
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(metal, x, y)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))


# ------------------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------------------
# The high-voltage row holds the two isolated p-wells and the PMOS devices on the
# well node, inside a p+ ring on vss. The row above holds the devices on the
# substrate and on the vdd well. The boost capacitor lies over the main box.

HIGH = 5.45                 # active bottom, high-voltage row
LOW  = 21.2                 # active bottom, upper row
WIDTH, HEIGHT = 43.3, 41.2  # outer edges of the vss ring
MIDDLE_STRIP = 16.4         # ring strip between the rows
TAP = 1.0

# interior corner, then l (x) and w (y) of each isolbox
BOXES = {"main": (3.35, 3.35, 14.4, 12.8), "shield": (21.35, 3.35, 7.0, 12.8)}

# name, PCell, w, l, x, row, left column, gate, right column (net and side)
DEVICES = [
    ("switch1",   "nmosHV", 6,   0.45, 4.35,  HIGH, "in up",      "gate down",    "out down"),
    ("switch2",   "nmosHV", 6,   0.45, 6.15,  HIGH, "in up",      "gate down",    "out down"),
    ("switch3",   "nmosHV", 6,   0.45, 7.95,  HIGH, "in up",      "gate down",    "out down"),
    ("switch4",   "nmosHV", 6,   0.45, 9.75,  HIGH, "in up",      "gate down",    "out down"),
    ("track",     "nmosHV", 4,   0.45, 11.55, HIGH, "in up",      "gate down",    "lower -"),
    ("shield",    "nmosHV", 6,   0.45, 22.35, HIGH, "gate down",  "vdd up",       "middle -"),
    ("wellv",     "pmosHV", 1,   0.4,  31.8,  HIGH, "vdd up",     "gate down",    "well up"),
    ("charge",    "pmosHV", 4,   0.4,  33.6,  HIGH, "vdd up",     "gate down",    "boost up"),
    ("wellb",     "pmosHV", 4,   0.4,  35.4,  HIGH, "boost up",   "control down", "well up"),
    ("pass",      "pmosHV", 1.5, 0.4,  37.2,  HIGH, "boost up",   "control down", "gate down"),
    ("ground",    "nmosHV", 8,   0.45, 3.0,   LOW,  "lower up",   "clamp down",   "vss up"),
    ("clampn",    "nmosHV", 12,  0.45, 5.4,   LOW,  "clamp up",   "middle down",  "cstack up"),
    ("clampon",   "nmosHV", 12,  0.45, 7.8,   LOW,  "cstack up",  "on down",      "vss up"),
    ("discharge", "nmosHV", 3,   0.45, 10.2,  LOW,  "middle up",  "onb down",     "vss up"),
    ("engage",    "nmosHV", 0.5, 2.0,  12.6,  LOW,  "control up", "on down",      "lower up"),
    ("clampp",    "pmosHV", 1,   0.4,  19.0,  LOW,  "clamp up",   "middle down",  "vdd up"),
    ("clampoff",  "pmosHV", 1,   0.4,  20.8,  LOW,  "clamp up",   "on down",      "vdd up"),
    ("release",   "pmosHV", 1,   0.4,  22.6,  LOW,  "control up", "on down",      "vdd up"),
]

# Metal2 buses (net, centre y); each spans the lines that reach it
BUSES = [
    ("out", 3.85), ("control", 3.85), ("gate", 4.55),
    ("in", 12.25), ("vdd", 12.25), ("boost", 12.95), ("well", 13.65),
    ("on", 18.2), ("onb", 18.9), ("clamp", 19.6), ("middle", 20.3),
    ("clamp", 34.0), ("cstack", 34.7), ("middle", 35.4), ("control", 36.1), ("lower", 36.8),
]

# Metal1 of taps that lines end on (net, centre y)
TAPS = [("vdd", 37.8), ("vss", HEIGHT - TAP / 2)]

# Metal3 risers: net, x, the heights that they join
RISERS = [
    ("lower",   14.15, (11.05, 36.8)),
    ("middle",  24.75, (11.05, 20.3, 35.4)),
    ("control", 39.0,  (3.85, 36.1)),
    ("vdd",     23.2,  (12.25, 37.8)),
    ("clamp",   4.6,   (19.6, 34.0)),
]

PORTS = {"in": 12.25, "out": 3.85, "on": 18.2, "onb": 18.9}


# ------------------------------------------------------------------------------
# Devices and their lines
# ------------------------------------------------------------------------------

lines = []        # net, x, start, side

for name, pcell, width, length, x, y, left, gate, right in DEVICES:
    place(pcell, x, y, w=f"{width:g}u", l=f"{length:g}u", ng="1")
    active = length + 0.68
    for centre, terminal in ((x + 0.15, left), (x + active - 0.15, right)):
        net, side = terminal.split()
        if side != "-":
            lines.append((net, centre, y + (width - 0.3 if side == "up" else 0.3), side))

    # gate head on the side of its line
    net, side = gate.split()
    sign = 1 if side == "up" else -1
    edge = y + width if side == "up" else y
    centre = round(x + 0.34 + length / 2, 3)
    box("GatPoly", x + 0.34, edge, x + 0.34 + length, edge + sign * 0.43)
    box("Cont", centre - 0.08, edge + sign * 0.20, centre + 0.08, edge + sign * 0.36)
    lines.append((net, centre, edge + sign * 0.15, side))

# tap of the well node
place("ntap1", 39.2, HIGH, w="1u", l="4u")
lines.append(("well", 39.7, HIGH + 3.7, "up"))

# Each line runs to the nearest bus or tap of its net on its side.
spans = {}
for net, x, start, side in lines:
    sign = 1 if side == "up" else -1
    targets = [(y, kind) for kind, entries in (("bus", BUSES), ("tap", TAPS))
               for bus, y in entries if bus == net and sign * (y - start) > 0]
    y, kind = min(targets, key=lambda target: abs(target[0] - start))
    box("Metal1", x - LINE, start, x + LINE, y + (sign * REACH if kind == "bus" else 0))
    if kind == "bus":
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        spans.setdefault((net, y), []).append(x)

for net, x, heights in RISERS:
    box("Metal3", x - 0.15, min(heights) - 0.195, x + 0.15, max(heights) + 0.195)
    for y in heights:
        if (net, y) in [(bus, level) for bus, level in BUSES]:
            box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            spans.setdefault((net, y), []).append(x)

for net, y in PORTS.items():
    spans[net, y].append(0.3)


# ------------------------------------------------------------------------------
# Isolated p-wells
# ------------------------------------------------------------------------------

for x, y, length, width in BOXES.values():
    place("isolbox", x, y, w=f"{width:g}u", l=f"{length:g}u", cont_ring="O")

# p-well taps, with the tracking device's source and the shield's source bridged in
place("ptap1", 13.65, HIGH, w="1u", l="6u")
box("Metal1", 12.425, 8.7, 13.8, 9.1)
place("ptap1", 24.25, HIGH, w="1u", l="6u")
box("Metal1", 23.225, 5.9, 24.4, 6.3)

# lower up to its riser and the capacitor's bottom plate, middle up to its riser
stack("Metal1", "Metal5", 14.15, 11.05)
stack("Metal1", "Metal3", 24.75, 11.05)

# The main box's ring rides on boost, which never falls below lower, so the box
# stays reverse biased while the input is above a rising supply; the shield
# box's ring is on vdd.
box("Via1", 16.19 - 0.095, 12.855, 16.19 + 0.095, 13.045)
spans["boost", 12.95].append(16.19)
for x in (20.81, 26.79):
    box("Via1", x - 0.095, 12.155, x + 0.095, 12.345)
    spans["vdd", 12.25].append(x)


# ------------------------------------------------------------------------------
# Wells, vdd tap and oxide
# ------------------------------------------------------------------------------

# well node
box("NWell", 30.9, 4.7, 40.82, 10.2)
box("pSD", 31.62, HIGH - 0.4, 38.46, HIGH + 4.4)

# vdd well and its tap
box("NWell", 17.95, LOW - 0.65, 24.45, 38.95)
box("pSD", 18.82, LOW - 0.4, 23.86, LOW + 1.4)
place("ntap1", 18.6, 37.3, w="5.2u", l="1u")
stack("Metal1", "Metal3", 23.2, 37.8)

# The oxide leaves out the isolbox rings. Their n+ ring sits 0.24 um inside the
# PCell's NWell, which is legal only outside ThickGateOx (NW.e against NW.e1).
oxide = pya.Region(pya.Box(-500, -500, int(WIDTH * 1000) + 500, int(HEIGHT * 1000) + 500))
for x, y, length, width in BOXES.values():
    ring = pya.DBox(x - 1.05, y - 1.05, x + length - 1.05, y + width - 1.05)
    oxide -= pya.Region(ring.enlarged(0.4, 0.4).to_itype(layout.dbu))
    oxide += pya.Region(ring.enlarged(-1.45, -1.45).to_itype(layout.dbu))
top.shapes(layout.layer(*LAYERS["ThickGateOx"])).insert(oxide)


# ------------------------------------------------------------------------------
# Guard ring on vss
# ------------------------------------------------------------------------------

# Horizontal strips run the full width. Side strips stop 0.3 um short of them in
# the diffusion and join them on Metal1, because overlapping PCells break.
strips = [0.0, MIDDLE_STRIP, HEIGHT - TAP]
for low in strips:
    place("ptap1", 0, low, w=f"{WIDTH:g}u", l=f"{TAP:g}u")

sides = [(0.0, below, above) for below, above in zip(strips, strips[1:])]
sides += [(WIDTH - TAP, below, above) for below, above in zip(strips, strips[1:])]
sides += [(18.0, 0.0, MIDDLE_STRIP), (28.6, 0.0, MIDDLE_STRIP)]
for left, below, above in sides:
    place("ptap1", left, below + TAP + 0.3, w=f"{TAP:g}u", l=f"{above - below - TAP - 0.6:g}u")
    box("pSD", left - 0.03, below, left + TAP + 0.03, above + TAP)
    box("Metal1", left + 0.08, below + TAP / 2, left + TAP - 0.08, above + TAP / 2)


# ------------------------------------------------------------------------------
# Boost capacitor
# ------------------------------------------------------------------------------

# The bottom plate lands on the stack from the main box's tap, the top plate
# reaches the boost bus through a TopMetal1 strap.
place("cmim", 1.0, 0.2, w="16.28u", l="16.28u")
stack("Metal2", "Metal5", 36.5, 12.95)
box("Metal5", 36.19, 12.64, 36.81, 13.26)
box("TopVia1", 36.29, 12.74, 36.71, 13.16)
box("TopMetal1", 16.0, 12.13, 37.32, 13.77)


# ------------------------------------------------------------------------------
# Metal2 buses
# ------------------------------------------------------------------------------

for (net, y), places in spans.items():
    box("Metal2", min(places) - 0.3, y - BUS, max(places) + 0.3, y + BUS)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for net, y in PORTS.items():
    label("Metal2", net, 0.5, y)
label("Metal1", "vdd", 21.2, 37.8)
label("Metal1", "vss", 21.2, HEIGHT - TAP / 2)

layout.write(output)
