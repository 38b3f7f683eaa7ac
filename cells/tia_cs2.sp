* tia_cs2: second common-source stage
.subckt tia_cs2 d3 d4 vdd vss

* M4: 4 units mirroring Md's 3 (tia_cs1), each 4 x 8 um at L = 0.25 with its own 124 ohm
* source resistor: Rs4 = 31 ohm in all, gm4*Rs4 ~ 0.7 against HD2 at the largest input swing
xm4a d4 d3 s4a vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrs4a s4a vss sky130_fd_pr__res_generic_po w=2 l=5
xm4b d4 d3 s4b vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrs4b s4b vss sky130_fd_pr__res_generic_po w=2 l=5
xm4c d4 d3 s4c vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrs4c s4c vss sky130_fd_pr__res_generic_po w=2 l=5
xm4d d4 d3 s4d vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrs4d s4d vss sky130_fd_pr__res_generic_po w=2 l=5

* Rd4: ~280 ohm; I4 ~ 2.3 mA drops ~0.7 V, so d4 ~ 1.1 V and out = d4 - VGS5 ~ 0.43 V
xrd4 vdd d4 vss sky130_fd_pr__res_high_po w=4 l=2.2
.ends tia_cs2
