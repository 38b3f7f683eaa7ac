# Supply-ramp check read 5% before the bias had settled

Run: `signoff sim signoff/tia.toml power --corner tt`, 2026-12-22.

Seen: with the ramp (1 us) followed by 3 us of settling, startup_err_pct was 5.2%: out 0.430 V
after the ramp against 0.409 V at the operating point, d1 1.063 V against 1.049 V.

Cause: the replica loop and the vbn filter (200 kohm, 2 pF) take several microseconds to settle
after the supply is up; at 4 us the loop was still moving.

Fix: 9 us of settling after the ramp, the settled values taken as the mean of the last 1 us:
startup_err_pct 0.0003% at tt. The row (startup, at most 5%) still reads a bias that does not
start: in a copy of the project with Cc made 2 nF (so the loop cannot reach its state within the
run), the same bench gave p_mw 7.0 mW, which meets the power row, and startup_err_pct 131%, which
misses (run in a scratch copy, 2026-12-22; the copy is not kept).
