"""ROWEL pixel layout: writes build/gds/rowel_pixel.gds from the kit's PCells."""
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
    "MN1": ("nmosHV", 3, 13.5, 1),
    "MN2": ("nmosHV", 3, 13.5, 1),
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
    "D1N": ("nmosHV", 0.15, 0.6, 1),
    "D1P": ("pmosHV", 0.25, 0.5, 1),
    "R2N": ("nmosHV", 0.3, 0.6, 1),
    "R2P": ("pmosHV", 1, 0.5, 1),
    "KN": ("nmosHV", 0.3, 0.6, 1),
    "KP": ("pmosHV", 0.3, 0.5, 1),
    # sample and hold, follower, select
    "SN": ("nmosHV", 0.6, 0.6, 1),
    "SP": ("pmosHV", 0.6, 0.5, 1),
    "SF": ("nmosHV", 4, 1, 1),
    "SEL": ("nmosHV", 2, 0.6, 1),
    # hold MOS capacitors
    "CM1": ("nmosHV", 10, 10, 1),
    "CM2": ("nmosHV", 10, 10, 1),
}
UNIT = 1.24     # integration and test capacitor unit, w = l
HOLD = 23.04    # side of the square the hold capacitor had, the reference for the row above it
HOLD_W, HOLD_L = 23.55, 22.54   # hold capacitor as drawn, same area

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


# Hold MOS capacitors, bottom band, one PCell of two fingers with the gate contacts below
CM = Mos(["CM1", "CM2"], 0.66, 0.6, ["vss", "vss", "vss"])

# Tail in a vdd well of its own beside them
MT = Mos(["MT"], 22.96, 1.0, ["tail", "vdd"])
tail_tap = (MT.x1 + 0.66, 4.5)

# Folding sinks and cascodes; the cascodes sit 0.5 um off so that their gate end caps clear the sinks
MN1 = Mos(["MN1"], 1.5, CM.top + 0.6, ["vss", "fold1"])
MN2 = Mos(["MN2"], 1.5, MN1.top + 0.44, ["vss", "fold2"])
MC1 = Mos(["MC1"], MN1.x1 + 0.5, MN1.y, ["fold1", "mirror", "fold1"])
MC2 = Mos(["MC2"], MN2.x1 + 0.5, MN2.y, ["fold2", "ctia", "fold2"])
vbn_y = shared_gate(MN1, MN2, [0], "vbn")
vbnc_y = shared_gate(MC1, MC2, [0, 1], "vbnc", contacts=[0])

# PMOS band in the vdd well: input pair on the left, mirror under its cascodes on the right
well_y = MN2.top + 0.62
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

# Follower, with the select device turned so that it shares the source strip's column
SF = Mos(["SF"], well_right + 0.84, 18.0, ["vdd", "source"])
SEL = Mos(["SEL"], SF.strip(1) + 0.15 - (SIZES["SEL"][2] + 0.68), SF.top + 0.75, ["out", "source"])

# Switch pairs: NMOS column on the left, PMOS column on the right, a gate channel between.
# Each row's inner strips carry one net on a Metal1 link, the outer strips go on Metal3.
nmos_x = 25.48
pmos_x = PITCH - 0.62 - 1.26
SN = Mos(["SN"], nmos_x, SF.y, ["hold", "ctia"])
SP = Mos(["SP"], pmos_x, SF.y, ["ctia", "hold"])
RP = Mos(["RP"], nmos_x, max(SN.top, SP.top) + 0.75, ["vref", "cb"])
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
column_tap = (pmos_x + 0.18, SP.y - 1.8)
for tap in (tail_tap, top_tap, column_tap, vref_tap):
    pcell("ntap1", {"w": "1u", "l": "1u"}, *tap)

# Wells: vdd over the PMOS band, the tail and the column, VREF over the input-side PMOS
# Every well keeps 0.35 um from the tile's edges, so that wells and ties of neighbouring tiles
# stay 0.62 um apart (NW.b, NW.f1).
well_edge = 0.35
rect("NWell", M12.x - 0.62, well_y, well_right, well_top)
rect("NWell", MT.x - 0.62, well_edge, PITCH - well_edge, MT.top + 0.62)
rect("NWell", pmos_x - 0.62, column_tap[1] - 0.24, PITCH - well_edge, column_well_top)
rect("NWell", pmos_x - 0.62, island_y, PITCH - well_edge, vref_tap[1] + 1.24)

