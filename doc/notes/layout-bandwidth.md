# Bandwidth lost to the first drawn core's wiring

Runs: the ac bench without its @m margin lines, in a scratch copy of signoff/tia.toml whose
tia_core cell takes the layout (build/layout/tia_core.gds, parasitics = "c"),
`signoff sim ... ac --corner C --samples 0`, with and without `--schematic`, 2026-12-22. To find
the nets that mattered, the same run took an `extracted` netlist with one net's capacitors
removed at a time.

Seen: on the first drawn core, the bandwidth at ss_hot was 1.07 GHz, against 1.52 GHz on the
schematic and the 1.2 GHz limit; 1.42 GHz against 1.88 GHz at tt. No single net held the loss:
removing the capacitors of rl, d1, g3, fb, d3 or d4 gave back 0.05 to 0.09 GHz each.

Cause: every bus of the main channel ran the core's full width, 0.5 um from its neighbours, so
the transformer nodes (rl, d1, g3, fb) each carried 20 to 50 fF and coupled to one another
across the windings. Inside each MOS row, the met1 strips of source and drain ran side by side
over the whole finger (d1 to in 20 fF in M1, out to vdd 35 fF in M5). A bus order tried on the
way put g3 and fb beside vbn and cost 0.36 dB of the core's zt at tt: vbn, high impedance behind
its filter, then moved M2's current.

Fix: each bus spans only its spines and, for a port, the edge; buses are 0.6 um wide and 1 um
apart, with a supply or a bias net that feeds no signal device between each two signal buses,
and vbn and vbs away from them. The met1 strip of a source or drain covers only its own met2
track. Rs3 and its copy moved into two rows above M3 with Rf beside it, which made the core
10 um narrower. After: 1.25 GHz at ss_hot, 1.39 GHz at ss_cold, 1.63 GHz at tt, 1.95 GHz at
ff_cold (peaking 0.43 dB), zt within 0.1 dB of the schematic at every corner. Against 1.52 GHz
on the schematic at ss_hot, about 0.27 GHz is still lost to the wiring, which leaves the bw row
4% of margin once signoff/tia.toml judges the extracted core.
