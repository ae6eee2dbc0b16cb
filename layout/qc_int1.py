import re
import sys

import pya

NETLIST = globals().get("netlist", "build/xschem/qc_int1.spice")
GDS = globals().get("gds", "build/gds/qc_int1.gds")

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
}
LABEL = (10, 25)     # Metal2 text
PIN = (10, 2)

# RULES USED (um)
GAP = 0.8            # between device bounding boxes in a row
TRACK_W = 0.31       # channel track, as wide as a via pad
TRACK_PITCH = 0.62   # M2.b 0.21 with margin
SPINE_W = 0.4
SPINE_PITCH = 1.0
PAD = 0.31           # M1 and M2 pad of a 0.19 via: 0.06 enclosure
WIDE_PAD = 0.4       # M3..M5 pads, alone on their layer: Mx.d area 0.144 um2
MIN_TRACK = 0.6      # M2.d area 0.144 um2
CUT = 0.19
TV1_CUT = 0.42
TV1_M5 = 0.62        # TV1.c 0.1
TV1_TM1 = 1.64       # TM1.a; TV1.d 0.42 fits
TAP_EVERY = 12.0     # LU.b 20 um from any N+ to a substrate tie
UNIT = 5.72          # cap_cmim unit, 50 fF
PITCH = 8.2          # unit pitch: M5 plates 6.92 wide, 1.28 between them for vg islands

# FLOORPLAN
# Rows of the schematic's instance names; every transistor and capacitor of the netlist is
# placed exactly once, and sizes come from the netlist.
NMOS_ROW = ["MNS", "MNIN", "MNCAS", "MNCD", "MNCSK", "MNAZ", "MNI", "MNR", "MNRI", "MNRA", "MNRB"]
PMOS_ROW = ["MPT", "MPIN", "MPCAS", "MPCD", "MPCF", "MPAZ", "MPI", "MPR", "MPRI", "MPRA", "MPRB"]
PLAIN_CAPS_BELOW = ["CCP", "CCN"]
PLAIN_CAPS_ABOVE = ["CVN", "CVP"]
ARRAY = 8            # inner units a side; Cref takes the centre 2 x 2


def fail(message):
    sys.stderr.write(f"qc_int1.py: {message}\n")
    sys.exit(1)


# NETLIST
def read_netlist(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt qc_int1 (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        fail(f"no qc_int1 subcircuit in {path}")
    ports = body[1].split()
    devices = {}
    for line in body[2].splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:].upper()] = {"model": nets[-1], "nets": nets[:-1], "params": params}
    return ports, devices


def microns(value):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    value = value.strip().lower()
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]] * 1e6
    return float(value) * 1e6


PORTS, DEVICES = read_netlist(NETLIST)
unit_names = [name for name in DEVICES if re.fullmatch(r"C(INT1_\d+|REF\d+|DUM\d+)", name)]
placed = set(NMOS_ROW + PMOS_ROW + PLAIN_CAPS_BELOW + PLAIN_CAPS_ABOVE + unit_names)
missing = sorted(set(DEVICES) - placed)
absent = sorted(placed - set(DEVICES))
if missing or absent:
    fail(f"floorplan and netlist differ: not placed {missing}, not in the netlist {absent}")

# LAYOUT
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qc_int1")
index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


VIAS = [("m1", "v1", "m2"), ("m2", "v2", "m3"), ("m3", "v3", "m4"), ("m4", "v4", "m5")]
METALS = ["m1", "m2", "m3", "m4", "m5"]


def stack(x, y, lower, upper):
    """Vias from one metal to another at a point, with a pad on each metal between."""
    for below, cut, above in VIAS[METALS.index(lower):METALS.index(upper)]:
        square(below, x, y, PAD if below in ("m1", "m2") else WIDE_PAD)
        square(cut, x, y, CUT)
        square(above, x, y, PAD if above in ("m1", "m2") else WIDE_PAD)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"the kit's library gave no {name} for {params}")
    return cell


