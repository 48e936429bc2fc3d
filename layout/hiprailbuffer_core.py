# hiprailbuffer core layout
import argparse
import os

import klayout.db as db

import kit_pcells  # noqa: F401, registers the SG13_dev library

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = os.path.join(ROOT, "build", "gds", "hiprailbuffer_core.gds")

CIRCUIT = os.path.join(ROOT, "circuit")
CORE = "hiprailbuffer_core"
MODELS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "rppd": "rppd", "cap_cmim": "cmim"}


def microns(text):
    assert text.endswith("u"), f"size {text} is not in um"
    return float(text[:-1])


# Read every subcircuit reachable from a netlist
def read_netlist(path, subcircuits):
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            assert not words[0].startswith("+"), f"continuation lines are not read: {line.strip()}"
            keyword = words[0].lower()
            if keyword == ".include":
                read_netlist(os.path.join(os.path.dirname(path), words[1].strip('"')), subcircuits)
            elif keyword == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "lines": []}
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current["lines"].append(words)
    return subcircuits


# Flatten a subcircuit into devices, named without their instance letter
def flatten(subcircuits, name, nets, devices, internal):
    for words in subcircuits[name]["lines"]:
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, nodes = nodes[-1], nodes[:-1]
        for node in nodes:
            if node not in nets:
                assert internal.setdefault(node, name) == name, f"net {node} is local to {name} and {internal[node]}"
        nodes = [nets.get(node, node) for node in nodes]
        if model in subcircuits:
            flatten(subcircuits, model, dict(zip(subcircuits[model]["ports"], nodes)), devices, internal)
            continue
        device = words[0][1:]
        assert device not in devices, f"two devices {device}"
        assert "m" not in params, f"{device} has m=, which the drawing does not repeat"
        devices[device] = (MODELS[model], nodes, params)
    return devices


# Device sizes (um) and terminals from the netlist: MOS d g s b, capacitor top bottom, resistor ends
subcircuits = read_netlist(os.path.join(CIRCUIT, CORE + ".sp"), {})
PORTS = subcircuits[CORE]["ports"]
SIZE = {}
TERMINALS = {}
for device, (mos, nodes, params) in flatten(subcircuits, CORE, {port: port for port in PORTS}, {}, {}).items():
    SIZE[device] = (microns(params["w"]), microns(params["l"]), int(params.get("ng", 1)))
    if mos == "rppd":
        assert params.get("b", "0") == "0", f"{device} must be drawn straight"
        nodes = nodes[:2]
    TERMINALS[device] = (mos, *nodes)

# Draw M3 and M4 as four fingers each, two in each of the mirror's rows
SPLIT = {"M3": 4, "M4": 4}

# Size each dummy as one finger of the devices beside it, the pair's and the mirror's
TERMINALS["DP"] = ("pmos", "TAIL", "TAIL", "TAIL", "TAIL")
TERMINALS["DN"] = ("nmos", "VSS", "VSS", "VSS", "VSS")
SIZE["DP"] = (SIZE["M1"][0] / SIZE["M1"][2], SIZE["M1"][1], 1)
SIZE["DN"] = (SIZE["M3"][0] / (SIZE["M3"][2] * SPLIT["M3"]), SIZE["M3"][1], 1)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal2.label": (10, 25),
}

# Wiring dimensions (um)
TRACK_WIDTH = 0.4
TRACK_SPACE = 0.4
SPINE_SPACE = 0.5
WIDE = {"VDD": 1.0, "VSS": 1.0, "OUT": 1.0}
VIA = 0.19
VIA_PAD = 0.29
GATE_BAR = 0.42
DEVICE_GAP = 0.5
GROUP_GAP = 2.0
WELL_GAP = 3.0
TAP_GAP = 0.8
CLEAR = 0.3
CHANNEL_MIN = 2.0
SPINE_GAP = 1.5

# Capacitor dimensions (um): Metal5 beyond the MIM, the row between two MIMs, half a TopMetal1 via stack.
# The row keeps a stack 1.64 um (TM1.b) from the other plate's TopMetal1, which the PCell draws 0.06 to
# 0.55 um inside the MIM depending on its size.
PLATE_MARGIN = 0.6
CAP_GAP = 5.0
STACK_HALF = 0.82

# Two MIMs with no via row between them are spaced by both Metal5 margins and the 0.6 um of M5.f, which
# also clears TM1.b between the plates. A via stack beside a plate keeps 0.24 um (M5.e) from its Metal5.
PLATE_GAP = 1.8
STACK_SPACE = 0.24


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


