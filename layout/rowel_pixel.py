"""ROWEL pixel layout: writes build/gds/rowel_pixel.gds, one tile of the array, from the kit's PCells."""
import os
import sys

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [PDK, os.path.join(PDK, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)


# Device sizes of cells/rowel_pixel.spice and cells/rowel_ota.spice: (PCell, w, l, fingers)
SIZES = {
    # OTA
    "MT": ("pmosHV", 12, 4, 1),
    "M1": ("pmosHV", 40, 1, 4),
    "M2": ("pmosHV", 40, 1, 4),
    "MN1": ("nmosHV", 3, 13.5, 2),
    "MN2": ("nmosHV", 3, 13.5, 2),
    "MC1": ("nmosHV", 4, 2, 2),
    "MC2": ("nmosHV", 4, 2, 2),
    "MP1": ("pmosHV", 4.5, 3, 2),
    "MP2": ("pmosHV", 4.5, 3, 2),
    "MPC1": ("pmosHV", 8, 1, 2),
    "MPC2": ("pmosHV", 8, 1, 2),
    # range switches
    "RS": ("pmosHV", 1, 0.5, 1),
    "RP": ("nmosHV", 0.5, 0.6, 1),
    # reset T-switch
    "R1N": ("nmosHV", 0.3, 0.6, 1),
    "R1P": ("pmosHV", 0.5, 0.5, 1),
    "D1N": ("nmosHV", 0.35, 0.6, 1),
    "D1P": ("pmosHV", 0.65, 0.5, 1),
    "R2N": ("nmosHV", 0.3, 0.6, 1),
    "R2P": ("pmosHV", 1, 0.5, 1),
    "KN": ("nmosHV", 0.3, 0.6, 1),
    "KP": ("pmosHV", 0.3, 0.5, 1),
    # sample and hold, follower, select
    "SN": ("nmosHV", 0.6, 0.6, 1),
    "SP": ("pmosHV", 0.6, 0.5, 1),
    "SF": ("nmosHV", 4, 1, 1),
    "SEL": ("nmosHV", 2, 0.6, 1),
    "XHR": ("nmosHV", 0.3, 0.6, 1),
    # hold MOS capacitor
    "CM": ("nmosHV", 9, 13.3, 1),
}
UNIT = 1.24     # integration and test capacitor unit, w = l

PITCH = 30.0
OUT = "build/gds/rowel_pixel.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rowel_pixel")
drawn = {}      # (layer, net) -> Region, for the fill and its ties


def um(value):
    return int(round(value * 200)) * 5


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x0, y0, x1, y1, net=None):
    box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
    top.shapes(layer(name)).insert(box)
    if net:
        drawn.setdefault((name, net), db.Region()).insert(box)
    return box


def wire(name, points, net, width=0.2):
    """Manhattan wire through the given points."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, net)


def label(name, x, y, text):
    top.shapes(layout.layer(*TEXT[name])).insert(db.Text(text, db.Trans(um(x), um(y))))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    return cell


def via(x, y, bottom, upper, net, tall=False):
    """Via stack from one metal up to another, with its pads noted by net."""
    cell = pcell("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}, x, y)
    for name in METALS[METALS.index(bottom):METALS.index(upper) + 1]:
        region = db.Region(cell.begin_shapes_rec(layer(name))).moved(um(x), um(y))
        drawn.setdefault((name, net), db.Region()).insert(region)
        if name not in (bottom, upper, "Metal1", "Metal5"):
            rect(name, x - 0.19, y - 0.19, x + 0.19, y + 0.19, net)   # minimum area
    if tall:    # minimum area on a short strip
        rect("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16, net)


class Mos:
    """One PCell transistor (or a pair sharing one PCell) with its strips and gate fingers."""

    def __init__(self, names, x, y, strips, share=1):
        kind, w, l, ng = SIZES[names[0]]
        width = sum(SIZES[n][1] for n in names) / share
        fingers = round(sum(SIZES[n][3] for n in names) / share)
        for n in names:
            assert SIZES[n][0] == kind and SIZES[n][2] == l and SIZES[n][1] / SIZES[n][3] == w / ng, n
        self.cell = pcell(kind, {"w": f"{width:g}u", "l": f"{l:g}u", "ng": str(fingers)}, x, y)
        self.x, self.y = x, y
        self.strip_nets = strips
        metal = db.Region(self.cell.begin_shapes_rec(layer("Metal1"))).merged()
        self.strips = sorted((b.left + b.right) / 2000 + x for b in (p.bbox() for p in metal.each()))
        poly = db.Region(self.cell.begin_shapes_rec(layer("GatPoly"))).merged()
        self.fingers = sorted((p.bbox().left / 1000 + x, p.bbox().right / 1000 + x) for p in poly.each())
        active = db.Region(self.cell.begin_shapes_rec(layer("Activ"))).bbox()
        self.x1 = active.right / 1000 + x
        self.top = active.top / 1000 + y
        assert len(strips) == len(self.strips), (names, self.strips)
        for sx, net in zip(self.strips, strips):
            drawn.setdefault(("Metal1", net), db.Region()).insert(
                db.Box(um(sx - 0.08), um(y), um(sx + 0.08), um(self.top)))

    def strip(self, index):
        return self.strips[index]

    def gate(self, fingers, net, below=False, reach=None, lift=0.0):
        """Poly bar over the chosen fingers, above the device or below it, with one contact on each
        finger and a Metal1 bar that reach stretches sideways to that x. Returns the via centre y."""
        edge = self.y if below else self.top
        sign = -1 if below else 1
        left, right = self.fingers[fingers[0]][0], self.fingers[fingers[-1]][1]
        rect("GatPoly", left, edge + sign * 0.07, right, edge + sign * 0.37)
        centres = [(self.fingers[f][0] + self.fingers[f][1]) / 2 for f in fingers]
        for cx in centres:
            cx = round(cx * 200) / 200
            rect("Cont", cx - 0.08, edge + sign * 0.14, cx + 0.08, edge + sign * 0.30)
            rect("Metal1", cx - 0.13, edge + sign * 0.14, cx + 0.13, edge + sign * (0.30 + lift), net)
        if reach == "none":     # contact pad only, widened for its minimum area
            rect("Metal1", centres[0] - 0.15, edge + sign * 0.14, centres[0] + 0.15, edge + sign * (0.30 + lift), net)
            return edge + sign * (0.26 + lift)
        x0, x1 = centres[0], centres[-1]
        if reach is not None:
            x0, x1 = min(x0, reach - 0.145), max(x1, reach + 0.145)
        if x1 - x0 < 0.6:
            x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
        rect("Metal1", x0, edge + sign * (0.20 + lift), x1, edge + sign * (0.36 + lift), net)
        return edge + sign * (0.26 + lift)


def shared_gate(lower, upper, fingers, net, contacts=None):
    """Poly bar between two stacked devices whose gates are joined, contacts away from the strips."""
    y0, y1 = lower.top + 0.07, upper.y - 0.07
    yc = (lower.top + upper.y) / 2
    left, right = lower.fingers[fingers[0]][0], lower.fingers[fingers[-1]][1]
    rect("GatPoly", left, y0, right, max(y1, y0 + 0.30))
    reach = contacts or fingers
    x0, x1 = lower.fingers[reach[0]][0] + 0.35, lower.fingers[reach[-1]][1] - 0.35
    count = max(1, int((x1 - x0) / 1.0))
    for k in range(count + 1):
        cx = round((x0 + (x1 - x0) * k / max(count, 1)) * 200) / 200
        rect("Cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
    rect("Metal1", x0 - 0.13, yc - 0.08, x1 + 0.13, yc + 0.08, net)
    return yc


# Metal fill: fingers at minimum width and space, at right angles from one layer to the next, each
# finger on hold or on vss. Fingers of one net are tied by vias where they cross, and to the net's
# drawn wiring where they cross it; a finger that reaches neither is dropped.
FILL = {"Metal1": ("x", 0.25, 0.18), "Metal2": ("y", 0.20, 0.21), "Metal3": ("x", 0.20, 0.21),
        "Metal4": ("y", 0.24, 0.21), "Metal5": ("x", 0.20, 0.21)}
# Fill vias stand at least 0.23 um apart (Vn.b); they are too sparse to form an array (Vn.b1)
VIA_SIZE, VIA_SPACE = 0.19, 0.23


def region(name):
    return db.Region(top.begin_shapes_rec(layer(name))).merged()


def tiled(shapes):
    """The shapes with the neighbouring tiles' copies, since fill must clear those too."""
    around = shapes.dup()
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (1, -1), (-1, 1), (-1, -1)):
        around += shapes.moved(um(dx * PITCH), um(dy * PITCH))
    return around


