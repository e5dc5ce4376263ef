# ==============================================================================
# ota.py   Layout of the telescopic cascode OTA
# ==============================================================================

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota")
library = pya.Library.library_by_name("SG13_dev")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
          "Metal1.text": (8, 25), "Metal2.text": (10, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2, trans=pya.DTrans()):
    top.shapes(layer[name]).insert(trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, trans=pya.DTrans(), **params):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(pcell), params)
    top.insert(pya.DCellInstArray(variant, trans * pya.DTrans(x, y)))


def vias(name, x1, y1, x2, y2, trans=pya.DTrans(), size=0.19, space=0.22):
    """An array of vias centred in a box."""
    columns = int((x2 - x1 - size) / (size + space) + 1e-6) + 1
    rows = int((y2 - y1 - size) / (size + space) + 1e-6) + 1
    left = round((x1 + x2 - columns * size - (columns - 1) * space) / 2, 3)
    bottom = round((y1 + y2 - rows * size - (rows - 1) * space) / 2, 3)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(name, x, y, x + size, y + size, trans)


def stack(lowest, x1, y1, x2, y2, trans=pya.DTrans()):
    """Metal from Metal(lowest) up to Metal5 over one box, with its vias."""
    for level in range(lowest, 5):
        vias(f"Via{level}", x1, y1, x2, y2, trans)
        box(f"Metal{level + 1}", x1, y1, x2, y2, trans)


# ------------------------------------------------------------------------------
# Devices and rows
# ------------------------------------------------------------------------------

# model, length, finger width, gate, source, drain
DEVICES = {
    "tail": ("nmosHV", 1.0, 10.0, "vbn",   "vss",    "tail"),
    "inp":  ("nmosHV", 0.5, 10.0, "inp",   "tail",   "lowerp"),
    "inn":  ("nmosHV", 0.5, 10.0, "inn",   "tail",   "lowern"),
    "ncp":  ("nmosHV", 1.0, 10.0, "vbnc",  "lowerp", "outp"),
    "ncn":  ("nmosHV", 1.0, 10.0, "vbnc",  "lowern", "outn"),
    "pcp":  ("pmosHV", 0.6, 10.0, "vbpc",  "upperp", "outp"),
    "pcn":  ("pmosHV", 0.6, 10.0, "vbpc",  "uppern", "outn"),
    "ldp":  ("pmosHV", 0.6, 7.0,  "vcmfb", "vdd",    "upperp"),
    "ldn":  ("pmosHV", 0.6, 7.0,  "vcmfb", "vdd",    "uppern"),
}

# Each row is one finger a letter, with | between diffusions. A and B alternate as ABBA
# by finger where the two devices share their source, and by two-finger unit where they
# do not, so every pair is common-centroid. X is a dummy with every terminal on the rail.
CASCODE_N = "AA|" + "BBBB|AAAA|" * 4 + "BBBB|AA"
CASCODE_P = "AA|" + "BBBB|AAAA|" * 3 + "BBBB|AA"

# name, fingers, devices, source column first, gate side, column sides
ROWS = [
    ("tail",   "X|" + "T" * 30 + "|X", {"T": "tail"},             True,  "down",
     {"vss": "down", "tail": "up"}),
    ("pair",   "X|" + "ABBA" * 9 + "|X", {"A": "inp", "B": "inn"}, False, "down",
     {"tail": "down", "lowerp": "up", "lowern": "up"}),
    ("ncasc",  "X|" + CASCODE_N + "|X", {"A": "ncp", "B": "ncn"}, True,  "down",
     {"lowerp": "down", "lowern": "down", "outp": "up", "outn": "up"}),
    ("pcasc",  "X|" + CASCODE_P + "|X", {"A": "pcp", "B": "pcn"}, True,  "up",
     {"outp": "down", "outn": "down", "upperp": "up", "uppern": "up"}),
    ("load",   "X|" + "ABBA" * 6 + "|X", {"A": "ldp", "B": "ldn"}, False, "up",
     {"upperp": "down", "uppern": "down", "vdd": "up"}),
]

