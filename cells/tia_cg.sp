* tia_cg: common-gate input stage
.subckt tia_cg in rl d1 vbn vcg vdd vss

* RL: 3 x 1.09 kohm in parallel = 362 ohm; the 1/24 copy in tia_bias is 8 of the same unit in series
xrl1 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5.45
xrl2 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5.45
xrl3 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5.45

* M1: 24 x 4 um at L = 0.15, 1.9 mA, gm/ID ~ 11: gm1 + gmb1 ~ 25 mS against ~0.6 pF at in.
* Its replicas in tia_bias are one finger each.
xm1 d1 vcg in vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=6.96 ps=15.54

* M2: 18 x 5 um at L = 0.3, 1.5 mA = 18 x the replica sink's current. Mc in tia_dcc sinks the
* rest of M1's current and the photocurrent, and seven fingers' share stands in Mc as its standing
* share, three times the spread of M2 against its replica finger. gm/ID ~ 9 keeps its noise near
* 14 pA/rtHz; VDS ~ 0.5 V leaves ~0.3 V above Vdsat.
xm2 in vbn vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.3 nf=18 ad=13.05 as=14.5 pd=5.22 ps=15.8
.ends tia_cg