def fingers(name, free, zone):
    """Hold and vss fingers of one layer inside free, hold only inside zone."""
    axis, width, space = FILL[name]
    pitch = width + space
    hold, vss = db.Region(), db.Region()
    for k in range(int((PITCH - space) / pitch)):
        low = space / 2 + k * pitch
        if axis == "x":
            track = db.Box(0, um(low), um(PITCH), um(low + width))
        else:
            track = db.Box(um(low), 0, um(low + width), um(PITCH))
        if k % 2 == 0:
            hold.insert(track)
        else:
            vss.insert(track)
    on_hold = hold & free & zone
    on_vss = (vss & free & zone.sized(um(space)))
    # outside the hold zone every track is vss, drawn wider for the density minimum
    wide_width, wide_space = min(width + 0.1, 0.29 if name == "Metal1" else 0.38), space
    outside = free - zone.sized(um(2 * space + width))
    wide_tracks = db.Region()
    for k in range(int((PITCH - wide_space) / (wide_width + wide_space))):
        low = wide_space / 2 + k * (wide_width + wide_space)
        if axis == "x":
            wide_tracks.insert(db.Box(0, um(low), um(PITCH), um(low + wide_width)))
        else:
            wide_tracks.insert(db.Box(um(low), 0, um(low + wide_width), um(PITCH)))
    on_vss += wide_tracks & outside
    trim = um(width / 2) - 1
    shortest = um(max(0.6, 0.16 / width))     # minimum area (M1.d, Mn.d)
    result = []
    for pieces in (on_hold, on_vss):
        pieces = pieces.merged()
        if axis == "x":
            pieces = pieces.sized(0, -trim, 2).sized(0, trim, 2).with_bbox_width(shortest, um(100), False)
        else:
            pieces = pieces.sized(-trim, 0, 2).sized(trim, 0, 2).with_bbox_height(shortest, um(100), False)
        result.append(pieces.merged())
    return result


def enclosed(box, shapes, along_x, along_y):
    return (db.Region(box.enlarged(um(along_x), um(along_y))) - shapes).is_empty()


ENCLOSURE = {"x": (0.05, 0.005), "y": (0.005, 0.05), None: (0.05, 0.05)}


def via_spots(lower, upper, lower_axis, upper_axis):
    """Via boxes where lower and upper shapes cross with room for the via's enclosures."""
    half = um(VIA_SIZE / 2)
    spots = []
    for spot in (lower & upper).each():
        centre = spot.bbox().center()
        x, y = round(centre.x / 5) * 5, round(centre.y / 5) * 5
        box = db.Box(x - half, y - half, x + half, y + half)
        def fits(shapes, axis):
            if axis is None:    # drawn wiring of either direction
                return enclosed(box, shapes, 0.05, 0.005) or enclosed(box, shapes, 0.005, 0.05)
            return enclosed(box, shapes, *ENCLOSURE[axis])
        if fits(lower, lower_axis) and fits(upper, upper_axis):
            spots.append(box)
    return spots


class ViaLayer:
    """Vias of one layer kept VIA_SPACE apart."""

    def __init__(self):
        self.boxes, self.grid = [], {}

    def add(self, box):
        key = (box.center().x // 1000, box.center().y // 1000)
        guard = box.enlarged(um(VIA_SPACE) - 1, um(VIA_SPACE) - 1)
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                if any(guard.overlaps(other) for other in self.grid.get((key[0] + dx, key[1] + dy), [])):
                    return False
        self.grid.setdefault(key, []).append(box)
        self.boxes.append(box)
        return True


def metal_fill(hold_zones, keep_clear):
    """Fills every layer of FILL and returns the fill shapes by (layer, net)."""
    names = list(FILL)
    pieces = {}
    for name in names:
        existing = region(name)
        wide = existing.sized(-um(5)).sized(um(5))
        clear = 0.25       # Mn.e and M5.e ask 0.24 beside wider lines
        blocked = tiled(existing).sized(um(clear)) + tiled(wide).sized(um(0.65)) + keep_clear.get(name, db.Region())
        # 0.15 um from the tile's edges, so that the fill of neighbouring tiles never meets
        free = db.Region(db.Box(um(0.15), um(0.15), um(PITCH - 0.15), um(PITCH - 0.15))) - blocked
        for net, shapes in zip(("hold", "vss"), fingers(name, free, hold_zones.get(name, db.Region()))):
            boxes = []
            for piece in shapes.each():
                if piece.is_box():
                    boxes.append(piece.bbox())
                    continue
                # a stepped end: keep the parts that have the finger's whole width
                for part in piece.decompose_trapezoids():
                    box = part.bbox()
                    if min(box.width(), box.height()) >= um(FILL[name][1]) - 1 and \
                            max(box.width(), box.height()) >= um(0.8):
                        boxes.append(box)
            pieces[(name, net)] = boxes

    # candidate vias between crossing fingers of one net, and onto the net's drawn wiring
    links = {}
    anchors = []
    for lower, upper in zip(names, names[1:]):
        for net in ("hold", "vss"):
            up_boxes = pieces[(upper, net)]
            up_region = db.Region(up_boxes)
            for a, box in enumerate(pieces[(lower, net)]):
                for spot in via_spots(db.Region(box), up_region, FILL[lower][0], FILL[upper][0]):
                    b = next(k for k, other in enumerate(up_boxes) if other.contains(spot.center()))
                    links.setdefault((lower, net, a), []).append((upper, spot, (upper, net, b)))
                    links.setdefault((upper, net, b), []).append((upper, spot, (lower, net, a)))
            for this, other, axis in ((upper, lower, FILL[upper][0]), (lower, upper, FILL[lower][0])):
                wiring = drawn.get((other, net), db.Region()).merged()
                for k, box in enumerate(pieces[(this, net)]):
                    pair = (wiring, db.Region(box)) if other == lower else (db.Region(box), wiring)
                    axes = (None, axis) if other == lower else (axis, None)
                    for spot in via_spots(*pair, *axes):
                        anchors.append((upper, spot, (this, net, k)))

    # The hold lattice takes its vias first: its crossings are sparse, and vss has many to choose from
    vias = {name: ViaLayer() for name in names[1:]}
    connected = set()
    for net in ("hold", "vss"):
        queue = []
        for via_layer, spot, piece in anchors:
            if piece[1] == net and piece not in connected and vias[via_layer].add(spot):
                connected.add(piece)
                queue.append(piece)
        while queue:
            piece = queue.pop(0)
            for via_layer, spot, other in links.get(piece, []):
                if other not in connected and vias[via_layer].add(spot):
                    connected.add(other)
                    queue.append(other)

    # A piece that no via reaches is joined by a short bridge to a vss finger beside it that is
    # tied, and becomes vss; what is still loose is dropped, since floating fill would leave
    # nodes with no DC path in the extracted netlist.
    tied = {name: [pieces[(name, "vss")][k] for (layer_name, net, k) in sorted(connected)
                   if layer_name == name and net == "vss"] for name in names}
    loose = {name: [pieces[(name, net)][k] for net in ("hold", "vss") for k in range(len(pieces[(name, net)]))
                    if (name, net, k) not in connected] for name in names}
    bridges = {name: [] for name in names}
    for name in names:
        axis, width, space = FILL[name]
        gap_low, gap_high = um(space) - 2, um(space) + 2
        growing = True
        while growing:
            growing = False
            for box in list(loose[name]):
                for other in tied[name]:
                    if axis == "x":
                        gap = max(other.bottom - box.top, box.bottom - other.top)
                        low, high = max(box.left, other.left), min(box.right, other.right)
                    else:
                        gap = max(other.left - box.right, box.left - other.right)
                        low, high = max(box.bottom, other.bottom), min(box.top, other.top)
                    if gap_low <= gap <= gap_high and high - low >= um(0.6):
                        middle = (low + high) // 2 // 5 * 5
                        if axis == "x":
                            bridge = db.Box(middle - um(0.15), min(box.top, other.top), middle + um(0.15),
                                            max(box.bottom, other.bottom))
                        else:
                            bridge = db.Box(min(box.right, other.right), middle - um(0.15),
                                            max(box.left, other.left), middle + um(0.15))
                        bridges[name].append(bridge)
                        tied[name].append(box)
                        loose[name].remove(box)
                        growing = True
                        break
    result = {}
    for (name, net), boxes in pieces.items():
        for k, box in enumerate(boxes):
            if (name, net, k) in connected:
                result.setdefault((name, net), db.Region()).insert(box)
    for name in names:
        joined = [box for box in tied[name] if box not in
                  [pieces[(name, "vss")][k] for (layer_name, net, k) in sorted(connected) if layer_name == name and net == "vss"]]
        result.setdefault((name, "vss"), db.Region()).insert(db.Region(joined + bridges[name]))
    for (name, net), shapes in result.items():
        top.shapes(layer(name)).insert(shapes)
        drawn.setdefault((name, net), db.Region()).insert(shapes)
    for name, via_layer in vias.items():
        for box in via_layer.boxes:
            top.shapes(layer(VIA_BELOW[name])).insert(box)
    return result


VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}


