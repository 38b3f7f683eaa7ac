"""Known answers and refusals of the model's code (model/)."""
import os
import subprocess
import sys

import numpy as np
import pytest
from numpy.polynomial import Polynomial

from helpers import ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import compression  # noqa: E402
import eye  # noqa: E402
import loop  # noqa: E402
import noise  # noqa: E402
import response  # noqa: E402
import spice  # noqa: E402

F = np.logspace(6, np.log10(20e9), 217)        # the signal path's fitted band
F_LOOP = np.logspace(3, np.log10(20e6), 217)   # the loop's fitted band


# Pole-zero fits and band figures

def known_response(f):
    """500 ohm, a zero at 3 GHz, a real pole at 0.8 GHz, a pair at 2 GHz with Q = 0.9."""
    s = 2j * np.pi * f
    wz, wp, w0 = (2 * np.pi * x for x in (3e9, 0.8e9, 2e9))
    return 500 * (1 + s / wz) / ((1 + s / wp) * (1 + s / (0.9 * w0) + (s / w0) ** 2))


def test_fit_recovers_poles_and_zeros():
    print("fit: a known two-pole, one-zero response and a pair")
    model = response.fit(F, known_response(F), 3, 1)
    w = 2 * np.pi
    poles = sorted(model.poles, key=lambda p: (abs(p), p.imag))
    assert poles[0] == pytest.approx(-w * 0.8e9, rel=1e-4)
    pair = np.roots([1 / (w * 2e9) ** 2, 1 / (0.9 * w * 2e9), 1])
    assert sorted(poles[1:], key=lambda p: p.imag) == pytest.approx(
        sorted(pair, key=lambda p: p.imag), rel=1e-4)
    assert model.zeros == pytest.approx([-w * 3e9], rel=1e-4)
    assert model(np.array([0.0]))[0] == pytest.approx(500, rel=1e-6)


def test_fit_block_takes_the_lowest_order_that_fits():
    model, error = response.fit_block("known", F, known_response(F), bench.ORDERS, 0.01)
    assert len(model.poles) == 3
    assert error < 1e-6


def test_fit_block_fails_when_no_order_fits():
    rng = np.random.default_rng(1)
    garbage = 100 * (1 + rng.standard_normal(len(F))) * np.exp(1j * rng.uniform(-3, 3, len(F)))
    with pytest.raises(spice.Fail):
        response.fit_block("garbage", F, garbage, [(1, 0), (2, 1)], 0.01)


def test_product_multiplies_responses():
    a = response.PoleZero(10.0, [], [-1e9])
    b = response.PoleZero(-2.0, [-3e9], [-5e9, -7e9])
    f = np.array([1e7, 1e8, 1e9])
    assert (a * b)(f) == pytest.approx(a(f) * b(f), rel=1e-12)


def test_band_of_one_pole():
    print("band: 1 kohm with one pole at 1 GHz")
    h = 1000 / (1 + 1j * F / 1e9)
    zt, bw, peak = response.band(F, h)
    assert zt == pytest.approx(60.0, abs=1e-3)
    assert bw == pytest.approx(1e9, rel=5e-3)
    assert peak == pytest.approx(0.0, abs=1e-3)


def test_band_reads_peaking_from_f_peak():
    print("band: a lift of 0.5 dB at 1 MHz counts from 100 kHz, not from 10 MHz")
    f = np.logspace(4, 10, 601)
    x = 1j * f / 1e6
    lift = (1 + 10 ** (0.5 / 20) * x + x ** 2) / (1 + x + x ** 2)
    h = 1000 * lift / (1 + 1j * f / 1e9)
    _, _, peak_from_10mhz = response.band(f, h)
    _, _, peak_from_100khz = response.band(f, h, 10e6, 100e3)
    assert peak_from_10mhz == pytest.approx(0.0, abs=1e-3)
    assert peak_from_100khz == pytest.approx(0.5 - 20 * np.log10(abs(lift[300])), abs=0.01)
    with pytest.raises(spice.Fail):
        response.band(f, h, 10e6, 1e3)      # below the sweep


