# Integrator offset of 22 mV at ss_hot

Run: `signoff sim signoff/tia.toml` with an operating-point deck of tia_dcc's nodes, `--corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`, 2026-12-23.

Seen: with the integrator's pair as pfet_01v8_lvt, wells on the tail node, out - outref read
0.7 mV at tt and 22.3 mV at ss_hot.

Cause: the tail node sat at 0.88 V at ss_hot while the nfet mirror diodes under the pair need about
0.75 V, so the pair had ~4 kT/q of VDS and left saturation. A first repair with pfet_01v8 (higher
threshold) lifted the tail node to 1.50 V at tt and 1.74 V at ff_cold, where the tail source had
0.16 V of VDS at 1.9 V and lost current.

Fix: pfet_01v8_lvt with the wells at vdd. The body effect lifts the tail node by ~0.15 V (0.93 V
at ss_hot, 1.28 V at ff_cold), which keeps both the pair and the tail source saturated. The offset
without mismatch is now 0.2-2.3 mV over the corners and both ends of the range (dccrange).
