* tia_cs2: second common-source stage of abbey-peak.
* M4 mirrors Md (tia_cs1): 4 units against Md's 3, each unit 4 fingers of 8 um with its own
* 124 ohm source resistor, so Rs4 = 31 ohm for the whole. Degeneration gm4*Rs4 ~ 0.7 keeps HD2 of
* this, the stage with the largest input swing, near 1% (design review, R4).
.subckt tia_cs2 d3 d4 vdd vss
xm4a d4 d3 s4a vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrs4a s4a vss sky130_fd_pr__res_generic_po w=2 l=5
xm4b d4 d3 s4b vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrs4b s4b vss sky130_fd_pr__res_generic_po w=2 l=5
xm4c d4 d3 s4c vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrs4c s4c vss sky130_fd_pr__res_generic_po w=2 l=5
xm4d d4 d3 s4d vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrs4d s4d vss sky130_fd_pr__res_generic_po w=2 l=5
* Rd4: res_high_po w=4 l=2.2, ~290 ohm: I4 = 4/3 x 1.8 mA ~ 2.4 mA drops 0.7 V, d4 ~ 1.1 V, so out
* = d4 - VGS5 (lvt) ~ 0.4 V. A2 = gm4*Rd4/(1 + gm4*Rs4) ~ 3.1 (gm/ID tables: gm/ID ~ 11 at
* 19 uA/um, L = 0.15).
xrd4 vdd d4 vss sky130_fd_pr__res_high_po w=4 l=2.2
.ends tia_cs2