# Floor plan, bottom to top on the left: the hold MOS capacitor, four rows of folding sinks
# with the NMOS cascodes beside them, then the PMOS band (input pair, mirror quad, PMOS
# cascodes) and the capacitor row above the mirror. On the right: the tail over the bottom
# half, the follower and select above it, and the switch columns (NMOS, a channel of lines,
# PMOS) with the input-side PMOS in a VREF island at the top.

# Hold MOS capacitor, gate contacts above it and its source and drain joined below, so that
# vss metal rather than the hold node faces the input gate of the pixel below
CM = Mos(["CM"], 1.5, 0.6, ["vss", "vss"])

# Folding sinks as four rows, A B B A from the bottom: MN1, MN2, MN2, MN1
SINK_ROWS = 4
sink_y = 10.72
sinks = []
for k, name in enumerate(["MN1", "MN2", "MN2", "MN1"]):
    y = sink_y + k * (SIZES[name][1] / 2 + 0.44)
    sinks.append(Mos([name], 1.5, y, ["vss", "fold1" if name == "MN1" else "fold2"], share=2))
for lower, upper in zip(sinks, sinks[1:]):
    vbn_y = shared_gate(lower, upper, [0], "vbn")
MC1 = Mos(["MC1"], sinks[0].x1 + 0.5, sinks[0].y, ["fold1", "mirror", "fold1"])
MC2 = Mos(["MC2"], MC1.x, MC1.top + 0.44, ["fold2", "ctia", "fold2"])
vbnc_y = shared_gate(MC1, MC2, [0, 1], "vbnc", contacts=[0])

# PMOS band in the vdd well
well_y = sinks[-1].top + 0.62
row4 = well_y + 0.62
# Input pair as A A B B B B A A, so that a gradient along the row reaches both devices alike
M12 = Mos(["M1", "M2"], 1.25, row4, ["tail", "fold1", "tail", "fold2", "tail", "fold2", "tail", "fold1", "tail"])
# Mirror as a crossed quad: half of each device in each row, the lower row MP1 then MP2
MPA = Mos(["MP1", "MP2"], M12.x1 + 0.3, row4, ["top1", "vdd", "top2"], share=2)
MP = Mos(["MP2", "MP1"], MPA.x, MPA.top + 0.44, ["top2", "vdd", "top1"], share=2)
row5 = MP.top + 0.75
MPC1 = Mos(["MPC1"], MP.x, row5, ["top1", "mirror", "top1"])
MPC2 = Mos(["MPC2"], MPC1.x1 + 0.3, row5, ["top2", "ctia", "top2"])
top_tap = (MPC2.x1 + 0.6, row5 + 0.5)
well_top = M12.top + 0.62
well_right = top_tap[0] + 1.62

# Tail in a vdd well of its own, bottom right
MT = Mos(["MT"], 22.96, 1.0, ["tail", "vdd"])
tail_tap = (MT.x1 + 0.66, 4.5)
tail_well_top = MT.top + 0.62

# Follower above the tail's well, the select device turned above it on the source strip's column
SF = Mos(["SF"], well_right + 0.97, tail_well_top + 0.68, ["vdd", "source"])
SEL = Mos(["SEL"], SF.strip(1) + 0.15 - (SIZES["SEL"][2] + 0.68), SF.top + 0.75, ["out", "source"])

# Switch columns: NMOS on the left, PMOS on the right, the intrst and intrst_b lines between
nmos_x = 25.0
pmos_x = PITCH - 0.62 - 1.46
column_y = tail_well_top + 0.68
XHR = Mos(["XHR"], nmos_x, column_y, ["hold", "vhr"])
SN = Mos(["SN"], nmos_x, XHR.top + 0.8, ["hold", "ctia"])
SP = Mos(["SP"], pmos_x, SN.y, ["ctia", "hold"])
RP = Mos(["RP"], nmos_x, max(SN.top, SP.top) + 0.8, ["vref", "cb"])
RS = Mos(["RS"], pmos_x, RP.y, ["cb", "ctia"])
KN = Mos(["KN"], nmos_x, max(RP.top, RS.top) + 0.75, ["vref", "mid"])
KP = Mos(["KP"], pmos_x, KN.y, ["mid", "vref"])
R2N = Mos(["R2N"], nmos_x, max(KN.top, KP.top) + 0.75, ["ctia", "mid"])
R2P = Mos(["R2P"], pmos_x, R2N.y, ["mid", "ctia"])
R1N = Mos(["R1N"], nmos_x, R2N.top + 1.3, ["in", "mid"])
D1N = Mos(["D1N"], nmos_x, R1N.top + 1.15, ["in", "in"])
column_well_top = R2P.top + 0.62
island_y = column_well_top + 1.8
R1P = Mos(["R1P"], pmos_x, island_y + 0.62, ["mid", "in"])
D1P = Mos(["D1P"], pmos_x, R1P.top + 0.75, ["in", "in"])
vref_tap = (pmos_x + 0.12, D1P.top + 0.75)
for tap in (tail_tap, top_tap, vref_tap):
    pcell("ntap1", {"w": "1u", "l": "1u"}, *tap)

# Wells: vdd over the PMOS band, the tail and the PMOS column (one well with the tail's),
# VREF over the input-side PMOS. Every well keeps 0.35 um from the tile's edges, so that wells
# and ties of neighbouring tiles stay 0.62 um apart (NW.b, NW.f1).
well_edge = 0.35
rect("NWell", M12.x - 0.62, well_y, well_right, well_top)
rect("NWell", MT.x - 0.62, well_edge, PITCH - well_edge, tail_well_top)
rect("NWell", pmos_x - 0.62, tail_well_top - 0.1, PITCH - well_edge, column_well_top)
rect("NWell", pmos_x - 0.62, island_y, PITCH - well_edge, vref_tap[1] + 1.24)

# Substrate ties: the left column for the sinks and the capacitor, one by the follower
ties = [(0.35, y) for y in (sinks[0].y, sinks[1].y + 0.3, sinks[2].y + 0.3, sinks[3].y)]
ties += [(0.35, y) for y in (CM.y + 1.0, CM.y + 4.5, CM.y + 8.0)]
sub_tap = (nmos_x, D1N.top + 0.7)
for tx, ty in ties + [sub_tap]:
    pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, tx, ty)

# Gates
hold_cap_y = CM.gate([0], "hold")
rect("Metal1", CM.fingers[0][0] + 0.3, hold_cap_y - 0.06, CM.fingers[0][1] - 0.3, hold_cap_y + 0.1, "hold")
# Spines of the hold fingers: vertical hold wires on Metal2 and Metal4 from the capacitor's gate,
# which the horizontal fingers of Metal1, Metal3 and Metal5 cross and tie to
hold_spines = (4.0, 7.0, 12.0)
for x in hold_spines:
    via(x, hold_cap_y, "Metal1", "Metal5", "hold")
    rect("Metal5", x - 0.2, hold_cap_y - 0.2, x + 0.2, hold_cap_y + 0.2, "hold")
    rect("Metal2", x - 0.1, CM.y + 0.5, x + 0.1, sinks[2].top - 0.3, "hold")
    rect("Metal4", x - 0.1, CM.y + 0.5, x + 0.1, sinks[-1].top - 0.3, "hold")
vbp_y = MT.gate([0], "vbp")
vref_gate_y = M12.gate([0, 1], "vref", below=True, reach=sum(M12.fingers[6]) / 2)
M12.gate([6, 7], "vref", below=True)
in_gate_y = M12.gate([2, 3, 4, 5], "in")
mirror_gate_y = shared_gate(MPA, MP, [0, 1], "mirror", contacts=[0])
rect("Metal1", MP.strip(1) - 0.08, MPA.top - 0.1, MP.strip(1) + 0.08, MP.y + 0.1, "vdd")
vbpc_y = MPC1.gate([0, 1], "vbpc")
rect("GatPoly", MPC1.fingers[1][1], vbpc_y - 0.16, MPC2.fingers[0][0], vbpc_y + 0.24)
MPC2.gate([0, 1], "vbpc", reach=MPC2.x1 + 0.6)
hold_gate_y = SF.gate([0], "hold", below=True)
sel_y = SEL.gate([0], "sel")

