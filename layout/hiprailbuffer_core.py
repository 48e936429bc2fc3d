# hiprailbuffer core layout
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = os.path.join(ROOT, "build", "gds", "hiprailbuffer_core.gds")

# Device sizes (um), as in circuit/*.sp
SIZES = [
    # name   w      l     ng
    ("M0",   80,    2,    8),
    ("M1",   80,    1,    8),
    ("M2",   80,    1,    8),
    ("M3",   4,     4,    1),
    ("M4",   4,     4,    1),
    ("M21",  8,     4,    2),
    ("M22",  20,    0.5,  2),
    ("M23A", 20,    0.5,  2),
    ("M23B", 20,    0.5,  2),
    ("M24",  40,    0.5,  4),
    ("MB1",  24,    0.5,  3),
    ("MB2",  6,     0.5,  3),
    ("MD1",  4,     0.2,  1),
    ("MD2",  8,     0.5,  1),
    ("MS1",  3.36,  2,    1),
    ("MS2",  33.6,  2,    4),
    ("MD3",  1.25,  0.2,  1),
    ("MD4",  2,     0.5,  1),
    ("MS3",  14,    4,    2),
    ("MP",   96,    0.2,  24),
    ("MN",   30,    0.2,  24),
    ("XRZ",  1,     10.4, 1),
    ("XCM1", 52,    52,   1),
    ("XCM2", 58,    58,   1),
    ("XCB",  26,    26,   1),
]
SIZE = {name: (w, l, ng) for name, w, l, ng in SIZES}

# Draw M3 and M4 as two half-width fingers each, so that they interdigitate
SPLIT = {"M3": 2, "M4": 2}

# Terminals: type, d g s b (caps: top, bottom; resistor: ends)
TERMINALS = {
    "M0": ("pmos", "TAIL", "BP", "VDD", "VDD"),
    "M1": ("pmos", "D1", "INN", "TAIL", "TAIL"),
    "M2": ("pmos", "V1", "INP", "TAIL", "TAIL"),
    "M3": ("nmos", "D1", "D1", "VSS", "VSS"),
    "M4": ("nmos", "V1", "D1", "VSS", "VSS"),
    "M21": ("nmos", "DG", "V1", "VSS", "VSS"),
    "M22": ("pmos", "DG", "DG", "VDD", "VDD"),
    "M23A": ("pmos", "X", "DG", "VDD", "VDD"),
    "M23B": ("pmos", "X", "DG", "VDD", "VDD"),
    "M24": ("pmos", "GP", "BPC", "X", "VDD"),
    "MB1": ("pmos", "GN", "PG", "GP", "GP"),
    "MB2": ("nmos", "GP", "NG", "GN", "VSS"),
    "MD1": ("pmos", "PM", "PM", "VDD", "VDD"),
    "MD2": ("pmos", "PG", "PG", "PM", "PM"),
    "MS1": ("nmos", "PG", "BN", "VSS", "VSS"),
    "MS2": ("pmos", "NG", "BP", "VDD", "VDD"),
    "MD3": ("nmos", "NM", "NM", "VSS", "VSS"),
    "MD4": ("nmos", "NG", "NG", "NM", "VSS"),
    "MS3": ("nmos", "GN", "BNC", "VSS", "VSS"),
    "MP": ("pmos", "OUT", "GP", "VDD", "VDD"),
    "MN": ("nmos", "OUT", "GN", "VSS", "VSS"),
    "DUMMY": ("pmos", "TAIL", "TAIL", "TAIL", "TAIL"),
    "XRZ": ("rppd", "V1", "Z"),
    "XCM1": ("cmim", "Z", "OUT"),
    "XCM2": ("cmim", "X", "OUT"),
    "XCB": ("cmim", "BPC", "VSS"),
}
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "BP", "BN", "BPC", "BNC"]

# Size the pair's dummies as one pair finger
SIZE["DUMMY"] = (SIZE["M1"][0] / SIZE["M1"][2], SIZE["M1"][1], 1)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal2.label": (10, 25),
}

