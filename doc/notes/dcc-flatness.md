# Zt 1.1 dB above its 10 MHz value near 1 MHz with the loop running

Run: `signoff sim signoff/tia.toml dccloop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, with the
bench's closed-loop sweep from 1 kHz to 10 MHz at 25 uA, 160 uA and 1 mA.

Seen: flatness_db 0.95-1.43 dB, worst at 1 mA (1.41 dB at tt, 1.43 dB at ff_cold), while the loop
showed 78-88 degrees of phase margin. With dcc_en low the same sweep is flat.

Cause: beyond the integrator's pole at vc, the loop passed out's low-pass (30 kohm into 0.3 pF
and the pair's 0.56 pF of gate) and the mirror nodes of the integrator. At 0.5 uA the l = 20 um
nfet diodes had 3.1 uS against 0.22 pF (about 77 ns each) and the l = 10 um pfet diode 2.4 uS
against 0.11 pF (45 ns). Half the signal passes na and np, half nb, so the loop carried about
125 ns of delay, where a crossover of up to 275 kHz allows about 40 ns. T kept 0.2-0.4 of
magnitude with its phase past -120 degrees up to a few MHz, and 1/(1 + T) rose above 1 there.

Fix: the mirrors are 0.42 um wide, 7 um long (nfet) and 6 um long (pfet), which keeps them in
strong inversion with their nodes near 10-20 ns. The pair runs at 1 uA a side into diodes of two
units at na and nb, copied 2:1 to the outputs, so the transconductance at vc stays ~10 uS while gm
doubles at the two nodes that also carry the pair's drains and their wiring (with 37 fF more on
each, as a first drawing gave, the 1:1 mirrors read 0.55 dB and the 2:1 mirrors 0.37 dB at tt).
The low-pass is 20 kohm into the pair's gate alone (about 9 ns), since 10 kohm took 0.6% off the
bandwidth at ss_hot by loading out near 1 GHz. The crossover and Ci are unchanged. flatness_db now
reads 0.17-0.27 dB on the schematic (row dcc_flatness). The shorter mirrors raise the integrator's
offset sigma from about 1 mV to 2 mV, inside dcc_offset_mismatch.
