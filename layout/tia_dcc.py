#!/usr/bin/env python3
# tia_dcc layout
import sys

import gdstk

from devices import (LI, M1, M2, M3, M4, NSDM, NWELL, PSDM, VIA3, alternate, channel, cuts, draw_into,
                     drop, label, mim, mos, rect, resistor, span, spine, stretch, via_stack, write)

top = gdstk.Cell("tia_dcc")
draw_into(top)

# Frame: the met4 bus channel along the bottom, the caps above it with the devices under them,
# Ci at the right, facing the core, and its met3 lanes (C2) along the right edge.
BUSES = [("vss", 2.0), ("vdd", 2.0), ("ibias", 0.6), ("out", 0.6), ("outref", 0.6)]
BUS_GAP = 0.5
CAP_Y = 10.0
# Unrelated met3 keeps 1.34 um from a cap (capm.11); a plate reaches 1 um past its cap, room for
# a column of via2 from the devices' vss under it
CAP_CLEAR = 1.34
PLATE = 1.0
LANE_PITCH = 0.9
# The block sits beside the core with their bottom edges level: in leaves at the height of the
# core's in lane, out and outref at that of the core's out, so their wires run straight across
OUT_Y = 69.7
PORT_LANES = ["in", "vcm", "vc", "dcc_en"]


def wire(x, y0, y1, layer=M1, width=0.4):
    """A vertical wire on layer centred on x."""
    return rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def tie(box, x, lower, upper, width=0.4):
    """Vias from box (on lower) up to upper at x, on box's own height."""
    drop(box, x, lower, upper, width)


def widen(row, nets):
    """Tracks under 0.3 um high (narrow fingers) drawn 0.32 um high, enough for a via."""
    for net in nets:
        b = row.tracks[net]
        if b[3] - b[1] < 0.3:
            c = (b[1] + b[3]) / 2
            row.tracks[net] = rect(M2, b[0], c - 0.16, b[2], c + 0.16)


# How far each met3 lane must run: x to its lowest and highest via stack
reached = {}


def reach(x, y0, y1):
    low, high = reached.get(x, (y0, y1))
    reached[x] = (min(low, y0), max(high, y1))


def to_lane(box, x, lower):
    """A via stack from box up to the met3 lane at x."""
    drop(box, x, lower)
    h = max(box[3] - box[1], 0.5)
    reach(x, (box[1] + box[3] - h) / 2, (box[1] + box[3] + h) / 2)


# tia_sink: Mc over Rc, with the hold bias's copy of one Mc finger (xmch) over Rch beside it
MC_FINGERS, MC_W, MC_L = 16, 5, 0.3
RC_UNITS, RC_W, RC_L = 4, 2, 16
RCH_UNITS = 4


def block_sink(right, y, lanes, plate):
    """Mc's row ends at right, with xmch on its left end and the Rc and Rch array left of it.

    Returns the vhold wire's x and the top of xmch's drain strip, where that wire starts.
    """
    x = right - span(1, MC_L) - 0.7 - span(MC_FINGERS, MC_L)
    pitch = RC_W + 0.6
    units = RC_UNITS + RCH_UNITS
    xa = x - 1.8 - units * pitch + 0.6
    centres = [xa + RC_W / 2 + i * pitch for i in range(units)]
    mc = mos("nfet", x, y, MC_W, MC_L,
             [(["vhold"], ["sch", "vhold"]), (["vcm"] * MC_FINGERS, alternate("sc", "in", MC_FINGERS))],
             "vss", local=["sch", "vhold"],
             reaches={"in": (0, lanes["in"] + 0.3 - right), "sc": (x - centres[RC_UNITS - 1] + 0.3, 0)})
    rc_low, rc_high = resistor("generic", xa, y + 0.6, RC_W, RC_L, RC_UNITS, link="parallel")
    rch_start, rch_end = resistor("generic", xa + RC_UNITS * pitch, y + 0.6, RC_W, RC_L, RCH_UNITS,
                                  link="series")

    # sc: Rc's low heads up to Mc's source track
    lane = centres[RC_UNITS - 1]
    track = mc.tracks["sc"]
    wire(lane, rc_low[1], track[3])
    tie(track, lane, M1, M2)

    # sch: xmch's source over to the first unit of Rch
    lane = centres[RC_UNITS]
    strip = mc.tracks["sch"]
    rect(M2, lane - 0.2, strip[1], strip[2], strip[3])
    wire(lane, rch_start[1], strip[3])
    tie(strip, lane, M1, M2)

    # vss: the tap to Rch's far end, Rc's high heads and the plate of Ci
    tap = mc.straps["bulk"]
    strap = rect(M1, xa - 0.9, tap[1], tap[2], tap[3])
    wire(centres[-1], tap[1], rch_end[3])
    wire(xa - 0.7, tap[1], rc_high[3])
    rect(M1, xa - 0.9, rc_high[1], rc_high[2], rc_high[3])
    drop(stretch(strap, plate + 0.3), plate, M1)

    # xmch as a diode on vhold, its wire rising beside Mc's gate strap
    drain = mc.tracks["vhold"]
    x_vhold = (drain[0] + drain[2]) / 2
    gate = mc.straps["vhold"]
    rect(M1, x_vhold - 0.13, gate[1], x_vhold + 0.13, drain[3])

    # in and vcm out to their lanes
    track = mc.tracks["in"]
    to_lane(track, lanes["in"], M2)
    to_lane(stretch(mc.straps["vcm"], lanes["vcm"] + 0.3), lanes["vcm"], M1)
    return x_vhold, drain[3]


