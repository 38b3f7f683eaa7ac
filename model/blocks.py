"""The model's signal chain: each block's run with its next stage as load."""

# Stages in signal order: input net, output net, the instances of the stage, and the
# instance prefixes whose noise the stage owns (the bias feeds the CG stage and the follower).
STAGES = [
    ("cg", "in", "g3",
     ["iph vdd in dc {iph} ac 1",
      "cpd in vdd 250f",
      "cpad in 0 100f",
      "xcg in rl d1 vbn vcg vdd 0 tia_cg",
      "xtf rl d1 g3 tia_tf",
      # The CG run carries tia_dcc, because Mc sinks part of M1's current. Mc's gate (vcm) and
      # the sensed output are held at the whole circuit's settled levels, since the loop crosses
      # over below 300 kHz and stands still at these frequencies. vc is left on the integrator.
      "xdcc in out outref ibias vdd vc vcm vdd 0 tia_dcc",
      "vgate vcm 0 dc {vc:.9g}",
      "vsense out 0 dc {out:.9g}",
      "cwrl rl 0 {wire}",
      "cwd1 d1 0 {wire}",
      "cwg3 g3 0 {wire}",
      "cwmc in 0 10f"],
     ["xcg.", "xtf.", "xbias.", "xdcc."]),
    ("cs1", "g3", "d3",
     ["xcs1 g3 g3 d3 vdd 0 tia_cs1"],
     ["xcs1."]),
    ("cs2", "d3", "d4",
     ["xcs2 d3 d4 vdd 0 tia_cs2"],
     ["xcs2."]),
    ("sf", "d4", "out",
     ["xsf d4 out vbs vdd 0 tia_sf",
      "cload out 0 100f"],
     ["xsf.", "xbias."]),
]

BIAS = ["iref vdd ibias 100u",
        "xbias ibias vbn vbs vcg vbno vbno vdd 0 tia_bias"]

# Levels of the whole circuit's operating point that the block runs hold: vc (Mc's gate), out,
# and in (Mc's drain in the loop's run).
SETTLED = {"vc": "v(xdut.vc)", "out": "v(out)", "in": "v(in)"}

# Nets that the core joins outside its blocks: fb on g3, vss on ground.
JOINED = {"fb": "g3", "vss": "0"}

PHOTOCURRENT = 160e-6
WIRE = 20e-15          # each wire from the core's edge to a winding


def nets(lines):
    """Nets named on instance lines (the subcircuit name and values dropped)."""
    found = set()
    for ln in lines:
        f = ln.split()
        if f[0][0] == "x":
            found.update(f[1:-1])
        elif f[0][0] in "ci":
            found.update(f[1:3])
    return found


def wires(caps, present):
    """Extracted capacitors placed on the run's nets; a far end that the run lacks is ground."""
    lines = []
    for k, (a, b, c) in enumerate(caps):
        a, b = (JOINED.get(n, n) for n in (a, b))
        a, b = (n if n in present else "0" for n in (a, b))
        if a != b:
            lines.append(f"cx{k} {a} {b} {c:.6g}")
    return lines


def deck(k, root, header, netlist, caps, source_dc, sweep, settled):
    """Deck of stage k loaded by the next stage: operating point, .ac of the output over the
    input, .noise, and the DC transfer over `sweep` (low, high, points); without a sweep, the
    operating point and the .ac only. `settled` holds the whole circuit's levels named in
    SETTLED."""
    name, net_in, net_out, _, _ = STAGES[k]
    lines = []
    for stage in STAGES[k:k + 2]:
        lines += stage[3]
    lines = [ln.format(iph=source_dc, wire=WIRE, **settled) for ln in lines]
    if k > 0:
        lines.insert(0, f"vin {net_in} 0 dc {source_dc:.9g} ac 1")
    source = "iph" if k == 0 else "vin"
    present = nets(lines + BIAS) | {"0"}
    analyses = []
    if sweep is not None:
        low, high, points = sweep
        step = (high - low) / (points - 1)
        analyses = [f"noise v({net_out}) {source} dec 20 10e6 1.2e9 1",
                    "setplot noise1",
                    "wrdata noise.txt all",
                    f"dc {source} {low:.9g} {high:.9g} {step:.9g}",
                    f"wrdata dc.txt v({net_out})"]
    return "\n".join(
        [f"model block {name}", f".include {header}", f".include {netlist}",
         "vdd vdd 0 {vdd}"] + BIAS + lines + wires(caps, present) +
        [".control",
         "set num_threads=1",
         "op",
         *[f"let op_{n} = v({n})" for n in sorted(present - {"0"})],
         *[f'echo "op_{n} = $&op_{n}"' for n in sorted(present - {"0"})],
         "ac dec 50 1e3 20e9",
         "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
         f"let h = v({net_out})",
         "wrdata ac.txt h",
         *analyses,
         ".endc", ".end", ""])


def whole(root, header, netlist, photocurrent=PHOTOCURRENT, name="whole"):
    """Deck of the whole circuit (tia.sp over the core) with the loop running at an average
    photocurrent: its settled levels (SETTLED, echoed as settled_<name>) and the transistors'
    .ac from 1 kHz, which holds the low cut-off, into <name>.txt."""
    return "\n".join(
        ["model comparison: the whole circuit", f".include {header}", f".include {netlist}",
         f".include {root}/cells/tia.sp", f".include {root}/benches/frontend.sp",
         "xdut in out outref ibias vdd vdd 0 tia", "xfe in out outref ibias vdd frontend",
         "vdd vdd 0 {vdd}", f"iph vdd in dc {photocurrent:g} ac 1",
         ".control", "set num_threads=1", "op",
         *[f"let settled_{n} = {v}" for n, v in SETTLED.items()],
         *[f'echo "settled_{n} = $&settled_{n}"' for n in SETTLED],
         "ac dec 50 1e3 20e9",
         "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
         "let h = v(out)", f"wrdata {name}.txt h", ".endc", ".end", ""])
