# The drawn integrator loses flatness below 10 MHz

Run: `signoff sim signoff/tia.toml dccloop --corner tt` in a copy of the tree whose tia_dcc stanza
has its layout key (build/layout/tia_dcc.gds, parasitics "c"), against the same run on the
schematic.

Seen: stability_dcc holds (85.0 deg against 86.3 deg on the schematic), but dcc_flatness rose from
0.38 dB on the schematic to 0.71 dB on the first drawing, over the 0.5 dB limit.

Cause: the extraction put 74 fF on each of the mirror nodes na and nb, most of it to vss. The
pair's met2 tracks filled its 20 um fingers, 4.7 um high and 27 um long in each row, and lay under
Ci's vss plate. The mirrors run at about a microamp, so their poles move down with every
femtofarad there.

Fix: the row primitive takes a cap on a track's height, and the pair's tracks are 0.32 um high.
na and nb carry 37 fF and the flatness reads 0.59 dB at tt. The rest is still open: na and nb
keep about 20 fF to vss from their lanes and tracks under the plate, and the tail node ts and
outf carry 38 fF and 51 fF.

After: with the final tia_int (each diode side two 0.42/7 um units against one output unit, the
tail two 1/2 um units), drawn as three units a row in each nfet mirror, the output units in the
middle. Run: `signoff sim signoff/tia.toml dccloop --corner tt,ff_cold --samples 0 -j 2 --out
build/work/layout2`. na and nb carry 40 fF (23 fF and 22 fF of it to vss), ts 38 fF and outf
53 fF; the 2:1 diodes double gm at na and nb, so the extra unit's diffusion costs little.
dcc_flatness reads 0.43 dB at tt and 0.40 dB at ff_cold (the 1 mA row), under the 0.5 dB limit;
stability_dcc reads 86.4 deg and 86.3 deg.
