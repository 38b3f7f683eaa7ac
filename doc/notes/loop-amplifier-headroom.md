# Loop amplifier without headroom

Runs: `signoff sim signoff/tia.toml ac --corner C` for tt, ss_cold, ss_hot, ff_cold, 2026-12-22;
the ac bench prints sat_bias_min_v, the least VDS - Vdsat of the bias devices that must saturate.

Seen, in turn:
1. First cut, nfet_01v8 pair 4 um / 0.5 um on an nfet tail: tail VDS 0.19 V against Vdsat 0.18 V
   at tt.
2. Pair widened to 16 um: 0.10 V of margin at tt, but -0.07 V at ss_cold and -0.03 V at ss_hot.
3. Pair made nfet_01v8_lvt: at ff_cold the operating point had d1 at 1.82 V and in at 4.7 V, the
   chain dead (zt -63 dBohm); the pair's tail sat at 0.51 V and its output device in triode.

Cause: the pair's inputs are d1's copy, which follows vdd: 0.83 V at ss_cold, 1.2 V at ff_cold.
An nfet pair puts its tail at that level less VGS, while its output, vbno, must sit near M2's
VGS (0.86 V) at every corner: a low common mode starves the tail, a high one pushes the output
device into triode.

Fix: a pfet_01v8_lvt pair (64 um / 0.35 um, near weak inversion, body at its common source) over
an nfet mirror, its tail from a pfet_01v8 copy of the reference (32 um / 0.5 um, Vdsat ~0.15 V).
After: sat_bias_min_v 0.19 V at tt, 0.16 V at ss_cold, 0.15 V at ss_hot, 0.17 V at ff_cold; the
power bench's ramp settles to the operating point at all four (startup_err_pct < 0.001%).
