* tia_cs2: second common-source stage
.subckt tia_cs2 d3 d4 vdd vss

* M4: 3 units mirroring Md's one (tia_cs1), each 4 x 6 um at L = 0.25 with its own 124 ohm
* source resistor: Rs4 = 41 ohm in all, gm4*Rs4 ~ 0.7 a unit
xm4a d4 d3 s4a vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xrs4a s4a vss sky130_fd_pr__res_generic_po w=2 l=5
xm4b d4 d3 s4b vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xrs4b s4b vss sky130_fd_pr__res_generic_po w=2 l=5
xm4c d4 d3 s4c vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xrs4c s4c vss sky130_fd_pr__res_generic_po w=2 l=5

* Rd4: ~250 ohm; I4 ~ 2.5 mA drops ~0.63 V, so d4 ~ 1.17 V and out = d4 - VGS5 ~ 0.5 V
xrd4 vdd d4 vss sky130_fd_pr__res_high_po w=4 l=1.85
.ends tia_cs2