# tia_int: the reference's pfet diode and the hold bias's copy in one row (xmpb, xmph), and
# xmrb, the core's reference unit on ibias
PB_FINGERS, PH_FINGERS, PB_W, PB_L = 16, 5, 4, 1
RB_W, RB_L = 4, 0.3


def block_reference(right, y, x_vhold, lanes, plate):
    """The pfet row ends at right, left of the vhold wire; xmrb stands right of that wire.

    Returns the row's pb strap, on which the tail's switch takes pb.
    """
    fingers = PB_FINGERS + PH_FINGERS
    x = right - span(fingers, PB_L) - 2 * (span(1, PB_L) + 0.7)
    xr = x_vhold + 1.0
    # Dummies stand on islands of their own, all of their terminals on vdd, since the fingers
    # end on a drain and a dummy sharing it would not count as shorted.
    dummy = (["vdd"], ["vdd", "vdd"])
    sds = alternate("vdd", "pb", PB_FINGERS) + alternate("vhold", "vdd", PH_FINGERS - 1)
    row = mos("pfet", x, y, PB_W, PB_L, [dummy, (["pb"] * fingers, sds), dummy], "vdd",
              reaches={"pb": (0.6, xr + 0.3 - right), "vhold": (0, x_vhold + 0.2 - right)})
    rb = mos("nfet", xr, y + 0.6, RB_W, RB_L, [(["ibias"], ["pb", "vss"])], "vss")

    # pb as a diode, on the row's left end
    strap = stretch(row.straps["pb"], x - 0.8)
    tie(strap, x - 0.6, M1, M2)
    track = row.tracks["pb"]
    wire(x - 0.6, track[1], strap[3], M2)

    # vhold joins the wire from xmch
    tie(row.tracks["vhold"], x_vhold, M1, M2)

    # vdd: the n-tap out to its lane in met2, under the vhold wire
    tap = stretch(row.straps["bulk"], x - 1.6)
    tie(tap, x - 1.4, M1, M2)
    to_lane(rect(M2, x - 1.6, tap[1] - 0.02, lanes["vdd"] + 0.3, tap[3] + 0.02), lanes["vdd"], M2)

    # xmrb: ibias and vss out to the right
    to_lane(stretch(rb.straps["ibias"], lanes["ibias"] + 0.3), lanes["ibias"], M1)
    drop(stretch(rb.straps["bulk"], plate + 0.3), plate, M1)
    return row.straps["pb"]