# Buses and tap strips between the rows, bottom to top, with the side whose lines reach
# each one. A row's lines reach only buses nearer to it than any bus of the other row,
# so no two Metal1 lines cross. Nets with two buses in a channel are joined on Metal3.
# The strips in the middle of a channel keep every device within the latch-up reach
# of a tap. Shields on the supplies give the two nets of each pair the same neighbours.
CHANNELS = [
    [("vss", "above", "tap"), ("vbn", "above", "bus")],
    [("tail", "both", "bus"), ("vss", "none", "shield"), ("inp", "above", "bus"), ("inn", "above", "bus"),
     ("vss", "none", "shield")],
    [("vss", "none", "shield"), ("lowerp", "below", "bus"), ("lowern", "below", "bus"), ("vss", "none", "tap"),
     ("lowerp", "above", "bus"), ("lowern", "above", "bus"), ("vss", "none", "shield"), ("vbnc", "above", "bus")],
    [("outp", "below", "bus"), ("outn", "below", "bus"), ("vdd", "none", "tap"),
     ("outp", "above", "bus"), ("outn", "above", "bus")],
    [("vbpc", "below", "bus"), ("vdd", "none", "shield"), ("upperp", "below", "bus"), ("uppern", "below", "bus"),
     ("upperp", "above", "bus"), ("uppern", "above", "bus"), ("vdd", "none", "shield")],
    [("vcmfb", "below", "bus"), ("vdd", "below", "tap")],
]

EDGE = 0.6        # diffusion to the nearest bus
BUS = 0.8         # bus height
GAP = 0.3         # space between buses
TAP = 1.0         # tap strip width
ISLAND = 0.4      # space between diffusions in a row
LINE = 0.11       # half width of a Metal1 line
PORTS = ["inp", "inn", "outp", "outn", "vbn", "vbnc", "vbpc", "vcmfb", "vdd", "vss"]


def first(devices):
    return DEVICES[next(iter(devices.values()))]


def row_width(fingers, length):
    islands = fingers.split("|")
    return sum(len(part) * (length + 0.38) + 0.3 for part in islands) + ISLAND * (len(islands) - 1)


def entry_height(entry):
    return TAP if entry[2] == "tap" else BUS


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

half = max(row_width(fingers, first(devices)[1]) / 2 for _, fingers, devices, *_ in ROWS)
half = round(half + 2.5, 1)          # bus ends, beyond every row and its dummies
strip = half + 0.5                   # inner edge of the side tap strips

# channels and rows stacked from the bottom tap strip up
bus_y, row_y = [], []
y = 0.0
for index, channel in enumerate(CHANNELS):
    y += EDGE if index else 0.0
    edges = []
    for k, entry in enumerate(channel):
        y += 0.4 if k and entry[2] == "tap" else 0.0
        edges.append(y)
        y += entry_height(entry) + GAP
    bus_y.append(edges)
    y -= GAP
    if index < len(ROWS):
        y += EDGE
        row_y.append(y)
        y += first(ROWS[index][2])[2]
height = y

# taps: bottom edges of the horizontal strips, and the NWell from the one in the output channel up
strips = {net: [bus_y[c][k] for c, entries in enumerate(CHANNELS) for k, entry in enumerate(entries)
                if entry[2] == "tap" and entry[0] == net] for net in ("vss", "vdd")}
well_bottom = strips["vdd"][0] - 0.62
well_outer = strip + TAP + 0.62


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

lines = []        # x, net, row, side, gate or column