# Wiring dimensions (um)
TRACK_WIDTH = 0.4
TRACK_SPACE = 0.4
SPINE_SPACE = 0.6
WIDE = {"VDD": 1.0, "VSS": 1.0, "OUT": 1.0}
VIA = 0.19
VIA_PAD = 0.29
GATE_BAR = 0.42
DEVICE_GAP = 0.5
GROUP_GAP = 2.0
WELL_GAP = 3.0
TAP_GAP = 0.8
CHANNEL_MIN = 3.0
CAP_GAP = 3.0


def snap(value):
    return round(value / 0.005) * 0.005


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hiprailbuffer_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        assert cell is not None, f"SG13_dev has no PCell {name}; the kit library did not load"
        pcells[key] = cell
    return pcells[key]


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.merged().each()),
                  key=lambda box: box.left)


def um(value):
    return f"{snap(value):g}u"


class Canvas:
    """Shapes and instances of one band, in band coordinates"""

    def __init__(self):
        self.shapes = []
        self.instances = []
        self.up = []
        self.down = []
        self.wells = []

    def box(self, name, x1, y1, x2, y2):
        self.shapes.append((name, db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))))

    def place(self, cell, x, y):
        self.instances.append((cell, snap(x), snap(y)))

    def emit(self, dy):
        for name, box in self.shapes:
            top.shapes(layer[name]).insert(box.moved(0, dy))
        for cell, x, y in self.instances:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, snap(y + dy))))


# Split device chunks into PCells that share diffusion
def segments(chunks):
    """Flip each chunk of fingers so that as few PCells as possible are needed."""
    options = []
    for device, count in chunks:
        _, d, _, s, _ = TERMINALS[device]
        options.append([[(s, d)[i % 2] for i in range(count + 1)],
                        [(d, s)[i % 2] for i in range(count + 1)]])

    def kind(device):
        w, l, ng = SIZE[device]
        return TERMINALS[device][0], round(w / (ng * SPLIT.get(device, 1)), 4), l, device == "DUMMY"

    cost = [[0.0, 0.001]]
    back = [[None, None]]
    for i in range(1, len(chunks)):
        row, links = [], []
        for o in (0, 1):
            best = None
            for p in (0, 1):
                shared = (kind(chunks[i - 1][0]) == kind(chunks[i][0])
                          and options[i - 1][p][-1] == options[i][o][0])
                value = cost[i - 1][p] + (0 if shared else 1) + 0.001 * o
                if best is None or value < best[0]:
                    best = (value, p, shared)
            row.append(best[0])
            links.append(best[1:])
        cost.append(row)
        back.append(links)

    orient = [0] * len(chunks)
    orient[-1] = 0 if cost[-1][0] <= cost[-1][1] else 1
    joins = [False] * len(chunks)
    for i in range(len(chunks) - 1, 0, -1):
        orient[i - 1], joins[i] = back[i][orient[i]]

    result = []
    for i, (device, count) in enumerate(chunks):
        strips = options[i][orient[i]]
        gates = [TERMINALS[device][2]] * count
        if joins[i]:
            result[-1]["strips"] += strips[1:]
            result[-1]["gates"] += gates
            result[-1]["devices"] += [device] * count
        else:
            mos, width, length, _ = kind(device)
            result.append({"mos": mos, "width": width, "length": length,
                           "strips": list(strips), "gates": gates, "devices": [device] * count})
    return result


