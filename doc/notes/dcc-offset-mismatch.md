# Offset under mismatch of 10.6 mV at 3 sigma

Run: `signoff sim signoff/tia.toml dccrange --corner tt --samples 10`, 2026-12-23.

Seen: offset_mv_lo from -5.8 to +5.0 mV over 10 samples, mean + 3 sigma 10.55 mV against the
10 mV budget.

Cause: the integrator's input pair (pfet_01v8_lvt, 20 um / 2 um) carried most of it. In a short
operating-point bench at 10 samples, 4 times the pair's area cut sigma from 3.4 to 1.9 mV, while 4
times the area of the pfet mirror left it at 3.2 mV.

Fix: the pair is 80 um / 4 um (sigma 1.5 mV). Its gate capacitance now filters out as well, so Rs
went from 100 kohm to 30 kohm to keep the low-pass near 5 MHz; the loop's phase margin is 80-87
degrees.