# tia_int: the mode pin's pull-up and inverters, the tail's switches and mirror, the hold switch.
# One row of single fingers. Each gate and each source or drain goes sideways in met2 to a lane in
# the gap beside its device, gate lanes nearest, and every lane rises to a met1 rail above the row.
MODE_PFETS = [
    # kind, w, l, left, gate, right, side of the gate's lane
    ("pfet", 1, 0.15, "pb", "enb", "ptg", 1),       # xmtp
    ("pfet", 1, 0.15, "ptg", "en", "vdd", 1),       # xmtu
    ("pfet", 1, 2, "vdd", "ptg", "ts", -1),         # xmt1
    ("pfet", 1, 2, "ts", "ptg", "vdd", 1),          # xmt2, mirrored about the ts lane
    ("pfet", 0.42, 4, "vdd", "vss", "dcc_en", -1),  # xmpu
    ("pfet", 1, 0.15, "vdd", "dcc_en", "enb", -1),  # xmi1p
    ("pfet", 1, 0.15, "vdd", "enb", "en", -1),      # xmi2p
    ("pfet", 1, 0.15, "vc", "en", "vhold", -1),     # xmhp
]
MODE_NFETS = [
    ("nfet", 1, 0.15, "vhold", "enb", "vc", 1),      # xmhn
    ("nfet", 0.5, 0.15, "en", "enb", "vss", -1),     # xmi2n
    ("nfet", 0.5, 0.15, "vss", "dcc_en", "enb", 1),  # xmi1n
]
RAILS = ["vc", "ts", "ptg", "pb", "en", "enb", "dcc_en", "vhold", "vss", "vdd"]


def block_mode(x_pb, y, x_vhold, pb_strap, lanes, plate):
    """The row runs from the pb riser at x_pb to the plate, the vhold riser between its pfets and
    nfets. Returns the rails; the integrator takes vc and ts to the left."""
    rail_y = {net: y + 2.4 + 0.8 * k for k, net in enumerate(RAILS)}

    # the sequence of lanes and devices, left to right; the two risers are lanes at fixed places
    sequence = [{"net": "pb", "at": [], "x": x_pb}]

    def hand(net, device, what):
        last = sequence[-1]
        if "net" in last and last["net"] == net:
            last["at"].append((device, what))
        else:
            sequence.append({"net": net, "at": [(device, what)], "x": None})

    for devices, end in ((MODE_PFETS, x_vhold), (MODE_NFETS, None)):
        for kind, w, l, left, gate, right, side in devices:
            bulk = "vdd" if kind == "pfet" else "vss"
            device = {"spec": (kind, w, l, left, gate, right, side), "bulk": bulk}
            if left != device["bulk"]:
                hand(left, device, "left")
            if side < 0:
                hand(gate, device, "gate")
            sequence.append(device)
            if side > 0:
                hand(gate, device, "gate")
            if right != device["bulk"]:
                hand(right, device, "right")
        if end is not None:
            if sequence[-1].get("net") == "vhold":
                sequence[-1]["x"] = end
            else:
                sequence.append({"net": "vhold", "at": [], "x": end})

    # place: lanes 0.8 apart, devices 0.5 clear of a lane
    cursor = x_pb
    taps = {"pfet": [], "nfet": []}
    for i, item in enumerate(sequence):
        after_device = i > 0 and "spec" in sequence[i - 1]
        if "net" in item:
            if item["x"] is None:
                item["x"] = cursor + (0.5 if after_device else 0.8)
            elif i and item["x"] < cursor + 0.5 - 1e-6:
                sys.exit(f"layout: the mode row reaches {cursor:.2f}, past its {item['net']} lane")
            cursor = item["x"]
            continue
        kind, w, l, left, gate, right, side = item["spec"]
        x = cursor + (1.0 if after_device else 0.5)
        if kind == "nfet" and not taps["nfet"]:
            x = max(x, x_vhold + 0.9)
        row = mos(kind, x, y, w, l, [([gate], [left, right])], item["bulk"], local=[left, right],
                  track_gap=0.14)
        widen(row, (left, right))
        item["row"] = row
        taps[kind].append(row.straps["bulk"])
        cursor = x + span(1, l)
    if cursor > plate - 0.8:
        sys.exit(f"layout: the mode row reaches {cursor:.2f}, past the plate at {plate:.2f}")

    # join each device to its lanes, and each lane up to its rail
    rails = {}
    for item in sequence:
        if "net" not in item:
            continue
        net, lane = item["net"], item["x"]
        low = rail_y[net]
        for device, what in item["at"]:
            row = device["row"]
            kind, w, l, left, gate, right, side = device["spec"]
            if what == "gate":
                strap = row.straps[gate]
                strap = stretch(strap, lane + (0.2 if lane > strap[2] else -0.2))
                tie(strap, lane, M1, M2)
                low = min(low, (strap[1] + strap[3]) / 2 - 0.25)
            else:
                b = row.tracks[left if what == "left" else right]
                rect(M2, min(b[0], lane - 0.2), b[1], max(b[2], lane + 0.2), b[3])
                low = min(low, b[1])
        if net == "pb":
            tie(pb_strap, lane, M1, M2)
            low = pb_strap[1]
        if net == "vhold":
            tie((lane - 0.13, y - 2.75, lane + 0.13, y - 2.25), lane, M1, M2)
            low = y - 2.75
        wire(lane, low, rail_y[net] + 0.2, M2)
        tie((lane - 0.2, rail_y[net] - 0.2, lane + 0.2, rail_y[net] + 0.2), lane, M1, M2)
        r = rails.get(net, (lane, lane))
        rails[net] = (min(r[0], lane - 0.2), max(r[1], lane + 0.2))

    # n-well over the pfets, one implant over each group's taps; the taps joined, vdd up a lane
    # of its own, vss to the plate
    pf = taps["pfet"]
    nf = taps["nfet"]
    rect(NWELL, pf[0][0] - 0.2, y - 1.64, pf[-1][2] + 0.2, y + 1.8)
    rect(NSDM, pf[0][0] - 0.2, y - 1.585, pf[-1][2] + 0.2, y - 0.925)
    rect(PSDM, nf[0][0] - 0.2, y - 1.585, nf[-1][2] + 0.2, y - 0.925)
    vdd_tap = rect(M1, x_pb - 1.1, pf[0][1], pf[-1][2], pf[0][3])
    lane = x_pb - 0.9
    tie(vdd_tap, lane, M1, M2)
    wire(lane, vdd_tap[1], rail_y["vdd"] + 0.2, M2)
    tie((lane - 0.2, rail_y["vdd"] - 0.2, lane + 0.2, rail_y["vdd"] + 0.2), lane, M1, M2)
    rails["vdd"] = (lane - 0.2, rails.get("vdd", (0, lane + 0.2))[1])
    drop(rect(M1, nf[0][0], nf[0][1], plate + 0.3, nf[0][3]), plate, M1)

    # rails, and those that leave the row
    boxes = {}
    for net, (x0, x1) in rails.items():
        if net in ("vdd", "dcc_en", "vc"):
            x1 = lanes[net] + 0.3
        if net == "vss":
            x1 = plate + 0.3
        boxes[net] = rect(M1, x0, rail_y[net] - 0.2, x1, rail_y[net] + 0.2)
        if net in ("vdd", "dcc_en", "vc"):
            to_lane(boxes[net], lanes[net], M1)
        if net == "vss":
            drop(boxes[net], plate, M1)
    return boxes


