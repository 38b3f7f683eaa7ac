# Model blocks on schematic wire estimates run fast

Run: the ac deck on the leaf schematics (tia_leaves, 10 fF and 5 fF wire estimates) against the
ac bench on the extracted core, at the five locked corners, 2026-12-23.

Seen: the leaf schematics gave 7% to 11% more bandwidth than the extracted core (1.452 GHz
against 1.305 GHz at ss_hot), so a model fitted from block runs with the schematic's wire
estimates would miss the 10% agreement at ss_hot and ss_cold.

Cause: the drawn core carries more wiring capacitance than the estimates, mostly on d3 (about
40 fF, to M3's source net and to ground) and on d1 and in.

Fix: the model reads the capacitors of the extracted core from the netlist that signoff hands it
and places each on the block runs' nets, a far end outside the run going to ground. The model then
reads 2.2% to 5.4% below the transistors' bandwidth over the five corners.
