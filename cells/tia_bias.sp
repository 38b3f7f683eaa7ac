* tia_bias: bias of abbey-peak, from the 100 uA bench reference into ibias.
* - NMOS mirror: Mref (diode) and 1:1 copies for the M3 replica and the PMOS mirror that feeds
*   the vcg chain and the loop amplifier's tail; vbs (M6 in tia_sf, 25:1) through its own RC filter.
* - Replica loop (design review, R1): a 1/24 copy of the input branch (RL x 24, one finger of M1,
*   one finger of M2) sits beside a 1/16 copy of M3 with Rs3 x 16, diode-connected and fed 100 uA.
*   The loop amplifier moves vbno until the copy of d1 equals the copy of M3's gate, so that
*   I(RL)*RL is what M3 needs for ~1.6 mA at every corner. M2 takes vbn, the RC-filtered vbno;
*   the filter is outside the loop, whose dominant pole is Cc at vbno. The loop closes outside
*   this cell: vbno (the amplifier's output) and vbr (Msr's gate) are ports that tia_core joins,
*   so that the biasloop bench can open the loop between them.
* - vcg: a one-finger replica of M1 at M1's current per finger on a 4.15 kohm resistor, so in
*   sits near 0.35 V; MIM-decoupled.
.subckt tia_bias ibias vbn vbs vcg vbno vbr vdd vss
* Mref: 4 um / 0.3 um, 100 uA (25 uA/um, VGS ~ 0.9 V); M6 is 25 such fingers.
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmn1 x3r ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmn3 pd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58
* PMOS mirror 1:1 (pfet_01v8, 32 um / 0.5 um, ~3 uA/um: Vdsat ~ 0.15 V), 100 uA into the vcg chain
* and 100 uA into the loop amplifier's tail.
xmp0 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xmp1 vcg pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xmpt ptail pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
* vcg chain: M1v is one finger of M1 (4 um) at ~90 uA = I1/24; Rv = 4.15 kohm sets in ~ 0.35 V.
xm1v vcg vcg inv vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xrv inv vss vss sky130_fd_pr__res_high_po w=1 l=11.6
* M3 replica: one finger of M3 (9 um, L = 0.35) on 4 x 124 ohm in series (= 16 x Rs3), fed
* 100 uA = I3/16 by xmn1; its gate x3r is the level that d1 must have.
xrs3r1 vdd s3r1 sky130_fd_pr__res_generic_po w=2 l=5
xrs3r2 s3r1 s3r2 sky130_fd_pr__res_generic_po w=2 l=5
xrs3r3 s3r2 s3r3 sky130_fd_pr__res_generic_po w=2 l=5
xrs3r4 s3r3 s3r sky130_fd_pr__res_generic_po w=2 l=5
xm3r x3r x3r s3r vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=9.58 ps=9.58
* Input-branch replica: RL x 24 (8 of RL's 1 kohm units in series), M1r (one finger of M1, gate
* vcg), Msr (one finger of M2, gate vbr, joined to vbno in tia_core): its d1 copy is xr.
xrlr1 vdd xr1 vss sky130_fd_pr__res_high_po w=2 l=5
xrlr2 xr1 xr2 vss sky130_fd_pr__res_high_po w=2 l=5
xrlr3 xr2 xr3 vss sky130_fd_pr__res_high_po w=2 l=5
xrlr4 xr3 xr4 vss sky130_fd_pr__res_high_po w=2 l=5
xrlr5 xr4 xr5 vss sky130_fd_pr__res_high_po w=2 l=5
xrlr6 xr5 xr6 vss sky130_fd_pr__res_high_po w=2 l=5
xrlr7 xr6 xr7 vss sky130_fd_pr__res_high_po w=2 l=5
xrlr8 xr7 xr vss sky130_fd_pr__res_high_po w=2 l=5
xm1r xr vcg inr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmsr inr vbr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=5.58 ps=5.58
* Loop amplifier: pfet_01v8_lvt pair (xr on the diode side, x3r on the output side), in one
* n-well tied to their common source ptail, over an nfet mirror; tail 100 uA from xmpt. xr above
* x3r lowers the diode side's current, so the output side raises vbno, which lowers xr: negative
* feedback. A pfet pair fits the input common mode (d1's copy, 0.83 V at ss_cold to 1.2 V at
* ff_cold) with vbno near 0.86 V at every corner: an nfet pair left its tail without headroom at
* ss_cold and its output device in triode at ff_cold (design note 'Loop amplifier without
* headroom'). 64 um / 0.35 um at ~0.8 uA/um, near weak inversion: VSG ~ 0.45 V, so the tail keeps
* >= 0.15 V of margin at the four corners.
xma oa xr ptail ptail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
xmb vbno x3r ptail ptail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
xmna oa oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmnb vbno oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
* Cc: 2 x 2 pF MIM (31 x 31 um) at vbno, the loop's dominant pole. The next pole, RL x 24 with
* the pair's gate at xr, sits near 0.2 GHz: with 2 pF the loop crossed at 0.18-0.26 GHz with
* 49-59 deg of margin (biasloop bench); 4 pF brings the crossover to ~0.1 GHz and the margin to
* ~65 deg or more.
xcc1 vbno vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcc2 vbno vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* vbn filter: 200 kohm (res_high_po w=0.35 l=200) and 2 pF: corner ~ 0.4 MHz, R*C^2 = 8e-19,
* which leaves M2 ~ 0.2 uA rms of the bias noise over 10 MHz - 1.2 GHz (design review, R3).
xrfn vbno vbn vss sky130_fd_pr__res_high_po w=0.35 l=200
xcfn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* vbs filter: 100 kohm and 1 pF from the reference diode.
xrfs ibias vbs vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfs vbs vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* vcg decoupling: 2 x 2 pF.
xcg1 vcg vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcg2 vcg vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends tia_bias
