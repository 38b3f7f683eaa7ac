# ac bench figures from meas and compose

Runs: `signoff sim signoff/tia.toml ac --corner tt`, 2026-12-22.

Seen:
1. With `meas` lines, zt_dbohm was printed twice (meas prints its own "name = value" line, and the
   deck echoed it), so the mismatch rows read two values per run; peak_db came out -1e-05, a
   negative figure for a row with a lone maximum, because meas interpolated the maximum and the
   10 MHz value differently.
2. The least saturation margin, built with `compose ... values $&a $&b ...`, came out -0.38 V
   when one margin was negative: compose read "0.17 -0.55" as a subtraction.

Fix: every figure is computed from the one output vector in the control block (10 MHz is a grid
point; the -3 dB crossing is interpolated in log frequency; the maximum is taken over the same
points), and echoed once; the margins are gathered by indexed assignment into a vector.