def wire_width(net):
    return WIDE.get(net, TRACK_WIDTH)


class Canvas:
    """Shapes, instances and wire ends of one band, in band coordinates"""

    def __init__(self):
        self.shapes = []
        self.instances = []
        self.ends = []
        self.wells = []

    def box(self, name, x1, y1, x2, y2):
        self.shapes.append((name, db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))))

    def place(self, cell, x, y):
        self.instances.append((cell, snap(x), snap(y), False))

    # Record where a wire leaves the band, upwards (+1) or downwards (-1)
    def end(self, net, x, y, width, side):
        self.ends.append((net, snap(x), snap(y), width, side))

    def flip(self):
        self.shapes = [(name, db.DBox(b.left, -b.top, b.right, -b.bottom)) for name, b in self.shapes]
        self.instances = [(cell, x, -y, not mirrored) for cell, x, y, mirrored in self.instances]
        self.ends = [(net, x, -y, width, -side) for net, x, y, width, side in self.ends]
        self.wells = [(net, x1, -y2, x2, -y1) for net, x1, y1, x2, y2 in self.wells]

    def transform(self, x, y, mirrored):
        return db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))

    def extent(self):
        found = db.DBox()
        for _, box in self.shapes:
            found += box
        for cell, x, y, mirrored in self.instances:
            found += cell.dbbox().transformed(self.transform(x, y, mirrored))
        return found

    def emit(self, dy):
        for name, box in self.shapes:
            top.shapes(layer[name]).insert(box.moved(0, dy))
        for cell, x, y, mirrored in self.instances:
            top.insert(db.DCellInstArray(cell.cell_index(), self.transform(x, snap(y + dy), mirrored)))


# Split device chunks into PCells that share diffusion
def kind(device):
    w, l, ng = SIZE[device]
    return TERMINALS[device][0], round(w / (ng * SPLIT.get(device, 1)), 4), l


