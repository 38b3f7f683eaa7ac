# THD doubled by the longer Md-M4 mirror

Runs: `signoff sim signoff/tia.toml thd --corner C --samples 0` at the five corners and
`signoff sim crossings/tia.toml thd --corner C --samples 0` at the three crossings, 2026-12-22.
A diagnostic copy of the thd deck (not kept) also wrote the drain currents of M3, Md, M4, M5 and
M6, and took the sign of each node's HD2 against its own fundamental, so that the stages' parts
add. Note that a hand run of signoff's run.sp must use signoff's start-up file (the folder that
SPICE_USERINIT_DIR names, with ngbehavior=hsa): without it the same deck gave 0.76% at tt
instead of 1.01%.

Seen: with Md and M4 at L = 0.25 (note 'Transimpedance under 50 dBohm at ff_hot'), THD rose from
0.56% to 1.01% at tt and from 0.33% to 1.02% at ff_cold, nearly all of it HD2. The HD2 each step
adds, in % of the fundamental, signed against the photocurrent:

| Step | tt, L = 0.15 | tt, L = 0.25 | ss_hot, L = 0.25 | ff_cold, L = 0.25 |
|---|---|---|---|---|
| Input stage and transformer (to g3) | +0.03 | +0.04 | +0.06 | +0.06 |
| M3, gate voltage to drain current | -1.54 | -1.52 | -1.47 | -1.37 |
| Rf and the capacitance at d3 | -0.08 | -0.07 | -0.08 | -0.07 |
| Md-M4 mirror | +0.80 | +0.34 | +0.44 | +0.26 |
| Follower | +0.23 | +0.20 | +1.20 | +0.09 |
| At out | -0.55 | -1.01 | +0.17 | -1.02 |

Cause: M3's square law. Its drain current swings by 16% of its 1.8 mA, and a degenerated
square-law stage gives HD2 = m/(8 (1 + gm3 Rs3)) for a modulation m, about 1.5% with
gm3 Rs3 = 0.27, whatever Md's length. The short-channel M4 had cancelled half of it, because its
output conductance trims its current where its VDS is least, at the current's peaks. That is the
same conductance that cost the transimpedance at ff_hot, so L = 0.25 removed both. The follower
cancels strongly only where out sits low (0.29 V at ss_hot), where M6 leaves saturation at the
troughs of the swing, so the corners spread from +0.17% to -1.02%.

For a given gain per volt of drop on Rd4 and a given swing at g3, M3's HD2 grows with its
overdrive. Its width cannot grow (its gate on g3 sets the bandwidth), and degeneration alone
spends transimpedance that ff_hot does not have.

Fix: M3 keeps its 144 um and runs at 0.8 mA (8 fingers of 18 um; the replica in tia_bias is one
18 um finger at the same 100 uA) with Rs3 = 155 ohm, so gm3 Rs3 ~ 0.9. Md becomes one unit and M4
three (4 x 6 um each, L = 0.25, 124 ohm each), which keeps I4 near 2.5 mA. RL at 362 ohm and Rf at
39 kohm win back the gain and the noise, 13.5 nH keeps a little peaking at tt (note 'Typical
peaking lost again with RL at 354 ohm'), and M6 at 11 fingers lifts out to 0.36 V at ss_hot.
Same runs after:

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_rc_low | ff_cold_rc_high | ss_hot_rc_low |
|---|---|---|---|---|---|---|---|---|
| THD before (%) | 1.01 | 0.36 | 0.62 | 1.02 | 0.90 | 0.82 | 1.08 | 0.68 |
| THD after (%) | 0.46 | 0.57 | 0.21 | 0.59 | 0.35 | 0.31 | 0.46 | 0.17 |

The steps after, as in the first table:

| Step | tt | ss_hot | ff_cold |
|---|---|---|---|
| M3, gate voltage to drain current | -0.95 | -0.45 | -0.95 |
| Md-M4 mirror | +0.37 | +0.52 | +0.28 |
| Follower | +0.13 | +0.42 | +0.07 |
| At out | -0.45 | +0.52 | -0.58 |

ff_cold and ss_hot now sit on either side of zero. At ss_hot part of the cancellation is M3's
own, because its VSD - Vdsat there is 0.24 V (0.36 V before) and its current is trimmed at the
peaks. M3 at 1.2 mA (note 'M3 at 1.2 mA leaves
0.7% THD'), M3 at twice the width (note 'A wider M3 narrows the bandwidth') and heavier mirror
degeneration (note 'Heavier mirror degeneration leaves M3 no headroom at ss_hot') fell short.