for index, (name, fingers, devices, source_first, gate_side, column_sides) in enumerate(ROWS):
    kind, length, width = first(devices)[:3]
    step = length + 0.38
    rail = "vss" if kind == "nmosHV" else "vdd"
    bottom = row_y[index]
    down = gate_side == "down"
    edge = bottom if down else bottom + width
    sign = -1 if down else 1
    x = round(-row_width(fingers, length) / 2, 2)

    if kind == "pmosHV":
        box("pSD", x - 0.18, bottom - (0.6 if down else 0.4), -x + 0.18, bottom + width + (0.4 if down else 0.6))

    for island in fingers.split("|"):
        dummy = island == "X"

        # one PCell a run of fingers of the same device, abutted on the shared column
        start = 0
        while start < len(island):
            end = start
            while end < len(island) and island[end] == island[start]:
                end += 1
            place(kind, x + start * step, bottom, w=f"{width * (end - start):g}u", l=f"{length:g}u",
                  ng=str(end - start))
            start = end

        # gate heads
        for k, letter in enumerate(island):
            gate = x + 0.34 + k * step
            centre = round(gate + length / 2, 3)
            box("GatPoly", gate, edge, gate + length, edge + sign * 0.43)
            box("Cont", centre - 0.08, edge + sign * 0.20, centre + 0.08, edge + sign * 0.36)
            lines.append((centre, rail if dummy else DEVICES[devices[letter]][3], index, gate_side, "gate"))

        # source and drain columns
        for k in range(len(island) + 1):
            column = round(x + 0.15 + k * step, 3)
            if dummy:
                lines.append((column, rail, index, gate_side, "column"))
                continue
            near = [DEVICES[devices[island[j]]] for j in (k - 1, k) if 0 <= j < len(island)]
            source = (k % 2 == 0) == source_first
            nets = {device[4] if source else device[5] for device in near}
            assert len(nets) == 1, (name, k, nets)
            net = nets.pop()
            lines.append((column, net, index, column_sides[net], "column"))

        # dummy strapped to the side tap strip at the height of the gate heads
        if dummy:
            outward = -1 if x < 0 else 1
            inner = x + 0.15 + (step if outward < 0 else 0) - outward * LINE
            box("Metal1", inner, edge + sign * 0.15, outward * (strip + TAP / 2), edge + sign * 0.41)

        x += len(island) * step + 0.3 + ISLAND


# ------------------------------------------------------------------------------
# Metal1 lines and Metal2 buses
# ------------------------------------------------------------------------------

ends = {}         # x and row: where each line ends
for x, net, index, side, kind in lines:
    bottom, width = row_y[index], first(ROWS[index][2])[2]
    edge = bottom if side == "down" else bottom + width
    sign = -1 if side == "down" else 1
    channel = index if side == "down" else index + 1
    reach = "above" if side == "down" else "below"
    found = [k for k, entry in enumerate(CHANNELS[channel]) if entry[0] == net and entry[1] in (reach, "both")]

    # dummy terminals end on their strap
    if not found:
        assert net in ("vss", "vdd"), (index, net)
        ends[x, index] = edge + sign * 0.41
        continue

    k, = found
    low = bus_y[channel][k]
    if CHANNELS[channel][k][2] == "tap":
        ends[x, index] = low + TAP / 2
    elif reach == "above":
        ends[x, index] = low + 0.5
        box("Via1", x - 0.095, low + 0.56, x + 0.095, low + 0.75)
    else:
        ends[x, index] = low + 0.3
        box("Via1", x - 0.095, low + 0.05, x + 0.095, low + 0.24)

# Gate lines of a row all run as far as its farthest gate bus, so that the two input
# nets cross the same buses.
farthest = {}
for x, net, index, side, kind in lines:
    if kind == "gate" and net not in ("vss", "vdd"):
        pick = min if side == "down" else max
        farthest[index] = pick(farthest.get(index, ends[x, index]), ends[x, index])

for x, net, index, side, kind in lines:
    bottom, width = row_y[index], first(ROWS[index][2])[2]
    edge = bottom if side == "down" else bottom + width
    sign = -1 if side == "down" else 1
    end = farthest[index] if kind == "gate" and net not in ("vss", "vdd") else ends[x, index]
    start = edge + sign * (0.15 if kind == "gate" else -0.3)
    box("Metal1", x - LINE, start, x + LINE, end)

for channel, entries in enumerate(CHANNELS):
    for k, (net, reach, kind) in enumerate(entries):
        low = bus_y[channel][k]
        if kind == "bus":
            box("Metal2", -half, low, half, low + BUS)
        elif kind == "shield":
            box("Metal2", -strip - TAP, low, strip + TAP, low + BUS)
            for left in (-strip - TAP, strip):
                vias("Via1", left + 0.08, low, left + TAP - 0.08, low + BUS)

