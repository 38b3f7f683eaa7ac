# A latched cancellation loop read 180 degrees of margin

Run: `signoff sim signoff/tia.toml dccloop ac --corner tt,ff_cold,ss_hot` with the integrator's
inputs swapped in a copy of cells/tia_dcc.sp, 2026-12-23.

Seen: pm_deg 180 at every point, loop gain at 1 Hz -111 to -232 dB, while zt fell to 17 dBohm.

Cause: the swapped loop latches with Mc at a rail, so the probe sees almost no loop gain, and the
bench's rule for the shunt-feedback loop (|T| < 1 everywhere cannot ring) read it as stable.

Fix: dccloop reads 0 degrees wherever |T| never falls through 1, since the cancellation loop must
hold the working point and so needs a loop gain far above 1 at low frequency. The fault
dcc_inputs_swapped now fails stability_dcc. The dccrange bench could not serve as the fault's
target, because with the loop latched Zt has no low cut-off and the whole run voids.
