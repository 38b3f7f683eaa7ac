# Layout primitives of abbey-peak
import os

import gdstk

# GDS layers of sky130A
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

# Cut sizes, spacings and the metal enclosure on the long side, per via layer
CUTS = {
    LICON: (0.17, 0.17, 0.08),
    MCON: (0.17, 0.19, 0.06),
    VIA1: (0.15, 0.17, 0.085),
    VIA2: (0.20, 0.20, 0.085),
    VIA3: (0.20, 0.20, 0.09),
}
STACK = [LI, M1, M2, M3, M4]
STACK_CUTS = [MCON, VIA1, VIA2, VIA3]

GRID = 0.005
# Contact to gate: 0.29 um source and drain regions, as the cells' ad, as, pd and ps assume
GATE_GAP = 0.06

# The cell every primitive draws into, set by the script with draw_into()
target = None


def draw_into(cell):
    """Draw every following shape into cell. Returns the cell drawn into before."""
    global target
    previous, target = target, cell
    return previous


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    target.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cuts(layer, x0, y0, x1, y1, margin=None):
    """Fill a box with an array of cuts, centred, margin from its edges."""
    size, space, enclosure = CUTS[layer]
    margin = enclosure if margin is None else margin
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    sx = snap((x0 + x1 - nx * pitch + space) / 2)
    sy = snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def via_stack(x0, y0, x1, y1, lower, upper):
    """Metal boxes on every layer from lower to upper, with cut arrays between them."""
    a, b = STACK.index(lower), STACK.index(upper)
    for k in range(a, b + 1):
        rect(STACK[k], x0, y0, x1, y1)
    for k in range(a, b):
        cuts(STACK_CUTS[k], x0, y0, x1, y1)


def label(layer, text, x0, y0, x1, y1):
    rect(PIN[layer], x0, y0, x1, y1)
    target.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[layer][0],
                        texttype=TEXT[layer][1]))


# MOS row
class Row:
    """Where a drawn MOS row's terminals are: met2 tracks per source/drain net, met1 straps."""

    def __init__(self):
        self.tracks = {}
        self.straps = {}