def segments(chunks):
    """Flip each chunk of fingers so that as few PCells as possible are needed."""
    options = []
    for device, count in chunks:
        _, d, _, s, _ = TERMINALS[device]
        options.append([[(s, d)[i % 2] for i in range(count + 1)],
                        [(d, s)[i % 2] for i in range(count + 1)]])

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
            mos, width, length = kind(device)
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
        canvas.end(net, box.center().x + shift, box.top, box.width(), 1)

    # Join each run of gates on one net with a contacted poly bar
    poly_bottom = min(box.bottom for box in polys)
    contact_y = poly_bottom - 0.21
    start = 0
    while start < fingers:
        end = start
        while end + 1 < fingers and segment["gates"][end + 1] == segment["gates"][start]:
            end += 1
        net = segment["gates"][start]
        first, last = polys[start], polys[end]
        widen = max(0.0, 0.15 - first.width() / 2)
        canvas.box("GatPoly", first.left + shift - widen, poly_bottom - GATE_BAR,
                   last.right + shift + widen, poly_bottom)
        centers = [polys[i].center().x + shift for i in range(start, end + 1)]
        for cx in centers:
            canvas.box("Cont", cx - 0.08, contact_y - 0.08, cx + 0.08, contact_y + 0.08)
        canvas.box("Metal1", centers[0] - 0.13, contact_y - 0.13, centers[-1] + 0.13, contact_y + 0.13)

        # Tie a bar at either end to the strip beside it when they share a net, as dummies and diodes do
        if start == 0 and segment["strips"][0] == net:
            strip = strips[0].center().x + shift
            canvas.box("Metal1", strip - 0.08, contact_y - 0.13, centers[0], strips[0].bottom)
        elif end == fingers - 1 and segment["strips"][-1] == net:
            strip = strips[-1].center().x + shift
            canvas.box("Metal1", centers[-1], contact_y - 0.13, strip + 0.08, strips[-1].bottom)
        else:
            canvas.end(net, centers[len(centers) // 2], contact_y, 0.26, -1)
        start = end + 1
    return x + (right - left)


def draw_tap(canvas, mos, net, x, height):
    cell = pcell("ntap1" if mos == "pmos" else "ptap1", w="1u", l=um(height))
    canvas.place(cell, x, 0)
    canvas.end(net, x + 0.5, height - 0.18, 0.3, 1)
    return x + 1.0


def draw_resistor(canvas, name, x):
    w, l, _ = SIZE[name]
    _, bottom_net, top_net = TERMINALS[name]
    cell = pcell("rppd", w=um(w), l=um(l), b=0)
    canvas.place(cell, x + 0.2, 0)
    ends = boxes(cell, "Metal1")
    ends.sort(key=lambda box: box.bottom)
    canvas.end(bottom_net, x + 0.2 + ends[0].center().x, ends[0].center().y, ends[0].height(), -1)
    canvas.end(top_net, x + 0.2 + ends[-1].center().x, ends[-1].top, 0.3, 1)
    return x + w + 0.4


# Draw one group: devices of one body with their taps
def draw_group(canvas, group, x):
    if group.get("resistor"):
        return draw_resistor(canvas, group["resistor"], x)
    parts = segments(group["chunks"])
    mos = parts[0]["mos"]
    bodies = sorted({TERMINALS[device][4] for part in parts for device in part["devices"]})
    assert len(bodies) == 1, f"one body for each group, got {bodies}"
    body = group.get("well", bodies[0])
    height = max(1.0, max(part["width"] for part in parts))
    width = sum(len(p["gates"]) * (p["length"] + 0.38) + 0.3 for p in parts) + DEVICE_GAP * (len(parts) - 1)
    both_sides = group.get("taps", "both" if width > 12 else "left") == "both"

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


def fingers(name):
    return SIZE[name][2] * SPLIT.get(name, 1)


# One row of the pair: a device's quarter at each end, the other's half inside, a dummy at each end
def pair_row(outer, inner):
    quarter = fingers(outer) // 4
    return [("DP", 1), (outer, quarter), (inner, 2 * quarter), (outer, quarter), ("DP", 1)]


# One row of the mirror: half of each device, a dummy at each end
def mirror_row(first, second):
    return [("DN", 1), (first, fingers(first) // 2), (second, fingers(second) // 2), ("DN", 1)]


# A device's row with its replica inside
def with_replica(device, replica):
    assert kind(device) == kind(replica), f"{replica} must have the finger and L of {device}"
    half = fingers(device) // 2
    return [(device, half), (replica, fingers(replica)), (device, fingers(device) - half)]


# Strap the pair's n-well to its common source
PAIR_WELL = "TAIL"


# Whole devices side by side, in the order given
def whole(*devices):
    return [(device, fingers(device)) for device in devices]


# Arrange the bands, bottom to top. A flipped band has its gates on top. The lists "below" and
# "above" order a band's wires in the channel on that side, nearest the band first. MS1 and MS1T are
# placed beside the lower mirror row to leave the bottom band room for CNG next to the NG stack.
BANDS = [
    {"groups": [{"chunks": with_replica("MN", "MD3")},
                {"chunks": whole("MB2", "MB2T", "MD4T", "MD4", "CNG")}]},
    {"groups": [{"chunks": whole("MS3")},
                {"chunks": whole("M21")},
                {"chunks": whole("MCV1", "MCGN", "MCNG")},
                {"chunks": whole("MCGP", "MCPG")}]},
    {"flip": True,
     "groups": [{"chunks": mirror_row("M3", "M4"), "taps": "both"},
                {"chunks": whole("MS1", "MS1T")}]},
    {"groups": [{"chunks": mirror_row("M4", "M3"), "taps": "both"}]},
    {"flip": True, "pair": True, "below": ["TAIL", "D1", "V1"], "above": ["INN", "INP"],
     "groups": [{"chunks": pair_row("M1", "M2"), "well": PAIR_WELL, "taps": "both"}]},
    {"pair": True, "below": ["INP", "INN"], "above": ["TAIL", "V1", "D1"],
     "groups": [{"chunks": pair_row("M2", "M1"), "well": PAIR_WELL, "taps": "both"}]},
    {"groups": [{"chunks": whole("M0"), "taps": "both"},
                {"chunks": whole("M23A", "M22", "M23B", "M24")},
                {"resistor": "RZ"}]},
    {"groups": [{"chunks": whole("MS2", "MS2T")}]},
    {"groups": [{"chunks": with_replica("MP", "MD1")},
                {"chunks": whole("MB1")},
                {"chunks": whole("MD2")},
                {"chunks": whole("CPG")}]},
]
assert fingers("M1") == fingers("M2") and fingers("M1") % 4 == 0, "the pair needs equal finger counts of 4n"
assert fingers("M3") == fingers("M4") and fingers("M3") % 2 == 0, "the mirror needs equal, even finger counts"

# Spines beside the pair, in groups left to right, then the others at the right edge, left to right
PAIR_SPINES = [["INN", "INP"], ["D1", "V1"], ["TAIL"]]
SPINES = ["BPC", "BP", "BPS", "NM", "PM", "NG", "PG", "VSS", "OUT", "VDD", "GN", "GP", "X", "Z", "DG", "SLEEP"]

# Capacitors bottom to top, each with the side of its top-plate connection. A small capacitor takes its
# top plate to a via stack beside it, right of the plate.
CAPS = [("CB", "above"), ("CM1", "below"), ("CM2", "below"), ("CK", "beside")]

# Check that the bands and the capacitor stack hold every device of the netlist with all its fingers
drawn = {}
for band in BANDS:
    for group in band["groups"]:
        for device, count in group.get("chunks", []):
            drawn[device] = drawn.get(device, 0) + count
        if group.get("resistor"):
            drawn[group["resistor"]] = 1
drawn.pop("DP", None)
drawn.pop("DN", None)
wanted = {device: fingers(device) for device, terminals in TERMINALS.items()
          if terminals[0] in ("pmos", "nmos") and device not in ("DP", "DN")}
wanted.update({device: 1 for device, terminals in TERMINALS.items() if terminals[0] == "rppd"})
assert drawn == wanted, f"drawn fingers {drawn} against the netlist's {wanted}"
assert sorted(name for name, _ in CAPS) == sorted(device for device, terminals in TERMINALS.items()
                                                  if terminals[0] == "cmim"), "a capacitor is not stacked"

parser = argparse.ArgumentParser(description="Draw the hiprailbuffer core")
parser.add_argument("--gds", default=GDS, help="GDS to write")
args = parser.parse_args()

# Draw each band in its own coordinates
canvases = []
for number, band in enumerate(BANDS):
    canvas = Canvas()
    x = 0.0
    previous = None
    for group in band["groups"]:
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
    canvas.wells = merged
    for net, x1, y1, x2, y2 in merged:
        canvas.box("NWell", x1, y1, x2, y2)
    if band.get("flip"):
        canvas.flip()
    canvas.right = x
    canvases.append(canvas)
    print(f"band {number}: {x:.1f} um wide, {len(canvas.ends)} wire ends{', flipped' if band.get('flip') else ''}")


# Order one side's nets in a channel, from the band outward. OUT goes nearest the band with the supplies
# next to it, to keep the gate lines of the class-AB control off OUT's tracks.
def side_order(nets, near):
    first = [net for net in near + ["OUT", "VSS", "VDD"] if net in nets]
    return first + sorted(net for net in nets if net not in first)


# Stack the bands with a channel of tracks under, between and over them
tracks = []
offsets = []
edge = 0.0
for number in range(len(canvases) + 1):
    lower = canvases[number - 1] if number else None
    upper = canvases[number] if number < len(canvases) else None
    rising = [end for end in lower.ends if end[4] > 0] if lower else []
    falling = [end for end in upper.ends if end[4] < 0] if upper else []
    low_nets = side_order({end[0] for end in rising}, BANDS[number - 1].get("above", []) if lower else [])
    high_nets = side_order({end[0] for end in falling}, BANDS[number].get("below", []) if upper else [])[::-1]

    # Give each side its own tracks, sharing one where the two sides meet on one net
    lanes = [{"net": net, "low": [end for end in rising if end[0] == net], "high": []} for net in low_nets]
    for net in high_nets:
        ends = [end for end in falling if end[0] == net]
        if lanes and lanes[-1]["net"] == net and not lanes[-1]["high"] and net == high_nets[0]:
            lanes[-1]["high"] = ends
        else:
            lanes.append({"net": net, "low": [], "high": ends})

    start = edge
    edge += CLEAR
    for index, lane in enumerate(lanes):
        width = wire_width(lane["net"])
        center = edge + (TRACK_SPACE if index else 0) + width / 2
        edge = center + width / 2
        lane["y"] = snap(center)
        lane["ends"] = [(x, y + offsets[-1], w) for _, x, y, w, _ in lane["low"]]
        tracks.append(lane)
    edge += CLEAR
    if upper is None:
        break

    # Place the band above its channel
    extent = upper.extent()
    base = snap(max(edge, start + CHANNEL_MIN) - extent.bottom)
    for lane in lanes:
        lane["ends"] += [(x, y + base, w) for _, x, y, w, _ in lane["high"]]
    offsets.append(base)
    edge = extent.top + base
print(f"{len(tracks)} tracks in {len(canvases) + 1} channels")

for canvas, dy in zip(canvases, offsets):
    canvas.emit(dy)

# Choose the nets that leave their channel
cap_nets = [net for name, _ in CAPS for net in TERMINALS[name][1:]]
uses = {}
for track in tracks:
    uses[track["net"]] = uses.get(track["net"], 0) + 1
spined = sorted({net for net, count in uses.items() if count > 1} | set(cap_nets))
right = max(canvas.right for canvas in canvases)
pair_right = max(canvas.right for canvas, band in zip(canvases, BANDS) if band.get("pair"))

# Place the pair's spines side by side next to it, and the rest at the right edge
spine_x = {}
edge = pair_right + SPINE_GAP
for group in PAIR_SPINES:
    for net in group:
        if net in spined:
            spine_x[net] = snap(edge + wire_width(net) / 2)
            edge = spine_x[net] + wire_width(net) / 2 + SPINE_SPACE
    edge += SPINE_GAP
edge = max(edge, right + SPINE_GAP)
others = [net for net in SPINES if net in spined and net not in spine_x]
others += [net for net in spined if net not in spine_x and net not in others]
for net in others:
    spine_x[net] = snap(edge + wire_width(net) / 2)
    edge = spine_x[net] + wire_width(net) / 2 + SPINE_SPACE
print(f"{len(spine_x)} spines, array {edge - SPINE_SPACE:.1f} um wide")

# Draw tracks on Metal2 with their Metal1 drops
spine_y = {net: [] for net in spine_x}
labelled = set()
for track in tracks:
    net, ty = track["net"], track["y"]
    xs = [x for x, _, _ in track["ends"]]
    assert xs, f"track of {net} with no wire"
    x1, x2 = min(xs), max(xs)
    half = wire_width(net) / 2
    if net in spine_x:
        x1, x2 = min(x1, spine_x[net]), max(x2, spine_x[net])
        spine_y[net].append(ty)
    cap = max(0.25, half + 0.05)
    top.shapes(layer["Metal2"]).insert(db.DBox(snap(x1 - cap), snap(ty - half), snap(x2 + cap), snap(ty + half)))
    for x, y0, w in track["ends"]:
        low, high = sorted((y0, ty))
        top.shapes(layer["Metal1"]).insert(db.DBox(snap(x - w / 2), snap(low), snap(x + w / 2), snap(high)))

    # Land drops that meet on one track, from both sides, on one pad and via
    clusters = []
    for x in sorted(xs):
        if clusters and x - clusters[-1][-1] < VIA + 0.22 + 0.05:
            clusters[-1].append(x)
        else:
            clusters.append([x])
    for cluster in clusters:
        x = cluster[0]
        top.shapes(layer["Metal1"]).insert(db.DBox(snap(x - VIA_PAD / 2), snap(ty - VIA_PAD / 2),
                                                   snap(cluster[-1] + VIA_PAD / 2), snap(ty + VIA_PAD / 2)))
        top.shapes(layer["Via1"]).insert(db.DBox(snap(x - VIA / 2), snap(ty - VIA / 2),
                                                 snap(x + VIA / 2), snap(ty + VIA / 2)))
    if net in PORTS and net not in labelled:
        top.shapes(layer["Metal2.label"]).insert(db.DText(net, db.DTrans(snap(xs[0]), snap(ty))))
        labelled.add(net)
missing = set(PORTS) - labelled
assert not missing, f"ports with no track: {sorted(missing)}"

# Stack the capacitors over the array from its left edge, the row between two of them holding the top-plate vias
array_left = top.dbbox().left
array_bottom = min(track["y"] - wire_width(track["net"]) / 2 for track in tracks) - CLEAR
y = array_bottom + PLATE_MARGIN
placed = []
for index, (name, side) in enumerate(CAPS):
    if index:
        y += CAP_GAP if side == "below" or CAPS[index - 1][1] == "above" else PLATE_GAP
    w, l, _ = SIZE[name]
    placed.append((name, side, y, y + l))
    y += l
cap_left = snap(array_left + PLATE_MARGIN)
vias = []
for index, (name, side, y1, y2) in enumerate(placed):
    w, l, _ = SIZE[name]
    _, top_net, bottom_net = TERMINALS[name]
    middle = snap((y1 + y2) / 2)
    top_stack = pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    bottom_stack = pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)

    # Set a small capacitor's right edge by the top-plate stack beside it
    left = cap_left
    if side == "beside":
        pad = boxes(top_stack, "Metal5")[0]
        left = snap(spine_x[top_net] + pad.left - STACK_SPACE - PLATE_MARGIN - w)
        assert left >= cap_left, f"{name} does not fit left of the spine of {top_net}"
    cell = pcell("cmim", w=um(w), l=um(l))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left, y1)))

    plate = boxes(cell, "TopMetal1")[0].moved(left, y1)
    for net in (bottom_net,) if side == "beside" else (top_net, bottom_net):
        inside = plate.left + STACK_HALF <= spine_x[net] <= plate.right - STACK_HALF
        assert inside, f"{name} does not reach the spine of {net}"

    # Take the bottom plate down to its spine under the plate
    top.insert(db.DCellInstArray(bottom_stack.cell_index(), db.DTrans(spine_x[bottom_net], middle)))
    spine_y[bottom_net].append(middle)

    # Take the top plate across to the stack beside it
    x = spine_x[top_net]
    if side == "beside":
        top.insert(db.DCellInstArray(top_stack.cell_index(), db.DTrans(x, middle)))
        top.shapes(layer["TopMetal1"]).insert(db.DBox(plate.right - 1.0, middle - STACK_HALF, x, middle + STACK_HALF))
        spine_y[top_net].append(middle)
        print(f"{name}: {w:g} x {l:g} um at x {left:.1f}, y {y1:.1f}, {top_net} on top, {bottom_net} below")
        continue

    # Take the top plate from the row beside it down to its spine
    assert (side == "above" and index + 1 < len(placed)) or (side == "below" and index > 0), name
    row = snap(y2 + CAP_GAP / 2 if side == "above" else y1 - CAP_GAP / 2)
    top.insert(db.DCellInstArray(top_stack.cell_index(), db.DTrans(x, row)))
    reach = plate.top - 1.0 if side == "above" else plate.bottom + 1.0
    top.shapes(layer["TopMetal1"]).insert(db.DBox(x - STACK_HALF, min(row, reach), x + STACK_HALF, max(row, reach)))
    spine_y[top_net].append(row)
    for other, other_row in vias:
        assert other_row != row or abs(spine_x[other] - x) >= 4 * STACK_HALF, f"{top_net} and {other} vias too close"
    vias.append((top_net, row))
    print(f"{name}: {w:g} x {l:g} um at y {y1:.1f}, {top_net} on top, {bottom_net} below")

