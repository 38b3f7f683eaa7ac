# M5 at a longer L starves M6

Run: `signoff sim signoff/tia.toml ac --corner C`, tt, ss_hot, ff_cold, ff_hot, with M5 at
L = 0.2 and 0.25 (width unchanged), 2026-12-22.

Seen: the follower's gain did not rise (0.849 against 0.854 at tt) and M6's VDS - Vdsat at ss_hot
fell from 65 mV to 37 mV (L = 0.2) and 27 mV (L = 0.25), with out at 0.26 and 0.25 V.

Cause: M5's VGS grows with L at the same current, which lowers out, and M6 at ss_hot then leaves
saturation, so its gds rises as fast as M5's falls.

Fix: M5 stays at L = 0.15.