# Substrate ties
for ty in (MN1.y + 0.1, MN1.y + 2.2, MN2.y + 0.6):
    pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, 0.3, ty)
sub_tap = (MC2.x1 + 0.34, MC2.y)     # above the tail's well
pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, *sub_tap)

# Gates
hold_cap_y = CM.gate([0, 1], "hold", below=True, reach=1.5)
vbp_y = MT.gate([0], "vbp")
vref_gate_y = M12.gate([0, 1], "vref", below=True, reach=sum(M12.fingers[6]) / 2)
M12.gate([6, 7], "vref", below=True, reach=20.9)
in_gate_y = M12.gate([2, 3, 4, 5], "in")
mirror_gate_y = shared_gate(MPA, MP, [0, 1], "mirror", contacts=[0])
rect("Metal1", MP.strip(1) - 0.08, MPA.top - 0.1, MP.strip(1) + 0.08, MP.y + 0.1, "vdd")
vbpc_y = MPC1.gate([0, 1], "vbpc")
rect("GatPoly", MPC1.fingers[1][1], vbpc_y - 0.16, MPC2.fingers[0][0], vbpc_y + 0.24)
MPC2.gate([0, 1], "vbpc")
hold_gate_y = SF.gate([0], "hold")
sel_y = SEL.gate([0], "sel")
sh_y = SN.gate([0], "sh")
sh_b_y = SP.gate([0], "sh_b")
gate_left = nmos_x - 0.5             # NMOS gate vias, left of the NMOS column
rail_set, rail_clear = pmos_x - 0.95, pmos_x - 0.35   # intrst and intrst_b rails between the columns
range5_n = RP.gate([0], "range5", reach=rail_set + 0.25)
range5_p = RS.gate([0], "range5", reach=rail_set + 0.25)
rect("Metal1", rail_set + 0.17, range5_n - 0.08, rail_set + 0.33, range5_p + 0.08, "range5")
kn_y = KN.gate([0], "intrst_b", reach=gate_left)
kp_y = KP.gate([0], "intrst", reach=rail_set, lift=0.18)
r2n_y = R2N.gate([0], "intrst", reach="none", lift=0.18)
r2p_y = R2P.gate([0], "intrst_b", reach=rail_clear)
r1n_y = R1N.gate([0], "intrst", reach=rail_set, lift=0.18)
d1n_y = D1N.gate([0], "intrst_b", below=True, reach=rail_clear)
r1p_y = R1P.gate([0], "intrst_b", reach=rail_clear)
d1p_y = D1P.gate([0], "intrst", reach=rail_set)

# vss: MOS capacitor strips, sink sources, ties, and a Metal3 bus across to the right edge
vss_bus = MN1.y + 0.39
vss_x = PITCH - 0.25
rect("Metal1", CM.x, CM.top - 0.15, CM.x1, CM.top + 0.25, "vss")
rect("Metal1", 0.44, CM.top - 0.15, 1.73, MN2.top, "vss")
via(1.1, vss_bus, "Metal1", "Metal3", "vss")
via(sub_tap[0] + 0.39, sub_tap[1] + 0.39, "Metal1", "Metal3", "vss")
wire("Metal3", [(sub_tap[0] + 0.39, sub_tap[1] + 0.39), (sub_tap[0] + 0.39, vss_bus)], "vss")
wire("Metal3", [(1.1, vss_bus), (vss_x, vss_bus)], "vss")
via(vss_x, vss_bus, "Metal3", "Metal4", "vss")

