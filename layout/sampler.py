# ==============================================================================
# sampler.py   Layout of the sampling capacitors and their switches
# ==============================================================================

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sampler")
library = pya.Library.library_by_name("SG13_dev")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# path A is drawn as the mirror image of path B about the vertical axis
SIDES = {"a": pya.DTrans(pya.DTrans.M90), "b": pya.DTrans()}
PLAIN = pya.DTrans()


def box(name, x1, y1, x2, y2, trans=PLAIN):
    top.shapes(layer[name]).insert(trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, trans=PLAIN, **params):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(pcell), params)
    top.insert(pya.DCellInstArray(variant, trans * pya.DTrans(x, y)))


def vias(name, x1, y1, x2, y2, trans=PLAIN, size=0.19, space=0.29):
    """An array of vias centred in a box."""
    columns = int((x2 - x1 - size) / (size + space) + 1e-6) + 1
    rows = int((y2 - y1 - size) / (size + space) + 1e-6) + 1
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(name, x, y, x + size, y + size, trans)


def stack(lowest, highest, x1, y1, x2, y2, trans=PLAIN):
    """Metal from Metal(lowest) to Metal(highest) over one box, with its vias."""
    box(f"Metal{lowest}", x1, y1, x2, y2, trans)
    for level in range(lowest, highest):
        vias(f"Via{level}", x1, y1, x2, y2, trans)
        box(f"Metal{level + 1}", x1, y1, x2, y2, trans)


def real_x(u, trans):
    return (trans * pya.DPoint(u, 0)).x


# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

UNIT      = 12.86                     # MIM side
PLATE     = 0.6                       # Metal5 bottom plate beyond the MIM
GAP       = 1.0                       # between plates in a row
CHANNEL   = 9.0                       # between rows, for the tracks
PITCH_X   = UNIT + 2 * PLATE + GAP
PITCH_Y   = UNIT + 2 * PLATE + CHANNEL
TOP_TAB   = UNIT / 2 - 3.0            # tab places in a unit, from its MIM's left edge
PLATE_TAB = UNIT / 2 + 3.0

# Rows 1 to 4 hold the 4 x 4 array, left to right, and each row's units reach the channel
# below the row. Row 2 is row 1 reversed and row 4 is row 3 reversed, while each channel's
# track order is the one before it with A and B swapped, so A+ and B+ units come in pairs
# with the same column and track depth. Rows 4 and 3 repeat rows 1 and 2 with plus and
# minus swapped, and so do their channels.
LATIN = {1: ["bp", "an", "bn", "ap"], 2: ["ap", "bn", "an", "bp"],
         3: ["an", "bp", "ap", "bn"], 4: ["bn", "ap", "bp", "an"]}
DEPTH = {1: ["ap", "bp", "an", "bn"], 2: ["bp", "ap", "bn", "an"],
         3: ["bn", "an", "bp", "ap"], 4: ["an", "bn", "ap", "bp"]}
FIRST_PAIR = 1.4                      # below the plates above the channel
PAIR = 2.0

# switch rows, bottom up
TAP    = 1.0
BUS    = 0.8
SPACE  = 0.3
EDGE   = 0.6                          # diffusion to the nearest bus
ISLAND = 0.4                          # between diffusions
LINE   = 0.11                         # half width of a Metal1 line
GATES  = ["p1e", "p2e", "hold"]       # below the NMOS row, nearest first
LANES  = ["vcmi", "vss", "top+", "top-", "vss", "sum+", "sum-", "vss", "plate+", "plate-", "vss",
          "out+", "out-", "vss"]                                 # source and drain lanes, bottom up

GATE_Y = {name: TAP + 0.4 + (BUS + SPACE) * (len(GATES) - 1 - k) for k, name in enumerate(GATES)}
Y_NMOS = GATE_Y["p1e"] + BUS + EDGE
LANE_Y = [Y_NMOS + 10.0 + EDGE + (BUS + SPACE) * k for k in range(len(LANES))]
Y_PMOS = LANE_Y[-1] + BUS + EDGE
HOLDB_Y = Y_PMOS + 10.0 + EDGE
NTAP_Y = HOLDB_Y + BUS + 0.4
ARRAY_Y = NTAP_Y + TAP + 4.4          # MIM bottom of the lowest row

