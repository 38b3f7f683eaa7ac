# Model noise density is not white at the low end

Run: `signoff sim signoff/tia.toml model --corner tt`, 2026-12-23.

Seen: with the device names read right, the input-referred density summed from the block runs
falls from 86 pA/rtHz at 10 MHz to 30 pA/rtHz at 0.8 GHz. A fit of a white term plus an f^2 term
found no f^2 term at all and put the white term at 34 pA/rtHz, so the model read 1.17 uA rms
against the noise bench's 1.07 uA.

Cause: flicker noise of M2, the bias filter's resistor and the pfets sets the density up to about
100 MHz, and the f^2 rise of the input capacitance stays small up to 1.2 GHz behind the peaked gain.

Fix: the density is fitted as flicker / f + white + f2 f^2 (non-negative terms, relative error).
The model now reads 1.10 uA at tt, as the noise bench does once its
sweep ends at 1.2 GHz (note "Noise bench integrates to 1.12 GHz"), and 1.06 to 1.20 uA over the
corners.
