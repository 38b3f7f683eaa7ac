#!/usr/bin/env python3
# tia_core layout
import sys

import gdstk

from devices import (M1, M2, M3, M4, RPM, VIA3, alternate, channel, cuts, draw_into, drop, label,
                     mim, mos, rect, resistor, span, spine, stretch, write)

# Bottom edge of the core: the vss strap and the ports that face the transformer
BOTTOM = -6.0
top = gdstk.Cell("tia_core")
draw_into(top)


def port_down(net, x, y):
    """A met3 spine from y down to the bottom edge, labelled there as the port net."""
    spine(x, BOTTOM, y)
    label(M3, net, x - 0.3, BOTTOM, x + 0.3, BOTTOM + 1.0)


# tia_cg with its replicas from tia_bias (xm1v, xm1r, xmsr, the RL copy, Rv)
M1_FINGERS, M1_W, M1_L = 24, 4, 0.15
M2_FINGERS, M2_W, M2_L = 18, 5, 0.3
RL_UNITS, RL_W, RL_L = 3, 2, 5.45
RLCOPY_UNITS = 8
RV_W, RV_L = 1, 16
# in's tracks reach past the d1 and rl lanes to the left edge
IN_REACH = 4.1


def block_cg(x, y):
    """Returns the spines that rise to the channel and those that fall to the vss strap."""
    ups, downs = [], []

    # M2 and the replica sink beside it
    m2_right = x + span(M2_FINGERS, M2_L)
    xs = m2_right + 1.06
    m2 = mos("nfet", x, y, M2_W, M2_L, [(["vbn"] * M2_FINGERS, alternate("vss", "in", M2_FINGERS))],
             "vss", reaches={"in": (IN_REACH, 0), "vss": (0, 1.2)})
    msr = mos("nfet", xs, y, M2_W, M2_L, [(["vbno"], ["vss", "inr"])], "vss", reaches={"inr": (0, 1.5)})

    # M1
    y1 = y + M2_W + 2.5
    m1 = mos("nfet", x, y1, M1_W, M1_L, [(["vcg"] * M1_FINGERS, alternate("in", "d1", M1_FINGERS))],
             "vss", reaches={"in": (IN_REACH, 0), "d1": (0.9, 0)})

    # M1's replicas xm1v and xm1r, one finger each
    y2 = y1 + M1_W + 2.5
    xr0 = x + 4.5
    xr1 = xr0 + 2 * span(1, M1_L) + 0.7
    xc = x + RL_UNITS * (RL_W + 1.0)
    xv = xs + 3.2
    lanes = {"vss": x + 0.8, "vbn": x + 1.8, "vcg": x + 2.8, "d1": x - 0.6, "rl": x - 2.2,
             "vdd": x + 6.2, "xr": xc + RL_W / 2, "vbno": xs + 0.45, "inr": xs + 1.5, "inv": xv + RV_W / 2}
    rep = mos("nfet", xr0, y2, M1_W, M1_L, [(["vcg"], ["inv", "vcg"]), (["vcg"], ["inr", "xr"])], "vss",
              reaches={"vcg": (xr0 - lanes["vcg"] + 0.3, 0), "inv": (0, lanes["inv"] + 0.3 - xr1),
                       "inr": (0, lanes["inr"] + 0.3 - xr1), "xr": (0, lanes["xr"] + 0.3 - xr1)})

    # RL and its 1/24 copy, one array of units
    yr = y2 + M1_W + 4.2
    rl_low, rl_high = resistor("high", x, yr, RL_W, RL_L, RL_UNITS, link="parallel")
    copy_start, copy_end = resistor("high", xc, yr, RL_W, RL_L, RLCOPY_UNITS, link="series")
    rect(RPM, xc - 1.2, yr - 2.28, xc + 0.2, yr + RL_L + 2.28)
    # Rv beside the replica sink, its upper head across the replica row's inv track
    rv = resistor("high", xv, y2 - 0.3 - RV_L, RV_W, RV_L, 1)[0]

    # in: M1's source and M2's drain at the left edge, beyond the rl and d1 lanes
    lane = x + 0.3 - IN_REACH
    spine(lane, m2.tracks["in"][1], m1.tracks["in"][3])
    drop(m2.tracks["in"], lane, M2)
    drop(m1.tracks["in"], lane, M2)
    label(M3, "in", lane - 0.3, m2.tracks["in"][1], lane + 0.3, m1.tracks["in"][3])

    # vss: M2's sources straight down to the strap, the taps up
    for k in range(int((m2_right - x - 2.0) / 2.0)):
        lane = x + 2.8 + 2.0 * k
        drop(m2.tracks["vss"], lane, M2)
        downs.append(("vss", lane, m2.tracks["vss"][3]))
    drop(m2.tracks["vss"], lanes["vss"], M2)
    drop(m1.straps["bulk"], lanes["vss"], M1)
    ups.append(("vss", lanes["vss"], y - 4))
    downs.append(("vss", lanes["vss"], m1.straps["bulk"][3]))
    drop(m1.straps["bulk"], x + 5.0, M1)
    drop(rep.straps["bulk"], x + 5.0, M1)
    spine(x + 5.0, m1.straps["bulk"][1] - 0.1, rep.straps["bulk"][3] + 0.1)
    drop(rv[0], lanes["inv"], M1)
    downs.append(("vss", lanes["inv"], rv[0][3]))

    # gates
    drop(m2.straps["vbn"], lanes["vbn"], M1)
    ups.append(("vbn", lanes["vbn"], m2.straps["vbn"][1] - 0.2))
    drop(m1.straps["vcg"], lanes["vcg"], M1)
    drop(rep.tracks["vcg"], lanes["vcg"], M2)
    drop(rect(M1, lanes["vcg"] - 0.3, rep.straps["vcg"][1], xr0 + 1.2, rep.straps["vcg"][3]), lanes["vcg"], M1)
    ups.append(("vcg", lanes["vcg"], m1.straps["vcg"][1] - 0.2))
    drop(msr.straps["vbno"], lanes["vbno"], M1)
    ups.append(("vbno", lanes["vbno"], msr.straps["vbno"][1] - 0.2))

    # drains and the replica nets
    drop(m1.tracks["d1"], lanes["d1"], M2)
    port_down("d1", lanes["d1"], m1.tracks["d1"][3])
    drop(msr.tracks["inr"], lanes["inr"], M2)
    drop(rep.tracks["inr"], lanes["inr"], M2)
    spine(lanes["inr"], msr.tracks["inr"][1], rep.tracks["inr"][3])
    # Rv's head reaches the inv track, so one via stack serves both.
    drop(rv[1], lanes["inv"], M1)
    drop(rep.tracks["xr"], lanes["xr"], M2)
    drop(copy_start, lanes["xr"], M1)
    ups.append(("xr", lanes["xr"], rep.tracks["xr"][1]))

    # RL
    drop(stretch(rl_low, lanes["rl"] - 0.3), lanes["rl"], M1)
    port_down("rl", lanes["rl"], rl_low[3])
    drop(stretch(rl_high, lanes["vdd"] + 0.3), lanes["vdd"], M1)
    ups.append(("vdd", lanes["vdd"], rl_high[1]))
    lane = (copy_end[0] + copy_end[2]) / 2
    drop(copy_end, lane, M1)
    ups.append(("vdd", lane, copy_end[1]))

    # vss riser from the strap to the channel, right of Rv
    lane = xv + RV_W + 1.2
    ups.append(("vss", lane, BOTTOM, 1.2))
    downs.append(("vss", lane, BOTTOM + 3.0, 1.2))
    return ups, downs


