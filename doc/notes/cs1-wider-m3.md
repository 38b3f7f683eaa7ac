# A wider M3 narrows the bandwidth

Run: `signoff sim crossings/tia.toml ac thd margins noise --corner C --samples 0 -j 2` at the
five corners and three crossings, with M3 at 16 x 18 um (twice the width, 1.8 mA) and its replica
finger at 18 um, Rs3 at 62 ohm (four 248 ohm units), 2026-12-22.

Seen: THD fell to 0.55% at tt and 0.62% at ff_cold, but bw fell to 1.08 GHz at ss_hot (1.41 GHz
before) and 1.35 GHz at tt. THD at ss_hot rose from 0.36% to 0.77%, and M6's VDS - Vdsat there
fell to 53 mV.

Cause: M3's gate hangs on g3, behind L2. At twice the width its gate capacitance doubles, and
the degeneration bootstraps only part of it, so the transformer's resonance drops. The lower
VSG also lifts d1, which the replica loop follows.

Fix: M3 keeps its width and runs at a lower current instead (note 'THD doubled by the longer
Md-M4 mirror').