def mos(kind, x, y, wf, l, islands, bulk, reach=(0.0, 0.0), local=(), reaches=None, top_tap=False,
        island_gap=0.7, track_gap=0.3, track_height=None, bare=False):
    """Fingers on one or more diffusion islands side by side, gates vertical, tap below.

    islands: list of (gate nets, source/drain nets), one more source/drain than gates.
    The gate net that most fingers carry is joined by a poly bar on top, a second gate net
    by a poly bar below; gates on the bulk net (dummies) are contacted down to the tap.
    Each source/drain net gets a met2 track across the row, reach (or its own entry in
    reaches) beyond its ends; nets in local get a track over their own fingers only and share
    its height with others, track_gap apart. track_height caps a track's height, for less
    capacitance under a cap's plate. Strips of the bulk net are tied down to the tap in met1; bare
    leaves them without a track, so that on narrow fingers they need no slot of their own. top_tap
    adds a second tap above, for fingers too long for the 15 um that any diffusion may lie from
    a tap.
    """
    pmos = kind.startswith("pfet")
    lvt = kind.endswith("lvt")
    gap = GATE_GAP
    pitch = l + 0.17 + 2 * gap
    end = 0.06 + 0.085
    row = Row()
    all_gates = [g for gates, _ in islands for g in gates]
    signal = sorted(set(all_gates) - {bulk}, key=lambda n: (-all_gates.count(n), all_gates.index(n)))
    sd_x = {}
    gate_x = []
    left = x
    for gates, sds in islands:
        nf = len(gates)
        width = 2 * end + nf * pitch
        rect(DIFF, left, y, left + width, y + wf)
        rect(PSDM if pmos else NSDM, left - 0.125, y - 0.125, left + width + 0.125, y + wf + 0.125)
        if lvt:
            rect(LVTN, left + end - 0.18, y - 0.18, left + width - end + 0.18, y + wf + 0.18)
        for i, net in enumerate(sds):
            cx = left + end + i * pitch
            sd_x.setdefault(net, []).append(cx)
            cuts(LICON, cx - 0.085, y, cx + 0.085, y + wf, 0.06)
            n = int((wf - 0.12 + 0.17) / 0.34)
            span = n * 0.34 - 0.17
            li0 = y + (wf - span) / 2 - 0.08
            rect(LI, cx - 0.085, li0, cx + 0.085, li0 + span + 0.16)
        for i, net in enumerate(gates):
            gate_x.append((left + end + 0.085 + gap + i * pitch, net))
        left += width + island_gap
    right = left - island_gap

    # gates: the main net's bar on top, a second net's bar below, dummies to the tap
    bars = {}
    for k, net in enumerate(signal[:2]):
        bars[net] = (y + wf + 0.35, y + wf + 0.68) if k == 0 else (y - 0.68, y - 0.35)
    for gx, net in gate_x:
        c = gx + l / 2
        if net in bars:
            b0, b1 = bars[net]
            rect(POLY, gx, min(b0, y - 0.13), gx + l, max(b1, y + wf + 0.13))
        elif net == bulk:
            rect(POLY, gx, y - 0.35, gx + l, y + wf + 0.13)
            rect(POLY, c - 0.165, y - 0.68, c + 0.165, y - 0.35)
            rect(LICON, c - 0.085, y - 0.6, c + 0.085, y - 0.43)
            rect(LI, c - 0.085, y - 1.29, c + 0.085, y - 0.35)
        else:
            raise ValueError("a third gate net in one row: " + net)
    for net, (b0, b1) in bars.items():
        xs = [gx for gx, n in gate_x if n == net]
        c0, c1 = min(xs), max(xs) + l
        if c1 - c0 < 0.43:
            c0, c1 = (c0 + c1) / 2 - 0.215, (c0 + c1) / 2 + 0.215
        rect(POLY, c0, b0, c1, b1)
        cuts(LICON, c0, b0, c1, b1, 0.08)
        if b0 > y:
            rect(NPC, c0 - 0.05, b0 - 0.02, c1 + 0.05, b1 + 0.02)
        rect(LI, c0, b0 + 0.08, c1, b1 - 0.08)
        cuts(MCON, c0, b0 + 0.08, c1, b1 - 0.08, 0.0)
        row.straps[net] = rect(M1, c0 - 0.05, b0 + 0.02, c1 + 0.05, b1 - 0.02)

    if len(bars) > 1 or bulk in all_gates:
        rect(NPC, x, y - 0.7, right, y - 0.33)

    # tap below (and above), tied to the bulk
    t0, t1 = y - 1.46, y - 1.05
    taps = [("bulk", t0, t1)] + ([("bulk_top", y + wf + 1.05, y + wf + 1.46)] if top_tap else [])
    for name, b0, b1 in taps:
        rect(TAP, x - 0.2, b0, right + 0.2, b1)
        rect(NSDM if pmos else PSDM, x - 0.325, b0 - 0.125, right + 0.325, b1 + 0.125)
        cuts(LICON, x - 0.2, b0, right + 0.2, b1, 0.12)
        rect(LI, x - 0.2, b0 + 0.12, right + 0.2, b1 - 0.12)
        cuts(MCON, x - 0.14, b0 + 0.12, right + 0.14, b1 - 0.12, 0.0)
        row.straps[name] = rect(M1, x - 0.2, b0 + 0.06, right + 0.2, b1 - 0.06)
    if pmos:
        rect(NWELL, x - 0.38, t0 - 0.18, right + 0.38, y + wf + (1.64 if top_tap else 0.8))

    # met2 tracks over the fingers: every global net its own, local nets share
    slots = []
    for net in sd_x:
        if bare and net == bulk:
            continue
        if net in local:
            span = (min(sd_x[net]) - 0.13, max(sd_x[net]) + 0.13)
        else:
            r = (reaches or {}).get(net, reach)
            span = (x - max(r[0], 0.1), right + max(r[1], 0.1))
        for slot in slots:
            if all(span[0] > s[1] + track_gap or span[1] < s[0] - track_gap for _, s in slot):
                slot.append((net, span))
                break
        else:
            slots.append([(net, span)])
    # Each source/drain strip of met1 covers only its own track, so that strips of different
    # nets never run side by side; the local interconnect under them spans the whole finger.
    k = len(slots)
    height = (wf - 0.2 - (k - 1) * 0.4) / k
    if track_height is not None:
        height = min(height, track_height)
    for i, slot in enumerate(slots):
        ty0 = y + 0.1 + i * (height + 0.4)
        for net, (s0, s1) in slot:
            row.tracks[net] = rect(M2, s0, ty0, s1, ty0 + height)
            for cx in sd_x[net]:
                cuts(VIA1, cx - 0.13, ty0, cx + 0.13, ty0 + height, 0.055)
                cuts(MCON, cx - 0.085, ty0, cx + 0.085, ty0 + height, 0.0)
                strip = rect(M1, cx - 0.13, ty0 - 0.06, cx + 0.13, ty0 + height + 0.06)
                if net == bulk and len(bars) < 2:
                    rect(M1, cx - 0.13, t1 - 0.1, cx + 0.13, strip[1] + 0.1)
    if bare:
        ty0 = y + 0.1
        for cx in sd_x.get(bulk, []):
            cuts(MCON, cx - 0.085, ty0, cx + 0.085, ty0 + height, 0.0)
            rect(M1, cx - 0.13, t1 - 0.1, cx + 0.13, ty0 + height + 0.06)
    return row