def test_band_of_a_peaked_pair():
    q = 1.0
    s = 1j * F / 1e9
    h = 1 / (1 + s / q + s ** 2)
    zt, bw, peak = response.band(F, h)
    assert peak == pytest.approx(10 * np.log10(q ** 4 / (q ** 2 - 0.25)), abs=0.02)
    assert bw == pytest.approx(1.272e9, rel=5e-3)


def test_band_fails_without_a_crossing():
    with pytest.raises(spice.Fail):
        response.band(F, np.full(len(F), 100.0 + 0j))


# The cancellation loop

def known_integrator(f):
    """DC gain 4000, poles at 32 Hz, 2.4 MHz and 5 MHz."""
    s = 2j * np.pi * f
    return 4000 / ((1 + s / (2 * np.pi * 32)) * (1 + s / (2 * np.pi * 2.4e6))
                   * (1 + s / (2 * np.pi * 5e6)))


def test_fit_of_an_integrator_on_its_own_scale():
    print("fit: a known integrator on the loop's band, scaled by 1 MHz")
    model, error = response.fit_block("int", F_LOOP, known_integrator(F_LOOP), loop.INT_ORDERS,
                                      0.01, loop.SCALE)
    assert error < 1e-6
    assert sorted(-model.poles.real) == pytest.approx([2 * np.pi * x for x in (32, 2.4e6, 5e6)],
                                                      rel=1e-6)
    assert model(np.zeros(1))[0] == pytest.approx(4000, rel=1e-6)


def test_fit_of_an_integrator_on_the_ghz_scale_fails():
    print("fit: the same integrator scaled by 1 GHz fits at no order")
    with pytest.raises(spice.Fail):
        response.fit_block("int", F_LOOP, known_integrator(F_LOOP), loop.INT_ORDERS, 0.01,
                           response.F0)


def test_fit_zt_keeps_a_doublet_below_1mhz():
    print("fit: a 1% lift below 300 kHz in one block survives the loop-band fit")
    s = 2j * np.pi * F_LOOP
    lifted = 360 * (1 + s / (2 * np.pi * 303e3)) / (1 + s / (2 * np.pi * 300e3))
    rolled = 0.78 / (1 + s / (2 * np.pi * 50e6))
    runs = [{"name": "cg", "f": F_LOOP, "h": lifted}, {"name": "cs1", "f": F_LOOP, "h": rolled}]
    zt, error = loop.fit_zt(runs)
    assert error < loop.ZT_TOLERANCE
    assert zt(F_LOOP) == pytest.approx(lifted * rolled, rel=1e-5)


def test_closed_loop_of_an_ideal_integrator():
    print("loop: Zt = 500 ohm, H_int = K/s, Gm_c = 4 mS give f_L = Zt Gm_c K / 2 pi")
    k = 2 * np.pi * 30e3
    zt = response.PoleZero(500.0, [], [])
    h_int = response.PoleZero(k, [], [0.0])
    closed = loop.Loop(zt, h_int, 4e-3)
    f = np.logspace(3, 7, 801)
    assert closed.gain(f) == pytest.approx(500 * 4e-3 * k / (2j * np.pi * f), rel=1e-12)
    # The cut-off is read 3 dB down, a hair below half power.
    half = 10 ** -0.3
    expected = 500 * 4e-3 * 30e3 * np.sqrt(half / (1 - half))
    assert loop.low_cutoff(f, closed(f)) == pytest.approx(expected, rel=1e-4)
    assert loop.flatness(f, closed(f)) == pytest.approx(0.0, abs=1e-9)


def test_flatness_of_a_peaked_high_pass():
    print("flatness: a second-order high-pass at 100 kHz with Q = 1 peaks 1.25 dB")
    f = np.logspace(3, 7, 201)
    x = 1j * f / 100e3
    h = 500 * x ** 2 / (x ** 2 + x + 1)
    assert loop.flatness(f, h) == pytest.approx(10 * np.log10(1 / 0.75), abs=0.01)


