#!/usr/bin/env python3
"""abbey-peak model bench: block runs, fits, the model's figures against the transistors."""
import os
import sys

import numpy as np

import blocks
import compression
import eye
import loop
import noise
import response
from spice import Fail, read_table, read_values, run, wire_caps

AMPLITUDE = 157.5e-6          # THD and eye drive: 315 uA pp on 160 uA
BAND = (10e6, 1.2e9)          # noise band
ORDERS = [(1, 0), (2, 1), (3, 2), (4, 3), (5, 4), (6, 5), (7, 6), (8, 7)]
FIT_TOLERANCE = 0.01          # rms relative error of a block fit
FIT_FROM = 1e6                # the signal path is fitted from here up, on the GHz scale
SWEEP_POINTS = 41


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise Fail(f"{missing} is not set: run the model through signoff")


def simulate_whole(root, workdir, header, netlist, photocurrent=blocks.PHOTOCURRENT,
                   name="whole"):
    """The whole circuit's run at an average photocurrent: its settled levels (blocks.SETTLED)
    and its .ac (f, h)."""
    run(name, blocks.whole(root, header, netlist, photocurrent, name), workdir)
    values = read_values(os.path.join(workdir, name + ".log"))
    missing = [n for n in blocks.SETTLED if not np.isfinite(values.get(f"settled_{n}", np.nan))]
    if missing:
        raise Fail(f"{name}: no settled {', '.join(missing)} in its log")
    settled = {n: values[f"settled_{n}"] for n in blocks.SETTLED}
    table = read_table(os.path.join(workdir, name + ".txt"))
    if "h" not in table or "frequency" not in table:
        raise Fail(f"{name}: the run file lacks its columns")
    return settled, np.real(table["frequency"]), table["h"]


def simulate_blocks(root, workdir, header, netlist, caps, settled,
                    photocurrent=blocks.PHOTOCURRENT, full=True):
    """Each block's run in signal order; a block's DC input and its sweep come from the run
    before it, the levels that it holds from `settled`. Returns per block its .ac and
    operating point, and when full its .noise and DC transfer too."""
    results = []
    source_dc = photocurrent
    sweep = (source_dc - AMPLITUDE, source_dc + AMPLITUDE, SWEEP_POINTS) if full else None
    for k, (name, net_in, net_out, _, _) in enumerate(blocks.STAGES):
        folder = os.path.join(workdir, name)
        os.makedirs(folder, exist_ok=True)
        run(name, blocks.deck(k, root, header, netlist, caps, source_dc, sweep, settled), folder)

        # Read the run's files; a missing column fails like a missing file.
        op = read_values(os.path.join(folder, name + ".log"))
        ac = read_table(os.path.join(folder, "ac.txt"))
        if f"op_{net_out}" not in op:
            raise Fail(f"{name}: no operating point of {net_out} in its log")
        if "h" not in ac or "frequency" not in ac:
            raise Fail(f"{name}: a run file lacks its columns")
        result = {"name": name, "f": np.real(ac["frequency"]), "h": ac["h"],
                  "op_in": source_dc, "op_out": op[f"op_{net_out}"]}
        if full:
            dc = list(read_table(os.path.join(folder, "dc.txt")).values())
            noise_table = read_table(os.path.join(folder, "noise.txt"), pairs=False)
            if len(dc) != 2 or "frequency" not in noise_table:
                raise Fail(f"{name}: a run file lacks its columns")
            result.update(dc=dc, noise=noise_table)
            sweep = (dc[1].min(), dc[1].max(), SWEEP_POINTS)
        results.append(result)

        # Drive the next block about this one's output.
        source_dc = op[f"op_{net_out}"]
    return results


def fit_chain(runs):
    """Each block's fitted response, their product and the figures of the fits."""
    total, figures = None, {}
    for r in runs:
        band = r["f"] >= FIT_FROM * (1 - 1e-9)
        fitted, error = response.fit_block(r["name"], r["f"][band], r["h"][band], ORDERS,
                                           FIT_TOLERANCE)
        r["fit"] = fitted
        total = fitted if total is None else total * fitted
        figures[f"model_{r['name']}_poles"] = len(fitted.poles)
        figures[f"model_{r['name']}_fit_err_pct"] = 100 * error
    return total, figures