def resistor(kind, x, y, w, l, n, link=None):
    """n straight vertical units of w by l side by side, the resistor body from y to y + l.

    kind "high" is res_high_po (p+ implant, rpm, 0.19 by 2 um contact slots), kind "generic"
    is res_generic_po (silicided poly under the resistor marker). link "series" joins the units
    head to head in a meander and returns its two ends, "parallel" joins all low heads and all
    high heads and returns the two bars, and None returns each unit's (low, high) met1 heads.
    """
    high = kind == "high"
    head = 2.08 if high else 0.75
    pitch = w + (1.0 if high else 0.6)
    heads = []
    for i in range(n):
        x0 = x + i * pitch
        x1 = x0 + w
        p0, p1 = y - head, y + l + head
        rect(POLY, x0, p0, x1, p1)
        rect(POLYRES, x0, y, x1, y + l)
        ends = []
        for e0, e1 in ((p0, y), (y + l, p1)):
            if high:
                slots = max(1, int((w - 0.16 + 0.52) / 0.71 + 1e-6))
                sx = x0 + (w - slots * 0.71 + 0.52) / 2
                c0 = e0 + 0.08 if e0 == p0 else e0
                for s in range(slots):
                    rect(LICON, sx + s * 0.71, c0, sx + s * 0.71 + 0.19, c0 + 2.0)
            else:
                e0, e1 = (e0 + 0.08, e1 - 0.2) if e0 == p0 else (e0 + 0.2, e1 - 0.08)
                cuts(LICON, x0, e0, x1, e1, 0.05)
                rect(NPC, x0 - 0.1, e0 - 0.1, x1 + 0.1, e1 + 0.1)
            rect(LI, x0, e0, x1, e1)
            cuts(MCON, x0, e0, x1, e1, 0.08)
            ends.append(rect(M1, x0, e0, x1, e1))
        heads.append(tuple(ends))
    if high:
        x1 = x + (n - 1) * pitch + w
        grow = max(0.2, (1.27 - (x1 - x)) / 2)
        rect(RPM, x - grow, y - head - 0.2, x1 + grow, y + l + head + 0.2)
        rect(NPC, x - 0.095, y - head - 0.095, x1 + 0.095, y + l + head + 0.095)
        rect(PSDM, x - 0.775, y - head - 0.775, x1 + 0.775, y + l + head + 0.775)
    if link == "series":
        for i in range(n - 1):
            a, b = heads[i][(i + 1) % 2], heads[i + 1][(i + 1) % 2]
            rect(M1, a[0], a[1], b[2], a[3])
        return heads[0][0], heads[-1][n % 2]
    if link == "parallel":
        low = rect(M1, heads[0][0][0], heads[0][0][1], heads[-1][0][2], heads[0][0][3])
        hi = rect(M1, heads[0][1][0], heads[0][1][1], heads[-1][1][2], heads[0][1][3])
        return low, hi
    return heads


