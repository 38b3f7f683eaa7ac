* tia_cg: common-gate input stage of abbey-peak.
* M1 takes the photocurrent at its source (in) and passes it to d1, where RL (with L1 of the
* transformer in series, outside this cell) turns it into voltage. M2 sinks M1's bias at in.
* Levels: in ~ 0.45 V (vcg = in + VGS1, set by the replica in tia_bias), d1 = vdd - I(RL)*RL,
* held by the replica loop at what M3 needs (architecture, DC plan).
.subckt tia_cg in rl d1 vbn vcg vdd vss
* RL = 4 x 1 kohm in parallel = 250 ohm: Zt1 ~ RL || Rf/(1+A1) ~ 230 ohm; I(RL) ~ 3.2 mA for the
* 0.8 V that M3 (VSG + I3*Rs3) needs. Unit res_high_po w=2 l=5 (1.01 kohm at tt), the same unit
* as the 1/32 copy in tia_bias (8 in series).
xrl1 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5
xrl2 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5
xrl3 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5
* M1: 32 fingers of 4 um (the replicas in tia_bias are one finger): 3.2 mA, gm/ID ~ 10,
* gm1 + gmb1 ~ 40 mS puts the input pole (350 fF + own) near 10 GHz.
xm1 d1 vcg in vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=6.96 ps=13.54
* M2: 34 fingers of 5 um at L = 0.3 (replica sink in tia_bias is one finger): 3.4 mA = 32 x the
* replica's current plus the 160 uA photocurrent less Rf's DC current. Low gm/ID (~9) keeps its
* noise current near 20 pA/rtHz; VDS = in ~ 0.45 V leaves >= 0.1 V above Vdsat.
xm2 in vbn vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.3 nf=25 ad=18.85 as=18.85 pd=7.54 ps=16.24
.ends tia_cg
