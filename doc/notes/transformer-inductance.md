# Transformer inductance above the plan

Runs: `signoff sim signoff/tia.toml ac --corner C`, with the inductance of tia_tf stepped by hand,
2026-12-22.

Seen: with RL = 337 ohm, 3 nH gave 1.32 GHz and no peaking at tt; the response stayed free of
peaking up to 11 nH (1.85 GHz). The plan expected 3-5 nH. The first-cut diagnostic deck showed
the input node (in) rolling off near 2.2 GHz and d1 near 1.6 GHz.

Cause: the flat inductance grows as RL^2 * C, and RL is 337 ohm rather than 150-200 ohm. The input
node is slower than the plan's 6 GHz because M1 at L = 0.15 um has a low gm*ro, so its input
impedance rises with the load at d1 (RL plus the inductor): in is a second pole near d1's.

Fix: L chosen where the plan says, at ff_cold for at most 1.2 dB of peaking: 12 nH gives 0.95 dB
there, 0.07 dB at tt, 1.50 GHz at ss_hot and 1.86 GHz at tt. The dot sign was checked both ways
(1.65 against 1.27 GHz at 7 nH, tt). The fast crossings, where peaking may be larger, are not run
yet (signoff/pending, crossings).
