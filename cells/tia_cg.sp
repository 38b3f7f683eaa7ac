* tia_cg: common-gate input stage of abbey-peak.
* M1 takes the photocurrent at its source (in) and passes it to d1, where RL (with L1 of the
* transformer in series, outside this cell) turns it into voltage. M2 sinks M1's bias at in.
* Levels: in ~ 0.35 V (vcg = in + VGS1, from M1's replica in tia_bias), d1 = vdd - I(RL)*RL, held
* by the replica loop at what M3 needs (architecture, DC plan). Photocurrent flows into in, so
* I(M1) = I(M2) - Iph. Table values are from the gm/ID tables (`make tables`; nfet_01v8, tt, 27 C).
.subckt tia_cg in rl d1 vbn vcg vdd vss
* RL = 3 x 1.01 kohm in parallel = 337 ohm: Zt1 = RL || Rf/(1+A1) ~ 290 ohm; I(RL) ~ 2.2 mA for
* the ~0.75 V that M3 (VSG + I3*Rs3) needs. Unit res_high_po w=2 l=5, the unit of the 1/24 copy in
* tia_bias (8 in series = 24 x RL). Thermal noise sqrt(4kT/RL) = 7 pA/rtHz.
xrl1 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5
xrl2 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5
xrl3 vdd rl vss sky130_fd_pr__res_high_po w=2 l=5
* M1: 24 fingers of 4 um at L = 0.15 (its replicas in tia_bias are one finger each): 2.1 mA,
* 22 uA/um, gm/ID ~ 11 (table: 23.5 uA/um at gm/ID 10), gm1 + gmb1 ~ 28 mS against the ~0.6 pF
* at in. The lowest L keeps its Cgs (~0.1 pF) small; its low gm*ro (RL/ro raises zin) is why in
* rolls off near 2.5 GHz.
xm1 d1 vcg in vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=6.96 ps=15.54
* M2: 25 fingers of 5 um at L = 0.3 (the loop's replica sink in tia_bias is one finger): 2.3 mA =
* 24 x the replica's current plus the 160 uA photocurrent less Rf's ~30 uA. gm/ID ~ 8.5 (table:
* 22.3 uA/um at gm/ID 8 for L = 0.3) keeps its noise current near 16 pA/rtHz, the largest single
* term; VDS = in ~ 0.35 V leaves ~0.17 V above Vdsat.
xm2 in vbn vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.3 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
.ends tia_cg