# nets of each path, by their role in one half
NETS = {"a": {"top+": "topap", "top-": "topan", "plate+": "sap", "plate-": "san",
              "sample": "p1e", "early": "p2e", "hold": "p2", "holdb": "p2b"},
        "b": {"top+": "topbp", "top-": "topbn", "plate+": "sbp", "plate-": "sbn",
              "sample": "p2e", "early": "p1e", "hold": "p1", "holdb": "p1b"}}
SHARED = {"vcmi": "vcmi", "sum+": "sump", "sum-": "sumn", "out+": "voutp", "out-": "voutn"}

# Devices of one half, measured outward from the axis: model, start, fingers, finger width,
# length, gate, nets of alternate columns. The output gates sit outermost, where only the
# plate and output lanes are met. The order + - - + - + + - of the four units of each switch
# has one common centre for both sides, and gives each side's columns as many neighbours of
# the other side as of its own.
ORDER = "+--+-++-"
devices = []
u = 0.5
for sign in ORDER:
    devices.append(("nmosHV", u, 1, 10.0, 0.45, "sample", ["top" + sign, "vcmi"]))
    u += 1.13 + ISLAND
for sign in ORDER:
    devices.append(("nmosHV", u, 1, 2.0, 0.45, "early", ["top" + sign, "sum" + sign]))
    u += 1.13 + ISLAND
for sign in "+-":
    devices.append(("nmosHV", u, 4, 10.0, 0.45, "hold", ["plate" + sign, "out" + sign]))
    u += 4 * 0.83 + 0.3 + ISLAND
u = 0.5
for sign in "+-":
    devices.append(("pmosHV", u, 7, 10.0, 0.4, "holdb", ["plate" + sign, "out" + sign]))
    u += 7 * 0.78 + 0.3 + ISLAND
pmos_end = u - ISLAND

# side columns, outward from the dummy ring: the vertical pairs of each path
RING_EDGE = 2.5 * PITCH_X + UNIT / 2 + PLATE
COLUMN = {"-": (RING_EDGE + 2.6, RING_EDGE + 3.6), "+": (RING_EDGE + 5.1, RING_EDGE + 6.1)}
OUTER = RING_EDGE + 6.1
INNER = 1.5 * PITCH_X + PLATE_TAB - UNIT / 2 + 0.6     # far end of every track
DROP = 2.5 * PITCH_X                  # ring's drops to the substrate tap


def column_x(j):
    return (j - 2.5) * PITCH_X - UNIT / 2


def row_y(i):
    return ARRAY_Y + i * PITCH_Y


def pair_y(row, k):
    return row_y(row) - PLATE - FIRST_PAIR - PAIR * k


buses = {}        # net: bottom edge and the x of everything that lands on it


def land(net, y, x):
    buses.setdefault(net, [y, []])[1].append(x)


def lane(role, reach):
    """Index of a role's lane, and of the lane that its line runs to. The lines of a plus
    and minus pair all run to the farther of their two lanes, so each crosses the other's."""
    own = LANES.index(role)
    if role[-1] not in "+-":
        return own, own
    other = LANES.index(role[:-1] + ("-" if role[-1] == "+" else "+"))
    return own, (max if reach == "up" else min)(own, other)


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

for i in range(6):
    for j in range(6):
        place("cmim", column_x(j), row_y(i), w=f"{UNIT:g}u", l=f"{UNIT:g}u")

