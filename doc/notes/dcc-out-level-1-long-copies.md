# out's level at 0.09 V at ss_cold with four 4/1.2 um copies

Run: `signoff sim signoff/tia.toml ac dccmode --corner tt,ss_cold --samples 0`, with outref's Rd4
copy fed by four 4/1.2 um copies of the reference in parallel, to cut their mismatch on out's level.

Seen: out sat at 0.29 V at tt and 0.09 V at ss_cold, far under its design level.

Cause: the 0.3 um reference unit conducts about 60% less than a long device of the same W/L, and
that ratio moves by 3% over the corners, so the long copies carried the wrong current.

Fix: the Rd4 copy takes two units of the reference's own 4/0.3 um size at 200 uA on 11 resistor
units (note 'out's level at 12.9-16.3 mV of sigma on two reference units').