# Gate taps: the intrst and intrst_b lines run between the columns, the NMOS gates of the
# horizontal lines reach left of their column and the PMOS ones right of theirs
intrst_b_x, intrst_x = pmos_x - 1.2, pmos_x - 0.5
tap_left, tap_right = nmos_x - 0.5, PITCH - 0.45
hrst_y = XHR.gate([0], "hrst", below=True, reach=tap_left)
sh_y = SN.gate([0], "sh", below=True, reach=tap_left)
sh_b_y = SP.gate([0], "sh_b", reach=tap_right)
range5_n = RP.gate([0], "range5", below=True, reach=tap_left)
range5_p = RS.gate([0], "range5", reach=tap_right)
kn_y = KN.gate([0], "intrst_b", reach=intrst_b_x)
kp_y = KP.gate([0], "intrst", reach=intrst_x)
r2n_y = R2N.gate([0], "intrst", reach=intrst_x)
r2p_y = R2P.gate([0], "intrst_b", reach=intrst_b_x)
r1n_y = R1N.gate([0], "intrst", reach=intrst_x)
d1n_y = D1N.gate([0], "intrst_b", below=True, reach=intrst_b_x)
r1p_y = R1P.gate([0], "intrst_b", below=True, reach=intrst_b_x)
d1p_y = D1P.gate([0], "intrst", reach=intrst_x)

# Metal1 joins
# vss: capacitor strips, sink sources, the left ties
rect("Metal1", 0.44, CM.y, 1.73, sinks[-1].top, "vss")
rect("Metal1", CM.x, CM.y - 0.15, CM.x1, CM.y + 0.15, "vss")
# sinks: the middle rows share a drain strip, the outer rows reach their cascode on Metal1
rect("Metal1", sinks[1].strip(1) - 0.08, sinks[1].y, sinks[1].strip(1) + 0.08, sinks[2].top, "fold2")
for sink, casc in ((sinks[0], MC1), (sinks[1], MC2)):
    link = sink.y + 0.75
    rect("Metal1", sink.strip(1), link - 0.15, casc.strip(0), link + 0.15, sink.strip_nets[1])
# switch columns: inner strips joined across the channel, the middle node's column
rect("Metal1", SN.strip(1), SN.y + 0.2, SP.strip(0), SN.y + 0.4, "ctia")
rect("Metal1", RP.strip(1), RP.y + 0.1, RS.strip(0), RP.y + 0.3, "cb")
for dev, partner in ((KN, KP), (R2N, R2P)):
    rect("Metal1", dev.strip(1), dev.y + 0.05, partner.strip(0), dev.y + 0.25, "mid")
rect("Metal1", RP.strip(0) - 0.08, RP.y, RP.strip(0) + 0.08, KN.top, "vref")
rect("Metal1", SF.strip(1) - 0.08, SF.top, SF.strip(1) + 0.08, SEL.y, "source")
# input side: reset and dummy strips
rect("Metal1", R1N.strip(0) - 0.08, R1N.y, R1N.strip(0) + 0.08, D1N.top, "in")
rect("Metal1", D1N.strip(0) - 0.08, D1N.top - 0.16, D1N.strip(1) + 0.08, D1N.top + 0.06, "in")
rect("Metal1", R1P.strip(1) - 0.08, R1P.y, R1P.strip(1) + 0.08, D1P.y + 0.2, "in")
rect("Metal1", R1P.strip(1) - 0.08, D1P.y + 0.04, D1P.strip(1) + 0.08, D1P.y + 0.2, "in")
# tail, vdd
rect("Metal1", MT.strip(1) - 0.15, tail_tap[1] + 0.35, tail_tap[0] + 0.5, tail_tap[1] + 0.65, "vdd")

# top1 and top2: the quad's crossings, top1 on Metal3, top2 on Metal2
top1_y, top2_y = MP.y + 1.33, MP.y + 0.63
for x, y in ((MPA.strip(0), MPA.y + 0.62), (MP.strip(2), top1_y), (MPC1.strip(0), MPC1.y + 0.7)):
    via(x, y, "Metal1", "Metal3", "top1")
wire("Metal3", [(MPA.strip(0), MPA.y + 0.62), (MPC1.strip(0), MPC1.y + 0.7)], "top1")
wire("Metal3", [(MPA.strip(0), top1_y), (MP.strip(2), top1_y)], "top1")
via(MP.strip(0), top2_y, "Metal1", "Metal2", "top2")
via(MPA.strip(2), MPA.y + 0.92, "Metal1", "Metal2", "top2")
wire("Metal2", [(MP.strip(0), top2_y), (MPA.strip(2), top2_y), (MPA.strip(2), MPA.y + 0.92)], "top2")
wire("Metal2", [(MPC2.strip(2), top2_y), (MPC2.strip(2), MPC2.y + 2.5)], "top2")
for dev, net, y in ((MPC1, "top1", MPC1.y + 3.1), (MPC2, "top2", MPC2.y + 2.5)):
    for k in (0, 2):
        via(dev.strip(k), y, "Metal1", "Metal2", net)
    wire("Metal2", [(dev.strip(0), y), (dev.strip(2), y)], net)
# mirror gate to the PMOS cascode's drain
rect("Metal1", MPC1.strip(1) - 0.08, mirror_gate_y, MPC1.strip(1) + 0.08, MPC1.y + 0.3, "mirror")
# pair sources and drains on Metal2
tail_y, fold_y = row4 + 0.6, row4 + 2.6
for k in (0, 2, 4, 6, 8):
    via(M12.strip(k), tail_y, "Metal1", "Metal2", "tail")
wire("Metal2", [(M12.strip(0), tail_y), (M12.strip(8), tail_y)], "tail")
for net, pair, run in (("fold1", (1, 7), fold_y), ("fold2", (3, 5), fold_y + 0.6)):
    for k in pair:
        via(M12.strip(k), run, "Metal1", "Metal2", net)
    wire("Metal2", [(M12.strip(pair[0]), run), (M12.strip(pair[1]), run)], net)
for casc, net in ((MC1, "fold1"), (MC2, "fold2")):
    join = casc.y + 0.3
    for k in (0, 2):
        via(casc.strip(k), join, "Metal1", "Metal2", net)
    wire("Metal2", [(casc.strip(0), join), (casc.strip(2), join)], net)

# Vertical lines of the switch columns on Metal3, edge to edge, each gate tapping its line
# out runs over the pair's reference-side fingers at the left, so that the input node's wiring
# never crosses the column line; it leaves the select device on Metal2 between the sink rows,
# well below the pair's input fingers.
out_x = (M12.strip(0) + M12.strip(1)) / 2
out_y = (sinks[2].top + sinks[3].y) / 2
vref_x = PITCH - 0.2
for net, x in (("out", out_x), ("intrst_b", intrst_b_x), ("intrst", intrst_x), ("vref", vref_x)):
    rect("Metal3", x - 0.1, 0, x + 0.1, PITCH, net)
for net, x, ys in (("intrst_b", intrst_b_x, (kn_y, r2p_y, d1n_y, r1p_y)),
                   ("intrst", intrst_x, (kp_y, r2n_y, r1n_y, d1p_y))):
    for y in ys:
        via(x, y, "Metal1", "Metal3", net)
via(SEL.strip(0), SEL.y + 0.3, "Metal1", "Metal2", "out")
wire("Metal2", [(SEL.strip(0), SEL.y + 0.3), (SEL.strip(0), out_y), (out_x, out_y)], "out")
via(out_x, out_y, "Metal2", "Metal3", "out")

# Capacitor row: integration and test units crossed about Ctest, A B T B A on a pitch of 2.69 um,
# with a shorted vss dummy at each end at the row's own spacing. Each unit's Metal5 plate is
# 0.6 um larger than its MIM (MIM.c), 2.44 um wide, so the pitch leaves 0.25 um between plates,
# which M5.e asks (0.24 um) beside lines wider than 0.39 um over a run of more than 1 um.
# The input plate is one TopMetal1 bar over the row; it lands at its right end through a tab,
# an island of Metal5 and a via to Metal4.
unit_pitch = 2.69
row_y = 26.14
units = ["ctia", "cb", "vinj", "cb", "ctia"]
row_mid = 15.84     # the Ctest unit's centre, the row's axis of symmetry
row_x = row_mid - UNIT / 2 - (len(units) - 1) / 2 * unit_pitch
row_x1 = row_x + (len(units) - 1) * unit_pitch + UNIT
unit_x = [row_x + k * unit_pitch for k in range(len(units))]
plate_via = row_y - 0.35
for x, net in zip(unit_x, units):
    pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x, row_y)
    rect("Metal5", x - 0.6, row_y - 0.6, x + UNIT + 0.6, row_y + UNIT + 0.6, net)
