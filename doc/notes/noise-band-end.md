# Noise bench integrates to 1.12 GHz, not 1.2 GHz

Runs: `signoff sim sweeps/tia.toml noisedensity --corner tt --samples 0` (the noise density
sweep of `make sweeps`), and the noise bench's deck with its sweep changed to
`lin 1191 10e6 1.2e9`, at tt and ff_hot, 2026-12-23.

Seen: the density from 1 MHz to 20 GHz, integrated over 10 MHz to 1.2 GHz, gives 1.100 uA rms at
tt, where the noise bench prints irn_ua = 1.071. With the linear sweep, the bench's own deck gives
1.0999 uA at tt and 1.196 uA at ff_hot (1.1615 uA in the CI run).

Cause: ngspice's `.noise ... dec 20 10e6 1.2e9` stops at the last grid point below the stop
frequency, 1.122 GHz, and inoise_total integrates only up to that point. The last 78 MHz, at about
29.5 pA/rtHz, are left out, so irn_ua reads about 3% low. `.ac` ends its decade sweep at the stop
frequency, so the ac bench is not affected.

Fix: the noise bench's sweep (and the noiseparts bench's) now ends exactly at 1.2 GHz, in linear
steps of 1 MHz (`lin 1191 10e6 1.2e9`), about 2 s a corner. The row still holds with a wide
margin, 1.196 uA against 2 uA at the worst corner.
