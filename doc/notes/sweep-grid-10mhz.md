# Zt with the loop running read its 10 MHz figures at 10.265 MHz

Run: `make sweeps`, sweep zt_dcc (deck ztdcc, .ac at 50 points a decade from 1 kHz to 5 GHz).

Seen: the figures that the deck reads at 10 MHz (Zt, the flatness and the low cut-off that it
refers to it) came from the grid point at 10.265 MHz.

Cause: ngspice stretches its decade grid so that it ends exactly on the stop frequency, and with a
stop of 5 GHz no point falls on 10 MHz or 100 kHz.

Fix: the stop is 5.0119 GHz, just above 10^9.7 Hz, which puts 10 MHz and 100 kHz back on the
grid, and the sweep was run again. sweeps/zt.sp, from 1 MHz to 20 GHz, reads its value at
10.0055 MHz. Its span is fixed by the sweeps record, so it was left as it is.