# tia_sf (M5, M6), tia_cs2 (M4 units, Rs4, Rd4) and Md from tia_cs1, interleaved with M4
M5_FINGERS, M5_W, M5_L = 40, 4, 0.15
M6_FINGERS, M6_W, M6_L = 11, 4, 0.3
M4_UNITS, MD_UNITS, M4_FINGERS, M4_W, M4_L = 3, 1, 4, 6, 0.25
M4_GAP = 2.4
RS4_W, RS4_L = 2, 5
RD4_W, RD4_L = 4, 1.85
# d3's wire from M3 and Rf to Md and M4 runs on met4 just above M4's gate strap
D3_Y = M6_W + 2.5 + M5_W + 3.0 + M4_W + 0.9


def block_cs2(x, y):
    """M6, M5, then the M4 and Md units in one row with their source resistors above."""
    ups, downs = [], []

    # M6 and M5
    m4_pitch = span(M4_FINGERS, M4_L) + M4_GAP
    vss_lane = x + span(M4_FINGERS, M4_L) / 2 + 2.5 * m4_pitch + 0.6
    m6 = mos("nfet", x, y, M6_W, M6_L, [(["vbs"] * M6_FINGERS, alternate("vss", "out", M6_FINGERS))],
             "vss", reaches={"vss": (0, max(1.8, vss_lane + 1.0 - x - span(M6_FINGERS, M6_L)))})
    y5 = y + M6_W + 2.5
    m5 = mos("nfet_lvt", x, y5, M5_W, M5_L, [(["d4"] * M5_FINGERS, alternate("out", "vdd", M5_FINGERS))],
             "vss", reaches={"vdd": (0, 1.8 + RD4_W - 0.4)})

    # M4 and Md units alternate, Md in the gaps
    order = sorted([((i + 0.5) / M4_UNITS, "s4" + str(i + 1), "d4") for i in range(M4_UNITS)] +
                   [((i + 0.5) / MD_UNITS, "sd" + str(i + 1), "d3") for i in range(MD_UNITS)])
    units = [(s, d) for _, s, d in order]
    y4 = y5 + M5_W + 3.0
    pitch = span(M4_FINGERS, M4_L) + M4_GAP
    islands = [(["d3"] * M4_FINGERS, alternate(s, d, M4_FINGERS)) for s, d in units]
    rd_lane = x + span(M5_FINGERS, M5_L) + 1.8 + 0.8
    m4 = mos("nfet", x, y4, M4_W, M4_L, islands, "vss", local=[s for s, _ in units],
             reaches={"d4": (0, max(3.0, rd_lane + 0.6 - x - len(units) * pitch + M4_GAP))},
             island_gap=M4_GAP)
    centres = [x + i * pitch + span(M4_FINGERS, M4_L) / 2 for i in range(len(units))]

    # two lanes in each gap between units, the first two over M6
    slots = sorted(c + pitch / 2 + side for c in centres for side in (-0.6, 0.6))
    lanes = dict(zip(["out", "vbs", "vdd", "d4", "d3", "vss"], slots))

    # source resistors, one above each unit
    yr = y4 + M4_W + 2.0
    highs = []
    for (s, _), c in zip(units, centres):
        low, high = resistor("generic", c - RS4_W / 2, yr, RS4_W, RS4_L, 1)[0]
        highs.append(high)
        drop(m4.tracks[s], c, M2)
        drop(low, c, M1)
        spine(c, m4.tracks[s][1], low[3])
        drop(high, c, M1)
        ups.append(("vss", c, high[1]))
    bar = rect(M1, highs[0][0], highs[0][1], highs[-1][2], highs[0][3])

    # Rd4 beside M5
    xd = x + span(M5_FINGERS, M5_L) + 1.8
    rd_low, rd_high = resistor("high", xd, y + 2.2, RD4_W, RD4_L, 1)[0]

    drop(m6.tracks["out"], lanes["out"], M2)
    drop(m5.tracks["out"], lanes["out"], M2)
    ups.append(("out", lanes["out"], m6.tracks["out"][1]))
    drop(m6.straps["vbs"], lanes["vbs"], M1)
    ups.append(("vbs", lanes["vbs"], m6.straps["vbs"][1] - 0.2))
    drop(m5.tracks["vdd"], lanes["vdd"], M2, width=1.2)
    ups.append(("vdd", lanes["vdd"], m5.tracks["vdd"][1], 1.2))
    drop(m5.straps["d4"], lanes["d4"], M1)
    drop(m4.tracks["d4"], lanes["d4"], M2)
    spine(lanes["d4"], m5.straps["d4"][1] - 0.2, m4.tracks["d4"][3])
    drop(m4.straps["d3"], lanes["d3"], M1)
    drop(m4.tracks["d3"], lanes["d3"], M2)
    ups.append(("d3", lanes["d3"], m4.tracks["d3"][1]))
    for k in range(int((span(M6_FINGERS, M6_L) - 0.6) / 2.7)):
        lane = x + 0.9 + 2.7 * k
        if min(abs(lane - lanes[n]) for n in ("out", "vbs")) < 1.0:
            continue
        drop(m6.tracks["vss"], lane, M2)
        downs.append(("vss", lane, m6.tracks["vss"][3]))
    drop(m6.tracks["vss"], lanes["vss"], M2, width=1.2)
    drop(m5.straps["bulk"], lanes["vss"], M1, width=1.2)
    drop(m4.straps["bulk"], lanes["vss"], M1, width=1.2)
    drop(bar, lanes["vss"], M1, width=1.2)
    ups.append(("vss", lanes["vss"], y - 4, 1.2))
    downs.append(("vss", lanes["vss"], bar[3], 1.2))

    # Rd4 from vdd to d4
    lane = rd_lane
    drop(rd_low, lane, M1)
    drop(m4.tracks["d4"], lane, M2)
    spine(lane, rd_low[1], m4.tracks["d4"][3])
    lane = rd_high[2] - 0.8
    drop(rd_high, lane, M1)
    drop(m5.tracks["vdd"], lane, M2)
    ups.append(("vdd", lane, rd_high[1]))
    return ups, downs