centre = [x + UNIT / 2 for x in unit_x]
for x, net in zip(centre, units):
    via(x, plate_via, "Metal4", "Metal5", net)
plate = (row_x - 0.01, row_y - 0.01, row_x1 + 0.01, row_y - 0.01 + 1.64)
rect("TopMetal1", *plate)
in_x, landing_y = plate[2] - 0.82, 28.55
rect("TopMetal1", plate[2] - 1.64, plate[3], plate[2], landing_y + 0.95)
rect("Metal5", in_x - 0.31, landing_y, in_x + 0.93, landing_y + 0.62, "in")
rect("TopVia1", in_x - 0.21, landing_y + 0.1, in_x + 0.21, landing_y + 0.52)
via(in_x + 0.62, landing_y + 0.31, "Metal4", "Metal5", "in")

# dummies: MIM, Vmim at the outer side under a TopMetal1 pad that joins the vss plane, TopVia1
# down to their own Metal5 plate
dummy_pads = []
for side, x in ((-1, row_x - unit_pitch), (1, row_x1 + unit_pitch - UNIT)):
    rect("MIM", x, row_y, x + UNIT, row_y + UNIT)
    vx = x + UNIT - 0.31 if side > 0 else x + 0.31
    rect("Vmim", vx - 0.21, row_y + 0.41, vx + 0.21, row_y + 0.83)
    pad = (plate[2] + 1.64, plate[2] + 3.28) if side > 0 else (plate[0] - 3.28, plate[0] - 1.64)
    dummy_pads.append((pad[0], row_y - 1.66, pad[1], plate[3] + 0.9))
    rect("Metal5", x - 0.6, row_y - 0.6, x + UNIT + 0.6, plate[3] + 0.7, "vss")
    rect("TopVia1", vx - 0.21, plate[3] + 0.06, vx + 0.21, plate[3] + 0.48)

# vss posts: stacks from Metal1 up to a Metal5 pad under the TopMetal1 plane
posts = [(1.1, CM.y + 2.8), (1.1, sinks[1].y + 1.0), (sub_tap[0] + 0.39, sub_tap[1] + 0.39)]
for x, y in posts:
    via(x, y, "Metal1", "Metal5", "vss")
    rect("Metal5", x - 0.41, y - 0.41, x + 0.41, y + 0.41, "vss")
for x, y in ((3.0, 3.4), (3.0, sinks[1].y + 1.0)):
    rect("Metal5", x - 0.41, y - 0.41, x + 0.41, y + 0.41, "vss")
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("Metal5", 1.1, y - 0.41, x, y + 0.41, "vss")

# Edge-to-edge lines and the local nets. Pins are via stacks from the
# devices' Metal1 up to Metal2 (or a unit's plate via on Metal4).
def pin(x, y, net, upper="Metal2", tall=True, patch=None):
    via(x, y, "Metal1", upper, net, tall=tall)
    if patch == "y":       # minimum area where a run reaches the pin by a via
        rect(upper, x - 0.13, y - 0.3, x + 0.13, y + 0.3, net)
    elif patch == "x":
        rect(upper, x - 0.3, y - 0.13, x + 0.3, y + 0.13, net)
    return (upper, x, y)


def plate_pin(k):
    rect("Metal4", centre[k] - 0.3, plate_via - 0.13, centre[k] + 0.3, plate_via + 0.13, units[k])
    return ("Metal4", centre[k], plate_via)


# hold: the follower's gate up to Metal2
gx = sum(SF.fingers[0]) / 2
via(gx, hold_gate_y, "Metal1", "Metal2", "hold")
rect("Metal2", gx - 0.3, hold_gate_y - 0.13, gx + 0.3, hold_gate_y + 0.13, "hold")

PINS = {
    "in": [("Metal4", in_x + 0.62, landing_y + 0.31), pin(sum(M12.fingers[4]) / 2, in_gate_y, "in"),
           pin(R1N.strip(0), R1N.y + 0.15, "in"), pin(R1P.strip(1), R1P.y + 0.25, "in"),
           pin(D1P.strip(0), D1P.y + 0.12, "in")],
    "sel": [pin(sum(SEL.fingers[0]) / 2, sel_y, "sel")],
    "vinj": [plate_pin(2)],
    "sh": [pin(tap_left, sh_y, "sh", tall=False)],
    "sh_b": [pin(tap_right, sh_b_y, "sh_b", tall=False)],
    "range5": [pin(tap_left, range5_n, "range5", tall=False), pin(tap_right, range5_p, "range5", tall=False)],
    "vbp": [pin(sum(MT.fingers[0]) / 2, vbp_y, "vbp")],
    "vbpc": [pin(MPC2.x1 + 0.6, vbpc_y, "vbpc")],
    "vbnc": [pin(MC1.fingers[0][0] + 0.6, vbnc_y, "vbnc", tall=False, patch="x")],
    "vbn": [pin(sinks[0].fingers[0][0] + 1.0, (sinks[0].top + sinks[1].y) / 2, "vbn")],
    "vdd": [pin(MPA.strip(1), MPA.y + 0.3, "vdd"), pin(top_tap[0] + 0.5, top_tap[1] + 0.5, "vdd"),
            pin(tail_tap[0] + 0.5, tail_tap[1] + 0.5, "vdd"), pin(SF.strip(0), SF.y + 0.5, "vdd")],
    "vss": [("Metal2", posts[0][0], posts[0][1])],
    "vref": [("Metal3", vref_x, RP.y), pin(RP.strip(0), (RP.top + KN.y) / 2, "vref"), pin(KP.strip(1), KP.y + 0.15, "vref"),
             pin(vref_tap[0] + 0.5, vref_tap[1] + 0.5, "vref"), pin((M12.strip(7) + M12.strip(8)) / 2, vref_gate_y, "vref", tall=False)],
    "hold": [("Metal2", gx, hold_gate_y), pin(SN.strip(0), SN.y + 0.3, "hold"), pin(SP.strip(1), SP.y + 0.3, "hold"),
             pin(sum(CM.fingers[0]) / 2, hold_cap_y, "hold")],
    "ctia": [pin(MC2.strip(1), MC2.y + 1.0, "ctia"), pin(SN.strip(1), SN.y + 0.3, "ctia"),
             pin(RS.strip(1), RS.y + 0.5, "ctia"), pin(R2N.strip(0), R2N.y + 0.15, "ctia"),
             pin(R2P.strip(1), R2P.y + 0.5, "ctia"), pin(MPC2.strip(1), MPC2.y + 0.3, "ctia"),
             plate_pin(0), plate_pin(4)],
    "cb": [pin(RP.strip(1), RP.y + 0.2, "cb"), plate_pin(1), plate_pin(3)],
    "mid": [pin(R2P.strip(0), R2P.y + 0.2, "mid"), pin(R1P.strip(0), R1P.y + 0.35, "mid"),
            pin(KN.strip(1), KN.y + 0.15, "mid"), pin(R1N.strip(1), R1N.y + 0.15, "mid")],
    "tail": [("Metal2", M12.strip(8), tail_y), pin(MT.strip(0), MT.y + 1.0, "tail")],
    "fold1": [("Metal2", M12.strip(1), fold_y), pin(sinks[0].strip(1), sinks[0].y + 0.5, "fold1"),
              pin(sinks[3].strip(1), sinks[3].y + 0.5, "fold1")],
    "fold2": [("Metal2", M12.strip(3), fold_y + 0.6), pin(sinks[1].strip(1), sinks[1].y + 0.5, "fold2")],
    "mirror": [pin(MC1.strip(1), MC1.y + 1.0, "mirror"), pin(MPC1.strip(1), MP.top + 0.37, "mirror")],
}
PINS["hrst"] = [pin(tap_left, hrst_y, "hrst", tall=False)]
PINS["vhr"] = [pin(XHR.strip(1), XHR.y + 0.15, "vhr", patch="y")]
PINS["hold"].append(pin(XHR.strip(0), XHR.y + 0.15, "hold"))

# Lines that cross the tile from edge to edge, left to right
LINES = [("sel", sel_y), ("vinj", plate_via - 0.9), ("sh", sh_y), ("sh_b", sh_b_y), ("range5", range5_n),
         ("hrst", hrst_y), ("vhr", XHR.y), ("vbp", vbp_y), ("vbpc", vbpc_y - 0.5), ("vbnc", vbnc_y),
         ("vbn", vbn_y), ("vdd", SF.y), ("vss", CM.y + 2.8)]

