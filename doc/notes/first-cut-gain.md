# First cut only 0.2 dB above the transimpedance limit

Run: `signoff sim signoff/tia.toml ac --corner tt`, first cut (RL = 250 ohm, M1 32 fingers,
M5 nfet_01v8), 2026-12-22.

Seen: zt 50.20 dBohm, bw 1.63 GHz; stage gains at 10 MHz (a diagnostic deck, since removed):
Zt1 221 ohm, A1 0.56, A2 3.18, follower 0.82. out sat at 0.28 V, leaving M6 0.1 V.

Cause: with Md, a diode replica of M4, as its load, CS1's gain is a ratio of transconductances,
(gm/ID of M3, degenerated) over (gm/ID of Md, degenerated): about 0.6, not the 1.5-2.5 of the plan's
budget. CS1 and CS2 together give (gm/ID)3,eff times the drop on Rd4, and that drop is bounded by
out = d4 - VGS5, which must leave M6 its VDS. The plan's Zt1 of 150-200 ohm then cannot reach
53 dBohm.

Fix: RL raised to 337 ohm (three 1 kohm units; M1 24 fingers, the replica copy 1/24), so Zt1 ~ 290
ohm; M5 made nfet_01v8_lvt (VGS 0.69 V against 0.79 V), which lifts out to ~0.4 V at the same drop
on Rd4. After: zt 52.7 dBohm and out 0.43 V (same bench, tt); the transformer then set the bandwidth
(see 'Transformer inductance above the plan').
