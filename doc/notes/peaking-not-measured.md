# Peaking under mismatch read as not measured

Run: `signoff sim signoff/tia.toml ac --corner tt --samples 10`, with 10 nH in tia_tf, 2026-12-22.

Seen: row peaking_mismatch "not measured: all 10 samples at tt gave the same".

Cause: peak_db is the largest Zt from 10 MHz to bw less the 10 MHz value, so a response that falls
monotonically reads exactly 0, whatever the mismatch. With 10 nH the typical response had no
maximum above its low-frequency value.

Fix: the inductance was set as the plan asks, at ff_cold for <= 1.2 dB (see 'Transformer inductance
above the plan'): 12 nH leaves 0.07 dB of real peaking at tt, which mismatch moves (0.03 to 0.12 dB
over the 10 samples of the same run). No figure is clamped or offset in the bench.
