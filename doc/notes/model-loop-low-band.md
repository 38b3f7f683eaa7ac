# The model's flatness read 0.045 dB low with the GHz fits of the signal path

Run: `signoff sim signoff/tia.toml model --corner tt --samples 0`, comparing the model's flatness
below 10 MHz with the transistors' (whole-circuit .ac from 1 kHz in the same bench).

Seen: the model's flatness was about 0.045 dB under the transistors' at tt.

Cause: the block runs of the signal path start at 1 MHz and are fitted on a 1 GHz scale. The CG
and follower runs gain about 1.7% more at 1 kHz than at 10 MHz, and those fits leave that out.
The filtered bias nodes (vcg, vbn, vbs) follow the signal in that range. That they cause the lift
was not shown.

Fix: the block runs start at 1 kHz, and each block is fitted again on 1 kHz to 20 MHz on a 1 MHz
scale (model/loop.py) to form Zt inside the loop. The flatness error is now 0.009 to 0.013 dB at
the five corners.