# vdd: mirror source, follower drain, the three vdd wells
vdd_y = 21.0
via(MPA.strip(1), vdd_y, "Metal1", "Metal3", "vdd")
via(SF.strip(0), vdd_y, "Metal1", "Metal3", "vdd")
wire("Metal3", [(MP.strip(1), vdd_y), (SF.strip(0), vdd_y)], "vdd")
top_tap_c = (top_tap[0] + 0.5, top_tap[1] + 0.5)
via(*top_tap_c, "Metal1", "Metal2", "vdd")
wire("Metal2", [top_tap_c, (top_tap_c[0], vdd_y)], "vdd")
via(top_tap_c[0], vdd_y, "Metal2", "Metal3", "vdd")
column_c = (column_tap[0] + 0.5, column_tap[1] + 0.5)
tail_c = (tail_tap[0] + 0.5, tail_tap[1] + 0.5)
via(*column_c, "Metal1", "Metal2", "vdd")
via(*tail_c, "Metal1", "Metal2", "vdd")
wire("Metal2", [(SF.strip(0), vdd_y), (SF.strip(0), column_c[1]), column_c, tail_c], "vdd")
wire("Metal1", [(MT.strip(1), tail_c[1]), tail_c], "vdd", width=0.3)

# tail: pair sources on Metal2, down to the tail device on Metal4
tail_y = row4 + 0.6
for k in (0, 2, 4, 6, 8):
    via(M12.strip(k), tail_y, "Metal1", "Metal2", "tail")
wire("Metal2", [(M12.strip(0), tail_y), (M12.strip(8), tail_y)], "tail")
via(M12.strip(0), tail_y, "Metal2", "Metal4", "tail")
tail_run = 5.0
wire("Metal4", [(M12.strip(0), tail_y), (M12.strip(0), tail_run), (MT.strip(0), tail_run)], "tail")
via(MT.strip(0), tail_run, "Metal1", "Metal4", "tail")

# fold1 and fold2: pair drains on Metal2, down on Metal3 to the sinks, cascode strips joined on Metal2
fold_y = row4 + 2.6
for net, pair, sink, casc, bend, run in (("fold1", (1, 7), MN1, MC1, MN1.y + 1.6, fold_y),
                                        ("fold2", (3, 5), MN2, MC2, MN2.y + 1.56, fold_y + 0.6)):
    for k in pair:
        via(M12.strip(k), run, "Metal1", "Metal2", net)
    wire("Metal2", [(M12.strip(pair[0]), run), (M12.strip(pair[1]), run)], net)
    riser = M12.strip(pair[0] if net == "fold1" else pair[1])
    via(riser, run, "Metal2", "Metal3", net)
    wire("Metal3", [(riser, run), (riser, bend), (sink.strip(1), bend)], net)
    via(sink.strip(1), bend, "Metal1", "Metal3", net)
    link = sink.y + 0.9
    rect("Metal1", sink.strip(1), link - 0.15, casc.strip(0), link + 0.15, net)
    join = casc.y + 0.3
    for k in (0, 2):
        via(casc.strip(k), join, "Metal1", "Metal2", net)
    wire("Metal2", [(casc.strip(0), join), (casc.strip(2), join)], net)

# mirror: cascode drain in the sink band, up on Metal4 to the mirror gate and the PMOS cascode drain
mirror_x = 20.43     # between the cascodes and the ctia riser, right of the vss plane
mirror_low = MC1.y + 1.2
via(MC1.strip(1), mirror_low, "Metal1", "Metal4", "mirror")
mirror_via, mirror_y = MPC1.strip(1), MP.top + 0.08
via(mirror_via, mirror_y, "Metal1", "Metal4", "mirror")
wire("Metal4", [(MC1.strip(1), mirror_low), (mirror_x, mirror_low), (mirror_x, mirror_y), (mirror_via, mirror_y)], "mirror")
rect("Metal1", MPC1.strip(1) - 0.08, mirror_gate_y, MPC1.strip(1) + 0.08, MPC1.y + 0.3, "mirror")

# top1 and top2: mirror drains to the PMOS cascode sources
# The quad's crossings: top1 on Metal3, top2 on Metal2
top1_y, top2_y = MP.y + 1.33, MP.y + 0.63
for x, y, upper in ((MPA.strip(0), MPA.y + 0.62, "Metal3"), (MP.strip(2), top1_y, "Metal3"),
                    (MPC1.strip(0), MPC1.y + 0.7, "Metal3")):
    via(x, y, "Metal1", upper, "top1")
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

