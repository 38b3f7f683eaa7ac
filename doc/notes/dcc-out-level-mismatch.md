# out's level spreads by 13-16 mV of sigma under mismatch

Runs: `signoff sim signoff/tia.toml ac --corner tt --samples 10`, and an operating-point deck
at tt that moves the gate of each of outref's devices by 1 mV through a source in series.

Seen: out's level at 160 uA had a sigma of 15.7 mV over 10 samples, against the 5 mV of row
dcc_out_level, while dcc_out_min keeps only 5.5 mV at ss_cold. outref moves by 3.48 mV for 1 mV
on the gate of its current copy, 0.36 mV on the follower copy's sink, 0.87 mV on the follower copy
and 3.84 mV on the node that both sinks share with the reference diode in tia_bias.

Cause: the loop holds out at outref, and outref drops 0.58 V on the Rd4 copy, so 1% of current
error in the copy is 5.8 mV on out. The copy's current follows the threshold of the single
4/0.3 um copy (sigma 3.1 mV, 10.6 mV on out) and that of the core's own reference diode, which
every copy of ibias shares (the same 3.1 mV, 11.8 mV on out). The follower copy adds 3.1 mV.

Fix: a first repair, four 4/1.2 um copies in parallel, put out at 0.29 V at tt and 0.09 V at
ss_cold, because the 0.3 um reference unit conducts 60% less than a long device of the same W/L
(and the ratio moves 3% over the corners). The Rd4 copy now takes two units of the reference's own
size at 200 uA on 11 resistor units, which keeps the ratio over the corners and halves the copy's
variance, from 10.6 to 7.5 mV on out (16.2 to 14.4 mV in all, from the sensitivities). Ten
samples read 12.9 mV, and 16.3 mV once the integrator had three more instances, which moves every
later draw.

Row dcc_out_level stays missed. The reference diode's share alone is 11.8 mV, and no copy inside
tia_dcc can remove it, since the reference current reaches tia_dcc only as the diode's gate
voltage. Even a reference diode of 16 times the area in tia_bias and eight copy units (0.8 mA)
would leave about 6 mV, so the row needs a change in the drawn core and a level reference that is
less sensitive to its current.

## Third attempt

Runs: on a scratch copy with tia_dcc from its schematic, `signoff sim signoff/tia.toml ac --corner
tt --samples 10`, then ac, dccmode and dccrange at the five corners with `--samples 0`, and an
operating-point deck of tia_ref alone that moves the diode's gate by 1 mV.

Degeneration first. With 3 to 24 units of 4/0.3 um over 2 to 5 units of the Rd4 resistor,
outref still moved 1.5 to 2.8 mV per mV of the diode's threshold, and only the weaker copies
(1.5 to 1.8 mV/mV) lost the 200 uA. The gate sits at 0.89 V, so the source resistor can drop
no more than about 0.3 V, and the copy's current still moves at least ~3%/mV. That leaves
about 6 mV of sigma from the diode alone: source degeneration cannot meet the row.

Tried instead: a voltage-to-current converter. An nfet pair (2 x 32/1 um, tail one 4/1.2 um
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

Fix: none yet, so tia_ref keeps its two reference units and row dcc_out_level stays listed. A
converter whose current follows the Rd4 resistor (its voltage taken across a resistor of another
kind, or from a replica of Rd4's drop) and a larger integrator pair are the next repair.

## Why the row is out of reach with the drawn core

Run: on a scratch copy with dcc_en held low in the ac bench (mode 0, the first release's
behaviour), `signoff sim signoff/tia.toml ac --corner tt --samples 10`.

Seen: out's level spreads by 30.7 mV of sigma in mode 0, against 12.7 mV with the loop holding out
at outref. The loop already removes most of the core's own spread.

Cause: out's level is outref's, and outref drops 0.58 V on the Rd4 copy. The loop needs that drop
to follow Iref x Rd4 over the resistor corner, as d4's does, or M4's current moves with the
resistor corner and takes Mc's headroom and the standing share with it (the fourth attempt). The
only current on the chip that follows Iref is a copy of the core's single 4/0.3 um reference diode,
and such a copy moves 0.58 V x gm/I (3.5-3.8 mV per mV) with the diode's threshold (sigma 3.1
mV): 11.8 mV of sigma before any copy of tia_dcc's own is counted. A drop taken from a voltage
removes that term (6.18 mV drawn) but stops following the resistor, and degeneration trades one
for the other in the same proportion. Every resistor of the kit moves the same way at the
resistor corners, so no ratio of two resistors restores the tracking.

Fix: none within tia_dcc. The row needs a larger reference diode in the drawn core, with every copy
of ibias rescaled and the core redrawn. The row keeps its limit, stays listed in signoff/pending
and carries its four attempts as out_of_reach in signoff/tia.toml.
