# Replica bias loop with little phase margin

Runs: `signoff sim signoff/tia.toml biasloop --corner C` at tt, ss_hot, ss_cold, ff_cold and
ff_hot, 2026-12-22, with Cc at 2 pF.

Seen: the loop met the 45 deg row at every corner, but with little to spare.

| Corner | DC loop gain (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|
| tt | 36.4 | 227 | 52.5 |
| ss_hot | 35.5 | 184 | 51.6 |
| ss_cold | 37.5 | 238 | 48.7 |
| ff_cold | 36.5 | 258 | 54.6 |
| ff_hot | 32.6 | 185 | 58.6 |

Cause: the loop amplifier's gain is low (about 11, because the pfet_01v8_lvt pair at L = 0.35 um
has an output resistance near 20 kohm), so Cc at vbno sets a dominant pole near 4 MHz and a
crossover above 0.2 GHz. The replica's own pole, RL x 24 (8.1 kohm) against the pair's gate and
the resistors' capacitance at xr, sits near 0.2 GHz. The crossings, where the resistors and
capacitors move against the transistors, would have had no margin left.

Fix: Cc made 4 pF (two 31 x 31 um MIM units in parallel), which halves the crossover. The same
runs then gave 65.6 deg (ss_cold) to 73.0 deg (ff_hot) at 100 to 142 MHz, with the DC loop gain
unchanged. The power bench's startup_err_pct stayed under 0.001% at the five corners, and the ac
and noise benches at tt, ss_hot and ff_hot gave the same figures as with 2 pF.
