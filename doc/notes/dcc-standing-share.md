# Standing share down to 75 uA at ff_hot, and Mc's headroom at a crossing

Runs: `make crossings` on cc29b67 (2026-12-23), then `signoff sim signoff/tia.toml margins
--corner tt,ss_hot,ss_cold,ff_cold,ff_hot` and the same at tt with `--samples 10`.

Seen: at the crossing ss_cold_rc_low (ss, 1.7 V, 0 C, low resistors) Mc had 38 mV of VDS - Vdsat
at 1 mA + S, under the 50 mV of row dcc_mc_headroom. With Rc cut to 100 ohm, the margins bench then
gave a standing share S of 0.075 mA at ff_hot and 0.18 mA at tt, with a sigma of 59 uA over 10
mismatch samples at tt, so Mc could turn off at 25 uA.

Cause: in sits at 0.33 V at that crossing, where the low resistors lower vcg, and Rc dropped 0.16 V.
S had shrunk when outref moved to the 22-unit Rd4 copy (note 'A fall of 0.25 mA took out below
0.2 V at ss'): the loop holds M3 and M4 8% lower, M3 needs ~30 mV less of VSG, and M1 sheds ~80 uA
through RL to give it, which comes out of S.

Fix: M2 has 18 fingers (S 0.22-0.46 mA over the corners, 0.35 mA at tt with a sigma of 57 uA), Rc
is 100 ohm, and the vcg replica's resistor is 5.7 kohm, which lifts in by another 40 mV. Mc now
keeps 64 mV at ss_cold_rc_low and 0.16-0.20 V at the corners. The hold bias for mode 0 is 5 units
(Mc at ~0.5 mA), to match S + 160 uA at tt.
