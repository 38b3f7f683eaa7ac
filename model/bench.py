#!/usr/bin/env python3
"""abbey-peak model bench: block runs, fits, the model's figures against the transistors."""
import os
import sys

import numpy as np

import blocks
import compression
import eye
import noise
import response
from spice import Fail, read_table, read_values, run, wire_caps

AMPLITUDE = 157.5e-6          # THD and eye drive: 315 uA pp on 160 uA
BAND = (10e6, 1.2e9)          # noise band
ORDERS = [(1, 0), (2, 1), (3, 2), (4, 3), (5, 4), (6, 5), (7, 6), (8, 7)]
FIT_TOLERANCE = 0.01          # rms relative error of a block fit
SWEEP_POINTS = 41


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise Fail(f"{missing} is not set: run the model through signoff")


def simulate_whole(root, workdir, header, netlist):
    """The whole circuit's run: its settled levels (blocks.SETTLED) and its .ac (f, h)."""
    run("whole", blocks.whole(root, header, netlist), workdir)
    values = read_values(os.path.join(workdir, "whole.log"))
    missing = [n for n in blocks.SETTLED if not np.isfinite(values.get(f"settled_{n}", np.nan))]
    if missing:
        raise Fail(f"whole: no settled {', '.join(missing)} in its log")
    settled = {n: values[f"settled_{n}"] for n in blocks.SETTLED}
    table = read_table(os.path.join(workdir, "whole.txt"))
    if "h" not in table or "frequency" not in table:
        raise Fail("whole: the run file lacks its columns")
    return settled, np.real(table["frequency"]), table["h"]


def simulate_blocks(root, workdir, header, netlist, caps, settled):
    """Each block's run in signal order; a block's DC input and its sweep come from the run
    before it, the levels that it holds from `settled`. Returns per block its .ac, .noise and
    DC transfer and its operating point."""
    results = []
    source_dc = blocks.PHOTOCURRENT
    sweep = (source_dc - AMPLITUDE, source_dc + AMPLITUDE, SWEEP_POINTS)
    for k, (name, net_in, net_out, _, _) in enumerate(blocks.STAGES):
        folder = os.path.join(workdir, name)
        os.makedirs(folder, exist_ok=True)
        run(name, blocks.deck(k, root, header, netlist, caps, source_dc, sweep, settled), folder)

        # Read the run's files; a missing column fails like a missing file.
        op = read_values(os.path.join(folder, name + ".log"))
        ac = read_table(os.path.join(folder, "ac.txt"))
        dc = list(read_table(os.path.join(folder, "dc.txt")).values())
        noise_table = read_table(os.path.join(folder, "noise.txt"), pairs=False)
        if f"op_{net_out}" not in op:
            raise Fail(f"{name}: no operating point of {net_out} in its log")
        if "h" not in ac or "frequency" not in ac or len(dc) != 2 or "frequency" not in noise_table:
            raise Fail(f"{name}: a run file lacks its columns")
        results.append({"name": name, "f": np.real(ac["frequency"]), "h": ac["h"],
                        "dc": dc, "op_in": source_dc, "op_out": op[f"op_{net_out}"],
                        "noise": noise_table})

        # Drive the next block about this one's output.
        source_dc = op[f"op_{net_out}"]
        sweep = (dc[1].min(), dc[1].max(), SWEEP_POINTS)
    return results


def main():
    root = os.getcwd()
    workdir, header, netlist = environment()
    caps = wire_caps(netlist)
    print(f"model: {len(caps)} extracted capacitors on the core's nets", flush=True)

    # Settle the whole circuit first, since the CG run holds its levels.
    settled, f_whole, h_whole = simulate_whole(root, workdir, header, netlist)
    print("model: settled " + ", ".join(f"{n} = {v:.4f} V" for n, v in settled.items()),
          flush=True)
    runs = simulate_blocks(root, workdir, header, netlist, caps, settled)

    # Fit each block's response and multiply them out.
    total, figures = None, {}
    for r in runs:
        fitted, error = response.fit_block(r["name"], r["f"], r["h"], ORDERS, FIT_TOLERANCE)
        r["fit"] = fitted
        total = fitted if total is None else total * fitted
        figures[f"model_{r['name']}_poles"] = len(fitted.poles)
        figures[f"model_{r['name']}_fit_err_pct"] = 100 * error
    zt, bw, peak = response.band(runs[0]["f"], total(runs[0]["f"]))
    figures.update(model_zt_dbohm=zt, model_bw_ghz=bw / 1e9, model_peak_db=peak)

    # Refer each block's own noise to the input through the fitted gain before it.
    f_noise = np.real(runs[0]["noise"]["frequency"])
    density, gain = np.zeros_like(f_noise), None
    for r, (_, _, _, _, owners) in zip(runs, blocks.STAGES):
        if not np.array_equal(np.real(r["noise"]["frequency"]), f_noise):
            raise Fail(f"{r['name']}: its .noise grid differs from the first block's")
        gain = r["fit"] if gain is None else gain * r["fit"]
        density += noise.own_density(r["noise"], owners) / np.abs(gain(f_noise)) ** 2
    terms = noise.fit_density(f_noise, density)
    fit_error = np.sqrt(np.mean((noise.density(terms, f_noise) / density - 1) ** 2))
    figures.update(model_irn_ua=noise.rms(terms, *BAND) * 1e6,
                   model_noise_fit_err_pct=100 * fit_error,
                   model_noise_1ghz_pa_rthz=np.sqrt(noise.density(terms, 1e9)) * 1e12)

    # Compose the blocks' DC transfers and take THD at the drive amplitude.
    cubics = []
    for r in runs:
        cubics.append(compression.fit_cubic(*r["dc"], r["op_in"], r["op_out"]))
    chain = compression.chain(cubics)
    figures["model_thd_pct"] = 100 * compression.thd(chain, AMPLITUDE)

    # Run the PRBS15 eye on the model.
    gap, swing, _ = eye.prbs_eye(total, chain, lambda x: noise.density(terms, x))
    figures.update(model_eye_mv=gap * 1e3, model_swing_mv=swing * 1e3, eye_pct=100 * gap / swing)

    # Compare with the whole circuit on transistors.
    _, bw_tr, _ = response.band(f_whole, h_whole)
    figures["transistor_bw_ghz"] = bw_tr / 1e9
    figures["bw_err_pct"] = 100 * abs(bw - bw_tr) / bw_tr
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except Fail as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
