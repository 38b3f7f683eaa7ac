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

Fix: four attempts, each in a note of its own:
- 'out's level at 0.09 V at ss_cold with four 4/1.2 um copies'
- 'out's level at 12.9-16.3 mV of sigma on two reference units' (the design)
- 'Source degeneration of outref's copy leaves about 6 mV'
- 'A voltage-to-current converter in tia_ref loses Mc's headroom at a crossing' (the best
  figure, 6.18 mV)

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

What the row would take, from the sensitivities above (arithmetic, not a run): the terms add in
quadrature, so 5 mV leaves each of two equal terms about 3.5 mV. tia_ref's two copies give 7.5 mV
and the follower copy 3.1 mV, 8.1 mV together, so tia_ref's copies alone would need about 5 times
their area. The diode's 11.8 mV would need to fall to about 3.5 mV, 3.4 times less, so about 11
times the diode's area at the same W/L and current: a 13/1 um diode in place of 4/0.3 um, and every
copy of ibias in the core (xmn1, xmn3 and M6's 11 fingers, whose drains sit on x3r, pd and out)
drawn at the same 13/1 um so that the copies still match. M6 alone would grow from 44/0.3 to about
143/1 um on out, whose capacitance sets the follower's pole. The sigma of ten samples has a standard
error of about 24% (1/sqrt(18)), so a design at 5 mV needs margin beyond this.

Fix: none within tia_dcc. The row needs a larger reference diode in the drawn core, with every copy
of ibias rescaled and the core redrawn. The row keeps its limit, stays listed in signoff/pending
and carries its four attempts as out_of_reach in signoff/tia.toml.
