# ============================================================================
# tia_pair.py - layout of the TIA pair from the kit's PCells
# ============================================================================
# Run as: klayout -zz -r layout/tia_pair.py -rd out=build/gds/tia_pair.gds
# (KLAYOUT_PATH set to the kit's klayout folder). -rd top=tia writes the half
# alone.

import os

import pya

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LABEL_DATATYPE = 25

layout = pya.Layout()
layout.technology_name = "sg13g2"
DBU = layout.dbu
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def um(value):
    """Database units, snapped to the kit's 5 nm drawing grid."""
    return int(round(value / 0.005)) * 5


# ---------------------------------------------------------------- drawing
def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                             um(max(x1, x2)), um(max(y1, y2))))


def hwire(cell, layer, y, x1, x2, width):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT   = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def via(cell, x, y, bottom, top, count=1):
    """Stack of count x count vias centred on (x, y), from layer bottom up to top.

    Each metal gets a landing of at least 0.5 um, enough for its minimum area;
    TopMetal1 lands at its minimum width of 1.64 um.
    """
    for level in range(STACK.index(bottom), STACK.index(top)):
        lower, upper = STACK[level], STACK[level + 1]
        size, space = (0.42, 0.42) if upper == "TopMetal1" else (0.19, 0.22)
        span = count * size + (count - 1) * space
        for row in range(count):
            for column in range(count):
                vx = x - span / 2 + column * (size + space)
                vy = y - span / 2 + row * (size + space)
                rect(cell, CUT[lower], vx, vy, vx + size, vy + size)
        low = span + (0.2 if upper == "TopMetal1" else 0.1)
        low = max(low, 0.5)
        high = max(1.64, span + 0.84) if upper == "TopMetal1" else max(span + 0.1, 0.5)
        rect(cell, lower, x - low / 2, y - low / 2, x + low / 2, y + low / 2)
        rect(cell, upper, x - high / 2, y - high / 2, x + high / 2, y + high / 2)


def label(cell, layer, text, x, y):
    index = layout.layer(LAYERS[layer][0], LABEL_DATATYPE)
    cell.shapes(index).insert(pya.Text(text, um(x), um(y)))


# ---------------------------------------------------------------- devices
class Device:
    """A kit PCell placed in a cell, with its terminal shapes in the cell's um."""

    def __init__(self, cell, pcell, params, x, y, mirror=False, rotation=0):
        self.master = layout.create_cell(pcell, "SG13_dev", params)
        trans = pya.Trans(rotation, mirror, um(x), um(y))
        self.instance = cell.insert(pya.CellInstArray(self.master.cell_index(), trans))

    def shapes(self, layer, datatype=0):
        index = layout.layer(LAYERS[layer][0], datatype)
        found = []
        shapes = self.master.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            box = box.transformed(self.instance.trans)
            found.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
            shapes.next()
        return found

    def box(self):
        box = self.master.bbox().transformed(self.instance.trans)
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def npn(cell, emitters, x, y):
    """npn13G2: collector strip on top, base strip below, emitter on Metal2."""
    device = Device(cell, "npn13G2", {"Nx": emitters}, x, y)
    pins = sorted(device.shapes("Metal1", 2), key=lambda b: b[1])
    device.base, device.collector = pins[0], pins[-1]
    device.emitter = device.shapes("Metal2", 2)[0]
    return device


