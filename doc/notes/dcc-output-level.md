# A fall of 0.25 mA took out below 0.2 V at ss

Run: `signoff sim signoff/tia.toml dccmode --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`,
2026-12-23.

Seen: with outref's Rd4 copy at 24 units (M4 held at its design current of 24 x Iref), out fell to
0.200 V at ss_hot after the fall of 1 mA to 0.75 mA, and by hand to ~0.16 V at ss_cold, where out
sits at 0.31 V and Zt is 612 ohm.

Cause: a step faster than the loop moves out by the whole step times Zt before the loop follows,
0.25 mA x 612 ohm = 0.15 V at ss_cold. The level that the loop holds, out = vdd - 24 Iref Rd4 -
VGS5, is lowest at 1.7 V with high resistors.

Fix: the Rd4 copy has 22 units, so the loop holds M4 at 22 x Iref and out ~50 mV higher (0.355 V
at ss_cold). The fall now reaches 0.206 V at ss_cold and 0.239 V at ss_hot, and the rise to 1 mA
peaks at 1.11 V at ff_cold. The cost is THD: 0.47% became 0.68% at tt (0.87% at ff_cold), because
CS2 and CS1 run at 8% less current.
