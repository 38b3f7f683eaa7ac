# M3 at L = 0.5 narrows the bandwidth

Run: `signoff sim signoff/tia.toml ac --corner C`, tt, ss_hot, ss_cold, ff_cold, ff_hot, with M3
and its replica in tia_bias at L = 0.5 (width unchanged) and Md, M4 at L = 0.25, 2026-12-22.

Seen: bw 1.40 GHz at tt and 1.10 GHz at ss_hot (1.77 and 1.41 GHz at L = 0.35); zt fell 0.5 dB
at tt and to 50.2 dBohm at ff_hot.

Cause: M3's gate hangs on g3, behind L2. At L = 0.5 its gate capacitance is ~1.4 times larger and
pulls the transformer's resonance down, and the higher VSG at the same current lowers d1, which
the replica loop follows, so M3 ran at less current and gm.

Fix: M3 stays at L = 0.35; the output-conductance loss was taken out at Md and M4 instead (note
'Transimpedance under 50 dBohm at ff_hot').
