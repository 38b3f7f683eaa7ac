# Transimpedance under 50 dBohm at ff_hot

Runs: `signoff sim signoff/tia.toml ac --corner C` at the five corners and at the three crossings
(from a scratch configuration with those corners), with the ac bench printing the stage gains at
10 MHz (zt1_ohm, a_cs1, a_cs2, a_sf), 2026-12-22.

Seen: zt 49.55 dBohm at ff_hot (ff, 1.7 V, 85 C, res/cap low) against 53.0 at tt. Stage gains,
ff_hot against tt: d1 261 against 296 ohm, CS1 0.50 against 0.56, CS2 2.73 against 3.18,
follower 0.85 at both. The crossing ss, 1.7 V, 85 C, res/cap low gave 50.3 dBohm.

Cause, stage by stage, from the operating points of the same runs:
- d1 follows RL alone: res_high_po is 10-12% low at res low (342 ohm at tt, 307 at ff_hot).
- CS1 is Gm3 over the diode Md. Heat cuts M3's gm at its fixed current (8.7 mS at tt, 7.6 at
  ff_hot), the fast process raises Md's against it, and M3's own gds (0.8 mS) loads d3.
- CS2 is Gm4 times Rd4 in parallel with M4's output resistance. Rd4 is 12% low (282 against
  248 ohm), and M4 at L = 0.15 has gm/gds ~ 15: its gds rose from 0.37 to 0.52 mS a unit at the
  fast process, and more at 1.7 V, where its VDS is lowest. The short channel also spoilt the
  Md-M4 mirror: I4 followed d4 through M4's VDS.
- The follower is set by M5's and M6's gds and M5's body effect, and hardly moves.

Two resistor terms (RL, Rd4) are the product's gain and stay: about 2.2 dB between tt and ff_hot.
The output-conductance terms are what moved with process and supply.

Fix: Md and M4 at L = 0.25 (same width and units). After: zt 54.1 dBohm at tt, 51.1 at ff_hot,
52.4 at ff_cold, 54.9 at ss_hot, 55.6 at ss_cold; at the crossings 51.4 (ss 0 C 1.7 V res/cap
low), 56.3 (ff 0 C 1.9 V res/cap high), 50.8 (ss 85 C 1.7 V res/cap low). bw at ss_hot 1.41 GHz,
peaking 0.74 dB at ff_cold, 0.39 dB at ff_hot. M6's VDS - Vdsat at ss_hot rose from 45 to 65 mV
(out 0.27 to 0.29 V), because the longer mirror no longer copies extra current into Rd4.

Cost: THD at tt rose from 0.56% to 1.01% (HD2 at d4 0.78% to 1.21%), worst 1.02% at ff_cold
against 0.59% before. The short-channel mirror's error had been cancelling part of M3's HD2, and
the larger gain swings d3 and d4 further. L = 0.2 gave 0.93% with 50.8 dBohm at ff_hot. The row
allows 3%.