def resistor(cell, kind, width, length, x, y, rotation=0):
    """rppd or rhigh: terminals sorted from the lower (or left) end."""
    device = Device(cell, kind, {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y, rotation=rotation)
    device.ends = sorted(device.shapes("Metal1", 2), key=lambda b: (b[1], b[0]))
    return device


def mim(cell, width, length, x, y):
    """cap_cmim with its lower left MIM corner at (x, y)."""
    device = Device(cell, "cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    device.top = device.shapes("TopMetal1")[0]
    device.bottom = device.shapes("Metal5")[0]
    return device


def mos(cell, kind, width, length, fingers, x, y):
    """sg13_hv MOS PCell with a gate strap on top, one contact a finger.

    The device carries its source/drain strips (alternating, source first),
    the strap's Metal1 bar as gate, its top and its right edge.
    """
    device = Device(cell, kind, {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
    finger = width / fingers
    pitch = length + 0.38
    device.strips = sorted([b for b in device.shapes("Metal1") if b[3] - b[1] > finger / 2],
                           key=lambda b: b[0])
    device.right = x + pitch * fingers + 0.3
    device.top = top = y + finger
    last = x + 0.34 + pitch * (fingers - 1) + length
    rect(cell, "GatPoly", x + 0.34, top + 0.18, last, top + 0.66)
    for index in range(fingers):
        cx = x + 0.34 + pitch * index + length / 2
        rect(cell, "Cont", cx - 0.08, top + 0.34, cx + 0.08, top + 0.50)
    device.gate = (x + 0.34, top + 0.29, last, top + 0.55)
    rect(cell, "Metal1", *device.gate)
    return device


def pmos(cell, width, length, fingers, x, y, tap_below=True):
    """pmos with n-well tap rows above and, unless told, below."""
    device = mos(cell, "pmosHV", width, length, fingers, x, y)
    taps = []
    for ty in (device.top + 1.4, y - 2.4) if tap_below else (device.top + 1.4,):
        tap = Device(cell, "ntap1", {"w": f"{device.right - x - 1.0:.2f}u", "l": "1u"}, x + 0.5, ty)
        taps.append(tap.shapes("Metal1", 2)[0])
    device.tap = taps[0]
    device.tap_below = taps[-1]
    bottom = y - 3.1 if tap_below else y - 0.62
    rect(cell, "NWell", x - 0.62, bottom, device.right + 0.62, device.top + 3.1)
    rect(cell, "ThickGateOx", x - 0.62, bottom, device.right + 0.62, device.top + 3.1)
    return device


def nmos(cell, width, length, fingers, x, y):
    """nmos; its substrate taps are placed apart."""
    device = mos(cell, "nmosHV", width, length, fingers, x, y)
    rect(cell, "ThickGateOx", x - 0.27, y - 0.52, device.right + 0.27, device.top + 1.0)
    return device


def strip_vias(cell, strips, y):
    """A Via1 with its Metal1 landing on each strip at height y."""
    for strip in strips:
        cx = (strip[0] + strip[2]) / 2
        rect(cell, "Metal1", cx - 0.145, y - 0.145, cx + 0.145, y + 0.145)
        rect(cell, "Via1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# ---------------------------------------------------------------- tia half
# The half is drawn as the signal side, left of the mirror axis at x = 0,
# with its input at the bottom. Rows of HBTs, bottom up: Q1 pair and QK, the
# cascode, Q2 and its current source QF, the follower cascode Q2c. Above them
# the pmos source MP lies under CS, with the bypass capacitors to its left.
# Metal4 buses run to the axis, where the mirrored half meets them.
ROW    = [6.0, 13.6, 21.2, 28.8]
IN_Y   = 1.4
VEE_Y  = ROW[0]
VBN_Y  = 18.6
VCF_Y  = 26.4
VCAS_Y = 28.6
VCC_Y  = 31.2
SPINE  = -59.0                   # vee on Metal3, left edge
K_X    = -47.75                  # k riser on Metal3
VCL_X  = -31.2                   # vcl riser on Metal3
VCF_X  = -62.5                   # vcasf riser on Metal3


def tab_down(cell, strip, x, depth, width=0.5):
    """Metal1 tab from a base strip down, away from the emitter."""
    rect(cell, "Metal1", x - width / 2, strip[1] - depth, x + width / 2, strip[3])


def tab_up(cell, strip, x, height, width=0.5):
    rect(cell, "Metal1", x - width / 2, strip[1], x + width / 2, strip[3] + height)


def draw_tia(cell):
    port = {}

    # ------------------------------------------------------------ devices
    q1b  = npn(cell, 5, -18.75, ROW[0])
    q1a  = npn(cell, 5, -33.25, ROW[0])
    qk   = npn(cell, 2, -42.20, ROW[0])
    q1ca = npn(cell, 10, -30.625, ROW[1])
    q2   = npn(cell, 5, -21.00, ROW[2])
    qf   = npn(cell, 10, -44.75, ROW[2])
    q2c  = npn(cell, 10, -30.00, ROW[3])

    rf   = resistor(cell, "rppd", 1, 2.6, -6.0, 2.6)
    rc   = resistor(cell, "rppd", 1, 1.92, -9.0, 15.4)
    rk1  = resistor(cell, "rppd", 0.5, 3.64, -48.0, 4.2)
    rk2  = resistor(cell, "rppd", 0.5, 12.73, -50.0, 1.2)
    rfe  = resistor(cell, "rppd", 5, 3.6, -56.5, 18.0)
    rm   = resistor(cell, "rppd", 0.5, 12.4, -34.5, 27.0, rotation=1)
    rcas = resistor(cell, "rppd", 0.5, 5.5, -49.5, 28.5)
    rkp  = resistor(cell, "rppd", 2, 1.2, -44.0, 38.0)
    rs   = resistor(cell, "rppd", 1, 1.28, -45.5, 41.5)
    rbp  = resistor(cell, "rhigh", 0.5, 30, -1.75, 37.0)
    rq   = resistor(cell, "rppd", 10, 0.77, -38.0, 113.2)

    mp   = pmos(cell, 500, 1, 25, -38.5, 38.5)

    cf    = mim(cell, 2.4, 2.4, -6.0, 7.5)
    cs    = mim(cell, 40, 40, -43.5, 37.5)
    cbp   = mim(cell, 30, 30, -32.0, 82.0)
    ccas  = mim(cell, 20, 20, -67.0, 37.0)
    ccasf = mim(cell, 20, 20, -67.0, 61.0)
    cq    = mim(cell, 32, 32, -39.0, 116.0)

    Device(cell, "ptap1", {"w": "57u", "l": "0.5u"}, -59.0, -0.8)
    Device(cell, "ptap1", {"w": "45u", "l": "0.5u"}, -47.0, 33.4)
    Device(cell, "ptap1", {"w": "0.5u", "l": "33.3u"}, SPINE - 0.25, -0.3)

    # ------------------------------------------------------------ in
    hwire(cell, "Metal1", IN_Y, q1a.base[0], -1.0, 0.8)
    for q in (q1a, q1b):
        for x in (q.base[0] + 1.0, q.base[2] - 1.0):
            tab_down(cell, q.base, x, q.base[1] - IN_Y)
    rect(cell, "Metal1", rf.ends[0][0], IN_Y, rf.ends[0][2], rf.ends[0][3])
    via(cell, -2.6, 7.4, "Metal1", "Metal5")
    vwire(cell, "Metal1", -2.6, IN_Y, 7.4, 0.6)
    rect(cell, "Metal5", cf.bottom[2] - 0.1, 7.1, -2.3, 7.7)
    port["in"] = ("Metal1", -1.5, IN_Y)

    # ------------------------------------------------------------ f
    via(cell, -5.1, 12.0, "Metal1", "TopMetal1")
    rect(cell, "TopMetal1", -5.92, cf.top[1], -4.28, 12.0)
    vwire(cell, "Metal1", -5.1, rf.ends[1][1], 12.0, 0.5)
    hwire(cell, "Metal2", 12.0, -5.1, -2.7, 0.6)
    vwire(cell, "Metal2", -3.0, 12.0, 19.6, 0.6)
    port["f"] = ("Metal2", -3.0, 19.4)

    # ------------------------------------------------------------ vee
    hwire(cell, "Metal2", VEE_Y, qk.emitter[0], q1b.emitter[2], 1.2)
    hwire(cell, "Metal4", VEE_Y, SPINE, 0.0, 1.6)
    for x in (qk.emitter[0] + 1.0, -29.0, -22.3, -14.0):
        via(cell, x, VEE_Y, "Metal2", "Metal4", 2)
    vwire(cell, "Metal3", SPINE, -0.8, 71.0, 1.0)
    via(cell, SPINE, VEE_Y, "Metal3", "Metal4", 2)
    for y in (-0.4, 16.0):
        via(cell, SPINE, y, "Metal1", "Metal3")
    rect(cell, "Metal1", rk2.ends[0][0], -0.6, rk2.ends[0][2], rk2.ends[0][3])
    via(cell, -46.5, 33.5, "Metal1", "Metal2")
    hwire(cell, "Metal2", 33.5, SPINE, -46.5, 0.5)
    via(cell, SPINE, 33.5, "Metal2", "Metal3")
    for y in (45.0, 70.0):
        via(cell, SPINE, y, "Metal3", "Metal5", 2)

    # ------------------------------------------------------------ k and its clamp
    for x in (-28.0, -16.0):
        cy = centre(q1a.collector)[1]
        via(cell, x, cy, "Metal1", "Metal2")
        vwire(cell, "Metal2", x, cy, centre(q1ca.emitter)[1], 0.6)
    hwire(cell, "Metal1", centre(qk.collector)[1], qk.collector[2] - 0.5, q1a.collector[0] + 0.5, 0.44)
    tab_up(cell, qk.collector, -42.75, 0.8)
    rect(cell, "Metal1", rk1.ends[1][0], rk1.ends[1][1], -42.5, rk1.ends[1][3])
    via(cell, K_X, 8.35, "Metal1", "Metal3")
    vwire(cell, "Metal3", K_X, 8.35, 37.0, 0.6)
    hwire(cell, "Metal3", 37.0, K_X, -43.6, 0.6)
    via(cell, -43.6, 37.0, "Metal1", "Metal3")
    rect(cell, "Metal1", -43.85, 37.0, -43.35, rkp.ends[0][3])

    # kb: clamp base to both clamp resistors
    tab_down(cell, qk.base, -42.9, qk.base[1] - 3.77)
    hwire(cell, "Metal1", 3.92, -50.85, -42.65, 0.3)
    vwire(cell, "Metal1", -50.6, 3.77, rk2.ends[1][3], 0.5)
    rect(cell, "Metal1", -50.85, rk2.ends[1][1], rk2.ends[1][2], rk2.ends[1][3])

    # kp: pmos drains to RKP
    strip_vias(cell, mp.strips[1::2], 39.9)
    hwire(cell, "Metal2", 39.9, -43.0, mp.strips[-1][2] + 0.2, 0.8)
    via(cell, -42.7, 39.9, "Metal1", "Metal2")
    rect(cell, "Metal1", -43.0, rkp.ends[1][1], -42.4, 40.15)

    # ------------------------------------------------------------ x
    for x in (-20.0, -14.0):
        tab_down(cell, q2.base, x, 0.8)
        via(cell, x, q2.base[1] - 0.5, "Metal1", "Metal2")
        cy = centre(q1ca.collector)[1]
        via(cell, x, cy, "Metal1", "Metal2")
        vwire(cell, "Metal2", x, cy, q2.base[1] - 0.5, 0.6)
    rect(cell, "Metal1", q1ca.collector[2] - 0.5, q1ca.collector[1], -5.5, rc.ends[0][3])
    via(cell, -6.0, 16.0, "Metal1", "TopMetal1")
    rect(cell, "Metal1", -6.35, rc.ends[0][1], -5.65, 16.0)
    vwire(cell, "TopMetal1", -6.0, 16.0, cs.top[1] + 1.0, 1.64)
    port["x"] = ("Metal1", -6.0, 15.0)

    # ------------------------------------------------------------ m
    for x in (-19.0, -15.0):
        cy = centre(q2.collector)[1]
        via(cell, x, cy, "Metal1", "Metal2")
        vwire(cell, "Metal2", x, cy, centre(q2c.emitter)[1], 0.6)
    hwire(cell, "Metal2", 28.8, rm.ends[1][0], q2c.emitter[0] + 0.5, 0.6)
    via(cell, rm.ends[1][0] + 0.15, 28.6, "Metal1", "Metal2")
    rect(cell, "Metal1", rm.ends[1][0], rm.ends[1][1], rm.ends[1][2], 28.9)
    via(cell, centre(rm.ends[0])[0], 27.25, "Metal1", "Metal2")
    hwire(cell, "Metal2", 27.25, SPINE, centre(rm.ends[0])[0], 0.5)
    via(cell, SPINE, 27.25, "Metal2", "Metal3")

    # ------------------------------------------------------------ e
    tab_up(cell, qf.collector, -28.5, 1.2, 0.8)
    via(cell, -28.5, 23.5, "Metal1", "Metal2")
    hwire(cell, "Metal2", 23.5, -28.5, -21.2, 0.6)
    vwire(cell, "Metal2", -21.5, q2.emitter[3] - 0.3, 23.5, 0.6)
    hwire(cell, "Metal2", centre(q2.emitter)[1], q2.emitter[2] - 0.5, -2.7, 1.0)
    port["e"] = ("Metal2", -3.0, centre(q2.emitter)[1])

    # ef: source emitter to RFE, RFE to vee
    hwire(cell, "Metal2", centre(qf.emitter)[1], -52.3, qf.emitter[0] + 0.5, 0.8)
    via(cell, -52.0, centre(qf.emitter)[1], "Metal1", "Metal2")
    rect(cell, "Metal1", -52.5, centre(qf.emitter)[1] - 0.3, rfe.ends[1][2], rfe.ends[1][3])
    via(cell, -55.5, rfe.ends[0][1] + 0.15, "Metal1", "Metal3")
    hwire(cell, "Metal3", rfe.ends[0][1] + 0.15, SPINE, -55.5, 0.6)

    # ------------------------------------------------------------ vccs
    hwire(cell, "Metal4", VCC_Y, -46.0, 0.0, 1.6)
    rect(cell, "Metal1", q2c.collector[0], q2c.collector[1], q2c.collector[2], VCC_Y + 0.4)
    for x in (-29.0, -21.0, -14.0):
        via(cell, x, VCC_Y, "Metal1", "Metal4", 2)
    via(cell, -8.5, rc.ends[1][1] + 0.2, "Metal1", "Metal3")

    strip_vias(cell, mp.strips[0::2], 42.1)
    hwire(cell, "Metal2", 42.1, mp.strips[0][0] - 0.2, mp.strips[-1][2] + 0.2, 0.8)
    for x in (-36.0, -24.0, -12.0):
        via(cell, x, 42.1, "Metal2", "Metal4")
        vwire(cell, "Metal4", x, VCC_Y, 42.1, 0.8)
    vwire(cell, "Metal4", -36.0, 42.1, centre(rq.ends[0])[1], 0.8)
    via(cell, -36.0, cbp.bottom[1] + 0.5, "Metal4", "Metal5")
    rect(cell, "Metal5", -36.4, cbp.bottom[1], cbp.bottom[0], cbp.bottom[1] + 0.9)

    # RS to the substrate tie row, keeping supply ripple off x
    rect(cell, "Metal1", -45.3, 33.6, -44.7, rs.ends[0][3])
    for tap in (mp.tap, mp.tap_below):
        for x in (tap[0] + 0.5, tap[2] - 0.5):
            via(cell, x, centre(tap)[1], "Metal1", "Metal3")
            via(cell, x, 42.1, "Metal2", "Metal3")
            vwire(cell, "Metal3", x, 42.1, centre(tap)[1], 0.6)

    # vccl: RC up the Metal3 riser to CQ, and through RQ to vccs
    vwire(cell, "Metal3", -8.5, rc.ends[1][1] + 0.2, 114.1, 0.6)
    via(cell, -8.5, 114.1, "Metal3", "TopMetal1")
    rect(cell, "TopMetal1", -9.32, 114.1, -7.68, cq.top[1] + 1.0)
    via(cell, -36.0, centre(rq.ends[0])[1], "Metal1", "Metal4")
    via(cell, -31.0, centre(rq.ends[1])[1], "Metal1", "TopMetal1")
    rect(cell, "TopMetal1", -31.82, centre(rq.ends[1])[1], -30.18, cq.top[1] + 1.0)

    # CQ bottom plate to the vee plate of CCASF
    rect(cell, "Metal5", -48.0, ccasf.bottom[3] - 0.6, -46.8, 117.5)
    rect(cell, "Metal5", -48.0, 116.5, cq.bottom[0] + 0.5, 117.5)

    # xsh: RS to the CS bottom plate
    via(cell, -45.0, 43.5, "Metal1", "Metal5")
    rect(cell, "Metal1", -45.3, rs.ends[1][1], -44.7, 43.5)
    rect(cell, "Metal5", -45.35, 43.2, cs.bottom[0] + 0.5, 43.8)

    # ------------------------------------------------------------ bpf and vbp
    vwire(cell, "Metal1", -1.5, mp.gate[1], 80.45, 0.46)
    rect(cell, "Metal1", mp.gate[2] - 0.5, mp.gate[1], -1.27, mp.gate[3])
    via(cell, cbp.top[2] - 0.82, 80.2, "Metal1", "TopMetal1")
    rect(cell, "Metal1", cbp.top[2] - 0.82, 79.95, -1.27, 80.45)
    rect(cell, "TopMetal1", cbp.top[2] - 1.64, 80.2, cbp.top[2], cbp.top[1] + 1.0)
    via(cell, -1.5, 36.2, "Metal1", "Metal4")
    rect(cell, "Metal1", -1.73, 36.2, -1.27, rbp.ends[0][3])
    hwire(cell, "Metal4", 36.2, -1.5, 0.0, 0.6)
    port["vbp"] = ("Metal4", -0.4, 36.2)

    # ------------------------------------------------------------ vcl
    tab_down(cell, q1ca.base, VCL_X, 0.9)
    via(cell, VCL_X, q1ca.base[1] - 0.6, "Metal1", "Metal3")
    vwire(cell, "Metal3", VCL_X, q1ca.base[1] - 0.6, 34.3, 0.6)
    via(cell, VCL_X, 34.3, "Metal2", "Metal3")
    hwire(cell, "Metal2", 34.3, -49.5, VCL_X, 0.6)
    via(cell, -49.25, 34.3, "Metal1", "Metal2")
    via(cell, -49.25, 35.8, "Metal2", "TopMetal1")
    vwire(cell, "Metal2", -49.25, 34.3, 35.8, 0.6)
    rect(cell, "TopMetal1", -50.07, 35.8, -48.43, ccas.top[1] + 1.0)

    # ------------------------------------------------------------ vcas, vbn, vcasf
    via(cell, -49.25, 28.2, "Metal1", "Metal4")
    hwire(cell, "Metal4", VCAS_Y, -49.6, 0.0, 0.6)

    hwire(cell, "Metal4", VBN_Y, qf.base[0], 0.0, 0.6)
    for x in (qf.base[0] + 1.0, qf.base[2] - 1.0):
        tab_down(cell, qf.base, x, 1.0)
        via(cell, x, VBN_Y + 0.3, "Metal1", "Metal4")

    hwire(cell, "Metal4", VCF_Y, VCF_X, 0.0, 0.6)
    for x in (q2c.base[0] + 1.0, q2c.base[2] - 1.0):
        tab_down(cell, q2c.base, x, 0.9)
        via(cell, x, VCF_Y + 0.3, "Metal1", "Metal4")
    via(cell, VCF_X, VCF_Y, "Metal3", "Metal4")
    vwire(cell, "Metal3", VCF_X, VCF_Y, 59.6, 0.6)
    via(cell, VCF_X, 59.6, "Metal3", "TopMetal1")
    rect(cell, "TopMetal1", VCF_X - 0.82, 59.6, VCF_X + 0.82, ccasf.top[1] + 1.0)

    for name, y in (("vee", VEE_Y), ("vbn", VBN_Y), ("vcasf", VCF_Y), ("vcas", VCAS_Y), ("vccs", VCC_Y)):
        port[name] = ("Metal4", -0.4, y)
    return port


# ---------------------------------------------------------------- pair
# The signal half lies left of the axis and the replica half is its mirror
# image, GAP um apart. The bias buses of both halves meet across the gap,
# where the pins sit. The input sinks, the replica's CREP and the pedestal
# sink lie below the inputs, and the current limiter and the drive bypasses
# below them.
GAP = 4.0


def draw_pair(top, tia, port):
    top.insert(pya.CellInstArray(tia.cell_index(), pya.Trans(um(-GAP), 0)))
    top.insert(pya.CellInstArray(tia.cell_index(), pya.Trans(2, True, um(GAP), 0)))

    def signal(name):
        return port[name][1] - GAP, port[name][2]

    def replica(name):
        return GAP - port[name][1], port[name][2]

    # ------------------------------------------------------------ buses and pins
    for name in ("vee", "vbn", "vcasf", "vcas", "vccs", "vbp"):
        y = port[name][2]
        width = 1.6 if name in ("vee", "vccs") else 0.6
        hwire(top, "Metal4", y, -GAP - 0.5, GAP + 0.5, width)
        label(top, "Metal4", name, 0.0, y)

    x, y = signal("in")
    rect(top, "Metal1", x - 0.5, y - 0.4, x + 0.5, y + 0.4)
    label(top, "Metal1", "in", x, y)

    for name, pin in (("e", "es"), ("f", "fs")):
        x, y = signal(name)
        hwire(top, "Metal2", y, x, -2.6, 0.6)
        label(top, "Metal2", pin, -2.9, y)
    for name, pin in (("e", "er"), ("f", "fr")):
        x, y = replica(name)
        hwire(top, "Metal2", y, 2.6, x, 0.6)
        label(top, "Metal2", pin, 2.9, y)

    # xs and xr out to the gap, mirror images, so that both carry the same load
    x, y = signal("x")
    hwire(top, "Metal3", 16.0, x, -2.0, 0.6)
    label(top, "Metal3", "xs", -2.3, 16.0)
    x, y = replica("x")
    hwire(top, "Metal3", 16.0, 2.0, x, 0.6)
    label(top, "Metal3", "xr", 2.3, 16.0)

    # ------------------------------------------------------------ sinks and limiter
    qsa  = npn(top, 1, -8.5, -7.0)
    qsb  = npn(top, 4, -23.0, -7.0)
    qsp  = npn(top, 1, 8.5, -7.0)
    rsa  = resistor(top, "rppd", 0.5, 3.85, -12.25, -17.4)
    rsp  = resistor(top, "rppd", 0.5, 3.85, 12.0, -17.4)
    rso  = resistor(top, "rppd", 1, 25.1, -4.5, -20.0, rotation=1)
    mss  = nmos(top, 24, 1, 4, -45.0, -22.0)
    mld  = nmos(top, 30, 1, 4, -37.0, -22.0)
    mps  = pmos(top, 8.4, 1, 2, 26.0, -22.0, tap_below=False)
    mpl  = pmos(top, 10, 1, 2, 34.0, -22.0, tap_below=False)
    msl  = nmos(top, 930, 1, 62, -62.0, -43.0)
    crep = mim(top, 12.85, 12.85, 4.4, -19.0)
    csb  = mim(top, 45, 45, -62.0, -95.0)
    csv  = mim(top, 36, 36, -13.0, -86.0)
    csp  = mim(top, 36, 36, 27.0, -86.0)

    Device(top, "ptap1", {"w": "53.5u", "l": "0.5u"}, -58.0, -12.4)
    Device(top, "ptap1", {"w": "56u", "l": "0.5u"}, 4.5, -12.4)
    Device(top, "ptap1", {"w": "87u", "l": "0.5u"}, -63.5, -25.8)
    Device(top, "ptap1", {"w": "127.5u", "l": "0.5u"}, -63.5, -46.3)

    # in and inr: the halves' input bars down to the sink collectors
    for x, q in ((-8.5, qsa), (-20.0, qsb), (8.5, qsp)):
        via(top, x, 1.4, "Metal1", "Metal2")
        tab_up(top, q.collector, x, 0.5)
        via(top, x, q.collector[3] + 0.25, "Metal1", "Metal2")
        vwire(top, "Metal2", x, q.collector[3] + 0.25, 1.4, 0.6)
    via(top, 6.0, -3.4, "Metal2", "TopMetal1")
    hwire(top, "Metal2", -3.4, 6.0, 8.5, 0.5)
    rect(top, "TopMetal1", 5.18, crep.top[3] - 1.0, 6.82, -3.4)

    # esa and esp: emitters to their resistors
    hwire(top, "Metal2", -7.0, rsa.ends[1][0] + 0.25, qsa.emitter[0] + 0.3, 0.6)
    vwire(top, "Metal2", -12.0, centre(rsa.ends[1])[1], -7.0, 0.6)
    via(top, -12.0, centre(rsa.ends[1])[1], "Metal1", "Metal2")
    hwire(top, "Metal2", -7.0, qsp.emitter[2] - 0.3, 12.25, 0.6)
    vwire(top, "Metal2", 12.25, centre(rsp.ends[1])[1], -7.0, 0.6)
    via(top, 12.25, centre(rsp.ends[1])[1], "Metal1", "Metal2")

    # sink_e: QSB emitter and RSA down to the limiter drains
    strip_vias(top, msl.strips[1::2], -30.5)
    hwire(top, "Metal2", -30.5, msl.strips[1][0] - 0.2, msl.strips[-1][2] + 0.2, 0.8)
    vwire(top, "Metal2", -17.0, -30.5, centre(qsb.emitter)[1], 0.6)
    via(top, -12.0, centre(rsa.ends[0])[1], "Metal1", "Metal2")
    vwire(top, "Metal2", -12.0, -30.5, centre(rsa.ends[0])[1], 0.6)

    # vsink on Metal3
    tab_down(top, qsa.base, -8.5, 1.2)
    via(top, -8.5, -9.3, "Metal1", "Metal3")
    vwire(top, "Metal3", -8.5, -10.6, -9.3, 0.6)
    hwire(top, "Metal3", -10.6, -8.5, 27.53, 0.6)
    via(top, -4.22, -19.5, "Metal1", "Metal3")
    vwire(top, "Metal3", -4.22, -19.5, -10.6, 0.6)
    via(top, 27.53, -19.0, "Metal1", "Metal3")
    vwire(top, "Metal3", 27.53, -19.0, -10.6, 0.6)
    via(top, 5.0, -48.0, "Metal3", "TopMetal1")
    vwire(top, "Metal3", 5.0, -48.0, -10.6, 0.6)
    rect(top, "TopMetal1", 4.18, -48.0, 5.82, csv.top[3] - 1.0)
    label(top, "Metal3", "vsink", 0.0, -10.6)

    # vsb on Metal4
    tab_down(top, qsb.base, -23.0, 1.2)
    via(top, -23.0, -9.3, "Metal1", "Metal4")
    vwire(top, "Metal4", -23.0, -17.5, -9.3, 0.6)
    strip_vias(top, mss.strips[1::2], -17.5)
    hwire(top, "Metal2", -17.5, mss.strips[1][0] - 0.2, mss.strips[-1][2] + 0.2, 0.8)
    via(top, -42.0, -17.5, "Metal2", "Metal4")
    hwire(top, "Metal4", -17.5, -42.0, -23.0, 0.6)
    via(top, -29.88, -19.5, "Metal1", "Metal4")
    vwire(top, "Metal4", -29.88, -19.5, -17.5, 0.6)
    via(top, -40.0, -48.0, "Metal4", "TopMetal1")
    vwire(top, "Metal4", -40.0, -48.0, -17.5, 0.6)
    rect(top, "TopMetal1", -40.82, csb.top[3] - 1.0, -39.18, -48.0)

    # vlim: MLD diode to every limiter gate and to MPL
    strip_vias(top, mld.strips[1::2], -16.0)
    hwire(top, "Metal2", -16.0, -38.1, mld.strips[-1][2] + 0.2, 0.8)
    rect(top, "Metal1", mss.gate[2] - 0.3, mss.gate[1], -37.85, mss.gate[3])
    rect(top, "Metal1", -38.35, mld.gate[1], mld.gate[0] + 0.3, mld.gate[3])
    for y in (centre(mss.gate)[1], centre(mld.gate)[1], msl.gate[3] + 0.25):
        via(top, -38.1, y, "Metal1", "Metal2")
    vwire(top, "Metal2", -38.1, msl.gate[3] + 0.25, centre(mld.gate)[1], 0.5)
    via(top, 23.0, msl.gate[3] + 0.25, "Metal1", "Metal3")
    vwire(top, "Metal3", 23.0, msl.gate[3] + 0.25, -20.0, 0.6)
    hwire(top, "Metal3", -20.0, 23.0, centre(mpl.strips[1])[0], 0.6)
    via(top, centre(mpl.strips[1])[0], -20.0, "Metal1", "Metal3")

    # vped on Metal4
    tab_down(top, qsp.base, 8.5, 1.2)
    via(top, 8.5, -9.3, "Metal1", "Metal4")
    hwire(top, "Metal4", -9.3, 8.5, 45.0, 0.6)
    via(top, 45.0, -48.0, "Metal4", "TopMetal1")
    vwire(top, "Metal4", 45.0, -48.0, -9.3, 0.6)
    rect(top, "TopMetal1", 44.18, csp.top[3] - 1.0, 45.82, -48.0)
    label(top, "Metal4", "vped", 45.0, -9.3)

    # vbp and vccs down the gap on Metal5 to the two pmos
    via(top, 2.5, port["vbp"][2], "Metal4", "Metal5")
    vwire(top, "Metal5", 2.5, -21.5, port["vbp"][2], 0.8)
    hwire(top, "Metal5", -21.5, 2.5, 38.2, 0.8)
    for device, x in ((mps, 30.2), (mpl, 38.2)):
        rect(top, "Metal1", device.gate[2] - 0.3, device.gate[1], x + 0.25, device.gate[3])
        via(top, x, centre(device.gate)[1], "Metal1", "Metal5")
        vwire(top, "Metal5", x, -21.5, centre(device.gate)[1], 0.8)
    via(top, 1.2, port["vccs"][2], "Metal4", "Metal5")
    vwire(top, "Metal5", 1.2, -23.5, port["vccs"][2], 0.8)
    hwire(top, "Metal5", -23.5, 1.2, 37.0, 0.8)
    for device in (mps, mpl):
        for strip in device.strips[0::2]:
            x = centre(strip)[0]
            rect(top, "Metal1", x - 0.08, -23.3, x + 0.08, strip[1] + 0.1)
            via(top, x, -23.5, "Metal1", "Metal5")
        x, tx, y = centre(device.strips[0])[0], device.tap[0] + 0.3, device.strips[0][3] - 0.4
        via(top, tx, centre(device.tap)[1], "Metal1", "Metal2")
        vwire(top, "Metal2", tx, y, centre(device.tap)[1], 0.5)
        via(top, x, y, "Metal1", "Metal2")
        hwire(top, "Metal2", y, x, tx, 0.5)

    # vee: substrate ties, sources and plates
    for x in (-63.5, 60.0):
        vwire(top, "Metal1", x, -46.05, -0.55, 0.6)
    hwire(top, "Metal1", -0.55, -63.8, -62.5, 0.3)
    hwire(top, "Metal1", -12.15, 58.0, 60.3, 0.3)
    strip_vias(top, msl.strips[0::2], -40.5)
    hwire(top, "Metal2", -40.5, msl.strips[0][0] - 0.2, msl.strips[-1][2] + 0.2, 0.8)
    for x in (-50.0, -20.0, 10.0):
        via(top, x, -46.05, "Metal1", "Metal2")
        vwire(top, "Metal2", x, -46.05, -40.5, 0.6)
    for device, x in ((mss, -44.5), (mld, -32.0)):
        strip_vias(top, device.strips[0::2], -20.5)
        hwire(top, "Metal2", -20.5, device.strips[0][0] - 0.2, device.strips[-1][2] + 0.2, 0.8)
        via(top, x, -25.55, "Metal1", "Metal2")
        vwire(top, "Metal2", x, -25.55, -20.5, 0.5)
    vwire(top, "Metal1", 12.25, -25.55, rsp.ends[0][3], 0.46)
    for x, plate in ((-55.0, csb), (-8.0, csv), (55.0, csp)):
        via(top, x, -46.05, "Metal1", "Metal5")
        rect(top, "Metal5", x - 0.4, plate.bottom[3] - 0.5, x + 0.4, -46.05)
    vwire(top, "Metal1", 14.0, -2.3, -0.55, 0.5)
    via(top, 14.0, -2.3, "Metal1", "Metal5")
    rect(top, "Metal5", 13.6, crep.bottom[3] - 0.5, 14.4, -2.3)

    return top


def main():
    top_name = globals().get("top", "tia_pair")
    out = globals().get("out", f"build/gds/{top_name}.gds")
    tia = layout.create_cell("tia")
    ports = draw_tia(tia)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    if top_name == "tia":
        for name, (layer, x, y) in ports.items():
            label(tia, layer, name, x, y)
        layout.write(out)
        return
    pair = layout.create_cell("tia_pair")
    draw_pair(pair, tia, ports)
    layout.write(out)


main()