# tia_cs1 (M3, Rs3, Rf) with M3's replica from tia_bias (xm3r, its Rs3 copy)
M3_FINGERS, M3_W, M3_L = 8, 18, 0.35
RS3_UNITS, RS3_W, RS3_L = 2, 2, 12.5
RS3COPY_UNITS = 4
RF_UNITS, RF_W, RF_L = 5, 1, 24


def block_cs1(x, y):
    """M3 with its replica on one row, the Rs3 copy and Rs3 in two rows above, Rf beside.

    Returns the spines that rise to the channel and, as ups and downs of net d3, those that meet
    d3's own wire.
    """
    ups, downs = [], []
    xm = x + span(1, M3_L) + 0.7
    pitch = RS3_W + 0.6
    centres = [xm + RS3_W / 2 + i * pitch for i in range(RS3COPY_UNITS)]
    offsets = [c + pitch / 2 for c in centres[:RS3_UNITS]] + [
        xm + RS3_W / 2 + (i + 0.5) * pitch for i in range(RS3COPY_UNITS, RS3_UNITS)]
    right = xm + span(M3_FINGERS, M3_L)
    xf = max(right, centres[-1] + RS3_W / 2, offsets[-1] + RS3_W / 2) + 1.8
    lanes = {"x3r": x - 1.6, "g3": x - 3.4, "s3r": centres[0], "rf": xf - 1.2}
    m3 = mos("pfet_lvt", x, y, M3_W, M3_L,
             [(["x3r"], ["s3r", "x3r"]), (["g3"] * M3_FINGERS, alternate("s3", "d3", M3_FINGERS))],
             "vdd", reaches={"x3r": (1.9, 0), "s3": (0, max(0.1, offsets[-1] + 0.4 - right)),
                             "d3": (0, lanes["rf"] + 0.4 - right)}, top_tap=M3_W > 14)

    # Rs3 copy (series) and, half a unit along, Rs3 (parallel) above it: the same unit
    yr = y + M3_W + (3.2 if M3_W > 14 else 2.6)
    copy_start, copy_end = resistor("generic", xm, yr, RS3_W, RS3_L, RS3COPY_UNITS, link="series")
    yr2 = yr + RS3_L + 2.1
    rs_low, rs_high = resistor("generic", xm + pitch / 2, yr2, RS3_W, RS3_L, RS3_UNITS, link="parallel")

    # Rf beside M3, its fb end at the bottom edge
    rf_low, rf_high = resistor("high", xf, BOTTOM + 3.0, RF_W, RF_L, RF_UNITS, link="series")

    # replica: gate and drain x3r, source s3r to the copy
    drop(m3.tracks["x3r"], lanes["x3r"], M2)
    gate = m3.straps["x3r"]
    drop(rect(M1, lanes["x3r"] - 0.3, gate[1], gate[2], gate[3]), lanes["x3r"], M1)
    ups.append(("x3r", lanes["x3r"], gate[1] - 0.2))
    drop(m3.tracks["s3r"], lanes["s3r"], M2)
    drop(copy_start, lanes["s3r"], M1)
    spine(lanes["s3r"], m3.tracks["s3r"][1], copy_start[3])

    # M3's gate down the row's left side, beyond the replica's lane, to the g3 port
    drop(stretch(m3.straps["g3"], lanes["g3"] - 0.3), lanes["g3"], M1)
    port_down("g3", lanes["g3"], m3.straps["g3"][3])
    for lane in offsets:
        drop(m3.tracks["s3"], lane, M2)
        drop(stretch(rs_low, lane + 0.3), lane, M1)
        spine(lane, m3.tracks["s3"][1], rs_low[3])

    # vdd: the n-well tap, the copy's end and Rs3
    lane = (copy_end[0] + copy_end[2]) / 2
    drop(stretch(m3.straps["bulk"], lane + 0.3), lane, M1)
    drop(copy_end, lane, M1)
    ups.append(("vdd", lane, m3.straps["bulk"][1]))
    for lane in offsets:
        drop(stretch(rs_high, lane + 0.3), lane, M1)
        ups.append(("vdd", lane, rs_high[1]))

    # Rf from fb (the bottom edge) to d3; M3's drain and Rf's top end rise to d3's wire
    lane = rf_low[0] + RF_W / 2
    drop(rf_low, lane, M1)
    port_down("fb", lane, rf_low[3])
    drop(m3.tracks["d3"], lanes["rf"], M2)
    ups.append(("d3", lanes["rf"], m3.tracks["d3"][1]))
    lane = rf_high[2] + 1.0
    drop(stretch(rf_high, lane + 0.3), lane, M1)
    downs.append(("d3", lane, rf_high[3]))
    return ups, downs