# Wiring of the lines and local nets on Metal2 to Metal4, one entry a net: straight runs
# (layer, x0, y0, x1, y1) of 0.2 um wire on the 0.46 um track grid or on a pin's own x or y,
# vias (lower layer, x, y) with 0.29 um landings, and patches that fill notches under the
# spacing rule and stretch lone landings to the minimum area.
ROUTES = {
    "in": {
        "runs": [("Metal2", 7.61, 28.86, 7.61, 29.54), ("Metal2", 24.61, 21.35, 25.15, 21.35), ("Metal2", 24.61, 24.61, 28.95, 24.61), ("Metal2", 28.07, 24.61, 28.07, 25.01), ("Metal2", 28.95, 23.89, 28.95, 24.61), ("Metal3", 7.59, 28.86, 7.61, 28.86), ("Metal3", 24.61, 21.35, 24.61, 28.86), ("Metal4", 7.59, 28.86, 24.61, 28.86)],
        "vias": [("Metal2", 7.61, 28.86), ("Metal2", 24.61, 21.35), ("Metal2", 24.61, 24.61), ("Metal3", 7.59, 28.86), ("Metal3", 24.61, 28.86)],
        "patches": [("Metal2", 27.925, 24.71, 27.97, 24.91), ("Metal2", 28.17, 24.71, 28.215, 24.91), ("Metal3", 7.455, 28.56, 7.745, 28.715), ("Metal3", 7.455, 29.005, 7.745, 29.16)],
    },
    "vss": {
        "runs": [("Metal2", 1.1, 3.4, 3.45, 3.4), ("Metal2", 25.39, 24.09, 25.39, 24.15), ("Metal3", 3.45, 3.4, 3.45, 3.45), ("Metal3", 3.45, 3.45, 12.65, 3.45), ("Metal4", 0, 3.45, 3.45, 3.45), ("Metal4", 12.65, 3.45, 30, 3.45)],
        "vias": [("Metal2", 3.45, 3.4), ("Metal3", 3.45, 3.45), ("Metal3", 12.65, 3.45)],
        "patches": [("Metal2", 25.09, 23.945, 25.69, 23.99), ("Metal2", 25.09, 23.99, 25.29, 24.235), ("Metal2", 25.49, 23.99, 25.69, 24.235)],
    },
    "mid": {
        "runs": [("Metal2", 26.13, 18.17, 26.13, 21.35), ("Metal2", 26.13, 18.17, 28.07, 18.17), ("Metal2", 28.07, 18.17, 28.07, 23.99)],
        "vias": [],
        "patches": [],
    },
    "cb": {
        "runs": [("Metal3", 26.13, 17, 26.13, 25.07), ("Metal4", 13.15, 25.79, 14.03, 25.79), ("Metal4", 14.03, 25.53, 14.03, 25.79), ("Metal4", 14.03, 25.53, 14.95, 25.53), ("Metal4", 14.95, 25.07, 14.95, 25.53), ("Metal4", 14.95, 25.07, 26.13, 25.07), ("Metal4", 18.53, 25.07, 18.53, 25.79)],
        "vias": [("Metal2", 26.13, 17), ("Metal3", 26.13, 25.07)],
        "patches": [("Metal2", 25.83, 16.855, 25.985, 17.145), ("Metal2", 26.275, 16.855, 26.43, 17.145)],
    },
    "sel": {
        "runs": [("Metal3", 23.54, 21.31, 23.54, 21.39), ("Metal4", 0, 21.39, 30, 21.39)],
        "vias": [("Metal2", 23.54, 21.31), ("Metal3", 23.54, 21.39)],
        "patches": [("Metal2", 23.24, 21.165, 23.395, 21.455), ("Metal2", 23.685, 21.165, 23.84, 21.455), ("Metal3", 23.395, 21.05, 23.685, 21.165), ("Metal3", 23.395, 21.535, 23.685, 21.65)],
    },
    "sh": {
        "runs": [("Metal3", 3.45, 14.95, 12.65, 14.95), ("Metal3", 24.5, 14.95, 24.5, 15.14), ("Metal4", 0, 14.95, 3.45, 14.95), ("Metal4", 12.65, 14.95, 30, 14.95)],
        "vias": [("Metal2", 24.5, 15.14), ("Metal3", 3.45, 14.95), ("Metal3", 12.65, 14.95), ("Metal3", 24.5, 14.95)],
        "patches": [("Metal2", 24.2, 14.995, 24.355, 15.285), ("Metal2", 24.645, 14.995, 24.8, 15.285), ("Metal3", 24.355, 14.745, 24.645, 14.805), ("Metal3", 24.355, 15.285, 24.645, 15.345)],
    },
    "sh_b": {
        "runs": [("Metal2", 28.75, 16.26, 29.55, 16.26), ("Metal3", 3.45, 16.33, 12.65, 16.33), ("Metal3", 28.75, 16.26, 28.75, 16.33), ("Metal4", 0, 16.33, 3.45, 16.33), ("Metal4", 12.65, 16.33, 30, 16.33)],
        "vias": [("Metal2", 28.75, 16.26), ("Metal3", 3.45, 16.33), ("Metal3", 12.65, 16.33), ("Metal3", 28.75, 16.33)],
        "patches": [("Metal3", 28.605, 15.995, 28.895, 16.115), ("Metal3", 28.605, 16.475, 28.895, 16.595)],
    },
    "range5": {
        "runs": [("Metal2", 3.91, 17.25, 12.19, 17.25), ("Metal2", 28.75, 18.06, 29.55, 18.06), ("Metal3", 3.45, 17.25, 3.91, 17.25), ("Metal3", 12.19, 17.25, 12.65, 17.25), ("Metal3", 24.5, 16.54, 24.5, 17.25), ("Metal3", 28.75, 17.25, 28.75, 18.06), ("Metal4", 0, 17.25, 3.45, 17.25), ("Metal4", 12.65, 17.25, 30, 17.25)],
        "vias": [("Metal2", 3.91, 17.25), ("Metal2", 12.19, 17.25), ("Metal2", 24.5, 16.54), ("Metal2", 28.75, 18.06), ("Metal3", 3.45, 17.25), ("Metal3", 12.65, 17.25), ("Metal3", 24.5, 17.25), ("Metal3", 28.75, 17.25)],
        "patches": [("Metal2", 24.2, 16.395, 24.355, 16.685), ("Metal2", 24.645, 16.395, 24.8, 16.685), ("Metal3", 3.595, 17.105, 3.765, 17.15), ("Metal3", 3.595, 17.35, 3.765, 17.395), ("Metal3", 12.335, 17.105, 12.505, 17.15), ("Metal3", 12.335, 17.35, 12.505, 17.395)],
    },
    "hrst": {
        "runs": [("Metal3", 3.45, 13.11, 12.65, 13.11), ("Metal3", 24.5, 13.11, 24.5, 14.04), ("Metal4", 0, 13.11, 3.45, 13.11), ("Metal4", 12.65, 13.11, 30, 13.11)],
        "vias": [("Metal2", 24.5, 14.04), ("Metal3", 3.45, 13.11), ("Metal3", 12.65, 13.11), ("Metal3", 24.5, 13.11)],
        "patches": [("Metal2", 24.355, 13.74, 24.645, 13.895), ("Metal2", 24.355, 14.185, 24.645, 14.34)],
    },
    "vhr": {
        "runs": [("Metal3", 3.45, 12.19, 12.65, 12.19), ("Metal3", 26.13, 12.19, 26.13, 14.45), ("Metal4", 0, 12.19, 3.45, 12.19), ("Metal4", 12.65, 12.19, 30, 12.19)],
        "vias": [("Metal2", 26.13, 14.45), ("Metal3", 3.45, 12.19), ("Metal3", 12.65, 12.19), ("Metal3", 26.13, 12.19)],
        "patches": [],
    },
    "vinj": {
        "runs": [("Metal4", 0, 26.45, 30, 26.45), ("Metal4", 15.84, 25.79, 15.84, 26.45)],
        "vias": [],
        "patches": [],
    },
    "ctia": {
        "runs": [("Metal2", 17.78, 25.27, 18.63, 25.27), ("Metal2", 18.71, 14.16, 21.85, 14.16), ("Metal2", 21.85, 14.16, 21.85, 15.41), ("Metal2", 21.85, 15.41, 23.23, 15.41), ("Metal2", 23.23, 15.41, 23.23, 15.87), ("Metal2", 23.23, 15.87, 23.69, 15.87), ("Metal2", 23.69, 15.87, 23.69, 17.25), ("Metal2", 23.69, 17.25, 25.15, 17.25), ("Metal2", 24.61, 17.25, 24.61, 18.63), ("Metal2", 24.61, 18.63, 25.15, 18.63), ("Metal2", 25.15, 16.33, 25.15, 17.25), ("Metal2", 25.15, 16.33, 26.91, 16.33), ("Metal2", 25.15, 18.63, 25.15, 19.75), ("Metal2", 26.13, 15.7, 26.13, 16.33), ("Metal2", 26.91, 16.33, 26.91, 17.3), ("Metal2", 26.91, 17.3, 28.95, 17.3), ("Metal2", 28.75, 20.1, 28.95, 20.1), ("Metal3", 18.63, 24.15, 18.63, 25.27), ("Metal3", 18.63, 24.15, 20.47, 24.15), ("Metal3", 20.47, 20.01, 20.47, 25.79), ("Metal3", 25.15, 19.75, 25.15, 20.01), ("Metal3", 28.75, 20.01, 28.75, 20.1), ("Metal4", 10.46, 24.15, 10.46, 25.79), ("Metal4", 10.46, 24.15, 18.63, 24.15), ("Metal4", 20.47, 20.01, 28.75, 20.01), ("Metal4", 20.47, 25.79, 21.22, 25.79)],
        "vias": [("Metal2", 18.63, 25.27), ("Metal2", 25.15, 19.75), ("Metal2", 28.75, 20.1), ("Metal3", 18.63, 24.15), ("Metal3", 20.47, 20.01), ("Metal3", 20.47, 25.79), ("Metal3", 25.15, 20.01), ("Metal3", 28.75, 20.01)],
        "patches": [("Metal2", 28.55, 19.955, 28.605, 20.245), ("Metal2", 28.895, 19.955, 29.15, 20), ("Metal2", 28.895, 20.2, 29.15, 20.245), ("Metal2", 29.05, 20, 29.15, 20.2), ("Metal3", 25.005, 19.58, 25.295, 19.605), ("Metal3", 25.005, 20.155, 25.295, 20.18), ("Metal3", 28.605, 19.755, 28.895, 19.865), ("Metal3", 28.605, 20.245, 28.895, 20.355)],
    },
    "hold": {
        "runs": [("Metal2", 8.49, 9.86, 8.49, 11.27), ("Metal2", 8.49, 11.27, 9.43, 11.27), ("Metal2", 9.43, 11.27, 9.43, 11.73), ("Metal2", 9.43, 11.73, 10.35, 11.73), ("Metal2", 10.35, 11.73, 10.35, 12.19), ("Metal2", 10.35, 12.19, 18.17, 12.19), ("Metal2", 18.17, 12.19, 18.17, 12.65), ("Metal2", 18.17, 12.65, 26.91, 12.65), ("Metal2", 23.34, 14.04, 23.69, 14.04), ("Metal2", 23.69, 13.11, 23.69, 14.04), ("Metal2", 23.69, 13.11, 24.61, 13.11), ("Metal2", 24.61, 12.65, 24.61, 13.11), ("Metal2", 24.61, 15.87, 25.15, 15.87), ("Metal2", 25.15, 14.45, 25.15, 15.87), ("Metal2", 26.91, 12.65, 26.91, 14.49), ("Metal2", 26.91, 14.49, 28.95, 14.49), ("Metal2", 28.95, 14.49, 28.95, 15.7), ("Metal3", 23.69, 14.04, 23.69, 15.87), ("Metal3", 23.69, 15.87, 24.61, 15.87)],
        "vias": [("Metal2", 23.69, 14.04), ("Metal2", 24.61, 15.87)],
        "patches": [],
    },
    "vref": {
        "runs": [("Metal2", 11.75, 19.02, 15.41, 19.02), ("Metal2", 25.15, 17.925, 25.53, 17.925), ("Metal2", 28.54, 26.79, 28.95, 26.79), ("Metal3", 15.41, 18.63, 15.41, 19.02), ("Metal3", 25.53, 17.925, 25.53, 18.63), ("Metal3", 28.95, 18.63, 28.95, 18.7), ("Metal3", 28.95, 18.63, 29.67, 18.63), ("Metal3", 28.95, 26.79, 29.67, 26.79), ("Metal3", 29.67, 18.17, 29.67, 26.79), ("Metal3", 29.67, 18.17, 29.8, 18.17), ("Metal3", 29.8, 16.8, 29.8, 18.17), ("Metal4", 15.41, 18.63, 28.95, 18.63)],
        "vias": [("Metal2", 15.41, 19.02), ("Metal2", 25.53, 17.925), ("Metal2", 28.95, 18.7), ("Metal2", 28.95, 26.79), ("Metal3", 15.41, 18.63), ("Metal3", 25.53, 18.63), ("Metal3", 28.95, 18.63)],
        "patches": [("Metal2", 28.65, 18.555, 28.805, 18.845), ("Metal2", 29.095, 18.555, 29.25, 18.845), ("Metal3", 15.265, 18.775, 15.31, 18.875), ("Metal3", 15.51, 18.775, 15.555, 18.875)],
    },
    "vbp": {
        "runs": [("Metal3", 3.45, 11.27, 12.65, 11.27), ("Metal3", 25.3, 11.27, 25.3, 13.26), ("Metal4", 0, 11.27, 3.45, 11.27), ("Metal4", 12.65, 11.27, 30, 11.27)],
        "vias": [("Metal2", 25.3, 13.26), ("Metal3", 3.45, 11.27), ("Metal3", 12.65, 11.27), ("Metal3", 25.3, 11.27)],
        "patches": [("Metal2", 25, 13.115, 25.155, 13.405), ("Metal2", 25.445, 13.115, 25.6, 13.405)],
    },
    "vbpc": {
        "runs": [("Metal2", 19.91, 28.75, 19.91, 29.23), ("Metal3", 19.91, 27.83, 19.91, 28.75), ("Metal4", 0, 27.83, 30, 27.83)],
        "vias": [("Metal2", 19.91, 28.75), ("Metal3", 19.91, 27.83)],
        "patches": [],
    },
    "vbnc": {
        "runs": [("Metal3", 3.45, 8.97, 12.65, 8.97), ("Metal3", 17.12, 8.97, 17.12, 12.94), ("Metal4", 0, 8.97, 3.45, 8.97), ("Metal4", 12.65, 8.97, 30, 8.97)],
        "vias": [("Metal2", 17.12, 12.94), ("Metal3", 3.45, 8.97), ("Metal3", 12.65, 8.97), ("Metal3", 17.12, 8.97)],
        "patches": [],
    },
    "vbn": {
        "runs": [("Metal3", 2.84, 12.44, 2.84, 22.31), ("Metal4", 0, 22.31, 30, 22.31)],
        "vias": [("Metal2", 2.84, 12.44), ("Metal3", 2.84, 22.31)],
        "patches": [("Metal2", 2.54, 12.295, 2.695, 12.585), ("Metal2", 2.985, 12.295, 3.14, 12.585)],
    },
    "vdd": {
        "runs": [("Metal2", 16.42, 19.58, 20.41, 19.58), ("Metal2", 20.41, 19.58, 20.41, 25.97), ("Metal3", 3.45, 8.05, 12.65, 8.05), ("Metal3", 16.42, 8.05, 16.42, 19.58), ("Metal3", 22.65, 8.05, 22.65, 14.8), ("Metal3", 28.8, 5, 28.8, 8.05), ("Metal4", 0, 8.05, 3.45, 8.05), ("Metal4", 12.65, 8.05, 30, 8.05)],
        "vias": [("Metal2", 16.42, 19.58), ("Metal2", 22.65, 14.8), ("Metal2", 28.8, 5), ("Metal3", 3.45, 8.05), ("Metal3", 12.65, 8.05), ("Metal3", 16.42, 8.05), ("Metal3", 22.65, 8.05), ("Metal3", 28.8, 8.05)],
        "patches": [("Metal2", 22.35, 14.655, 22.505, 14.945), ("Metal2", 22.795, 14.655, 22.95, 14.945), ("Metal2", 28.5, 4.855, 28.655, 5.145), ("Metal2", 28.945, 4.855, 29.1, 5.145)],
    },
    "tail": {
        "runs": [("Metal2", 13.57, 2, 23.11, 2), ("Metal3", 12.44, 18.17, 12.44, 19.88), ("Metal3", 12.44, 18.17, 13.57, 18.17), ("Metal3", 13.57, 2, 13.57, 18.17)],
        "vias": [("Metal2", 12.44, 19.88), ("Metal2", 13.57, 2)],
        "patches": [],
    },
    "fold1": {
        "runs": [("Metal2", 2.78, 21.88, 14.49, 21.88), ("Metal2", 14.49, 11.22, 15.53, 11.22), ("Metal2", 14.49, 17.04, 15.53, 17.04), ("Metal3", 14.49, 11.22, 14.49, 21.88)],
        "vias": [("Metal2", 14.49, 11.22), ("Metal2", 14.49, 17.04), ("Metal2", 14.49, 21.88)],
        "patches": [],
    },
    "fold2": {
        "runs": [("Metal2", 5.54, 22.48, 10.35, 22.48), ("Metal2", 10.35, 18.17, 13.57, 18.17), ("Metal2", 13.57, 17.71, 13.57, 18.17), ("Metal2", 13.57, 17.71, 15.41, 17.71), ("Metal2", 15.41, 13.16, 15.53, 13.16), ("Metal3", 10.35, 18.17, 10.35, 22.48), ("Metal3", 15.41, 13.16, 15.41, 17.71)],
        "vias": [("Metal2", 10.35, 18.17), ("Metal2", 10.35, 22.48), ("Metal2", 15.41, 13.16), ("Metal2", 15.41, 17.71)],
        "patches": [("Metal2", 15.17, 13.015, 15.265, 13.305), ("Metal2", 15.555, 13.015, 15.77, 13.06), ("Metal2", 15.555, 13.26, 15.77, 13.305), ("Metal2", 15.63, 13.06, 15.77, 13.26)],
    },
    "mirror": {
        "runs": [("Metal2", 12.19, 20.47, 18.63, 20.47), ("Metal2", 12.19, 24.59, 14.42, 24.59), ("Metal2", 18.63, 11.72, 18.71, 11.72), ("Metal3", 12.19, 20.47, 12.19, 24.59), ("Metal3", 18.63, 11.72, 18.63, 20.47)],
        "vias": [("Metal2", 12.19, 20.47), ("Metal2", 12.19, 24.59), ("Metal2", 18.63, 11.72), ("Metal2", 18.63, 20.47)],
        "patches": [("Metal2", 18.37, 11.575, 18.485, 11.865), ("Metal2", 18.775, 11.575, 18.97, 11.62), ("Metal2", 18.775, 11.82, 18.97, 11.865), ("Metal2", 18.81, 11.62, 18.97, 11.82)],
    },
}

