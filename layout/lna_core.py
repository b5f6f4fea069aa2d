#!/usr/bin/env python3
"""Draw lna_core and pseudo_res into build/gds."""
import os

import gdstk

GRID = 0.005
SD = 0.36  # source and drain strip, one licon column

NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP, POLY, NPC = (65, 20), (65, 44), (66, 20), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
METAL = [LI, MET1, MET2, MET3]
CUT = [(MCON, 0.17), (VIA1, 0.15), (VIA2, 0.2)]
PAD = [0.33, 0.37, 0.37, 0.6]
WIRE = {MET2: 0.4, MET3: 0.6}
HOLE_X = -67.7  # side p's switch p-wells, left edge
VBN_X, SHORT_X = HOLE_X - 3.8, HOLE_X - 5.3

top = gdstk.Cell("lna_core")


def snap(value):
    return round(value / GRID) * GRID


class Side:
    """Draws in mirrored x for side n, so that the two sides are one drawing."""

    def __init__(self, sign, cell=None):
        self.sign = sign
        self.cell = cell or top

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(self.sign * x0), snap(self.sign * x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x0, y0, x1, y1, width=None):
        half = (width or WIRE[layer]) / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def stack(self, x, y, low, high):
        """Cuts and landing pads from metal level low (0 is li1) up to high."""
        for level in range(low, high + 1):
            self.square(METAL[level], x, y, PAD[level])
            if level < high:
                self.square(CUT[level][0], x, y, CUT[level][1])

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(self.sign * x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


CORE = Side(1)


def pitch_points(start, stop, step):
    """Centres of cuts spread evenly between start and stop."""
    count = max(1, int((stop - start) / step) + 1)
    span = (count - 1) * step
    first = (start + stop) / 2 - span / 2
    return [first + k * step for k in range(count)]


def mos(side, x0, y0, w, l, gates, kind, pads, tap=None, sd=SD):
    """Fingers with vertical poly on one diffusion. pads maps a gate to (+1 top or -1 bottom, level).

    Returns the strip centres, the gate centres and the pad height of each (face, level)."""
    x1 = x0 + gates * (l + sd) + sd
    y1 = y0 + w
    side.box(DIFF, x0, y0, x1, y1)
    side.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    strips = [x0 + sd / 2 + k * (l + sd) for k in range(gates + 1)]
    centres = [x0 + sd + l / 2 + k * (l + sd) for k in range(gates)]
    rows = pitch_points(y0 + 0.2, y1 - 0.2, 0.5)
    for x in strips:
        for y in rows:
            side.square(LICON, x, y, 0.17)
        side.box(LI, x - 0.085, rows[0] - 0.165, x + 0.085, rows[-1] + 0.165)

    heights = {}
    for k, x in enumerate(centres):
        bottom, high = y0 - 0.13, y1 + 0.13
        if k in pads:
            face, level = pads[k]
            y = y1 + 0.435 + 0.5 * level if face > 0 else y0 - 0.435 - 0.5 * level
            heights[face, level] = y
            side.square(LICON, x, y, 0.17)
            side.square(LI, x, y, 0.33)
            if face > 0:
                high = y + 0.165
            else:
                bottom = y - 0.165
        side.box(POLY, x - l / 2, bottom, x + l / 2, high)
    for face in (1, -1):
        ys = [y for (f, _), y in heights.items() if f == face]
        xs = [centres[k] for k, (f, _) in pads.items() if f == face]
        if ys:
            side.box(NPC, min(xs) - max(l / 2, 0.185), min(ys) - 0.185, max(xs) + max(l / 2, 0.185), max(ys) + 0.185)

    if tap:
        # body tap at the left, tied to strip 0 by li1 below the contacts unless kept apart
        left = x0 - 0.81
        side.box(TAP, left, y0, left + 0.41, y1)
        side.box(PSDM if kind == "n" else NSDM, left - 0.125, y0 - 0.125, left + 0.535, y1 + 0.125)
        for y in rows:
            side.square(LICON, left + 0.205, y, 0.17)
        side.box(LI, left + 0.12, rows[0] - 0.165, left + 0.29, rows[-1] + 0.165)
        if tap == "tied":
            side.box(LI, left + 0.12, rows[0] - 0.165, strips[0] + 0.085, rows[0] + 0.085)
    return strips, centres, heights


def ring(side, x0, y0, x1, y1, kind, width=0.5):
    """Tap ring with li1 and met1 over it; (x0, y0, x1, y1) is its inner edge."""
    implant = PSDM if kind == "p" else NSDM
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for a, b, c, d in sides:
        side.box(TAP, a, b, c, d)
        side.box(LI, a, b, c, d)
        side.box(MET1, a, b, c, d)
    side.box(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    side.box(implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    side.box(implant, outer[0] - 0.125, y0 - 0.125, x0 + 0.125, y1 + 0.125)
    side.box(implant, x1 - 0.125, y0 - 0.125, outer[2] + 0.125, y1 + 0.125)
    middle = width / 2
    for y in (y0 - middle, y1 + middle):
        for x in pitch_points(outer[0] + 0.2, outer[2] - 0.2, 0.5):
            side.square(LICON, x, y, 0.17)
        for x in pitch_points(outer[0] + 0.2, outer[2] - 0.2, 1.0):
            side.square(MCON, x, y, 0.17)
    for x in (x0 - middle, x1 + middle):
        for y in pitch_points(y0 + 0.2, y1 - 0.2, 0.5):
            side.square(LICON, x, y, 0.17)
        for y in pitch_points(y0 + 0.3, y1 - 0.3, 1.0):
            side.square(MCON, x, y, 0.17)


def strap(side, x, rows, every=2):
    """Met1 over a source or drain strip, wide enough for via1."""
    for y in rows[::every]:
        side.square(MCON, x, y, 0.17)
    side.box(MET1, x - 0.16, rows[0] - 0.145, x + 0.16, rows[::every][-1] + 0.145)


def tap_column(x, y0, w, kind):
    """Substrate or well tap across an array."""
    CORE.box(TAP, x - 0.205, y0, x + 0.205, y0 + w)
    CORE.box(PSDM if kind == "n" else NSDM, x - 0.33, y0 - 0.125, x + 0.33, y0 + w + 0.125)
    rows = pitch_points(y0 + 0.2, y0 + w - 0.2, 0.5)
    for y in rows:
        CORE.square(LICON, x, y, 0.17)
    CORE.box(LI, x - 0.085, rows[0] - 0.165, x + 0.085, rows[-1] + 0.165)
    strap(CORE, x, rows)


def input_array(y0, w, l, kind, units, splits, face, buses):
    """Common-centroid array of two sides in ABBA units of two fingers, with a shorted dummy at each end.

    Side p's gates meet the inner gate bus (level 0), side n's the outer one (level 1). buses maps a met2 bus
    height to its net: 'rail', 'p' or 'n'. Returns the gate bus exits and the array's left edge.

    Magic's latch-up rules want every diffusion within 15 um of a tap, so tap columns split the array at the unit
    boundaries in splits, placed symmetrically to keep the centroids together."""
    pattern = "pnnp" * (units // 4)
    bounds = [0] + splits + [units]
    segments = []
    for i in range(len(bounds) - 1):
        gates = [(pattern[u], u) for u in range(bounds[i], bounds[i + 1]) for _ in range(2)]
        if i == 0:
            gates = [("d", None)] + gates
        if i == len(bounds) - 2:
            gates = gates + [("d", None)]
        segments.append(gates)
    gap = 0.4
    widths = [len(gates) * (l + SD) + SD for gates in segments]
    total = sum(widths) + (len(segments) - 1) * (2 * gap + 0.41)
    x0 = -total / 2
    rows = pitch_points(y0 + 0.2, y0 + w - 0.2, 0.5)

    x = x0
    straps, centres, ends = [], [], []
    for i, gates in enumerate(segments):
        pads = {k: ((face, 0) if g == "p" else (face, 1) if g == "n" else (-face, 0)) for k, (g, _) in enumerate(gates)}
        strips, middles, heights = mos(CORE, x, y0, w, l, len(gates), kind, pads)
        for k, xs in enumerate(strips):
            inner = 0 < k < len(gates) and gates[k - 1][1] is not None and gates[k - 1][1] == gates[k][1]
            straps.append((xs, gates[k][0] if inner else "rail"))
            strap(CORE, xs, rows)
        centres += [(xc, g) for xc, (g, _) in zip(middles, gates)]
        ends += [(strips[0], middles[0]), (strips[-1], middles[-1])]
        x += widths[i]
        if i < len(segments) - 1:
            tap_column(x + gap + 0.205, y0, w, kind)
            straps.append((x + gap + 0.205, "rail"))
            x += 2 * gap + 0.41

    # dummies: gate to the outer strip
    dummy_y = heights[-face, 0]
    for outer, gate in (ends[0], ends[-1]):
        CORE.box(LI, outer - 0.085, min(dummy_y, y0 + w / 2), outer + 0.085, max(dummy_y, y0 + w / 2))
        CORE.box(LI, min(outer, gate) - 0.165, dummy_y - 0.165, max(outer, gate) + 0.165, dummy_y + 0.165)

    # gate buses in li1 and met1, leaving by met2 at the array's ends
    exits = {}
    for level, side in ((0, "p"), (1, "n")):
        y = heights[face, level]
        xs = [xc for xc, g in centres if g == side]
        CORE.box(LI, min(xs) - 0.165, y - 0.165, max(xs) + 0.165, y + 0.165)
        for xc in xs:
            CORE.square(MCON, xc, y, 0.17)
        end = x0 - 1.0 if side == "p" else -x0 + 1.0
        CORE.box(MET1, min(xs + [end]) - 0.185, y - 0.165, max(xs + [end]) + 0.185, y + 0.165)
        CORE.stack(end, y, 1, 2)
        exits[side] = (end, y)

    # source and drain buses in met2, the drains reaching out to the cascodes
    for y, net in buses.items():
        xs = [xc for xc, n in straps if n == net]
        for xc in xs:
            CORE.square(VIA1, xc, y, 0.15)
        reach = {"p": [x0 - 2.5], "n": [-x0 + 2.5]}.get(net, [])
        CORE.box(MET2, min(xs + reach) - 0.185, y - 0.25, max(xs + reach) + 0.185, y + 0.25)
    return exits, x0


def pseudo_res(side, x0, ymid, well="tied"):
    """Four diode-connected PMOS in series, a-k1-m-k2-b, the n-well tied to a unless kept apart.

    Returns a's and b's strips and the well tap's centre."""
    w = 1.2
    y0 = ymid - w / 2
    # One diffusion each, on the narrowest strips, so that every junction equals the schematic's 0.29 w: the
    # leakage of k1, m and k2 against 1e15 ohm sets the operating point at ss_cold.
    devices = []
    for k in range(4):
        devices.append(mos(side, x0 + 1.48 * k, y0, w, 0.5, 1, "p", {0: (1, 0)}, tap=well if k == 0 else None, sd=0.29))
    y = devices[0][2][1, 0]
    rows = pitch_points(y0 + 0.2, y0 + w - 0.2, 0.5)
    for strip, gates in ((devices[0][0][0], [devices[0][1][0]]), (devices[1][0][1], [devices[1][1][0], devices[2][1][0]]),
                         (devices[3][0][1], [devices[3][1][0]])):
        side.box(LI, strip - 0.085, ymid, strip + 0.085, y)
        side.box(LI, min([strip] + gates) - 0.165, y - 0.165, max([strip] + gates) + 0.165, y + 0.165)
    for left, right in ((devices[0], devices[1]), (devices[1], devices[2]), (devices[2], devices[3])):
        side.box(LI, left[0][1] - 0.085, rows[0] - 0.165, right[0][0] + 0.085, rows[0] + 0.085)
    a, b = devices[0][0][0], devices[3][0][1]
    side.box(PSDM, a - 0.27, y0 - 0.125, b + 0.27, y0 + w + 0.125)
    side.box(NWELL, x0 - 1.11, y0 - 0.3, b + 0.445, y + 0.4)
    return a, b, x0 - 0.605


def switch(side, x0, ymid):
    """Shorting switch, drain and body on strip 0 at the left. Returns drain, source and gate pad."""
    w = 0.5
    y0 = ymid - w / 2
    strips, centres, heights = mos(side, x0, y0, w, 0.5, 1, "n", {0: (-1, 0)}, tap="tied", sd=0.29)
    return strips[0], strips[1], (centres[0], heights[-1, 0])


def cascode(side, x_inner, y0, w, kind, bus, drain_y):
    """Cascode of l=2 beside an input array: source on its bus, drain outside. Returns the drain strip."""
    face = -1 if kind == "n" else 1
    strips, centres, heights = mos(side, x_inner - 4.72, y0, w, 2, 1, kind, {0: (face, 0)})
    for x in strips:
        strap(side, x, pitch_points(y0 + 0.2, y0 + w - 0.2, 0.5))
    side.square(VIA1, strips[1], bus, 0.15)
    side.wire(MET2, strips[1], bus, x_inner, bus, 0.5)
    side.square(VIA1, strips[0], drain_y, 0.15)
    side.stack(centres[0], heights[face, 0], 0, 2)
    return strips[0]


def core_side(sign, gn, gp, nx0, px0, nbus, pbus, pring):
    side = Side(sign)

    # cascodes, drains outside
    ndrain = cascode(side, nx0, 28, 10, "n", nbus, 35)
    pdrain = cascode(side, px0, 75, 20, "p", pbus, 82)

    # output trunk
    trunk = -45.0
    side.wire(MET2, ndrain, 35, trunk, 35)
    side.wire(MET2, pdrain, 82, trunk, 82)
    side.stack(trunk, 35, 2, 3)
    side.stack(trunk, 82, 2, 3)
    side.wire(MET3, trunk, 35, trunk, 82)

    # switches in one deep n-well, a p-well hole each
    hx0 = HOLE_X
    holes = [(hx0, 47.2), (hx0, 52.7)]
    deep = (hx0 - 1.2, 47.2 - 1.2, hx0 + 7.5 + 1.2, 52.7 + 3.5 + 1.2)
    side.box(DNWELL, *deep)
    well = gdstk.rectangle((deep[0] - 0.4, deep[1] - 0.4), (deep[2] + 0.4, deep[3] + 0.4))
    cuts = [gdstk.rectangle((x, y), (x + 7.5, y + 3.5)) for x, y in holes]
    for polygon in gdstk.boolean(well, cuts, "not"):
        points = [(snap(sign * x), snap(y)) for x, y in polygon.points]
        side.cell.add(gdstk.Polygon(points, layer=NWELL[0], datatype=NWELL[1]))

    # deep n-well ring to vdd
    tap_x = hx0 - 0.9
    side.box(TAP, tap_x - 0.205, deep[1] + 0.3, tap_x + 0.205, deep[3] - 0.3)
    side.box(NSDM, tap_x - 0.33, deep[1] + 0.175, tap_x + 0.33, deep[3] - 0.175)
    taprows = pitch_points(deep[1] + 0.5, deep[3] - 0.5, 0.5)
    for y in taprows:
        side.square(LICON, tap_x, y, 0.17)
    side.box(LI, tap_x - 0.085, taprows[0] - 0.165, tap_x + 0.085, taprows[-1] + 0.165)
    side.stack(tap_x, 51.7, 0, 2)
    ring_x = pring[0] - 0.25
    side.wire(MET2, tap_x, 51.7, ring_x, 51.7)
    side.wire(MET2, ring_x, 51.7, ring_x, pring[1] - 0.25)
    side.square(VIA1, ring_x, pring[1] - 0.25, 0.15)

    # side's gate nets: switch source and pseudo-resistor b on each
    for gate_exit, ymid, driven in ((gn, 48.41, "vbn"), (gp, 53.91, "out")):
        drain, source, (gate_x, gate_y) = switch(side, hx0 + 1.81, ymid)
        a, b, _ = pseudo_res(side, -53.0, ymid)
        end_x, end_y = gate_exit
        side.wire(MET2, end_x, end_y, source, end_y)
        for x in (source, b):
            side.stack(x, ymid, 0, 2)
            side.wire(MET2, x, ymid, x, end_y)
        side.stack(drain, ymid, 0, 3)
        side.stack(a, ymid, 0, 3)
        if driven == "vbn":
            side.wire(MET3, VBN_X, ymid, a, ymid)
        else:
            side.wire(MET3, drain, ymid, trunk, ymid)
        side.stack(gate_x, gate_y, 0, 2)
        side.wire(MET2, gate_x, gate_y, SHORT_X, gate_y)
        side.stack(SHORT_X, gate_y, 2, 3)

    # vbn and short trunks down to the shared buses
    side.wire(MET3, VBN_X, -5, VBN_X, 48.41)
    side.wire(MET3, SHORT_X, -6.5, SHORT_X, gate_y)
    side.stack(VBN_X, -5, 2, 3)
    side.stack(SHORT_X, -6.5, 2, 3)
    return side


def main():
    # NMOS inputs: 2 x 20 fingers of 50/1, buses on top
    nbuses = {2: "rail", 12: "rail", 22: "rail", 45: "rail", 33: "p", 34: "n"}
    nexits, nx0 = input_array(0, 50, 1, "n", 20, [6, 14], 1, nbuses)
    # PMOS inputs: 2 x 40 fingers of 50/0.5, buses below
    pbuses = {60: "rail", 70: "rail", 100: "rail", 105: "rail", 80: "p", 81: "n"}
    pexits, px0 = input_array(57.5, 50, 0.5, "p", 40, [12, 28], -1, pbuses)

    # guard rings: substrate taps around the NMOS, n-well taps around the PMOS
    nring = (nx0 - 6.72, -2.0, -nx0 + 6.72, 52.0)
    pring = (px0 - 6.62, 55.0, -px0 + 6.62, 110.0)
    ring(CORE, *nring, "p")
    ring(CORE, *pring, "n")
    CORE.box(NWELL, pring[0] - 1.0, 54.0, pring[2] + 1.0, 111.0)
    for rails, (x0, _, x1, _) in ((nbuses, nring), (pbuses, pring)):
        for y in [y for y, net in rails.items() if net == "rail"]:
            for x in (x0 - 0.25, x1 + 0.25):
                CORE.square(VIA1, x, y, 0.15)
            CORE.box(MET2, x0 - 0.45, y - 0.25, x1 + 0.45, y + 0.25)

    # cascode gate buses
    ncasc_gate, pcasc_gate = 28 - 0.435, 95 + 0.435
    CORE.wire(MET2, nx0 - 3.36, ncasc_gate, -nx0 + 3.36, ncasc_gate)
    CORE.wire(MET2, px0 - 3.36, pcasc_gate, -px0 + 3.36, pcasc_gate)

    # two sides, mirrored
    for sign, net in ((1, "p"), (-1, "n")):
        gn = (-abs(nexits[net][0]), nexits[net][1])
        gp = (-abs(pexits[net][0]), pexits[net][1])
        nbus = [y for y, n in nbuses.items() if n == net][0]
        pbus = [y for y, n in pbuses.items() if n == net][0]
        side = core_side(sign, gn, gp, nx0, px0, nbus, pbus, pring)
        side.label(MET2, f"gn{net}", -41.0, gn[1])
        side.label(MET2, f"gp{net}", -41.0, gp[1])
        side.label(MET3, f"out{net}", -45.0, 60.0)

    # shared nets
    CORE.wire(MET2, VBN_X, -5, -VBN_X, -5)
    CORE.wire(MET2, SHORT_X, -6.5, -SHORT_X, -6.5)
    CORE.label(MET2, "vbn", 0, -5)
    CORE.label(MET2, "short", 0, -6.5)
    CORE.label(MET2, "vcn", 0, ncasc_gate)
    CORE.label(MET2, "vcp", 0, pcasc_gate)
    CORE.label(MET2, "vdd", 0, 60)
    CORE.label(MET2, "vss", 0, 2)

    # the pseudo-resistor alone, with its well as a port, for the benches that use one
    alone = gdstk.Cell("pseudo_res")
    side = Side(1, alone)
    a, b, well = pseudo_res(side, 0, 0.6, well="apart")
    for x, name in ((a, "a"), (b, "b"), (well, "well")):
        side.stack(x, 0.6, 0, 1)
        side.label(MET1, name, x, 0.6)

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    for cell in (top, alone):
        library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(os.path.join(folder, cell.name + ".gds"))


if __name__ == "__main__":
    main()