# tia_bias: reference mirror, loop amplifier, pfet mirror, vbn and vbs filters
REF_W, REF_L = 4, 0.3
MNA_W, MNA_L = 4, 0.5
MP_FINGERS, MP_W, MP_L = 4, 8, 0.5
MA_FINGERS, MA_W, MA_L = 4, 16, 0.35
RFN_UNITS, RFS_UNITS, RFILTER_W, RFILTER_L = 10, 5, 0.35, 20


def block_bias(x, y):
    """One band of devices. Returns the spines down to the main channel and up to the MIM
    channel, and a free place for a vss spine that joins the two channels."""
    down, up = [], []

    def both(net, lane, box):
        down.append((net, lane, box[3]))
        up.append((net, lane, box[1]))

    def filter_resistor(x0, units):
        """Series units from x0; each end dropped to met3 on its lane. Returns (lane, box) twice."""
        ends = resistor("high", x0, y, RFILTER_W, RFILTER_L, units, link="series")
        for box in ends:
            drop(box, box[0] + RFILTER_W / 2, M1)
        return [(box[0] + RFILTER_W / 2, box) for box in ends]

    # vbs filter resistor
    (lane_in, rfs_in), (lane_out, rfs_out) = filter_resistor(x, RFS_UNITS)
    down.append(("ibias", lane_in, rfs_in[3]))
    both("vbs", lane_out, rfs_out)

    # reference diode between its copies, dummies at the ends
    riser = rfs_out[2] + 0.775 + 0.75
    xn = riser + 1.0
    ref = mos("nfet", xn, y, REF_W, REF_L,
              [(["vss", "ibias"], ["vss", "vss", "x3r"]), (["ibias"], ["vss", "ibias"]),
               (["ibias", "vss"], ["pd", "vss", "vss"])], "vss")
    for k, net in enumerate(["x3r", "ibias", "pd", "vss"]):
        lane = xn + 0.4 + k
        box = ref.tracks[net]
        drop(box, lane, M2)
        if net == "ibias":
            drop(ref.straps["ibias"], lane, M1)
        if net == "pd":
            up.append((net, lane, box[1]))
        else:
            down.append((net, lane, ref.straps["ibias"][3] if net == "ibias" else box[3]))

    # loop amplifier's nfet mirror
    xa = xn + 2 * span(2, REF_L) + span(1, REF_L) + 1.4 + 1.7
    mn = mos("nfet", xa, y, MNA_W, MNA_L, [(["vss", "oa"], ["vss", "vss", "oa"]), (["oa", "vss"], ["vbno", "vss", "vss"])],
             "vss")
    drop(mn.tracks["oa"], xa + 1.5, M2)
    drop(mn.straps["oa"], xa + 1.5, M1)
    up.append(("oa", xa + 1.5, mn.tracks["oa"][1]))
    drop(mn.tracks["vbno"], xa + 2.5, M2)
    both("vbno", xa + 2.5, mn.tracks["vbno"])
    drop(mn.tracks["vss"], xa + 3.5, M2)
    down.append(("vss", xa + 3.5, mn.tracks["vss"][3]))

    # pfet mirror, 1:1:1 interdigitated, dummies at the ends
    xp = xa + 2 * span(2, MNA_L) + 0.7 + 2.0
    drains = ["pd", "vcg", "ptail"] * (MP_FINGERS // 2)
    sds = ["vdd", "vdd"]
    for d in drains:
        sds += [d, "vdd"]
    sds.append("vdd")
    pm = mos("pfet", xp, y, MP_W, MP_L, [(["vdd"] + ["pd"] * 2 * len(drains) + ["vdd"], sds)], "vdd")
    drop(pm.tracks["vdd"], xp + 1.0, M2)
    down.append(("vdd", xp + 1.0, pm.tracks["vdd"][3]))
    drop(pm.tracks["pd"], xp + 2.0, M2)
    drop(pm.straps["pd"], xp + 2.0, M1)
    up.append(("pd", xp + 2.0, pm.tracks["pd"][1]))
    drop(pm.tracks["vcg"], xp + 3.0, M2)
    both("vcg", xp + 3.0, pm.tracks["vcg"])
    drop(pm.tracks["ptail"], xp + 4.0, M2)
    up.append(("ptail", xp + 4.0, pm.tracks["ptail"][1]))

    # loop amplifier's input pair in its own n-well on ptail, ABBA with dummies
    xq = xp + span(3 * MP_FINGERS + 2, MP_L) + 2.4
    gates = ["ptail"] + ["xr", "xr", "x3r", "x3r"] * (MA_FINGERS // 2) + ["ptail"]
    sds = ["ptail"] + ["ptail", "oa", "ptail", "vbno"] * (MA_FINGERS // 2) + ["ptail", "ptail"]
    pair = mos("pfet_lvt", xq, y, MA_W, MA_L, [(gates, sds)], "ptail", top_tap=True)
    drop(pair.straps["bulk_top"], xq + 2.5, M1)
    drop(pair.straps["xr"], xq + 1.5, M1)
    down.append(("xr", xq + 1.5, pair.straps["xr"][3]))
    drop(pair.straps["x3r"], xq + 5.5, M1)
    down.append(("x3r", xq + 5.5, pair.straps["x3r"][3]))
    drop(pair.tracks["ptail"], xq + 2.5, M2)
    drop(pair.straps["bulk"], xq + 2.5, M1)
    up.append(("ptail", xq + 2.5, pair.straps["bulk"][1]))
    drop(pair.tracks["oa"], xq + 3.5, M2)
    up.append(("oa", xq + 3.5, pair.tracks["oa"][1]))
    drop(pair.tracks["vbno"], xq + 4.5, M2)
    up.append(("vbno", xq + 4.5, pair.tracks["vbno"][1]))

    # vbn filter resistor
    xf = xq + span(2 * MA_FINGERS + 2, MA_L) + 2.6
    (lane_in, rfn_in), (lane_out, rfn_out) = filter_resistor(xf, RFN_UNITS)
    up.append(("vbno", lane_in, rfn_in[1]))
    both("vbn", lane_out, rfn_out)
    return down, up, riser


# MIM capacitors of tia_bias, two rows of columns on one vss plate each
CC_W = 31
CFN_W = 31
CFS_W = 22
CG_W = 31
# Rows from the bottom: two columns, so that the caps are no wider than the signal path
CAPS = [[("vbno", CC_W), ("vbn", CFN_W)], [("vcg", CG_W), ("vcg", CG_W)], [("vbs", CFS_W), ("vbno", CC_W)]]


def block_mim(x, y, plate0):
    """Caps from (x, y) up; each column's bottom plate reaches down to plate0 (the vss bus)."""
    down = []
    edge = x
    pitch = max(CC_W, CFN_W, CFS_W, CG_W) + 3.0 + len(CAPS)
    row_pitch = max(CC_W, CFN_W, CFS_W, CG_W) + 3.0
    columns = max(len(r) for r in CAPS)
    for k in range(columns):
        xc = x + 3.5 + k * pitch
        top = y
        width = 0
        for r, row in enumerate(CAPS):
            if k >= len(row):
                continue
            net, w = row[k]
            yc = y + r * row_pitch
            lane = xc - 1.8 - r
            tab = mim(xc, yc, w, w, lane)
            down.append((net, lane, tab[3]))
            top = yc + w
            width = max(width, w)
        edge = rect(M3, xc - 0.2, plate0, xc + width + 0.2, top + 0.2)[2]
        cuts(VIA3, xc - 0.2, plate0, xc + width + 0.2, plate0 + 3.0, 0.2)
    return down, edge


PORTS_LEFT = ["vdd", "ibias", "vss"]
PORTS_RIGHT = ["out"]
# Where the bias band starts, or the nearest place to the right where none of its spines meets
# one of the signal path or of the caps in a channel
BIAS_X = 6.5
# Space between the main channel's buses: wider than the rule, for less coupling between nets
BUS_GAP = 1.0


def crossings(ups, downs, buses):
    """Pairs of rising and falling spines of a channel that would touch."""
    order = [n for n, _ in buses]
    found = []
    for nu, xu, _, *wu in ups:
        for nd, xd, _, *wd in downs:
            reach = ((wu or [0.6])[0] + (wd or [0.6])[0]) / 2 + 0.35
            if abs(xu - xd) < reach and order.index(nu) >= order.index(nd):
                found.append((nu, round(xu, 3), nd, round(xd, 3)))
    return found


def place_bias(yb, ups, buses, mim_buses, mim_height):
    """BIAS_X, or the first place right of it where the bias band's spines touch no others.

    The bias band and the caps are drawn into a scratch cell for their spines only.
    """
    drawn = draw_into(gdstk.Cell("scratch"))
    caps, _ = block_mim(0.0, 0.0, 0.0)
    try:
        for k in range(80):
            x = BIAS_X + 0.25 * k
            to_a, to_b, riser = block_bias(x, yb)
            to_a.append(("vss", riser, yb))
            clash = crossings(ups, to_a, buses) + crossings(to_b, caps, mim_buses)
            if not clash:
                return x
        sys.exit(f"layout: no place for the bias band where its spines touch no others: {clash}")
    finally:
        draw_into(drawn)


def main(path):
    # signal path, left to right, on the bottom band
    ups, downs = [], []
    x = 0.0
    starts = {}
    for block, gap in ((block_cg, 4.5), (block_cs1, 2.0), (block_cs2, 0.0)):
        name = block.__name__[6:]
        print(f"layout: {name} at x = {x:.2f} um")
        starts[name] = x
        u, d = block(x, 0.0)
        ups += u
        downs += d
        x = top.bounding_box()[1][0] + gap

    # d3 on its own short wire, clear of the main channel
    channel(D3_Y, [("d3", 0.6)], [u for u in ups if u[0] == "d3"], [d for d in downs if d[0] == "d3"])
    ups = [u for u in ups if u[0] != "d3"]
    downs = [d for d in downs if d[0] != "d3"]

    # vss strap under tia_cg and under tia_cs2, none under the ports of tia_cs1
    right = max(u[1] for u in ups) + 1.5
    ups.append(("vss", right, BOTTOM, 1.2))
    downs.append(("vss", right, BOTTOM + 3.0, 1.2))
    channel(BOTTOM, [("vss", 3.0)], [], [d for d in downs if d[1] < starts["cs1"]])
    channel(BOTTOM, [("vss", 3.0)], [], [d for d in downs if d[1] > starts["cs2"]])
    left = top.bounding_box()[0][0]

    # bias band above the main channel
    ya = top.bounding_box()[1][1] + 1.5
    # out is the one signal net here. vbn and vbs (M2's and M6's gates, high impedance behind
    # their filters) lie away from it.
    buses = [("vss", 3.0), ("vdd", 3.0)] + [(n, 0.6) for n in (
        "vcg", "vbno", "ibias", "out", "xr", "x3r", "vbn", "vbs")]
    height = sum(w for _, w in buses) + BUS_GAP * (len(buses) - 1)
    yb = ya + height + 3.5
    mim_buses = [(n, 1.0) for n in ("pd", "ptail", "oa", "vbno", "vbn", "vbs", "vcg")] + [("vss", 3.0)]
    mim_height = sum(w for _, w in mim_buses) + 0.5 * (len(mim_buses) - 1)
    bias_x = place_bias(yb, ups, buses, mim_buses, mim_height)
    print(f"layout: bias at x = {bias_x:.2f} um")
    to_a, to_b, riser = block_bias(bias_x, yb)
    yc = top.bounding_box()[1][1] + 1.5
    to_a.append(("vss", riser, yc + mim_height - 1.5))
    ends = {net: (left,) for net in PORTS_LEFT}
    ends.update({net: (right,) for net in PORTS_RIGHT})
    main_bus = channel(ya, buses, ups, to_a, ends, BUS_GAP)
    for net in PORTS_LEFT:
        b = main_bus[net]
        label(M4, net, b[0], b[1], b[0] + 1.0, b[3])
    for net in PORTS_RIGHT:
        b = main_bus[net]
        label(M4, net, b[2] - 1.0, b[1], b[2], b[3])

    # MIM channel and caps
    print("layout: MIM capacitors")
    caps, edge = block_mim(0.0, yc + mim_height + 1.5, yc + mim_height - 3.0)
    channel(yc, mim_buses, to_b, caps, {"vss": (0.0, edge)})

    write(top, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_core.gds")
