# A voltage-to-current converter in tia_ref loses Mc's headroom at a crossing

Run: on a scratch copy with tia_dcc from its schematic, `signoff sim signoff/tia.toml ac --corner
tt --samples 10`, then ac, dccmode and dccrange at the five corners with `--samples 0`. Then drawn,
`.ci/run` on 9a404e1 and `make crossings` on it.

The converter: an nfet pair (2 x 32/1 um, tail one 4/1.2 um
unit on vbsr, pfet_01v8_lvt 32/0.5 um mirror load, 2 pF at its output) forces vbsr onto 17 units
of the Rd4 resistor through an nfet_01v8_lvt pass device of 160/0.15 um. Its drain current (about
200 uA at tt) feeds the 11-unit Rd4 copy, so the drop is 11/17 of the diode's gate voltage. That
current moves 0.11%/mV with the threshold, not 6.6%/mV. outref then moves 0.86 mV per mV of the
diode's threshold, against 3.82 mV/mV before. The follower copy is now 1/5 of M5 and M6 (8
fingers, and 8.8 um of sink, 110 uA more supply current), which cuts its share by sqrt(2).

Seen: sigma of out_mv at tt over 10 samples is 5.13 mV with the converter alone, and 4.69 mV
with the larger follower copy (row dcc_out_level met, with little margin). out's level is 0.570,
0.451, 0.413, 0.715 and 0.577 V at tt, ss_hot, ss_cold, ff_cold and ff_hot. The drop no longer
follows the resistor corner, since current and load are both Rd4 units: the level rises 53 mV at
ss_cold and falls 78 mV at ff_cold. M4 so runs a little under its current at ss and a little
over at ff. dcc_out_min reads 0.265 V at ss_cold (0.209 V before), and dcc_out_max 1.080 V at
ff_cold. outref noise is at most 0.080 mV. The worst zt is 52.0 dBohm at ff_hot, THD at most
0.73%, and offset at most 2.3 mV. Every row of ac, dccmode and dccrange is met at the five corners.
Not run yet: dccloop, margins, power, noise, the model and dcc_offset_mismatch. The layout of
tia_dcc must also be redrawn.

Taken into tia_ref and drawn, then taken out again. ga (the amplifier's output) and gp (the pass
gate) were apart in the cell and joined in tia_dcc, so that a Tian-probe bench could open the
converter's loop: 88 to 108 deg of margin, crossover 25 to 44 MHz, DC loop gain 9 to 26 dB over
the five corners. tia_dcc grew to 18,357 um2. `.ci/run` on that commit (9a404e1) met every row at
the five corners but dcc_out_level, which read 6.18 mV: the integrator's own offset (sigma 2.2
mV) and the follower copy add to out's level directly. `make crossings` on it held the least out
under mismatch at ss_cold (0.257 V at worst), but Mc's headroom at 1 mA + S fell to 36 mV at
ss_cold_rc_low (64 mV before), and the standing share S fell to 0.137 mA at ff_cold_rc_high (0.26
mA before), under the loop's static error at 3 sigma.

Cause: the converter's drop is a fraction of a voltage, so it no longer follows the resistor
corner as d4 does. The loop then sets M4's current to drop that voltage on Rd4, which moves M1's
current and S with the resistor corner, and the crossings pair resistors against transistors.

Fix: taken out, so tia_ref keeps its two reference units. A converter whose current follows the
Rd4 resistor cannot be built from the kit's resistors, since they all move the same way at the
resistor corners (note 'out's level spreads by 13-16 mV of sigma under mismatch', last section).