def boxes(cell, layer):
    found = set()
    shapes = cell.begin_shapes_rec(index[layer])
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box():
            found.add(shape.dbox.transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


# CHANNELS
# Each channel is a set of horizontal Metal2 tracks, one a net; devices reach their track with a
# straight vertical stub (Metal1 from transistors, Metal3 from capacitors).
class Channel:
    def __init__(self, name):
        self.name, self.nets, self.stubs, self.base = name, [], [], None

    def track(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    def y(self, net):
        return self.base + TRACK_PITCH * self.nets.index(net) + TRACK_W / 2

    def height(self):
        return TRACK_PITCH * len(self.nets)


channels = {name: Channel(name) for name in ("low", "nsd", "psd", "pg")}


def stub(channel, net, x, y_from, width, layer):
    """A vertical stub from y_from to the net's track; transistors give y_from in their row."""
    channels[channel].track(net)
    channels[channel].stubs.append({"net": net, "x": x, "y": y_from, "w": width, "layer": layer})


# TRANSISTOR ROWS
def transistor_row(names, kind):
    """Place each device and its m copies side by side; return the row's items and height."""
    items, x, since_tap = [], 0.0, TAP_EVERY
    # taps as tall as the row's widest finger: LU.a and LU.b count from any part of the active
    tall = max(microns(DEVICES[n]["params"]["w"]) / int(DEVICES[n]["params"].get("ng", "1")) for n in names)
    tall = f"{max(tall, 2.0):.2f}u"
    tap = ("ntap1", {"w": "1u", "l": tall}) if kind == "p" else ("ptap1", {"w": "0.78u", "l": tall})

    def add_tap():
        nonlocal x, since_tap
        cell = pcell(*tap)
        bbox = cell.dbbox()
        metal = boxes(cell, "m1")[0]
        dx = x - bbox.left
        centre = dx + (metal.left + metal.right) / 2
        if kind == "p":
            stub("psd", "vdd", centre, metal.bottom, 0.26, "m1")
        else:
            stub("nsd", "vss", centre, metal.top, 0.26, "m1")
        items.append((cell, dx))
        x += bbox.width() + GAP
        since_tap = 0.0

    for name in names:
        device = DEVICES[name]
        drain, gate, source, body = device["nets"]
        if body != ("vdd" if kind == "p" else "vss"):
            fail(f"{name}: body on {body}, but its row is tied to {'vdd' if kind == 'p' else 'vss'}")
        params = {"model": device["model"], "w": device["params"]["w"], "l": device["params"]["l"],
                  "ng": device["params"].get("ng", "1")}
        copies = int(device["params"].get("m", "1"))
        for _ in range(copies):
            if since_tap >= TAP_EVERY:
                add_tap()
            cell = pcell("pmos" if kind == "p" else "nmos", params)
            bbox = cell.dbbox()
            width = microns(params["w"]) / int(params["ng"])
            columns = [b for b in boxes(cell, "m1") if b.height() >= 0.9 * width]
            gates = [b for b in boxes(cell, "poly")]
            if len(columns) != int(params["ng"]) + 1 or len(gates) != int(params["ng"]):
                fail(f"{name}: the PCell drew {len(columns)} contact columns and {len(gates)} gates for ng={params['ng']}")
            dx = x - bbox.left
            active_top = max(c.top for c in columns)
            # source and drain alternate along the fingers
            for number, column in enumerate(columns):
                net = drain if number % 2 == 0 else source
                centre = dx + (column.left + column.right) / 2
                if kind == "p":
                    stub("psd", net, centre, column.bottom, column.width(), "m1")
                else:
                    stub("nsd", net, centre, column.top, column.width(), "m1")
            # gate contact beyond the active edge: Cnt.e 0.14 to Activ, and 0.24 of Metal1
            # to the source and drain columns
            sign = 1 if kind == "p" else -1
            edge = active_top if kind == "p" else 0.0
            head_near, head_far = edge + sign * 0.22, edge + sign * 0.52
            left, right = dx + gates[0].left, dx + gates[-1].right
            centre = (left + right) / 2
            half = max(right - left, 0.30) / 2
            poly = [(dx + g.left, edge + sign * 0.1, dx + g.right, head_far) for g in gates]
            poly.append((centre - half, head_near, centre + half, head_far))
            contact = (centre - 0.08, edge + sign * 0.29, centre + 0.08, edge + sign * 0.45)
            pad = (centre - 0.13, edge + sign * 0.24, centre + 0.13, edge + sign * 0.50)
            items.append((cell, dx, poly, contact, pad))
            stub("pg" if kind == "p" else "low", gate, centre, pad[3] if kind == "p" else pad[1], 0.26, "m1")
            x += bbox.width() + GAP
            since_tap += bbox.width() + GAP
    add_tap()
    height = max(b.top for item in items for b in boxes(item[0], "activ"))
    return items, x, height


nmos_items, nmos_width, nmos_height = transistor_row(NMOS_ROW, "n")
pmos_items, pmos_width, pmos_height = transistor_row(PMOS_ROW, "p")

# CAPACITORS
# The array: Cint1's 60 units and Cref's 4 at its centre, inside a ring of dummies. Bottom
# plates of one group are joined on Metal5 across the gaps; top plates on TopMetal1.
cap_items = []          # (cell, x, y)
cap_stubs = []          # (net, x, y): a via stack down from Metal5 and a Metal3 stub up
m5_fill, tm1_fill, tv1_cuts = [], [], []


for name in unit_names:
    device = DEVICES[name]
    if abs(microns(device["params"]["w"]) - UNIT) > 1e-6 or abs(microns(device["params"]["l"]) - UNIT) > 1e-6:
        fail(f"{name} is not a {UNIT} um unit")
groups = {"c1": sorted(n for n in unit_names if n.startswith("CINT1_")),
          "cref": sorted(n for n in unit_names if n.startswith("CREF")),
          "dummy": sorted(n for n in unit_names if n.startswith("CDUM"))}
side = ARRAY + 2
if (len(groups["c1"]), len(groups["cref"]), len(groups["dummy"])) != (ARRAY * ARRAY - 4, 4, side * side - ARRAY * ARRAY):
    fail(f"the unit array needs {ARRAY * ARRAY - 4} Cint1, 4 Cref and {side * side - ARRAY * ARRAY} dummy units")
for group, net in (("c1", ("vg", "c1")), ("cref", ("vg", "cref")), ("dummy", ("vss", "vss"))):
    for name in groups[group]:
        if tuple(DEVICES[name]["nets"]) != net:
            fail(f"{name} is on {DEVICES[name]['nets']}, not {list(net)}")


def group_of(i, j):
    if i in (0, side - 1) or j in (0, side - 1):
        return "dummy"
    centre = (ARRAY // 2, ARRAY // 2 + 1)
    return "cref" if i in centre and j in centre else "c1"


unit = pcell("cmim", {"model": "cap_cmim", "w": f"{UNIT}u", "l": f"{UNIT}u"})
for i in range(side):
    for j in range(side):
        cap_items.append((unit, i * PITCH, j * PITCH))
        for di, dj in ((1, 0), (0, 1)):
            if i + di < side and j + dj < side and group_of(i, j) == group_of(i + di, j + dj):
                if di:
                    m5_fill.append((i * PITCH + UNIT + 0.6, j * PITCH - 0.6, (i + 1) * PITCH - 0.6, j * PITCH + UNIT + 0.6))
                else:
                    m5_fill.append((i * PITCH - 0.6, j * PITCH + UNIT + 0.6, i * PITCH + UNIT + 0.6, (j + 1) * PITCH - 0.6))
                if group_of(i, j) == "dummy":
                    if di:
                        tm1_fill.append((i * PITCH + UNIT - 0.34, j * PITCH + 0.34, (i + 1) * PITCH + 0.34, j * PITCH + UNIT - 0.34))
                    else:
                        tm1_fill.append((i * PITCH + 0.34, j * PITCH + UNIT - 0.34, i * PITCH + UNIT - 0.34, (j + 1) * PITCH + 0.34))


def gap_x(i):
    """Centre of the gap to the right of column i."""
    return i * PITCH + UNIT + (PITCH - UNIT) / 2


def mid_y(j):
    return j * PITCH + UNIT / 2


# vg's top plates: one TopMetal1 sheet over the inner units
tm1_fill.append((PITCH + 0.34, PITCH + 0.34, ARRAY * PITCH + UNIT - 0.34, ARRAY * PITCH + UNIT - 0.34))
# each connection at its own gap column, so that the Metal3 stubs up stay apart
top_row = side - 1
cap_stubs.append(("vss", gap_x(0), mid_y(top_row)))                 # dummies' bottom plates
tv1_cuts.append((gap_x(side - 2), mid_y(top_row)))                        # dummies' top plates
cap_stubs.append(("c1", gap_x(2), mid_y(ARRAY)))                    # Cint1's bottom plates
cap_stubs.append(("cref", gap_x(ARRAY // 2), mid_y(ARRAY // 2 + 1)))  # Cref's bottom plates
vg_island = (gap_x(ARRAY - 2), (ARRAY - 1) * PITCH + UNIT + (PITCH - UNIT) / 2)
cap_stubs.append(("vg", vg_island[0], vg_island[1]))
tv1_cuts.append(vg_island)

for net, sx, sy in cap_stubs:
    stub("low", net, sx, sy, SPINE_W, "m3")
for name in PLAIN_CAPS_BELOW + PLAIN_CAPS_ABOVE:
    for net in DEVICES[name]["nets"]:
        channels["low"].track(net)

# VERTICAL PLAN
channels["low"].base = side * PITCH + 1.5
nmos_y = channels["low"].base + channels["low"].height() + 1.5
channels["nsd"].base = nmos_y + nmos_height + 1.0
channels["psd"].base = channels["nsd"].base + channels["nsd"].height() + 1.0
pmos_y = channels["psd"].base + channels["psd"].height() + 1.5
channels["pg"].base = pmos_y + pmos_height + 1.0


# THE OTHER CAPACITORS
# Beside the array, stubs up; and in a column beside the transistor rows, stubs down. Each
# has its bottom plate through the Metal5 margin and its top plate up a TopMetal1 strap to a
# Metal5 island past the plate, both on the channel's side; stacked ones take their own stub
# columns.
def plain_cap(name, x, y, facing, column):
    device = DEVICES[name]
    size_w, size_l = microns(device["params"]["w"]), microns(device["params"]["l"])
    cell = pcell("cmim", {"model": "cap_cmim", "w": device["params"]["w"], "l": device["params"]["l"]})
    top_net, bottom_net = device["nets"]
    cap_items.append((cell, x, y))
    edge = y + size_l if facing > 0 else y
    inner = edge - facing * 0.34
    offset = 1.5 + 3.0 * column
    stub("low", bottom_net, x + size_w / 2 - offset, edge + facing * 0.3, SPINE_W, "m3")
    island = (x + size_w / 2 + offset, edge + facing * (0.6 + 0.6 + TV1_M5 / 2))
    tm1_fill.append((island[0] - TV1_TM1 / 2, inner - facing * 1.0, island[0] + TV1_TM1 / 2, island[1] + facing * TV1_TM1 / 2))
    tv1_cuts.append(island)
    stub("low", top_net, island[0], island[1], SPINE_W, "m3")
    return cell.dbbox()


x = side * PITCH + 2.0
for name in PLAIN_CAPS_BELOW:
    x += plain_cap(name, x, 0.0, +1, 0).width() + 2.0
x = max(nmos_width, pmos_width) + 3.0
y = channels["low"].base + channels["low"].height() + 3.0
for column, name in enumerate(PLAIN_CAPS_ABOVE):
    y += plain_cap(name, x, y, -1, column).height() + 3.0
for name in PLAIN_CAPS_ABOVE[1:]:
    if DEVICES[name]["params"]["w"] != DEVICES[PLAIN_CAPS_ABOVE[0]]["params"]["w"]:
        fail(f"{name} is stacked on a capacitor of another width; its stubs would not clear")

# DRAW DEVICES
for items, y0 in ((nmos_items, nmos_y), (pmos_items, pmos_y)):
    for item in items:
        cell, dx = item[0], item[1]
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(dx, y0)))
        if len(item) > 2:
            _, _, poly, contact, pad = item
            for shape in poly:
                box("poly", shape[0], y0 + shape[1], shape[2], y0 + shape[3])
            box("cont", contact[0], y0 + contact[1], contact[2], y0 + contact[3])
            box("m1", pad[0], y0 + pad[1], pad[2], y0 + pad[3])
# one NWell over the PMOS row
pmos_boxes = [item[0].dbbox().moved(item[1], pmos_y) for item in pmos_items]
box("nwell", min(b.left for b in pmos_boxes), min(b.bottom for b in pmos_boxes),
    max(b.right for b in pmos_boxes), max(b.top for b in pmos_boxes))

for cell, cx, cy in cap_items:
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(cx, cy)))
for shape in m5_fill:
    box("m5", *shape)
for shape in tm1_fill:
    box("tm1", *shape)
for cx, cy in tv1_cuts:
    square("m5", cx, cy, TV1_M5)
    square("tv1", cx, cy, TV1_CUT)
    square("tm1", cx, cy, TV1_TM1)

# ROUTE
spined = [net for net in dict.fromkeys(n for c in channels.values() for n in c.nets)
          if sum(net in c.nets for c in channels.values()) > 1]
spine_x = {net: -2.0 - SPINE_PITCH * number for number, net in enumerate(spined)}
for name, channel in channels.items():
    for item in channel.stubs:
        ty = channel.y(item["net"])
        if item["layer"] == "m1":
            y_from = item["y"] + (nmos_y if name in ("nsd",) else pmos_y if name in ("psd", "pg") else nmos_y)
            box("m1", item["x"] - item["w"] / 2, y_from, item["x"] + item["w"] / 2, ty)
            stack(item["x"], ty, "m1", "m2")
        else:
            box("m3", item["x"] - item["w"] / 2, item["y"], item["x"] + item["w"] / 2, ty)
            stack(item["x"], item["y"], "m3", "m5")
            stack(item["x"], ty, "m2", "m3")
    for net in channel.nets:
        xs = [item["x"] for item in channel.stubs if item["net"] == net]
        if net in spine_x:
            xs.append(spine_x[net])
        ty = channel.y(net)
        left, right = min(xs) - PAD / 2, max(max(xs) + PAD / 2, min(xs) - PAD / 2 + MIN_TRACK)
        box("m2", left, ty - TRACK_W / 2, right, ty + TRACK_W / 2)
        if net in spine_x:
            stack(spine_x[net], ty, "m2", "m3")
for net, sx in spine_x.items():
    ys = [channel.y(net) for channel in channels.values() if net in channel.nets]
    box("m3", sx - SPINE_W / 2, min(ys) - PAD / 2, sx + SPINE_W / 2, max(ys) + PAD / 2)

# PORT LABELS
for port in PORTS:
    channel = next((c for c in channels.values() if port in c.nets), None)
    if channel is None:
        fail(f"the port {port} reaches no device")
    xs = [item["x"] for item in channel.stubs if item["net"] == port] + ([spine_x[port]] if port in spine_x else [])
    px, py = min(xs), channel.y(port)
    top.shapes(layout.layer(*LABEL)).insert(pya.DText(port, pya.DTrans(px, py)))
    box_pin = pya.DBox(px - PAD / 2, py - TRACK_W / 2, px + PAD / 2, py + TRACK_W / 2)
    top.shapes(layout.layer(*PIN)).insert(box_pin)

# WRITE
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(GDS, options)
bbox = top.dbbox()
print(f"qc_int1: {bbox.width():.2f} x {bbox.height():.2f} um, {len(DEVICES)} devices, written to {GDS}")
