# M3 at 1.2 mA leaves 0.7% THD

Run: `signoff sim crossings/tia.toml ac thd margins noise --corner C --samples 0 -j 2` at the
five corners and three crossings, with M3 at 12 x 12 um (1.2 mA, replica finger 12 um), Rs3 at
83 ohm (three 248 ohm units), Md two units and M4 four, Rd4 250 ohm, Rf 28 kohm, M6 15 fingers,
2026-12-22.

Seen: THD 0.67% at tt and 0.73% at ff_cold, with noise 1.10 uA at tt (1.09 uA before). Fingers
of 6 um in Md and M4 gave 0.61% and 0.70%, with 1.13 dB of peaking at ff_cold.

Cause: at a given gain, M3's HD2 falls only as the square root of its current, so 1.8 to 1.2 mA
takes off less than a fifth of it. M3's drain still carried -1.1% at tt and ff_cold against
+0.3% from the mirror.

Fix: M3 at 0.8 mA (note 'THD doubled by the longer Md-M4 mirror').