# ctia: OTA output, cascode drains, switch pairs and the integration units
ctia_run, ctia_up = 24.6, 24.0    # under the vss shield between the hold plate and the row
ctia_low = MC2.y + 1.0
via(MC2.strip(1), ctia_low, "Metal1", "Metal3", "ctia")
ctia_x = 23.21      # riser beside the follower, right of the mirror riser
wire("Metal3", [(MC2.strip(1), ctia_low), (ctia_x, ctia_low)], "ctia")
via(ctia_x, ctia_low, "Metal3", "Metal4", "ctia")
link_x = (SN.strip(1) + SP.strip(0)) / 2 + 0.1
rect("Metal1", SN.strip(1), SN.y + 0.2, SP.strip(0), SN.y + 0.4, "ctia")
via(link_x, SN.y + 0.3, "Metal1", "Metal4", "ctia")
via(RS.strip(1), RS.y + 0.5, "Metal1", "Metal4", "ctia")
row4_link = R2N.y + 0.15
via(R2N.strip(0), row4_link, "Metal1", "Metal3", "ctia", tall=True)
via(R2P.strip(1), row4_link, "Metal1", "Metal3", "ctia")
wire("Metal3", [(R2N.strip(0), row4_link), (R2P.strip(1), row4_link)], "ctia")
via(R2P.strip(1), row4_link, "Metal3", "Metal4", "ctia")
wire("Metal4", [(ctia_x, ctia_low), (ctia_x, SN.y + 0.3), (link_x, SN.y + 0.3)], "ctia")
wire("Metal4", [(ctia_x, SN.y + 0.3), (ctia_x, RS.y + 0.5), (RS.strip(1), RS.y + 0.5),
                (R2P.strip(1), row4_link)], "ctia")

rect("Metal1", SF.strip(1) - 0.08, SF.top, SF.strip(1) + 0.08, SEL.y, "source")

# hold: follower gate, S/H pair, MOS capacitor gates, all up to the hold capacitor's Metal5 plate
hold_y = SN.y + 0.3
gx = SF.fingers[0][0] + SIZES["SF"][2] / 2
via(gx, hold_gate_y, "Metal1", "Metal5", "hold")
via(SN.strip(0), hold_y, "Metal1", "Metal3", "hold")
wire("Metal3", [(gx, hold_gate_y), (gx, hold_y), (SN.strip(0), hold_y), (SN.strip(0), SN.y - 0.3)], "hold")
via(SN.strip(0), SN.y - 0.3, "Metal2", "Metal3", "hold")
wire("Metal2", [(SN.strip(0), SN.y - 0.3), (SP.strip(1), SN.y - 0.3), (SP.strip(1), hold_y)], "hold")
via(SP.strip(1), hold_y, "Metal1", "Metal2", "hold")
via(1.5, hold_cap_y, "Metal1", "Metal5", "hold")

# cb: range pair and the Cint_b units
cb_y = RP.y + 0.2
cb_x = SEL.x1 - 0.1
rect("Metal1", RP.strip(1), RP.y + 0.1, RS.strip(0), RP.y + 0.3, "cb")
via(rail_set + 0.25, cb_y, "Metal1", "Metal2", "cb")
wire("Metal2", [(rail_set + 0.25, cb_y), (cb_x, cb_y), (cb_x, ctia_run)], "cb")
via(cb_x, ctia_run, "Metal2", "Metal3", "cb")

# mid: inner strips of the T-switch rows, joined on Metal1, and the VREF-well PMOS on Metal3
rect("Metal1", KN.strip(1) - 0.08, KN.y, KN.strip(1) + 0.08, R1N.top, "mid")
for dev, partner in ((KN, KP), (R2N, R2P)):
    rect("Metal1", dev.strip(1), dev.y + 0.05, partner.strip(0), dev.y + 0.25, "mid")
via(R2P.strip(0), R2P.top - 0.4, "Metal1", "Metal3", "mid")
via(R1P.strip(0), R1P.y + 0.1, "Metal1", "Metal3", "mid")
wire("Metal3", [(R2P.strip(0), R2P.top - 0.4), (R1P.strip(0), R1P.y + 0.1)], "mid")