tile = db.Region(db.Box(0, 0, um(PITCH), um(PITCH)))
for net, route in ROUTES.items():
    shapes = {name: db.Region() for name in ("Metal2", "Metal3", "Metal4")}
    for name, x0, y0, x1, y1 in route["runs"]:
        shapes[name].insert(db.Box(um(min(x0, x1) - 0.1), um(min(y0, y1) - 0.1), um(max(x0, x1) + 0.1), um(max(y0, y1) + 0.1)))
    for lower, x, y in route["vias"]:
        upper = {"Metal2": "Metal3", "Metal3": "Metal4"}[lower]
        cut = {"Metal2": "Via2", "Metal3": "Via3"}[lower]
        top.shapes(layer(cut)).insert(db.Box(um(x - 0.095), um(y - 0.095), um(x + 0.095), um(y + 0.095)))
        for name in (lower, upper):
            shapes[name].insert(db.Box(um(x - 0.145), um(y - 0.145), um(x + 0.145), um(y + 0.145)))
    for name, x0, y0, x1, y1 in route["patches"]:
        shapes[name].insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    for name, wiring in shapes.items():
        wiring = wiring.merged() & tile
        top.shapes(layer(name)).insert(wiring)
        drawn.setdefault((name, net), db.Region()).insert(wiring)

