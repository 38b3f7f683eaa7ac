# Bandwidth lost to the drawn core's wiring

## First drawn core: buses the core's full width

Runs: the ac bench without its @m margin lines, in a scratch copy of signoff/tia.toml whose
tia_core cell takes the layout (build/layout/tia_core.gds, parasitics = "c"),
`signoff sim ... ac --corner C --samples 0`, with and without `--schematic`, 2026-12-22. To find
the nets that mattered, the same run took an `extracted` netlist with one net's capacitors
removed at a time.

Seen: on the first drawn core, the bandwidth at ss_hot was 1.07 GHz, against 1.52 GHz on the
schematic and the 1.2 GHz limit; 1.42 GHz against 1.88 GHz at tt. No single net held the loss:
removing the capacitors of rl, d1, g3, fb, d3 or d4 gave back 0.05 to 0.09 GHz each.

Cause: every bus of the main channel ran the core's full width, 0.5 um from its neighbours, so
the transformer nodes (rl, d1, g3, fb) each carried 20 to 50 fF and coupled to one another
across the windings. Inside each MOS row, the met1 strips of source and drain ran side by side
over the whole finger (d1 to in 20 fF in M1, out to vdd 35 fF in M5). A bus order tried on the
way put g3 and fb beside vbn and cost 0.36 dB of the core's zt at tt: vbn, high impedance behind
its filter, then moved M2's current.

Fix: each bus spans only its spines and, for a port, the edge; buses are 0.6 um wide and 1 um
apart, with a supply or a bias net that feeds no signal device between each two signal buses,
and vbn and vbs away from them. The met1 strip of a source or drain covers only its own met2
track. Rs3 and its copy moved into two rows above M3 with Rf beside it, which made the core
10 um narrower. After: 1.25 GHz at ss_hot, 1.39 GHz at ss_cold, 1.63 GHz at tt, 1.95 GHz at
ff_cold (peaking 0.43 dB), zt within 0.1 dB of the schematic at every corner.

## First floorplan: the transformer nets crossed the core

Runs: `signoff sim signoff/tia.toml ac --corner C --samples 0` at tt, ss_hot, ss_cold, ff_cold
and ff_hot, with signoff/tia.toml taking the layout, and with `--schematic` at ss_hot;
`signoff extract signoff/tia_core.toml tia_core`, whose capacitors were summed per net;
`signoff sim crossings/tia.toml ac --corner C --samples 0` at the three crossings; the inductance
of tia_tf stepped by hand; 2026-12-22 and 2026-12-23.

Seen: once the resized cells were drawn and signoff/tia.toml took the layout, the bandwidth at
ss_hot was 1.09 GHz, against 1.43 GHz on the schematic without wire loads. The other corners
gave 1.52 GHz at tt, 1.25 GHz at ss_cold, 1.89 GHz at ff_cold (0.25 dB of peaking) and 1.68 GHz
at ff_hot. At ss_hot, 30 fF added at one node of the schematic costs the bandwidth below.

| Node | Bandwidth lost to 30 fF at ss_hot (GHz) |
|---|---|
| d1, rl | 0.12 |
| g3 (and fb, tied to it) | 0.10 |
| d3 | 0.07 |
| d4 | 0.04 |
| in | 0.01 |
| out | 0 |

Cause: the floorplan, not the devices. tia_cg (RL and M1) sat at the left edge and tia_cs1 at
the right, with the transformer ports on the right edge beside tia_cs1. rl and d1 therefore rose
to the main channel and crossed the whole core on its buses, g3 and fb took buses of their own,
and d3 ran from M3 at the right back to the Md and M4 row in the middle.

Fix: the signal path is drawn in signal order (tia_cg, tia_cs1, then tia_cs2 and tia_sf), and
the transformer ports moved to the bottom edge. rl, d1, g3 and fb each drop on one met3 spine from
the device straight to the edge: rl from RL's lower bar, d1 from M1's drain track, g3 from M3's
gate strap at the left of the row, and fb from Rf, which now stands with its far end down. The vss
strap along the bottom is left out under tia_cs1, and its riser for tia_cg moved beside Rv. d3
runs on a met4 wire of its own, 27 um long, just above M4's gate strap, from M3's drain and Rf's
near end to Md and M4. The main channel keeps only the supplies, the bias nets and out.

| Net | First floorplan (fF) | Present floorplan (fF) |
|---|---|---|
| rl | 22.1 | 7.0 |
| d1 | 33.5 | 15.8 |
| g3 | 18.2 | 13.4 |
| fb | 6.8 | 1.2 |
| d3 | 58.2 | 40.8 |

Most of what is left on d1, g3 and d3 lies inside the MOS rows (d1 to in 9.5 fF in M1's row, d3
to M3's source 10 fF in M3's row). With 13.5 nH the bandwidth became 1.24 GHz at ss_hot, 1.42 GHz
at ss_cold, 1.67 GHz at tt, 2.01 GHz at ff_cold (0.66 dB of peaking) and 1.80 GHz at ff_hot.

The shorter wiring left room for more inductance. The windings were stepped and chosen where the
peaking at ff_cold and at the crossing ss_cold_rc_low stays at most 1.2 dB.

| Windings (nH) | Bandwidth at ss_hot (GHz) | Peaking at ff_cold (dB) | Peaking at ss_cold_rc_low (dB) |
|---|---|---|---|
| 13.5 | 1.24 | 0.66 | 0.65 |
| 15 | 1.31 | 1.11 | 1.11 |
| 16.5 | 1.36 | 1.55 | 1.58 |
| 18 | 1.40 | 1.98 | 2.01 |

After, with 15 nH:

| Corner | Bandwidth (GHz) | Peaking (dB) | Transimpedance at 10 MHz (dBohm) |
|---|---|---|---|
| tt | 1.70 | 0.01 | 54.41 |
| ss_hot | 1.31 | 0 | 55.07 |
| ss_cold | 1.49 | 0 | 55.64 |
| ff_cold | 1.99 | 1.11 | 52.96 |
| ff_hot | 1.81 | 0.47 | 51.81 |
| ss_cold_rc_low | 2.01 | 1.11 | 52.12 |
| ff_cold_rc_high | 1.48 | 0 | 56.24 |
| ss_hot_rc_low | 1.85 | 0.58 | 51.64 |