# vref: clamp and shunt strips, input-pair gate, the VREF well
vref_bus, vref_x = column_tap[1] + 0.9, PITCH - 0.2
rect("Metal1", RP.strip(0) - 0.08, RP.y, RP.strip(0) + 0.08, KN.top, "vref")
row3_link = KN.y + 0.15
via(KN.strip(0), row3_link, "Metal1", "Metal3", "vref")
via(KP.strip(1), row3_link, "Metal1", "Metal3", "vref", tall=True)
wire("Metal3", [(KN.strip(0), row3_link), (vref_x, row3_link)], "vref")
via(vref_x, row3_link, "Metal2", "Metal3", "vref")
via(20.9, vref_gate_y, "Metal1", "Metal3", "vref")
wire("Metal3", [(20.9, vref_gate_y), (20.9, vref_bus), (vref_x, vref_bus)], "vref")
via(vref_x, vref_bus, "Metal2", "Metal3", "vref")
tap_cx, tap_cy = vref_tap[0] + 0.5, vref_tap[1] + 0.5
via(tap_cx, tap_cy, "Metal1", "Metal2", "vref")
wire("Metal2", [(tap_cx, tap_cy), (vref_x, tap_cy), (vref_x, vref_bus)], "vref")

# reset gate channels: a rail for each between the columns, fed from an NMOS gate on Metal3
r2n_x = sum(R2N.fingers[0]) / 2
for net, rail, (fx, fy), taps in (("intrst_b", rail_clear, (gate_left, kn_y), (r2p_y, d1n_y, r1p_y)),
                                  ("intrst", rail_set, (r2n_x, r2n_y), (kp_y, r1n_y, d1p_y))):
    via(fx, fy, "Metal1", "Metal3", net)
    wire("Metal3", [(fx, fy), (rail, fy)], net)
    via(rail, fy, "Metal2", "Metal3", net)
    for y in taps:
        via(rail, y, "Metal1", "Metal2", net)
    wire("Metal2", [(rail, min((fy,) + taps)), (rail, max((fy,) + taps))], net)

# Hold capacitor over the devices, with its Metal5 plate on hold and its TopMetal1 plate on vss.
# The vss plate then stands between the hold node and the input plate of the row above it.
pcell("cmim", {"w": f"{HOLD_W}u", "l": f"{HOLD_L}u"}, 0.6, 0.6)
rect("TopMetal1", 23.0, vss_bus - 0.82, 26.69, vss_bus + 0.82)
rect("Metal5", 25.05, vss_bus - 0.62, 26.49, vss_bus + 0.62, "vss")
rect("TopVia1", 25.83, vss_bus - 0.21, 26.25, vss_bus + 0.21)
via(25.44, vss_bus, "Metal3", "Metal5", "vss")

# Integration and test units in one row, crossed about Ctest: A B T B A on a pitch of 2.65 um,
# with a dummy at each end at the same spacing and the hold capacitor's MIM below. The dummies
# are shorted MIMs on vss with their own TopMetal1, 1.64 um (TM1.b) from the input plate.
# Dummies shorted on the input node had their Metal5 0.21 um from the units' bottom plates
# and added 1 to 2 fF to Cint, and a dummy row above needs a third TopMetal1 band, which
# the pitch does not hold next to the neighbouring pixel's hold plate.
unit_pitch = 2.65
row_y = 26.14
units = ["ctia", "cb", "vinj", "cb", "ctia"]
row_x1 = 24.76
row_x = row_x1 - (len(units) - 1) * unit_pitch - UNIT
unit_x = [row_x + k * unit_pitch for k in range(len(units))]
for x, net in zip(unit_x, units):
    pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x, row_y)
    rect("Metal5", x - 0.6, row_y - 0.6, x + UNIT + 0.6, row_y + UNIT + 0.6, net)
centre = [x + UNIT / 2 for x in unit_x]

# input plate over the row, with a tab up to a Metal5 island of the input node above Ctest
plate = (row_x - 0.01, row_y - 0.01, row_x1 + 0.01, row_y - 0.01 + 1.64)
rect("TopMetal1", *plate)
landing_y = row_y + UNIT + 0.96     # 0.36 um above the units' bottom plates
in_x, in_tv, in_v4 = centre[2], landing_y + 0.31, centre[2] + 0.62   # TopVia1 and Via4 side by side
rect("TopMetal1", in_x - 0.82, plate[3], in_x + 0.82, in_tv + 0.63)
rect("Metal5", in_x - 0.31, landing_y, in_v4 + 0.31, landing_y + 0.62, "in")
rect("TopVia1", in_x - 0.21, in_tv - 0.21, in_x + 0.21, in_tv + 0.21)