def mim(x, y, w, l, lane=None):
    """MIM capacitor cap_mim_m3_1 of w by l at (x, y), its top plate taken out to a met3 lane.

    The caller draws the bottom plate (met3 0.2 um or more around the cap). Returns the
    box where the lane meets the top plate's tab, or with no lane the top plate's met4.
    """
    rect(CAPM, x, y, x + w, y + l)
    cuts(VIA3, x, y, x + w, y + l, 0.3)
    plate = rect(M4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    if lane is None:
        return plate
    yc = y + l / 2
    rect(M4, lane - 0.3, yc - 1.0, x + 1.0, yc + 1.0)
    via_stack(lane - 0.3, yc - 1.0, lane + 0.3, yc + 1.0, M3, M4)
    return (lane - 0.3, yc - 1.0, lane + 0.3, yc + 1.0)


# Wires
def spine(x, y0, y1, width=0.6, layer=M3):
    """A vertical wire centred on x."""
    return rect(layer, x - width / 2, y0, x + width / 2, y1)


def stretch(box, x, layer=M1):
    """The box, drawn longer on layer if needed so that it reaches x on either side."""
    if x > box[2]:
        return rect(layer, box[0], box[1], x, box[3])
    if x < box[0]:
        return rect(layer, x, box[1], box[2], box[3])
    return box


def drop(box, x, lower, upper=M3, width=0.6):
    """Via stack from a horizontal wire (box on layer lower) up to upper, centred on x."""
    x0, y0, x1, y1 = box
    h = max(y1 - y0, 0.5)
    yc = (y0 + y1) / 2
    via_stack(x - width / 2, yc - h / 2, x + width / 2, yc + h / 2, lower, upper)


def channel(y0, buses, ups, downs=(), ends=None, gap=0.5):
    """Horizontal met4 buses stacked from y0, gap apart, joined by met3 spines from below and above.

    buses: list of (net, width), bottom first. ups: (net, x, y[, width]) spines rising from y
    to their bus; downs: (net, x, y[, width]) spines falling from y to their bus. A bus spans its
    spines, and whatever ends gives for its net (a port's edge). Returns the bus boxes.
    """
    box = {}
    y = y0
    for net, width in buses:
        xs = [u[1] for u in list(ups) + list(downs) if u[0] == net] + list((ends or {}).get(net, ()))
        box[net] = rect(M4, min(xs) - 0.6, y, max(xs) + 0.6, y + width)
        y += width + gap
    for net, x, ylow, *w in ups:
        b = box[net]
        w = w[0] if w else 0.6
        spine(x, ylow, b[3], w)
        via_stack(x - w / 2, b[1], x + w / 2, b[3], M3, M4)
    for net, x, yhigh, *w in downs:
        b = box[net]
        w = w[0] if w else 0.6
        spine(x, b[1], yhigh, w)
        via_stack(x - w / 2, b[1], x + w / 2, b[3], M3, M4)
    return box


def span(fingers, l):
    """Width of one island of fingers."""
    return 0.29 + fingers * (l + 0.17 + 2 * GATE_GAP)


def alternate(a, b, fingers):
    return [(a, b)[i % 2] for i in range(fingers + 1)]


def write(cell, path):
    """The cell alone in a GDS library at path."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib = gdstk.Library()
    lib.add(cell)
    lib.write_gds(path)
    print(f"layout: wrote {path}")