# tia_int: the pair common-centroid in two rows, ABBA over BAAB (A is xmia on outref, B xmib on
# outf), with a dummy on vdd at each end of each row; below it the nfet mirrors side by side, na
# at the left and nb at the right, each its two diode units and its output unit, the output units
# in the middle, and the pfet mirror under them
PAIR_W, PAIR_L, PAIR_FINGERS = 80, 4, 4
PAIR_ROWS = ["ABBA", "BAAB"]
MN_W, MN_L = 0.42, 7
# The pair's tracks lie under Ci's vss plate: narrow ones keep the mirror nodes na and nb light
PAIR_TRACK = 0.32
MP_W, MP_L = 0.42, 6
# each nfet mirror's row holds three units, the two rows MN_GAP apart
MN_GAP = 2.2
MIRRORS_WIDTH = 2 * span(3, MN_L) + MN_GAP


def diode(row, net, left_end):
    """Gate strap on top to the strip at the row's end, in met1."""
    strip = row.tracks[net]
    cx = (strip[0] + strip[2]) / 2
    strap = stretch(row.straps[net], cx - 0.13 if left_end else cx + 0.13)
    rect(M1, cx - 0.13, strip[1], cx + 0.13, strap[3])


def block_integrator(x, y, rails, c1, plate):
    """The mirrors' row from (x, y) with the pfet mirror under it, the pair's rows above the
    rails. Returns the row tops."""
    width = span(3, MN_L)
    pitch = MN_L + 0.29
    na_lane = x + 0.145 + pitch
    np_lane = x + width - 0.145
    xb = x + width + MN_GAP
    vc_lane = xb + 0.145
    nb_lane = xb + 0.145 + 2 * pitch

    # nfet mirrors side by side, the pfet mirror under them with its np under xmn3's drain; the
    # vss strips go to the tap in met1 only, so that the rest share one track's height
    ma = mos("nfet", x, y, MN_W, MN_L, [(["na"] * 3, ["vss", "na", "vss", "np"])], "vss",
             local=["na", "np"], bare=True)
    mb = mos("nfet", xb, y, MN_W, MN_L, [(["nb"] * 3, ["vc", "vss", "nb", "vss"])], "vss",
             local=["vc", "nb"], bare=True)
    yp = y - 4.0
    mp = mos("pfet", np_lane - 0.145, yp, MP_W, MP_L, [(["np", "np"], ["np", "vdd", "vc"])], "vdd",
             local=["np", "vdd", "vc"])
    for row, nets in ((ma, ["na", "np"]), (mb, ["vc", "nb"]), (mp, ["np", "vdd", "vc"])):
        widen(row, nets)
    diode(ma, "na", True)
    diode(mb, "nb", False)
    diode(mp, "np", True)
    wire(np_lane, mp.tracks["np"][1], ma.tracks["np"][3], M2)

    # vc: xmn4's drain up to its rail, and down under the pfet mirror over to xmp4's drain
    below = mp.straps["bulk"][1] - 0.8
    pv = mp.tracks["vc"]
    wire(vc_lane, below - 0.2, rails["vc"][3], M2)
    rect(M2, vc_lane - 0.2, below - 0.2, pv[2], below + 0.2)
    wire((pv[0] + pv[2]) / 2, below - 0.2, pv[3], M2)
    tie(stretch(rails["vc"], vc_lane - 0.2), vc_lane, M1, M2)
    taps = rect(M1, plate - 0.3, ma.straps["bulk"][1], mb.straps["bulk"][2], ma.straps["bulk"][3])
    drop(taps, plate, M1)
    to_lane(stretch(mp.straps["bulk"], c1["vdd"] - 0.3), c1["vdd"], M1)

    # the pair, its rows above the rails
    xq = na_lane + 1.6
    ts_lane = xq + span(len(PAIR_ROWS[0]), PAIR_L) + 2 * (span(1, PAIR_L) + 0.7) + 0.8
    yq = rails["vdd"][3] + 2.0
    tops = []
    for k, pattern in enumerate(PAIR_ROWS):
        gates = [{"A": "outref", "B": "outf"}[c] for c in pattern]
        drains = {"A": "na", "B": "nb"}
        sds = [drains[pattern[0]]]
        for c in pattern:
            sds.append("ts" if sds[-1] != "ts" else drains[c])
        dummy = (["vdd"], ["vdd", "vdd"])
        right = xq + span(len(gates), PAIR_L) + 2 * (span(1, PAIR_L) + 0.7)
        row = mos("pfet_lvt", xq, yq, PAIR_W / PAIR_FINGERS, PAIR_L, [dummy, (gates, sds), dummy], "vdd",
                  reaches={"na": (xq - na_lane + 0.2, 0), "nb": (0, nb_lane + 0.2 - right),
                           "ts": (0, ts_lane + 0.2 - right)}, top_tap=True, track_height=PAIR_TRACK)
        for net in ("outref", "outf"):
            to_lane(stretch(row.straps[net], c1[net] - 0.3), c1[net], M1)
        for tap in ("bulk", "bulk_top"):
            to_lane(stretch(row.straps[tap], c1["vdd"] - 0.3), c1["vdd"], M1)
        tie(row.tracks["ts"], ts_lane, M1, M2)
        # Local interconnect over each strip's whole length: at 20 um fingers the row's own stops
        # short of the end contacts of its tracks. The dummies' strips join in met2 and go down to
        # the tap at the right end, since the gate straps leave to the left.
        dummy_width = span(1, PAIR_L) + 0.7
        strips = [xq + 0.145, xq + span(1, PAIR_L) - 0.145, right - span(1, PAIR_L) + 0.145, right - 0.145]
        strips += [xq + dummy_width + 0.145 + i * (PAIR_L + 0.29) for i in range(len(sds))]
        for cx in strips:
            rect(LI, cx - 0.085, yq + 0.06, cx + 0.085, yq + PAIR_W / PAIR_FINGERS - 0.06)
        for cx in strips[2:4]:
            rect(M1, cx - 0.13, row.straps["bulk"][3] - 0.1, cx + 0.13, row.tracks["vdd"][3])
        tops.append(row)
        yq = row.straps["bulk_top"][3] + 2.2

    # one n-well over both rows
    rect(NWELL, xq - 0.38, tops[0].straps["bulk"][1] - 0.2, ts_lane - 0.42,
         tops[-1].straps["bulk_top"][3] + 0.2)

    # na and nb down to the mirrors, ts from the rail up to both rows
    wire(na_lane, ma.tracks["na"][1], max(r.tracks["na"][3] for r in tops), M2)
    wire(nb_lane, mb.tracks["nb"][1], max(r.tracks["nb"][3] for r in tops), M2)
    rail = rails["ts"]
    wire(ts_lane, rail[1], max(r.tracks["ts"][3] for r in tops), M1)
    rect(M1, ts_lane - 0.2, rail[1], rail[2], rail[3])
    return tops