def test_flatness_stops_at_the_first_fall():
    print("flatness: a peak below a notch deeper than 3 dB is not counted")
    f = np.logspace(3, 7, 201)
    x = 1j * f / 1e6
    notch = (x ** 2 + 0.1 * x + 1) / (x ** 2 + x + 1)
    x = 1j * f / 20e3
    peak = x ** 2 / (x ** 2 + 0.3 * x + 1)
    assert loop.flatness(f, 500 * notch * peak) == pytest.approx(0.0, abs=0.01)
    assert loop.flatness(f, 500 * peak) > 3


def test_flatness_fails_without_a_low_cutoff():
    with pytest.raises(spice.Fail):
        loop.flatness(F_LOOP, np.full(len(F_LOOP), 500.0 + 0j))
    with pytest.raises(spice.Fail):
        loop.low_cutoff(F_LOOP, np.full(len(F_LOOP), 500.0 + 0j))


# Compression

def test_thd_of_a_square_law():
    print("thd: y = 2 x + 0.1 x^2 at amplitude 1 has HD2 = 0.025")
    assert compression.thd(Polynomial([0, 2, 0.1]), 1.0) == pytest.approx(0.025, rel=1e-9)


def test_thd_of_a_cubic():
    a3 = 0.04
    expected = (a3 / 4) / (1 + 3 * a3 / 4)
    assert compression.thd(Polynomial([0, 1, 0, a3]), 1.0) == pytest.approx(expected, rel=1e-9)


def test_chain_composes_first_block_innermost():
    first, second = Polynomial([0, 2]), Polynomial([0, 1, 0.1])
    assert compression.chain([first, second]).coef == pytest.approx([0, 2, 0.4])
    assert compression.chain([second, first]).coef == pytest.approx([0, 2, 0.2])


def test_fit_cubic_about_the_operating_point():
    x = np.linspace(1.0, 3.0, 41)
    u = x - 2.0
    y = 5.0 + 3 * u - 0.5 * u ** 2 + 0.25 * u ** 3
    assert compression.fit_cubic(x, y, 2.0, 5.0).coef == pytest.approx([0, 3, -0.5, 0.25])


# Noise

def test_fit_density_recovers_its_terms():
    print("noise: flicker, white and f^2 terms of a known density")
    f = np.logspace(7, np.log10(1.2e9), 39)
    terms = (2e-15, 4e-22, 3e-40)
    assert noise.fit_density(f, noise.density(terms, f)) == pytest.approx(terms, rel=1e-6)


def test_rms_is_the_integral():
    terms = (0.0, 1e-22, 0.0)
    assert noise.rms(terms, 1e7, 1e9) == pytest.approx(np.sqrt(1e-22 * 0.99e9), rel=1e-12)
    terms = (0.0, 0.0, 3e-40)
    assert noise.rms(terms, 1e7, 1e9) ** 2 == pytest.approx(1e-40 * (1e27 - 1e21), rel=1e-12)
    terms = (1e-15, 0.0, 0.0)
    assert noise.rms(terms, 1e7, 1e9) ** 2 == pytest.approx(1e-15 * np.log(100), rel=1e-12)


def test_samples_carry_the_density():
    print("noise: seeded samples of a flat density have variance density * fs / 2")
    fs, level = 80e9, 1e-20
    v = noise.samples(lambda f: np.full(len(f), level), fs, 2 ** 18, seed=3)
    assert np.var(v) == pytest.approx(level * fs / 2, rel=0.02)


def test_own_density_sums_device_totals_only():
    f = np.array([1e7, 1e8])
    table = {
        "frequency": f,
        "inoise_spectrum": np.ones(2),
        "onoise_spectrum": np.ones(2),
        "onoise.m.xcg.xm1.msky130_fd_pr__nfet_01v8": np.array([3.0, 3.0]),
        "onoise.m.xcg.xm1.msky130_fd_pr__nfet_01v8.id": np.array([2.0, 2.0]),
        "onoise_r.xcg.xrl1.rbody": np.array([4.0, 4.0]),
        "onoise_r.xcg.xrl1.rbody_thermal": np.array([4.0, 4.0]),
        "onoise.m.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt": np.array([100.0, 100.0]),
    }
    assert noise.own_density(table, ["xcg."]) == pytest.approx([25.0, 25.0])
    with pytest.raises(spice.Fail):
        noise.own_density(table, ["xsf."])


# Eye