# Draw the spines on Metal3 with Via2 at each track
for net in sorted(spine_y):
    x, half, ys = spine_x[net], wire_width(net) / 2, spine_y[net]
    top.shapes(layer["Metal3"]).insert(db.DBox(x - half, min(ys) - half - 0.2, x + half, max(ys) + half + 0.2))
for track in tracks:
    net, ty = track["net"], track["y"]
    if net not in spine_x:
        continue
    x = spine_x[net]
    steps = [-0.205, 0.205] if wire_width(net) >= 1.0 else [0.0]
    for dx in steps:
        for dy in steps:
            top.shapes(layer["Via2"]).insert(db.DBox(snap(x + dx - VIA / 2), snap(ty + dy - VIA / 2),
                                                     snap(x + dx + VIA / 2), snap(ty + dy + VIA / 2)))

# Replace the kit's PCell variants by static copies named after the macro. GDS has one cell namespace, so
# a bare "cmim" or "nmos$3" would merge with another macro's cell of that name on the chip.
counts = {}
for (name, _), variant in pcells.items():
    counts[name] = counts.get(name, 0) + 1
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    for parent in list(variant.each_parent_inst()):
        parent.child_inst().cell_index = static.cell_index()
    layout.delete_cell(variant.cell_index())
    static.name = f"{CORE}_{name}_{counts[name]}"
foreign = [cell.name for cell in layout.each_cell()
           if cell.cell_index() != top.cell_index() and (cell.is_proxy() or not cell.name.startswith(CORE + "_"))]
assert not foreign, f"cells without the macro's prefix: {foreign}"

# Write the GDS without timestamps, so that two builds compare by hash
os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(args.gds, options)
box = top.dbbox()
print(f"wrote {os.path.relpath(args.gds, ROOT)}: {box.width():.1f} x {box.height():.1f} um")