# tia_int: out's low-pass, Rs in an odd number of series units of the core's filter width
RS_W, RS_L, RS_UNITS = 0.35, 20, 3


def block_lowpass(x, y, c1):
    """Rs from x, its first unit's low end on out and its last unit's top on outf."""
    low, high = resistor("high", x, y, RS_W, RS_L / RS_UNITS, RS_UNITS, link="series")
    to_lane(stretch(low, c1["out"] - 0.3), c1["out"], M1)
    tie(high, (high[0] + high[2]) / 2, M1, M2)
    to_lane(rect(M2, c1["outf"] - 0.3, high[1], high[2], high[3]), c1["outf"], M2)


# tia_ref: Rd4's copy in series rows of up to RR_PER_ROW units under Crc, Rfr above it; the
# current copy (xmrc units), the follower copy (xm5r) and its sink (xm6r) in rows under the vss caps
RR_UNITS, RR_W, RR_L = 11, 4, 1.85
RR_PER_ROW = 11
RRF_UNITS, RRF_W, RRF_L = 5, 0.35, 20
MRC_UNITS, MRC_W, MRC_L = 2, 4, 0.3
M5R_FINGERS, M5R_W, M5R_L = 4, 4, 0.15
M6R_W, M6R_L = 4.4, 0.3
CRC_W, COR_W, CFR_W = 49, 31, 22