# inner units: top plate on TopMetal1 down to its Metal4 track, bottom plate on Metal5 down
# to its Metal3 track
for row, groups in LATIN.items():
    for j, group in enumerate(groups, start=1):
        left, bottom = column_x(j), row_y(row)
        centre = pair_y(row, DEPTH[row].index(group))
        x, y = left + TOP_TAB, centre + 0.35
        box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, bottom + 1.0)
        vias("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21, size=0.42)
        box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        vias("Via4", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        x, y = left + PLATE_TAB, centre - 0.45
        box("Metal5", x - 0.4, y - 0.25, x + 0.4, bottom)
        box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        vias("Via4", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        vias("Via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

# Every track runs from its own side column to the far end of the array, so all sixteen
# have the same length. A bottom-plate track lies under its own top-plate track, which
# turns part of the wiring into sampling capacitance instead of top-plate parasitic.
for row, groups in DEPTH.items():
    for k, group in enumerate(groups):
        path, sign = group[0], "+" if group[1] == "p" else "-"
        trans, centre = SIDES[path], pair_y(row, k)
        box("Metal3", -INNER, centre - 0.65, OUTER, centre + 0.7, trans)
        box("Metal4", -INNER, centre + 0.05, OUTER, centre + 0.65, trans)
        left, right = COLUMN[sign]
        vias("Via4", left + 0.1, centre + 0.15, right - 0.1, centre + 0.55, trans)
        vias("Via2", left + 0.1, centre - 0.65, right - 0.1, centre - 0.25, trans)


# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------

# Each dummy's top plate is tied to its own bottom plate through a tab on its outer side,
# and the plates are joined into one ring on Metal5.
for i in range(6):
    for j in range(6):
        if 0 < i < 5 and 0 < j < 5:
            continue
        left, bottom = column_x(j), row_y(i)
        if i in (0, 5):
            outward = pya.DTrans.R270 if i == 0 else pya.DTrans.R90
        else:
            outward = pya.DTrans.R180 if j == 0 else pya.DTrans.R0
        frame = pya.DTrans(pya.DVector(left + UNIT / 2, bottom + UNIT / 2)) * pya.DTrans(outward)
        edge = UNIT / 2
        box("TopMetal1", edge - 1.0, -0.82, edge + 2.92, 0.82, frame)
        vias("TopVia1", edge + 1.89, -0.21, edge + 2.31, 0.21, frame, size=0.42)
        box("Metal5", edge + PLATE - 0.1, -0.82, edge + 2.6, 0.82, frame)
        if j < 5 and i in (0, 5):
            box("Metal5", left + UNIT, bottom + 2.0, left + UNIT + 2 * PLATE + GAP, bottom + UNIT - 2.0)
        if i < 5 and j in (0, 5):
            box("Metal5", left + UNIT / 2 - 1.0, bottom + UNIT, left + UNIT / 2 + 1.0, bottom + PITCH_Y)

# the ring reaches the substrate tap at the bottom from both lower corners
for trans in SIDES.values():
    box("Metal5", DROP - 0.82, 0.1, DROP + 0.82, ARRAY_Y - PLATE, trans)
    stack(1, 5, DROP - 0.82, 0.1, DROP + 0.82, 0.9, trans)


# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------

for path, trans in SIDES.items():
    nets = dict(NETS[path], **SHARED)
    for kind, start, fingers, width, length, gate, columns in devices:
        nmos = kind == "nmosHV"
        bottom = Y_NMOS if nmos else Y_PMOS
        edge, sign = (bottom, -1) if nmos else (bottom + width, 1)
        step = length + 0.38
        place(kind, start, bottom, trans, w=f"{width * fingers:g}u", l=f"{length:g}u", ng=str(fingers))

        # Gate lines of the top-plate and summing-node switches all run to the farther of
        # their two buses, so both paths' switches cross the same clock lines.
        for k in range(fingers):
            gate_x = start + 0.34 + k * step
            centre = gate_x + length / 2
            box("GatPoly", gate_x, edge, gate_x + length, edge + sign * 0.43, trans)
            box("Cont", centre - 0.08, edge + sign * 0.20, centre + 0.08, edge + sign * 0.36, trans)
            if nmos:
                low = GATE_Y["hold" if gate == "hold" else nets[gate]]
                end = GATE_Y["hold" if gate == "hold" else "p2e"] + 0.5
                box("Via1", centre - 0.095, low + 0.56, centre + 0.095, low + 0.75, trans)
            else:
                low = HOLDB_Y
                end = low + 0.3
                box("Via1", centre - 0.095, low + 0.05, centre + 0.095, low + 0.24, trans)
            box("Metal1", centre - LINE, edge + sign * 0.15, centre + LINE, end, trans)
            land(nets[gate], low, real_x(centre, trans))

        # source and drain columns to their lanes
        for k in range(fingers + 1):
            column = start + 0.15 + k * step
            net = nets[columns[k % 2]]
            own, far = lane(columns[k % 2], "up" if nmos else "down")
            low = LANE_Y[own]
            if nmos:
                box("Metal1", column - LINE, bottom + width - 0.3, column + LINE, LANE_Y[far] + 0.3, trans)
                box("Via1", column - 0.095, low + 0.05, column + 0.095, low + 0.24, trans)
            else:
                box("Metal1", column - LINE, bottom + 0.3, column + LINE, LANE_Y[far] + 0.5, trans)
                box("Via1", column - 0.095, low + 0.56, column + 0.095, low + 0.75, trans)
            land(net, low, real_x(column, trans))

    # pSD over the PMOS gate heads
    box("pSD", 0, Y_PMOS - 0.4, pmos_end + 0.18, Y_PMOS + 10.6, trans)


# ------------------------------------------------------------------------------
# Side columns
# ------------------------------------------------------------------------------

# Each path's four nets come down beside the array in two stacked pairs, top plate on
# Metal5 over bottom plate on Metal2. The bottom plate moves to Metal3 below the array to
# cross the Metal2 lanes. Both pairs run over the same lengths, whatever lane they reach.
highest = row_y(4) - PLATE - FIRST_PAIR + 0.8
change = ARRAY_Y + UNIT / 2
for path, trans in SIDES.items():
    for sign, (left, right) in COLUMN.items():
        top_lane, plate_lane = LANE_Y[LANES.index("top" + sign)], LANE_Y[LANES.index("plate" + sign)]
        box("Metal5", left, LANE_Y[LANES.index("top+")], right, highest, trans)
        stack(2, 5, left, top_lane, right, top_lane + BUS, trans)
        box("Metal2", left, change - 0.4, right, highest, trans)
        box("Metal3", left, LANE_Y[LANES.index("plate+")], right, change + 0.4, trans)
        vias("Via2", left, change - 0.4, right, change + 0.4, trans)
        vias("Via2", left, plate_lane, right, plate_lane + BUS, trans)
        land(NETS[path]["top" + sign], top_lane, real_x(right, trans))
        land(NETS[path]["plate" + sign], plate_lane, real_x(right, trans))


# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

for net, (low, places) in buses.items():
    box("Metal2", min(places) - 0.4, low, max(places) + 0.4, low + BUS)

# Shield lanes on vss give the two lanes of each plus and minus pair the same neighbours.
# They reach the ring's drops to the substrate tap.
for k, name in enumerate(LANES):
    if name == "vss":
        box("Metal2", -OUTER - 0.4, LANE_Y[k], OUTER + 0.4, LANE_Y[k] + BUS)
        for trans in SIDES.values():
            stack(2, 5, DROP - 0.82, LANE_Y[k], DROP + 0.82, LANE_Y[k] + BUS, trans)


# ------------------------------------------------------------------------------
# Taps, wells and oxide
# ------------------------------------------------------------------------------

tap_edge = DROP + 1.4
well_edge = pmos_end + 0.62
place("ptap1", -tap_edge, 0, w=f"{2 * tap_edge:g}u", l=f"{TAP:g}u")
place("ntap1", -pmos_end, NTAP_Y, w=f"{2 * pmos_end:g}u", l=f"{TAP:g}u")
box("NWell", -well_edge, Y_PMOS - 0.62, well_edge, NTAP_Y + TAP + 0.62)
box("ThickGateOx", -tap_edge - 0.5, -0.5, tap_edge + 0.5, NTAP_Y + TAP + 1.0)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def label(name, text, x, y):
    top.shapes(layer[name + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))


for net in ("vcmi", "sump", "sumn", "voutp", "voutn", "p1e", "p2e"):
    low, places = buses[net]
    label("Metal2", net, 0, low + BUS / 2)
for path, trans in SIDES.items():
    for role in ("plate+", "plate-", "hold", "holdb"):
        low, places = buses[NETS[path][role]]
        label("Metal2", NETS[path][role], sum(places) / len(places), low + BUS / 2)
label("Metal1", "vdd", 0, NTAP_Y + TAP / 2)
label("Metal1", "vss", 0, TAP / 2)

layout.write(output)