# Place one PCell of shared diffusion with its gate bars
def draw_segment(canvas, segment, x):
    fingers = len(segment["gates"])
    cell = pcell(segment["mos"], w=um(segment["width"] * fingers), l=um(segment["length"]), ng=fingers)
    active = boxes(cell, "Activ")
    left = min(box.left for box in active)
    right = max(box.right for box in active)
    canvas.place(cell, x - left, 0)
    shift = x - left

    strips = [box for box in boxes(cell, "Metal1")]
    polys = boxes(cell, "GatPoly")
    assert len(strips) == fingers + 1 and len(polys) == fingers, segment["devices"]
    for net, box in zip(segment["strips"], strips):
        canvas.up.append((net, box.center().x + shift, box.top, box.width()))

    # Join each run of gates on one net with a contacted poly bar
    poly_bottom = min(box.bottom for box in polys)
    start = 0
    while start < fingers:
        end = start
        while end + 1 < fingers and segment["gates"][end + 1] == segment["gates"][start]:
            end += 1
        first, last = polys[start], polys[end]
        widen = max(0.0, 0.15 - first.width() / 2)
        canvas.box("GatPoly", first.left + shift - widen, poly_bottom - GATE_BAR,
                   last.right + shift + widen, poly_bottom)
        centers = [polys[i].center().x + shift for i in range(start, end + 1)]
        contact_y = poly_bottom - 0.21
        for cx in centers:
            canvas.box("Cont", cx - 0.08, contact_y - 0.08, cx + 0.08, contact_y + 0.08)
        canvas.box("Metal1", centers[0] - 0.13, contact_y - 0.13, centers[-1] + 0.13, contact_y + 0.13)
        middle = centers[len(centers) // 2]
        canvas.down.append((segment["gates"][start], middle, contact_y, 0.26))
        start = end + 1
    return x + (right - left)


def draw_tap(canvas, mos, net, x, height):
    cell = pcell("ntap1" if mos == "pmos" else "ptap1", w="1u", l=um(height))
    canvas.place(cell, x, 0)
    canvas.up.append((net, x + 0.5, height - 0.18, 0.3))
    return x + 1.0


def draw_resistor(canvas, name, x):
    w, l, _ = SIZE[name]
    _, bottom_net, top_net = TERMINALS[name]
    cell = pcell("rppd", w=um(w), l=um(l), b=0)
    canvas.place(cell, x + 0.2, 0)
    ends = boxes(cell, "Metal1")
    ends.sort(key=lambda box: box.bottom)
    canvas.down.append((bottom_net, x + 0.2 + ends[0].center().x, ends[0].center().y, ends[0].height()))
    canvas.up.append((top_net, x + 0.2 + ends[-1].center().x, ends[-1].top, 0.3))
    return x + w + 0.4


# Draw one group: devices of one body with their taps
def draw_group(canvas, group, x):
    if group.get("resistor"):
        return draw_resistor(canvas, group["resistor"], x)
    parts = segments(group["chunks"])
    mos = parts[0]["mos"]
    body = {TERMINALS[device][4] for part in parts for device in part["devices"]}
    assert len(body) == 1, f"one body for each group, got {body}"
    body = group.get("well", body.pop())
    height = max(1.0, max(part["width"] for part in parts))
    width = sum(len(p["gates"]) * (p["length"] + 0.38) + 0.3 for p in parts) + DEVICE_GAP * (len(parts) - 1)
    both_sides = width > 12

    start = x
    x = draw_tap(canvas, mos, body, x, height) + TAP_GAP
    first = x
    for i, part in enumerate(parts):
        x = draw_segment(canvas, part, x + (DEVICE_GAP if i else 0))

    # Fill pSD across the gaps between PCells, which are narrower than pSD.b
    if mos == "pmos" and len(parts) > 1:
        canvas.box("pSD", first - 0.18, -0.3, x + 0.18, max(part["width"] for part in parts) + 0.3)
    if both_sides:
        x = draw_tap(canvas, mos, body, x + TAP_GAP, height)

    # Keep every diffusion within 20 um of a tap (LU.a, LU.b); the kit deck flags only wholly distant ones
    assert x - start <= (38 if both_sides else 19), f"group {parts[0]['devices'][0]} is too wide for its taps"
    if mos == "pmos":
        canvas.wells.append((body, start - 0.5, -0.5, x + 0.5, max(part["width"] for part in parts) + 0.5))
    return x


def group_body(group):
    if group.get("resistor"):
        return None
    first = group["chunks"][0][0]
    return TERMINALS[first][0], group.get("well", TERMINALS[first][4])


def centroid(a, b, count, swap):
    order = []
    for i in range(count):
        pair = (a, b) if (i % 2 == 0) != swap else (b, a)
        order += [(pair[0], 1), (pair[1], 1)]
    return order


def fingers(name):
    return SIZE[name][2] * SPLIT.get(name, 1)


# Strap the pair's n-well to its common source
PAIR_WELL = "TAIL"

# Arrange the bands, bottom to top
BANDS = [
    [{"chunks": [("MN", fingers("MN")), ("MD3", fingers("MD3"))]},
     {"chunks": [("MB2", fingers("MB2")), ("MD4", fingers("MD4"))]},
     {"chunks": [("MS3", fingers("MS3"))]},
     {"resistor": "XRZ"}],
    [{"chunks": centroid("M3", "M4", fingers("M3"), False)},
     {"chunks": [("M21", fingers("M21"))]},
     {"chunks": [("MS1", fingers("MS1"))]}],
    [{"chunks": [("DUMMY", 1)] + centroid("M1", "M2", fingers("M1") // 2, False) + [("DUMMY", 1)],
      "well": PAIR_WELL}],
    [{"chunks": [("DUMMY", 1)] + centroid("M1", "M2", fingers("M1") // 2, True) + [("DUMMY", 1)],
      "well": PAIR_WELL}],
    [{"chunks": [("M0", fingers("M0"))]},
     {"chunks": [("M23A", fingers("M23A")), ("M22", fingers("M22")), ("M23B", fingers("M23B"))]},
     {"chunks": [("M24", fingers("M24"))]},
     {"chunks": [("MS2", fingers("MS2"))]}],
    [{"chunks": [("MP", fingers("MP")), ("MD1", fingers("MD1"))]},
     {"chunks": [("MB1", fingers("MB1"))]},
     {"chunks": [("MD2", fingers("MD2"))]}],
]
assert fingers("M1") == fingers("M2") and fingers("M1") % 2 == 0, "the pair needs an even, equal finger count"

# Draw each band in its own coordinates
canvases = []
for number, band in enumerate(BANDS):
    canvas = Canvas()
    x = 0.0
    previous = None
    for group in band:
        body = group_body(group)
        if previous is not None:
            x += GROUP_GAP if body == previous else WELL_GAP
        x = draw_group(canvas, group, x)
        previous = body

    # Merge neighbouring wells of one net
    merged = []
    for well in canvas.wells:
        if merged and merged[-1][0] == well[0] and well[1] - merged[-1][3] < WELL_GAP:
            last = merged.pop()
            well = (well[0], last[1], min(last[2], well[2]), well[3], max(last[4], well[4]))
        merged.append(well)
    for net, x1, y1, x2, y2 in merged:
        canvas.box("NWell", x1, y1, x2, y2)
    canvas.wells = merged
    canvas.right = x
    canvases.append(canvas)
    print(f"band {number}: {x:.1f} um wide, {len(canvas.up)} strips, {len(canvas.down)} gates")

# Stack bands with a routing channel under and over each
def wire_width(net):
    return WIDE.get(net, TRACK_WIDTH)


def add_track(net, connections, dy):
    global edge
    width = wire_width(net)
    center = edge + TRACK_SPACE + width / 2
    edge = center + width / 2
    tracks.append({"net": net, "y": snap(center), "from": [(x, y0, w) for n, x, y0, w in connections if n == net],
                   "dy": dy})


tracks = []
offsets = []
edge = 0.0
for number, canvas in enumerate(canvases):
    start = edge
    if number:
        for net in sorted({net for net, *_ in canvases[number - 1].up}):
            add_track(net, canvases[number - 1].up, offsets[-1])
        edge += TRACK_SPACE
    pending = len(tracks)
    for net in sorted({net for net, *_ in canvas.down}):
        add_track(net, canvas.down, None)
    bottom = min(min(y0 for _, _, y0, _ in canvas.down) - 0.3, -0.6)
    base = snap(max(edge + 0.4 - bottom, start + CHANNEL_MIN))
    for track in tracks[pending:]:
        track["dy"] = base
    offsets.append(base)
    canvas.top = max(max(y0 for _, _, y0, _ in canvas.up), max((w[4] for w in canvas.wells), default=0))
    edge = base + canvas.top + 0.6
for net in sorted({net for net, *_ in canvases[-1].up}):
    add_track(net, canvases[-1].up, offsets[-1])

for canvas, dy in zip(canvases, offsets):
    canvas.emit(dy)

# Choose the nets that leave their channel, caps last so that they sit by the capacitors
caps = [name for name, *_ in SIZES if TERMINALS[name][0] == "cmim"]
cap_nets = [net for name in caps for net in TERMINALS[name][1:]]
uses = {}
for track in tracks:
    uses[track["net"]] = uses.get(track["net"], 0) + 1
for net in cap_nets:
    uses[net] = uses.get(net, 0) + 1
spined = sorted((net for net, count in uses.items() if count > 1),
                key=lambda net: (net in cap_nets, cap_nets.index(net) if net in cap_nets else 0, net))
right = max(canvas.right for canvas in canvases)
spine_x = {}
edge = right + 1.5
for net in spined:
    spine_x[net] = snap(edge + SPINE_SPACE + wire_width(net) / 2)
    edge = spine_x[net] + wire_width(net) / 2
print(f"{len(tracks)} tracks, {len(spined)} spines")

# Draw tracks on Metal2 with their Metal1 drops
spine_y = {net: [] for net in spined}
spine_vias = []
labelled = set()
for track in tracks:
    net, ty, dy = track["net"], track["y"], track["dy"]
    xs = [x for x, _, _ in track["from"]]
    x1, x2 = min(xs), max(xs)
    if net in spine_x:
        x2 = max(x2, spine_x[net])
        spine_y[net].append(ty)
        spine_vias.append((net, ty))
    half = wire_width(net) / 2
    top.shapes(layer["Metal2"]).insert(db.DBox(snap(x1 - 0.25), snap(ty - half), snap(x2 + half + 0.05), snap(ty + half)))
    for x, y0, w in track["from"]:
        y0 += dy
        low, high = sorted((y0, ty))
        top.shapes(layer["Metal1"]).insert(db.DBox(snap(x - w / 2), snap(low), snap(x + w / 2), snap(high)))
        top.shapes(layer["Metal1"]).insert(db.DBox(snap(x - VIA_PAD / 2), snap(ty - VIA_PAD / 2),
                                                   snap(x + VIA_PAD / 2), snap(ty + VIA_PAD / 2)))
        top.shapes(layer["Via1"]).insert(db.DBox(snap(x - VIA / 2), snap(ty - VIA / 2),
                                                 snap(x + VIA / 2), snap(ty + VIA / 2)))
    if net in PORTS and net not in labelled:
        top.shapes(layer["Metal2.label"]).insert(db.DText(net, db.DTrans(snap(xs[0]), snap(ty))))
        labelled.add(net)
missing = set(PORTS) - labelled
assert not missing, f"ports with no track: {missing}"

# Stack the capacitors beside the spines
cap_x = snap(edge + CAP_GAP)
y = 0.0
for name in caps:
    w, l, _ = SIZE[name]
    _, top_net, bottom_net = TERMINALS[name]
    cell = pcell("cmim", w=um(w), l=um(l))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(cap_x + 0.6, snap(y + 0.6))))

    # Bring the bottom plate out on Metal5 and the top plate on TopMetal1
    tab = snap(y + 2.0)
    top.shapes(layer["Metal5"]).insert(db.DBox(spine_x[bottom_net] - 0.6, tab - 1.0, cap_x + 1.0, tab + 1.0))
    stack = pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(spine_x[bottom_net], tab)))
    spine_y[bottom_net].append(tab)

    tab = snap(y + 7.0)
    top.shapes(layer["TopMetal1"]).insert(db.DBox(spine_x[top_net] - 1.0, tab - 1.0, cap_x + 2.0, tab + 1.0))
    stack = pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(spine_x[top_net], tab)))
    spine_y[top_net].append(tab)
    y += l + 1.2 + CAP_GAP
    print(f"{name}: {w:g} x {l:g} um, {top_net} on top, {bottom_net} below")

# Draw the spines on Metal3 with Via2 at each track
for net, ys in spine_y.items():
    x, half = spine_x[net], wire_width(net) / 2
    top.shapes(layer["Metal3"]).insert(db.DBox(x - half, min(ys) - half - 0.2, x + half, max(ys) + half + 0.2))
for net, ty in spine_vias:
    x = spine_x[net]
    steps = [-0.205, 0.205] if wire_width(net) >= 1.0 else [0.0]
    for dx in steps:
        for dy in steps:
            top.shapes(layer["Via2"]).insert(db.DBox(snap(x + dx - VIA / 2), snap(ty + dy - VIA / 2),
                                                     snap(x + dx + VIA / 2), snap(ty + dy + VIA / 2)))

# Write the GDS
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
box = top.dbbox()
print(f"wrote {os.path.relpath(GDS, ROOT)}: {box.width():.1f} x {box.height():.1f} um")
