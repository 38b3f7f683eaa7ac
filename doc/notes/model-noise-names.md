# Model noise read from resistors only

Run: `signoff sim signoff/tia.toml model noise --corner tt`, 2026-12-23.

Seen: the model's input noise read 0.43 uA rms against 1.07 uA from the noise bench, with a
flat density of 12.6 pA/rtHz.

Cause: the model picked each device's noise from the .noise run by the prefix `onoise_`. ngspice
names a resistor's noise `onoise_r.<path>` but a transistor's `onoise.m.<path>`, with its parts
after a further dot (`.id`, `.1overf`, `.rd`). Every transistor was left out.

Fix: the model takes both forms and keeps each device's total, which is the name that other names
extend with `.part` or `_part`. A test sums a table of totals and parts to a known density.