# Metal3 jumpers join the two buses of a net, at mirrored places beyond the rows.
for channel, entries in enumerate(CHANNELS):
    buses = {}
    for k, (net, reach, kind) in enumerate(entries):
        if kind == "bus":
            buses.setdefault(net, []).append(bus_y[channel][k])
    doubled = [net for net, places in buses.items() if len(places) == 2]
    for order, net in enumerate(doubled):
        low, high = buses[net]
        for side in (-1, 1):
            centre = side * (half - 0.5 - 1.4 * order)
            box("Metal3", centre - 0.4, low, centre + 0.4, high + BUS)
            vias("Via2", centre - 0.4, low, centre + 0.4, low + BUS)
            vias("Via2", centre - 0.4, high, centre + 0.4, high + BUS)


# ------------------------------------------------------------------------------
# Taps, wells and oxide
# ------------------------------------------------------------------------------

outer = strip + TAP
segments = {"vss": strips["vss"] + [well_bottom - 0.4], "vdd": strips["vdd"]}
for net, pcell in (("vss", "ptap1"), ("vdd", "ntap1")):
    for low in strips[net]:
        place(pcell, -outer, low, w=f"{2 * outer:g}u", l=f"{TAP:g}u")

    # side strips between the horizontal ones, apart in the diffusion and joined on Metal1
    bounds = segments[net]
    for below, above in zip(bounds, bounds[1:]):
        for left in (-outer, strip):
            place(pcell, left, below + TAP + 0.3, w=f"{TAP:g}u", l=f"{above - below - TAP - 0.6:g}u")
            if net == "vss":
                box("pSD", left - 0.03, below, left + TAP + 0.03, above)
            box("Metal1", left + 0.08, below + TAP / 2, left + TAP - 0.08, below + TAP + 0.6)
            if above in strips[net]:
                box("Metal1", left + 0.08, above - 0.6, left + TAP - 0.08, above + TAP / 2)

box("NWell", -well_outer, well_bottom, well_outer, height + 0.62)
box("ThickGateOx", -well_outer - 0.4, -0.4, well_outer + 0.4, height + 1.0)


# ------------------------------------------------------------------------------
# Compensation capacitors
# ------------------------------------------------------------------------------

# The two capacitors are point-symmetric about the middle of the output channel, so
# each output bus carries one top plate and one bottom plate.
SIDE = 10.75
outputs = bus_y[3]
middle = (outputs[1] + BUS + outputs[3]) / 2
mim = -(well_outer + 16.0)
plate = mim + SIDE + 0.6
land = plate + 2.4
for trans in (pya.DTrans(), pya.DTrans(2, False, 0, 2 * middle)):
    place("cmim", mim, middle - SIDE / 2, trans, w=f"{SIDE:g}u", l=f"{SIDE:g}u")

    # bottom plate: a Metal5 tab down to the lower inner output bus
    low = outputs[1]
    box("Metal5", plate - 1.0, low, plate + 1.4, low + BUS, trans)
    stack(2, plate + 0.6, low, plate + 1.4, low + BUS, trans)
    box("Metal2", plate + 0.4, low, -half, low + BUS, trans)

    # top plate: TopMetal1 out to a landing over the upper inner output bus
    high = outputs[3]
    stack(2, land, high, land + 0.8, high + BUS, trans)
    vias("TopVia1", land, high, land + 0.8, high + BUS, trans, size=0.42, space=0.42)
    box("TopMetal1", mim + SIDE - 1.0, high + BUS / 2 - 0.82, land + 1.22, high + BUS / 2 + 0.82, trans)
    box("Metal2", land - 0.2, high, -half, high + BUS, trans)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

labelled = set()
for channel, entries in enumerate(CHANNELS):
    for k, entry in enumerate(entries):
        net = entry[0]
        if net in PORTS and net not in labelled:
            text = "Metal1.text" if entry[2] == "tap" else "Metal2.text"
            centre = bus_y[channel][k] + entry_height(entry) / 2
            top.shapes(layer[text]).insert(pya.DText(net, pya.DTrans(-half + 0.5, centre)))
            labelled.add(net)
assert labelled == set(PORTS), labelled

layout.write(output)