def loop_figures(root, workdir, header, netlist, caps, wholes, runs):
    """The loop at each point against the whole circuit: f_L at the ends of the range, the
    flatness below 10 MHz at every point. `wholes` holds the whole circuit's run per point
    (settled, f, h), `runs` the signal path's block runs at 160 uA. Returns the figures and
    the loops."""
    figures, loops = {}, {}
    for point, current in loop.POINTS.items():
        settled, f, h = wholes[point]

        # Take Zt from the signal path's blocks run at the point's own operating point (Mc
        # held at that point's vc in the CG run), since Mc's drain and the levels move with the
        # average photocurrent.
        if current == blocks.PHOTOCURRENT:
            point_runs = runs
        else:
            point_runs = simulate_blocks(root, os.path.join(workdir, point), header, netlist,
                                         caps, settled, current, full=False)
        zt, zt_error = loop.fit_zt(point_runs)

        # Fit H_int about its crossover and read Gm_c, both at the point's settled vc.
        h_int, error, gm_c, sink, servo = loop.simulate(
            os.path.join(workdir, point), header, netlist, settled, FIT_TOLERANCE)
        loops[point] = loop.Loop(zt, h_int, gm_c)
        figures[f"model_zt_loop_fit_err_pct_{point}"] = 100 * zt_error
        figures[f"model_int_poles_{point}"] = len(h_int.poles)
        figures[f"model_int_fit_err_pct_{point}"] = 100 * error
        figures[f"model_gm_c_ms_{point}"] = gm_c * 1e3
        figures[f"model_sink_ua_{point}"] = sink * 1e6
        figures[f"model_servo_na_{point}"] = servo * 1e9
        print(f"model: loop at {point}: Gm_c = {gm_c * 1e3:.4g} mS, H_int "
              f"{len(h_int.poles)} poles within {error:.2%}", flush=True)

        # Read the model on the whole run's grid within the loop's band, the transistors on
        # the whole run.
        band = f <= loop.BAND[1] * (1 + 1e-9)
        figures[f"model_flatness_db_{point}"] = loop.flatness(f[band], loops[point](f[band]))
        figures[f"transistor_flatness_db_{point}"] = loop.flatness(f, h)
        end = loop.ENDS.get(point)
        if end:
            model_fl = loop.low_cutoff(f[band], loops[point](f[band]))
            transistor_fl = loop.low_cutoff(f, h)
            figures[f"model_fl_khz_{end}"] = model_fl / 1e3
            figures[f"transistor_fl_khz_{end}"] = transistor_fl / 1e3
            figures[f"fl_err_pct_{end}"] = 100 * abs(model_fl - transistor_fl) / transistor_fl

    # Take the worst flatness error of the three points.
    figures["flatness_err_db"] = max(
        abs(figures[f"model_flatness_db_{p}"] - figures[f"transistor_flatness_db_{p}"])
        for p in loop.POINTS)
    return figures, loops


def main():
    root = os.getcwd()
    workdir, header, netlist = environment()
    caps = wire_caps(netlist)
    print(f"model: {len(caps)} extracted capacitors on the core's nets", flush=True)

    # Settle the whole circuit at each point first, since the block runs hold its levels.
    wholes = {}
    for point, current in loop.POINTS.items():
        wholes[point] = simulate_whole(root, workdir, header, netlist, current, "whole_" + point)
        print(f"model: settled at {point}: " + ", ".join(
            f"{n} = {v:.4f} V" for n, v in wholes[point][0].items()), flush=True)
    settled, f_whole, h_whole = wholes["160u"]
    runs = simulate_blocks(root, workdir, header, netlist, caps, settled)

    # Fit each block's response and multiply them out.
    total, figures = fit_chain(runs)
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

    # Close the loop at each point and compare it with the transistors.
    loop_results, loops = loop_figures(root, workdir, header, netlist, caps, wholes, runs)
    figures.update(loop_results)

    # Run the PRBS15 with 31-bit runs of ones and zeros through the signal path over 1 + T at
    # 160 uA. The response is taken over the signal path's DC transimpedance, which the
    # compression chain already carries.
    def closed(x):
        return total(x) / (1 + loops["160u"].gain(x))

    gap, swing, _ = eye.runs_eye(closed, total(np.zeros(1))[0].real, chain,
                                 lambda x: noise.density(terms, x))
    figures.update(model_runs_eye_mv=gap * 1e3, model_runs_swing_mv=swing * 1e3,
                   runs_eye_pct=100 * gap / swing)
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
