* tia_bias: bias from the 100 uA reference, with the replica loop that sets vbn
.subckt tia_bias ibias vbn vbs vcg vbno vbr vdd vss

* reference diode and its 1:1 copies, 4 um / 0.3 um at 25 uA/um; M6 is 11 such fingers
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmn1 x3r ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmn3 pd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58

* pfet mirror 1:1, 32 um / 0.5 um at ~3 uA/um (Vdsat ~ 0.15 V): the vcg chain and the loop's tail
xmp0 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xmp1 vcg pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xmpt ptail pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74

* vcg: one finger of M1 at ~90 uA (I1/24) over 5.7 kohm, so in sits near 0.5 V and Mc, beside M2,
* has room for its source resistor
xm1v vcg vcg inv vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xrv inv vss vss sky130_fd_pr__res_high_po w=1 l=16

* M3 replica: one finger of M3 over 8 x Rs3 (4 units in series) at I3/8; x3r is d1's target
xrs3r1 vdd s3r1 sky130_fd_pr__res_generic_po w=2 l=12.5
xrs3r2 s3r1 s3r2 sky130_fd_pr__res_generic_po w=2 l=12.5
xrs3r3 s3r2 s3r3 sky130_fd_pr__res_generic_po w=2 l=12.5
xrs3r4 s3r3 s3r sky130_fd_pr__res_generic_po w=2 l=12.5
xm3r x3r x3r s3r vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=18.58 ps=18.58

* input-branch replica at 1/24: RL x 24 (8 of RL's units in series), one finger of M1, one of
* M2 (gate vbr, joined to vbno in tia_core); xr is its copy of d1
xrlr1 vdd xr1 vss sky130_fd_pr__res_high_po w=2 l=5.45
xrlr2 xr1 xr2 vss sky130_fd_pr__res_high_po w=2 l=5.45
xrlr3 xr2 xr3 vss sky130_fd_pr__res_high_po w=2 l=5.45
xrlr4 xr3 xr4 vss sky130_fd_pr__res_high_po w=2 l=5.45
xrlr5 xr4 xr5 vss sky130_fd_pr__res_high_po w=2 l=5.45
xrlr6 xr5 xr6 vss sky130_fd_pr__res_high_po w=2 l=5.45
xrlr7 xr6 xr7 vss sky130_fd_pr__res_high_po w=2 l=5.45
xrlr8 xr7 xr vss sky130_fd_pr__res_high_po w=2 l=5.45
xm1r xr vcg inr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmsr inr vbr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=5.58 ps=5.58

* loop amplifier: pfet_01v8_lvt pair over an nfet mirror, tail 100 uA. A pfet pair because d1's
* copy spans 0.83-1.2 V over the corners while vbno sits near 0.86 V. 64 um / 0.35 um near weak
* inversion (VSG ~ 0.45 V) leaves the tail >= 0.15 V of margin.
xma oa xr ptail ptail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
xmb vbno x3r ptail ptail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
xmna oa oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmnb vbno oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58

* Cc: 2 x 2 pF, the dominant pole. The replica's own pole (RL x 24 into the pair's gate) is near
* 0.2 GHz, so 4 pF puts the crossover near 0.1 GHz with ~63 deg or more of margin.
xcc1 vbno vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcc2 vbno vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* vbn filter: 200 kohm and 2 pF, corner ~0.4 MHz, so the loop's noise at M2 is ~0.2 uA rms in band
xrfn vbno vbn vss sky130_fd_pr__res_high_po w=0.35 l=200
xcfn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* vbs filter: 100 kohm and 1 pF from the reference diode
xrfs ibias vbs vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfs vbs vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vcg decoupling: 2 x 2 pF
xcg1 vcg vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcg2 vcg vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends tia_bias
