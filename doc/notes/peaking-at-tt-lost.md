# Typical peaking lost again with RL at 354 ohm

Run: `signoff sim signoff/tia.toml ac thd --corner tt --samples 10 -j 2`, with M3 at 0.8 mA,
RL at 354 ohm and 12 nH in tia_tf, 2026-12-22.

Seen: row peaking_mismatch "not measured: all 10 samples at tt gave the same". Peaking was 0 dB
at tt and 0.69 dB at ff_cold.

Cause: as in 'Peaking under mismatch read as not measured', a response that falls monotonically
reads exactly 0. The flat inductance grows as RL^2 * C, so the larger RL used up the peaking that
12 nH left at tt.

Fix: 13.5 nH, chosen at ff_cold as before: 1.03 dB there, 0.002 dB at tt and 1.39 GHz at ss_hot
with RL at 362 ohm. peaking_mismatch was then met with seeds 1, 2 and 3 (mean plus 3 sigma
0.011-0.019 dB). The typical peaking is thin, as it was at 12 nH (0.007 dB).