# vss shields on Metal5, joined by the dummies' Metal5: one between the hold plate and the row,
# one along the top edge, below the next pixel's hold plate
# The hold plate and the next pixel's are wider than 5 um, so both keep 0.6 um (M5.f).
shield_low, shield_top = 0.6 + HOLD_L + 1.2, PITCH - 0.6
rect("Metal5", 0.3, shield_low, row_x1 + 3.25, row_y - 0.84, "vss")
rect("Metal5", 0.3, shield_top - 0.2, row_x1 + 3.25, shield_top, "vss")
rect("TopMetal1", 0.6, HOLD - 0.6, HOLD + 1.26, row_y - 1.66)    # vss plate over the hold plate's edges
rect("TopMetal1", HOLD - 1.04, 1.0, PITCH - 1.7, row_y - 1.66)

# dummies: MIM, Vmim at the outer side under a TopMetal1 pad, TopVia1 to their own Metal5 above.
# The left pad reaches down to the hold capacitor's vss plate.
for side, x in ((-1, row_x - 1.41 - UNIT), (1, row_x1 + 1.41)):
    rect("MIM", x, row_y, x + UNIT, row_y + UNIT)
    vx = x + UNIT - 0.31 if side > 0 else x + 0.31
    rect("Vmim", vx - 0.21, row_y + 0.41, vx + 0.21, row_y + 0.83)
    pad = (plate[2] + 1.64, plate[2] + 3.28) if side > 0 else (plate[0] - 3.28, plate[0] - 1.64)
    rect("TopMetal1", pad[0], plate[1] if side > 0 else HOLD, pad[1], plate[3] + 0.9)
    rect("Metal5", x - 0.6, shield_low, x + UNIT + 0.6, shield_top, "vss")
    rect("TopVia1", vx - 0.21, plate[3] + 0.06, vx + 0.21, plate[3] + 0.48)
right_dummy = row_x1 + 1.41 + UNIT / 2

# bottom plates down to Metal4
# bottom plates down to ctia on Metal4 and cb on Metal3, both under the vss shield
plate_via = row_y - 0.35
wire("Metal4", [(ctia_x, RS.y + 0.5), (ctia_up, RS.y + 0.5), (ctia_up, ctia_run), (centre[4], ctia_run),
                (centre[0], ctia_run)], "ctia")
via(MPC2.strip(1), ctia_run + 0.7, "Metal1", "Metal4", "ctia")
wire("Metal4", [(MPC2.strip(1), ctia_run), (MPC2.strip(1), ctia_run + 0.7)], "ctia")
wire("Metal3", [(cb_x, ctia_run), (centre[1], ctia_run)], "cb")
for k, low, upper in ((0, "Metal4", "ctia"), (4, "Metal4", "ctia"), (1, "Metal3", "cb"), (3, "Metal3", "cb")):
    wire(low, [(centre[k], ctia_run), (centre[k], plate_via)], upper)
    via(centre[k], plate_via, low, "Metal5", upper)
wire("Metal4", [(vss_x, vss_bus), (vss_x, row_y + 0.3), (right_dummy, row_y + 0.3)], "vss")
via(right_dummy, row_y + 0.3, "Metal4", "Metal5", "vss")

# in: reset and dummy strips, input gate, the input plate
in_run = in_tv
rect("Metal1", R1N.strip(0) - 0.08, R1N.y, R1N.strip(0) + 0.08, D1N.top, "in")
rect("Metal1", D1N.strip(0) - 0.08, D1N.top - 0.16, D1N.strip(1) + 0.08, D1N.top + 0.06, "in")
d1n_x = (D1N.strip(0) + D1N.strip(1)) / 2
via(d1n_x, D1N.top - 0.05, "Metal1", "Metal4", "in")
in_link = D1P.y + 0.15
rect("Metal1", R1P.strip(1) - 0.08, R1P.y, R1P.strip(1) + 0.08, D1P.y + 0.2, "in")
rect("Metal1", R1P.strip(1) - 0.08, D1P.y + 0.04, D1P.strip(1) + 0.08, D1P.y + 0.2, "in")
via(D1P.strip(0), in_link, "Metal1", "Metal4", "in", tall=True)
via(D1P.strip(1), in_link, "Metal1", "Metal3", "in")
wire("Metal3", [(D1P.strip(0), in_link), (D1P.strip(1), in_link)], "in")
in_gate_x = sum(M12.fingers[5]) / 2
via(in_gate_x, in_gate_y, "Metal1", "Metal2", "in")
wire("Metal2", [(in_gate_x, in_gate_y), (in_v4, in_gate_y), (in_v4, in_run)], "in")
via(in_v4, in_run, "Metal2", "Metal5", "in")
wire("Metal4", [(in_v4, in_run), (D1P.strip(0), in_run), (D1P.strip(0), in_link)], "in")
wire("Metal4", [(d1n_x, D1N.top - 0.05), (d1n_x, in_run)], "in")