def block_ref(x, y, c1, plate):
    """Devices from (x, y) up, every net out to the right, to its lane in C1; vss to the plate
    at the left."""
    # xm6r, the current copy, the follower copy
    rows = []
    m6 = mos("nfet", x, y, M6R_W, M6R_L, [(["vbsr"], ["outref", "vss"])], "vss",
             reaches={"outref": (0, c1["outref"] + 0.3 - x - span(1, M6R_L))})
    rows.append((m6, x + span(1, M6R_L)))
    y2 = y + M6R_W + 3.0
    mrc = mos("nfet", x, y2, MRC_W, MRC_L, [(["vbsr"] * MRC_UNITS, alternate("vss", "rc", MRC_UNITS))], "vss",
              reaches={"rc": (0, c1["rc"] + 0.3 - x - span(MRC_UNITS, MRC_L))})
    rows.append((mrc, x + span(MRC_UNITS, MRC_L)))
    y3 = y2 + MRC_W + 3.0
    fingers = (["rc"] * M5R_FINGERS, alternate("outref", "vdd", M5R_FINGERS))
    m5 = mos("nfet_lvt", x, y3, M5R_W, M5R_L, [fingers],
             "vss", reaches={"outref": (0, c1["outref"] + 0.3 - x - span(M5R_FINGERS, M5R_L)),
                             "vdd": (0, c1["vdd"] + 0.3 - x - span(M5R_FINGERS, M5R_L))})
    rows.append((m5, x + span(M5R_FINGERS, M5R_L)))
    for row, _ in rows:
        drop(stretch(row.straps["bulk"], plate - 0.3), plate, M1)
        for net in ("outref", "rc", "vdd"):
            if net in row.tracks:
                to_lane(row.tracks[net], c1[net], M2)
    for row in (m6, mrc):
        to_lane(stretch(row.straps["vbsr"], c1["vbsr"] + 0.3), c1["vbsr"], M1)
    to_lane(stretch(m5.straps["rc"], c1["rc"] + 0.3), c1["rc"], M1)

    # Rd4's copy: rows in series, vdd into the first, rc out of the last
    yr = y3 + M5R_W + 6.0
    ends = []
    for first in range(0, RR_UNITS, RR_PER_ROW):
        ends.append(resistor("high", x, yr, RR_W, RR_L, min(RR_PER_ROW, RR_UNITS - first), link="series"))
        yr += RR_L + 2 * 2.08 + 2.0
    start = ends[0][0]
    tie(start, start[0] + 0.5, M1, M2)
    to_lane(rect(M2, start[0], start[1], c1["vdd"] + 0.3, start[3]), c1["vdd"], M2)
    for (_, end), (start, _) in zip(ends, ends[1:]):
        mid = (end[3] + start[1]) / 2
        tie(end, end[2] - 0.5, M1, M2)
        wire(end[2] - 0.5, end[1], mid + 0.2, M2)
        rect(M2, start[0] + 0.3, mid - 0.2, end[2] - 0.3, mid + 0.2)
        tie(start, start[0] + 0.5, M1, M2)
        wire(start[0] + 0.5, mid - 0.2, start[3], M2)
    to_lane(stretch(ends[-1][1], c1["rc"] + 0.3), c1["rc"], M1)

    # Rfr from ibias to vbsr, above the copy
    yf = yr + 1.0
    low, high = resistor("high", x, yf, RRF_W, RRF_L, RRF_UNITS, link="series")
    tie(low, (low[0] + low[2]) / 2, M1, M2)
    to_lane(rect(M2, low[0], low[1], c1["ibias"] + 0.3, low[3]), c1["ibias"], M2)
    to_lane(stretch(high, c1["vbsr"] + 0.3), c1["vbsr"], M1)
    return yf + RRF_L + 2.08


