# abbey-peak review table

The findings of the plan's design review (R1-R9), each with what answers it in this project and
its state. "CI run" is `.ci/run` on a clean clone of commit 2d1dbf1, 2026-12-22 (signoff 1.6c,
corners tt, ss_hot, ss_cold, ff_cold, schematics with estimated wire loads); its figures are in
build/signoff/tia/spec of that run and in the README's table. Nothing here has been run on an
extracted layout, and the crossings have not been run.

| id | finding | answered by | state | figure (run) |
|---|---|---|---|---|
| R1 | Levels as fixed current x resistor kill the chain at corners | replica loop in tia_bias sets vbn; Md (diode replica of M4) loads M3; Rs3, Rs4 of one resistor type; ac bench prints d1, d3, d4, out and sat_min_v (signal path), sat_bias_min_v (bias); rows zt, bw, thd, function at every corner | held at the four corners; crossings not run (pending: crossings); M6's margin at ss_hot is under the plan's 50 mV budget | sat_min_v 0.197 V tt, 0.045 V ss_hot (M6, out 0.27 V), 0.109 V ss_cold, 0.172 V ff_cold; sat_bias_min_v >= 0.15 V at all four (CI run) |
| R2 | M1 without headroom under a pfet_01v8 M3 | M3 is pfet_01v8_lvt; the ac bench prints M1's and M2's margins at 2.5 uA and 317.5 uA of photocurrent | met at the four corners | M1 margin at ss_cold: 0.285 V (2.5 uA), 0.383 V (317.5 uA) (CI run) |
| R3 | Bias mirror noise reaches the input | 200 kohm + 2 pF on vbn, 100 kohm + 1 pF on vbs; the noise bench prints M2, the vbn filter resistor, RL, M1, M3, Md and M4 (integrated over the band) | noise row met at every corner | irn 1.10 uA tt, worst 1.14 uA ff_cold; vbn filter resistor 0.13 uA, M2 0.92 uA at tt (CI run) |
| R4 | Stage HD2s add in phase | Rs4 (31 ohm, four 124 ohm units), Rs3 with the diode load; the thd bench prints HD2 at d3 and d4 | thd and thd_mismatch met | THD 0.56% tt, worst 0.59% ss_hot; HD2 0.37% at d3, 0.78% at d4 (tt); thd_mismatch 0.86% (CI run) |
| R5 | Peaking at ff_cold with L set at typical | L chosen at ff_cold for <= 1.2 dB (12 nH; design note 'Transformer inductance above the plan'); bw at ss_hot >= 1.3 GHz | met at the four corners; the fast crossings not run (pending: crossings) | peaking 0.94 dB ff_cold, 0.07 dB tt; bw 1.49 GHz ss_hot (CI run) |
| R6 | The Rf loop may never reach 0 dB | loop bench computes the last 0 dB crossing of T from Tian's two runs; with none it prints pm_deg = 180 and loop_gain_max_db | met; |T| < 1 everywhere at the four corners | loop_gain_max_db -27.1 dB tt, -26.3 dB ff_cold; pm_deg 180 (CI run); the crossing ff 0 C 1.9 V res/cap high not run |
| R7 | Stability bench would not see the core or the transformer | fb is a port of tia_core, tied to g3 in tia.sp; the loop deck instantiates tia_core, tia_tf and the wire estimates, probe between fb and g3 | met on the schematic; on the extracted core once drawn (pending: layout) | as R6 |
| R8 | Two planned faults could never be caught | faults in level wiring (model_bw) and in the layout script (tia_core.toml, lvs) | the layout-script fault is built and caught by lvs; the wiring fault is not built (pending: faults, model) | faults check of `signoff run signoff/tia_core.toml` |
| R9 | Typical Zt cannot absorb the resistor spread | RL 337 ohm; CS1 and CS2 gains set by ratios (diode load, degenerated stages) | zt and zt_mismatch met; typical Zt 53.0 dBohm, at the foot of the plan's 53-55 dBohm target | zt 53.0 dBohm tt, 51.3 dBohm ff_cold; zt_mismatch 52.4 dBohm (CI run) |

A further case from a second review of the plan, the supply-ramp check that passes when the bias
never starts, is answered by the project's own row startup (power bench, every corner): settled
vbn, d1, out and supply current within 5% of the operating point. Largest 0.0007% at ss_cold
(CI run); in a scratch copy with the loop made too slow to start, 131% against a met power row of
7.0 mW (design note 'Supply-ramp check read 5% before the bias had settled').