# Metal fill. Hold fingers take the lower part of the tile on every layer and, on Metal5, the
# middle as well, and keep one finger pitch from other nets' metal and 2.5 um from the input node's.
def tiled_region(shapes):
    around = shapes.dup()
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (1, -1), (-1, 1), (-1, -1)):
        around += shapes.moved(um(dx * PITCH), um(dy * PITCH))
    return around


input_node = db.Region()
for (name, net), shapes in drawn.items():
    if net == "in":
        input_node += shapes
input_node += db.Region(db.Box(um(plate[0]), um(plate[1]), um(plate[2]), um(landing_y + 0.93)))
input_node = tiled_region(input_node.merged())
near_input = {name: input_node.sized(um(1.2 if name == "Metal5" else 2.5)) for name in FILL}
hold_zones = {}
for name in FILL:
    zone = db.Region(db.Box(0, 0, um(PITCH), um(well_y - 0.4)))
    if name == "Metal5":
        zone += db.Region(db.Box(0, 0, um(PITCH), um(row_y - 1.5)))
    others = db.Region()
    for (layer_name, net), shapes in drawn.items():
        if layer_name == name and net not in ("vss", "hold"):
            others += shapes
    hold_zones[name] = zone - tiled_region(others.merged()).sized(um(0.45)) - near_input[name]
filled = metal_fill(hold_zones, {})

# TopMetal1 vss plane, 1.64 um from the input plate, with the dummies' pads. Like TopMetal2 it
# stops short of the tile's edges and reaches its neighbours by straps, because a plane wider
# than 30 um would need slits (Slt.c); a hole in the middle holds it under 70 % (TM1.d).
tm1_margin = 2.0
tm1 = db.Region(db.Box(um(tm1_margin), um(tm1_margin), um(PITCH - tm1_margin), um(row_y - 1.66)))
tm1 -= db.Region(db.Box(um(9.0), um(8.0), um(16.0), um(15.0)))
for x0, y0, x1, y1 in ((0, 11.0, tm1_margin, 14.0), (PITCH - tm1_margin, 11.0, PITCH, 14.0),
                       (2.0, 0, 4.9, tm1_margin), (2.0, row_y - 1.66, 4.9, PITCH)):
    tm1 += db.Region(db.Box(um(x0), um(y0), um(x1), um(y1)))
for pad in dummy_pads:
    tm1 += db.Region(db.Box(*[um(v) for v in pad]))
top.shapes(layer("TopMetal1")).insert(tm1.merged())

# TopMetal2 vss plane: the glow shield over the amplifiers and the array's vss grid. It stops
# 3.25 um short of each edge and reaches its neighbours by 3 um straps.
plane_margin, strap = 3.25, 3.0
rect("TopMetal2", plane_margin, plane_margin, PITCH - plane_margin, PITCH - plane_margin, "vss")
middle = PITCH / 2
for x0, y0, x1, y1 in ((0, middle - strap / 2, plane_margin, middle + strap / 2),
                       (PITCH - plane_margin, middle - strap / 2, PITCH, middle + strap / 2),
                       (middle - strap / 2, 0, middle + strap / 2, plane_margin),
                       (middle - strap / 2, PITCH - plane_margin, middle + strap / 2, PITCH)):
    rect("TopMetal2", x0, y0, x1, y1, "vss")
for x, y in ((5.0, 5.0), (20.0, 5.0), (5.0, 20.0), (20.0, 20.0)):
    rect("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)

# Ports: the input on its plate, every line at its left or bottom end
label("TopMetal1", centre[2], row_y + 0.6, "in")
for net in ("out", "intrst", "intrst_b", "vref"):
    x = {"out": out_x, "intrst": intrst_x, "intrst_b": intrst_b_x, "vref": vref_x}[net]
    label("Metal3", x, 0.3, net)
edge = db.Region(db.Box(0, 0, um(0.4), um(PITCH)))
for net, _ in LINES:
    for name in ("Metal4", "Metal2", "Metal3"):
        ends = list((drawn.get((name, net), db.Region()) & edge).each())
        if ends:
            label(name, 0.2, ends[0].bbox().center().y / 1000, net)
            break

# One flat cell, under one thick-oxide region that is open around the well ties (NW.e1).
# The PCells' own text (device names, 'well', 'sub!') is dropped, because the extractor reads
# it as labels.
top.flatten(True)
for index in layout.layer_indexes():
    if layout.get_info(index).datatype != 25:
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)

oxide = db.Region(db.Box(0, 0, um(PITCH), um(PITCH)))
for x, y in (tail_tap, top_tap, vref_tap):
    x1 = x + 1.3 if (x, y) == top_tap else PITCH
    y0, y1 = y - 0.4, (y + 1.4 if y + 1.4 < PITCH - 0.86 else PITCH)
    oxide -= db.Region(db.Box(um(x - 0.3), um(y0), um(x1), um(y1)))
top.shapes(layer("ThickGateOx")).clear()
top.shapes(layer("ThickGateOx")).insert(oxide)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