def test_opening_of_a_clean_pattern():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0], dtype=bool)
    v = np.repeat(np.where(bits, 1.0, -1.0), 8)
    gap, swing, delay = eye.opening(np.roll(v, 3), bits, 8)
    assert (gap, swing) == (2.0, 2.0)
    assert 3 <= delay < 11
    gap, swing, _ = eye.opening(-v, bits, 8, max_latency_ui=0)
    assert gap == -2.0 and swing == -2.0


def test_photocurrent_levels_and_mean():
    bits = np.array([1, 0] * 8, dtype=bool)
    i = eye.photocurrent(bits, 400e-12, 32, 2.5e-6, 317.5e-6, 60e-12)
    assert i.mean() == pytest.approx(160e-6, rel=1e-9)
    assert i.max() == pytest.approx(317.5e-6, rel=1e-9)
    assert i.min() == pytest.approx(2.5e-6, rel=1e-9)


def test_prbs_eye_of_a_wide_response():
    wide = response.PoleZero(500 * 2 * np.pi * 20e9, [], [-2 * np.pi * 20e9])
    gap, swing, _ = eye.prbs_eye(wide, Polynomial([0, 500]), lambda f: 0 * f, order=7)
    assert swing == pytest.approx(500 * 315e-6, rel=0.01)
    assert gap / swing > 0.95


def test_runs_are_exactly_their_length():
    print("eye: PRBS7 with runs of 31 ones and 31 zeros inserted")
    bits = eye.with_runs(eye.prbs(7, 127), 31)
    edges = np.nonzero(np.diff(np.concatenate([bits, bits[:1]]).astype(int)))[0]
    runs = np.diff(np.concatenate([edges, [edges[0] + len(bits)]]))
    assert len(bits) == 127 + 62
    assert sorted(runs)[-2:] == [31, 31]


def test_runs_eye_sees_a_high_pass():
    print("eye: runs through a high-pass at 1 MHz close the eye, at 1 kHz they do not")
    wide = response.PoleZero(500 * 2 * np.pi * 20e9, [], [-2 * np.pi * 20e9])
    openings = []
    for corner in (1e3, 1e6):
        def closed(f, corner=corner):
            return wide(f) * (1j * f / corner) / (1 + 1j * f / corner)
        gap, swing, _ = eye.runs_eye(closed, 500.0, Polynomial([0, 500]), lambda f: 0 * f,
                                     order=7)
        openings.append(gap / swing)
    assert openings[0] > 0.99
    assert openings[1] < openings[0] - 0.03


# Block runs and their files

