# out's level at 12.9-16.3 mV of sigma on two reference units

Run: `signoff sim signoff/tia.toml ac --corner tt --samples 10`, twice, and the CI run that the
README names (12.66 mV, both blocks extracted).

Seen: with the Rd4 copy on two units of the reference's own 4/0.3 um size, ten samples read 12.9
mV of sigma, and 16.3 mV once the integrator had three more instances, which moves every later
draw. Row dcc_out_level allows 5 mV.

Cause: two units halve the copy's own variance (10.6 to 7.5 mV on out, from the sensitivities),
but the core's reference diode, which every copy of ibias shares, gives 11.8 mV by itself.

Fix: kept as the design, since it holds the level over the corners and crossings. The remaining
spread is taken up in 'Source degeneration of outref's copy leaves about 6 mV' and 'A
voltage-to-current converter in tia_ref loses Mc's headroom at a crossing'.