# vss shield over the input gate, against the next pixel's MOS capacitor gates
rect("Metal1", 0.3, PITCH - 0.44, in_gate_x + 1.0, PITCH - 0.2, "vss")
via(0.45, shield_top - 0.19, "Metal1", "Metal5", "vss")
rect("Metal1", 0.26, shield_top - 0.38, 0.64, PITCH - 0.2, "vss")

# vss plane on Metal4 over the input pair, under the hold plate, tied down to the sink sources
rect("Metal4", M12.x, row4 + 1.0, M12.x1 + 0.35, M12.top + 0.3, "vss")
rect("Metal4", M12.x1 + 0.35, MN2.top - 1.0, MP.x1 - 1.0, MP.top - 0.6, "vss")
rect("Metal4", M12.strip(0) + 0.42, MN2.top - 1.0, M12.x1 + 0.96, row4 + 1.0, "vss")
via(2.0, vss_bus, "Metal3", "Metal4", "vss")
wire("Metal4", [(2.0, vss_bus), (2.0, well_y + 0.2)], "vss", width=0.4)

# vss line on Metal4 between the hold plate's corner and the input-side reset switches
wire("Metal4", [(vss_x, 23.0), (24.65, 23.0), (24.65, row_y - 1.34)], "vss", width=0.4)
wire("Metal4", [(24.65, 21.0), (24.65, 23.0)], "vss", width=0.4)
via(24.65, row_y - 1.34, "Metal4", "Metal5", "vss")
rect("Metal1", 24.4, SEL.y - 0.15, 24.62, row_y - 0.9, "vss")
via(24.51, SEL.y + 0.75, "Metal1", "Metal4", "vss")

# Metal fill: fingers at minimum width and space, at right angles from one layer to the next, each
# finger on hold or on vss. Fingers of one net are tied by vias where they cross, and to the net's
# drawn wiring where they cross it; a finger that reaches neither is dropped.
FILL = {"Metal1": ("x", 0.21, 0.18), "Metal2": ("y", 0.20, 0.21), "Metal3": ("x", 0.20, 0.21),
        "Metal4": ("y", 0.20, 0.21)}
# Fill vias stand at least 0.3 um apart, clear of the via array rule (Vn.b1)
VIA_SIZE, VIA_SPACE = 0.19, 0.3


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
    on_vss = (vss & free) + (hold & free - zone.sized(um(space)))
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
        if enclosed(box, lower, *ENCLOSURE[lower_axis]) and enclosed(box, upper, *ENCLOSURE[upper_axis]):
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
        blocked = tiled(existing).sized(um(0.25)) + tiled(wide).sized(um(0.65)) + keep_clear.get(name, db.Region())
        free = db.Region(db.Box(0, 0, um(PITCH), um(PITCH))) - blocked
        for net, shapes in zip(("hold", "vss"), fingers(name, free, hold_zones.get(name, db.Region()))):
            pieces[(name, net)] = [p.bbox() for p in shapes.each()]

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

    vias = {name: ViaLayer() for name in names[1:]}
    connected = set()
    queue = []
    for via_layer, spot, piece in anchors:
        if piece not in connected and vias[via_layer].add(spot):
            connected.add(piece)
            queue.append(piece)
    while queue:
        piece = queue.pop()
        for via_layer, spot, other in links.get(piece, []):
            if other not in connected and vias[via_layer].add(spot):
                connected.add(other)
                queue.append(other)

    result = {}
    for (name, net, k) in connected:
        result.setdefault((name, net), db.Region()).insert(pieces[(name, net)][k])
    for (name, net), shapes in result.items():
        top.shapes(layer(name)).insert(shapes)
        drawn.setdefault((name, net), db.Region()).insert(shapes)
    for name, via_layer in vias.items():
        for box in via_layer.boxes:
            top.shapes(layer(VIA_BELOW[name])).insert(box)
    return result


VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
filled = metal_fill({}, {})

# TopMetal2 vss plane: the glow shield over the amplifiers and the array's vss grid. It stops
# 3.25 um short of each edge and reaches its neighbours by 3 um straps, because a TopMetal2 region
# wider than 30 um would need slits (Slt.c).
plane_margin, strap = 3.25, 3.0
rect("TopMetal2", plane_margin, plane_margin, PITCH - plane_margin, PITCH - plane_margin, "vss")
middle = PITCH / 2
for x0, y0, x1, y1 in ((0, middle - strap / 2, plane_margin, middle + strap / 2),
                       (PITCH - plane_margin, middle - strap / 2, PITCH, middle + strap / 2),
                       (middle - strap / 2, 0, middle + strap / 2, plane_margin),
                       (middle - strap / 2, PITCH - plane_margin, middle + strap / 2, PITCH)):
    rect("TopMetal2", x0, y0, x1, y1, "vss")
for x, y in ((6.0, 6.0), (16.0, 6.0), (6.0, 16.0), (16.0, 16.0)):
    rect("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)

# Ports
for layer_name, x, y, text in (
        ("TopMetal1", centre[2], row_y + 0.6, "in"), ("Metal1", SEL.strip(0), SEL.y + 1.0, "out"),
        ("Metal1", 8.0, vref_gate_y, "vref"), ("Metal5", centre[2], row_y - 0.3, "vinj"),
        ("Metal2", rail_set, 25.0, "intrst"), ("Metal2", rail_clear, 25.0, "intrst_b"),
        ("Metal1", SN.fingers[0][0] + 0.3, sh_y, "sh"), ("Metal1", SP.fingers[0][0] + 0.25, sh_b_y, "sh_b"),
        ("Metal1", SEL.fingers[0][0] + 0.3, sel_y, "sel"), ("Metal1", rail_set + 0.25, 20.2, "range5"),
        ("Metal1", sum(MT.fingers[0]) / 2, vbp_y, "vbp"), ("Metal1", MPC1.x + 1.0, vbpc_y, "vbpc"),
        ("Metal1", MC1.fingers[0][0] + 1.0, vbnc_y, "vbnc"),
        ("Metal1", 10.0, vbn_y, "vbn"), ("Metal2", tail_c[0], 10.0, "vdd"), ("Metal1", 1.0, MN1.y + 1.5, "vss")):
    label(layer_name, x, y, text)

# One flat cell, under one thick-oxide region that is open around the well ties (NW.e1).
# The PCells' own text (device names, 'well', 'sub!') is dropped, because the extractor reads
# it as labels, and a tie's 'sub!' lands on the hold capacitor's top plate above it.
top.flatten(True)
for index in layout.layer_indexes():
    if layout.get_info(index).datatype != 25:
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)

# The hold plate's TopMetal1 and its bottom row of Vmims start 0.25 um up, so that the input
# plate's tab keeps TM1.b to the next pixel's hold plate.
hold_cut = db.Region(db.Box(0, 0, um(HOLD + 1.2), um(0.85)))
kept_metal = db.Region(top.shapes(layer("TopMetal1"))) - hold_cut
kept_vias = db.Region(top.shapes(layer("Vmim"))).not_interacting(hold_cut)
for name, kept in (("TopMetal1", kept_metal), ("Vmim", kept_vias)):
    top.shapes(layer(name)).clear()
    top.shapes(layer(name)).insert(kept)

oxide = db.Region(db.Box(0, 0, um(PITCH), um(PITCH)))
for x, y in (tail_tap, top_tap, column_tap, vref_tap):
    x1 = x + 1.3 if (x, y) == top_tap else PITCH
    y0, y1 = y - 0.4, (y + 1.4 if y + 1.4 < PITCH - 0.86 else PITCH)
    oxide -= db.Region(db.Box(um(x - 0.3), um(y0), um(x1), um(y1)))
top.shapes(layer("ThickGateOx")).clear()
top.shapes(layer("ThickGateOx")).insert(oxide)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