def test_read_table_pairs_complex_columns(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text(" frequency h h\n 1e6 1.0 -0.5\n 1e7 0.5 0.25\n")
    t = spice.read_table(p)
    assert t["h"] == pytest.approx([1 - 0.5j, 0.5 + 0.25j])


@pytest.mark.parametrize("text", [
    "",
    " frequency h h\n 1e6 1.0 -0.5\n",
    " frequency h h\n 1e6 1.0 -0.5\n 1e7 nan 0.1\n",
    " frequency h h\n 1e6 1.0 -0.5\n 1e7 0.5 x\n",
    " frequency h h\n 1e6 1.0 -0.5\n 1e7 0.5\n",
])
def test_read_table_refuses_garbled_runs(tmp_path, text):
    p = tmp_path / "ac.txt"
    p.write_text(text)
    with pytest.raises(spice.Fail):
        spice.read_table(p)


def test_read_table_refuses_a_missing_run(tmp_path):
    with pytest.raises(spice.Fail):
        spice.read_table(tmp_path / "none.txt")


def test_wire_caps_of_an_extracted_core(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt tia_core in out d3\nX0 a b c d nfet w=1\nCw0 d3 in 9.5e-15\n"
                 "Cw1 d3\n+ out 2f\n.ends\n.subckt other a\nC0 a 0 1p\n.ends\n")
    assert spice.wire_caps(p) == [("d3", "in", pytest.approx(9.5e-15)),
                                  ("d3", "out", pytest.approx(2e-15))]
    with pytest.raises(spice.Fail):
        spice.wire_caps(p, cell="tia_nothing")


def test_wires_join_and_ground():
    caps = [("d3", "d4", 1e-15), ("fb", "g3", 2e-15), ("d3", "xcs1_s3", 3e-15),
            ("g3", "vss", 4e-15), ("xa", "xb", 5e-15)]
    lines = blocks.wires(caps, {"d3", "d4", "g3", "0"})
    assert lines == ["cx0 d3 d4 1e-15", "cx2 d3 0 3e-15", "cx3 g3 0 4e-15"]


SETTLED = {"vc": 0.81, "out": 0.52, "in": 0.49}


def test_deck_loads_each_block_with_the_next_stage():
    d = blocks.deck(1, "/r", "h.spice", "n.spice", [], 0.9, (0.8, 1.0, 5), SETTLED)
    assert "xcs1 g3 g3 d3 vdd 0 tia_cs1" in d and "xcs2 d3 d4 vdd 0 tia_cs2" in d
    assert "tia_sf" not in d and "vin g3 0 dc 0.9 ac 1" in d


def test_deck_without_a_sweep_runs_the_ac_only():
    d = blocks.deck(2, "/r", "h.spice", "n.spice", [], 0.6, None, SETTLED)
    assert "ac dec 50 1e3 20e9" in d
    assert "noise" not in d and "wrdata dc.txt" not in d


def test_cg_deck_holds_mc_at_the_settled_levels():
    print("deck: the CG run carries tia_dcc with vcm and out on the settled levels")
    d = blocks.deck(0, "/r", "h.spice", "n.spice", [], 160e-6, (0, 320e-6, 5), SETTLED)
    assert "xdcc in out outref ibias vdd vc vcm vdd 0 tia_dcc" in d
    assert "vgate vcm 0 dc 0.81" in d and "vsense out 0 dc 0.52" in d
    assert "xdcc." in blocks.STAGES[0][4]


def fake_run(garble):
    """A stand-in for ngspice that writes a block's files, garbling the ones named."""
    def run(name, deck, folder):
        f = np.logspace(6, 10, 20)
        files = {
            name + ".log": "op_g3 = 0.9\nop_d3 = 0.6\nop_d4 = 1.1\nop_out = 0.4\n",
            "ac.txt": " frequency h h\n" + "".join(f" {x:.6e} 1.0 0.0\n" for x in f),
            "noise.txt": " frequency frequency onoise_spectrum\n 1e7 1e7 1e-9\n 1e8 1e8 1e-9\n",
            "dc.txt": " v-sweep v(g3)\n 0 0.8\n 1 0.9\n 2 1.0\n",
        }
        for file, text in files.items():
            if file in garble:
                if garble[file] is None:
                    continue
                text = garble[file]
            with open(os.path.join(folder, file), "w") as out:
                out.write(text)
    return run


@pytest.mark.parametrize("garble", [
    {"ac.txt": None},
    {"dc.txt": " v-sweep v(g3)\n 0 0.8\n 1 oops\n"},
    {"cg.log": "no operating point here\n"},
])
def test_a_missing_or_garbled_block_run_fails(tmp_path, monkeypatch, garble):
    monkeypatch.setattr(bench, "run", fake_run(garble))
    with pytest.raises(spice.Fail):
        bench.simulate_blocks(str(ROOT), str(tmp_path), "h.spice", "n.spice", [], SETTLED)


def test_ac_only_block_runs_need_no_sweep_files(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run", fake_run({"dc.txt": None, "noise.txt": None}))
    runs = bench.simulate_blocks(str(ROOT), str(tmp_path), "h.spice", "n.spice", [], SETTLED,
                                 25e-6, full=False)
    assert [r["name"] for r in runs] == ["cg", "cs1", "cs2", "sf"]
    assert runs[0]["op_in"] == 25e-6 and "dc" not in runs[0]


def fake_whole(log):
    """A stand-in for ngspice that writes the whole circuit's log and .ac."""
    def run(name, deck, folder):
        f = np.logspace(6, 10, 20)
        with open(os.path.join(folder, name + ".log"), "w") as out:
            out.write(log)
        with open(os.path.join(folder, name + ".txt"), "w") as out:
            out.write(" frequency h h\n" + "".join(f" {x:.6e} 1.0 0.0\n" for x in f))
    return run


def test_whole_run_reads_the_settled_levels(tmp_path, monkeypatch):
    log = "settled_vc = 0.81\nsettled_out = 0.52\nsettled_in = 0.49\n"
    monkeypatch.setattr(bench, "run", fake_whole(log))
    settled, f, h = bench.simulate_whole(str(ROOT), str(tmp_path), "h.spice", "n.spice",
                                         1e-3, "whole_1m")
    assert settled == pytest.approx(SETTLED)
    assert len(f) == len(h) == 20


def test_whole_deck_runs_the_loop_from_1khz():
    d = blocks.whole("/r", "h.spice", "n.spice", 25e-6, "whole_25u")
    assert "iph vdd in dc 2.5e-05 ac 1" in d and "xdut in out outref ibias vdd vdd 0 tia" in d
    assert "ac dec 50 1e3 20e9" in d and "wrdata whole_25u.txt h" in d


@pytest.mark.parametrize("log", [
    "settled_out = 0.52\nsettled_in = 0.49\n",
    "settled_vc = nan\nsettled_out = 0.52\nsettled_in = 0.49\n",
    "settled_vc = Error: no such vector\nsettled_out = 0.52\nsettled_in = 0.49\n",
    "settled_vc = 0.81\nsettled_out = 0.52\n",
])
def test_whole_run_without_a_settled_level_fails(tmp_path, monkeypatch, log):
    print("whole: a missing or unread settled level fails")
    monkeypatch.setattr(bench, "run", fake_whole(log))
    with pytest.raises(spice.Fail):
        bench.simulate_whole(str(ROOT), str(tmp_path), "h.spice", "n.spice")


def test_dcc_deck_holds_vc_with_a_servo():
    print("deck: tia_dcc with in and out on sources, vc held through 1 GH")
    d = loop.deck("h.spice", "n.spice", SETTLED)
    assert "xdcc in out outref ibias vdd vc vc vdd 0 tia_dcc" in d
    assert "vin in 0 dc 0.49" in d and "vout out 0 dc 0.52 ac 1" in d
    assert "lservo vc vtarget 1e9" in d and "vtarget vtarget 0 dc 0.81" in d
    assert "let h_int = v(vc)/v(out)" in d and "let gm_c = -i(vin)/v(vc)" in d


def fake_dcc(log, table):
    """A stand-in for ngspice that writes the loop's block run."""
    def run(name, deck, folder):
        with open(os.path.join(folder, "dcc.log"), "w") as out:
            out.write(log)
        if table is not None:
            with open(os.path.join(folder, "dcc.txt"), "w") as out:
                out.write(table)
    return run


def dcc_table():
    h = known_integrator(F_LOOP)
    return " frequency h_int h_int gm_c gm_c\n" + "".join(
        f" {x:.9e} {y.real:.12e} {y.imag:.12e} 4e-3 0\n" for x, y in zip(F_LOOP, h))


def test_dcc_run_gives_h_int_and_gm_c(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run", fake_dcc("op_sink = 5e-4\nop_servo = 1e-12\n", dcc_table()))
    h_int, error, gm_c, sink, servo = loop.simulate(str(tmp_path), "h.spice", "n.spice",
                                                    SETTLED, 0.01)
    assert len(h_int.poles) == 3 and error < 1e-6
    assert (gm_c, sink, servo) == (4e-3, 5e-4, 1e-12)


@pytest.mark.parametrize("log, table", [
    ("op_servo = 1e-12\n", dcc_table()),
    ("op_sink = 5e-4\nop_servo = 1e-12\n", None),
    ("op_sink = 5e-4\nop_servo = 1e-12\n", " frequency h_int h_int\n 1e3 1 0\n 1e4 1 0\n"),
])
def test_a_missing_or_garbled_dcc_run_fails(tmp_path, monkeypatch, log, table):
    monkeypatch.setattr(loop, "run", fake_dcc(log, table))
    with pytest.raises(spice.Fail):
        loop.simulate(str(tmp_path), "h.spice", "n.spice", SETTLED, 0.01)


def test_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0 and p.stdout == ""
    assert "SIGNOFF_DIR" in p.stderr