def small_caps(x, y, top, c1):
    """Crc at the top on a vdd plate joined to C1's vdd lane; Cfr and Cor on one vss plate below.
    Each top plate goes out to its lane in met4, Cfr's over Cor."""
    xo = x + CFR_W + 0.84
    cfr = mim(x, y, CFR_W, CFR_W)
    cor = mim(xo, y, COR_W, COR_W)
    right = xo + COR_W
    rect(M3, x - PLATE, 0.0, right + 0.9, y + max(CFR_W, COR_W) + PLATE)
    cuts(VIA3, x - PLATE, 0.0, right + 0.9, 2.0, 0.2)
    yc = top - CRC_W
    crc = mim(x, yc, CRC_W, CRC_W)
    rect(M3, x - PLATE, yc - PLATE, c1["vdd"], top + PLATE)

    def tab(plate, net, path):
        """met4 from the top plate's centre along path (x, y corners) to the net's lane."""
        points = [((plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2)] + path + [(c1[net], path[-1][1])]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            rect(M4, min(x0, x1) - 0.3, min(y0, y1) - 0.3, max(x0, x1) + 0.3, max(y0, y1) + 0.3)
        ly = path[-1][1]
        via_stack(c1[net] - 0.3, ly - 0.3, c1[net] + 0.3, ly + 0.3, M3, M4)
        reach(c1[net], ly - 0.3, ly + 0.3)

    tab(cor, "outref", [(cor[2], (cor[1] + cor[3]) / 2)])
    tab(crc, "rc", [(crc[2], (crc[1] + crc[3]) / 2)])
    ymid = (cor[3] + crc[1]) / 2
    tab(cfr, "vbsr", [((cfr[0] + cfr[2]) / 2, ymid)])
    return right


# tia_int: Ci, at vc, to vss
CI_W = 88


def main(path):
    # columns from the left: the small caps over tia_ref, their lanes (C1), Ci over tia_int and
    # tia_sink, and the lanes along the right edge (C2), which face the core
    left = PLATE + 0.5
    cap_right = left + CFR_W + 0.84 + COR_W
    # vdd's lane joins Crc's plate, wide met3 that keeps 0.4 um from the next lane
    names = ["vdd", "rc", "vbsr", "outf", "outref", "out", "ibias"]
    c1 = {net: cap_right + CAP_CLEAR + 0.3 + LANE_PITCH * k + (0.1 if k else 0.0)
          for k, net in enumerate(names)}
    ci_x, ci_y = c1[names[-1]] + 0.3 + 0.4 + PLATE, CAP_Y
    plate_left, plate_right = ci_x - PLATE / 2, ci_x + CI_W + PLATE / 2
    names = ["vdd", "ibias", "dcc_en", "vc", "vcm", "outref", "out", "in"]
    lanes = {net: ci_x + CI_W + PLATE + 0.7 + LANE_PITCH * k for k, net in enumerate(names)}
    edge = lanes["in"] + 0.3

    print("layout: sink")
    x_vhold, vhold_y = block_sink(ci_x + CI_W - 1.0, ci_y + 1.0, lanes, plate_right)
    print("layout: reference and hold bias")
    yp = ci_y + 20.6
    pb_strap = block_reference(x_vhold - 1.0, yp, x_vhold, lanes, plate_right)
    print("layout: mode pin, tail and hold switch")
    ym = yp + 8.0
    # the mode row's pb riser stands on pb's strap, far enough right that the row's vdd tap
    # clears the nfet mirrors beside it
    x_int = ci_x + 2.5
    x_pb = max(pb_strap[0] + 0.6, x_int + MIRRORS_WIDTH + 1.5)
    rails = block_mode(x_pb, ym, x_vhold, pb_strap, lanes, plate_right)
    rect(M1, x_vhold - 0.13, vhold_y, x_vhold + 0.13, ym - 2.25)
    print("layout: integrator")
    block_integrator(x_int, ym - 0.5, rails, c1, plate_left)
    block_lowpass(ci_x + 2.0, ci_y + 2.5, c1)
    print("layout: reference output")
    block_ref(left + 1.0, ci_y + 2.0, c1, left - PLATE / 2)

    # caps: the small ones, then Ci over the devices, its plate down to the vss bus and its top
    # plate out to vc's lane
    print("layout: capacitors")
    small_caps(left, ci_y, ci_y + CI_W, c1)
    rect(M3, ci_x - PLATE, 0.0, ci_x + CI_W + PLATE, ci_y + CI_W + PLATE)
    cuts(VIA3, ci_x - PLATE, 0.0, ci_x + CI_W + PLATE, 2.0, 0.2)
    plate = mim(ci_x, ci_y, CI_W, CI_W)
    yv = ci_y + CI_W / 2
    rect(M4, plate[2] - 1.0, yv - 1.0, lanes["vc"] + 0.3, yv + 1.0)
    via_stack(lanes["vc"] - 0.3, yv - 1.0, lanes["vc"] + 0.3, yv + 1.0, M3, M4)
    reach(lanes["vc"], yv - 1.0, yv + 1.0)

    # lanes down to the bus channel; out and outref rise on the right edge to the core's out
    reach(lanes["out"], OUT_Y - 0.5, OUT_Y + 0.5)
    reach(lanes["outref"], OUT_Y - 2.5, OUT_Y - 1.5)
    downs = []
    for net, x in list(c1.items()) + list(lanes.items()):
        y0, y1 = reached[x]
        if net in dict(BUSES):
            downs.append((net, x, y1))
        elif net not in PORT_LANES:
            spine(x, y0, y1)
    ends = {net: (0.0, edge) for net in ("vss", "vdd", "ibias")}
    buses = channel(0.0, BUSES, [], downs, ends, BUS_GAP)

    # ports: the supplies and ibias at the ends of their buses, the rest on their lanes
    for net in ("vss", "vdd", "ibias"):
        b = buses[net]
        label(M4, net, b[2] - 1.0, b[1], b[2], b[3])
    for net in ("out", "outref"):
        x = lanes[net]
        y1 = reached[x][1]
        label(M3, net, x - 0.3, y1 - 1.0, x + 0.3, y1)
    for net in PORT_LANES:
        x = lanes[net]
        y0, y1 = reached[x]
        low = CAP_Y if net == "in" else y0
        spine(x, low, max(y1, low + 1.0))
        label(M3, net, x - 0.3, low, x + 0.3, low + 1.0)
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"layout: tia_dcc {bx1 - bx0:.2f} x {by1 - by0:.2f} um, {(bx1 - bx0) * (by1 - by0):.0f} um2")

    write(top, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_dcc.gds")
