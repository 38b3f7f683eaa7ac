* tia_sf: source-follower output stage
.subckt tia_sf d4 out vbs vdd vss

* M5: lvt, 40 x 4 um, 1.0 mA (gm/ID ~ 18): 1/gm5 ~ 50 ohm puts the out pole far above 6 GHz into
* 100 fF. The lvt device (VGS ~ 0.65 V) leaves M6 its VDS without cutting Rd4's drop.
xm5 vdd d4 out vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18

* M6: 11 x 4 um at L = 0.3, an 11:1 copy of the reference diode in tia_bias through vbs: 1.0 mA.
* Less sink current lowers VGS5 and lifts out, so M6 stays out of triode at the troughs of the
* swing at ss_hot, where it would add HD2.
xm6 out vbs vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.3 nf=11 ad=6.96 as=6.96 pd=7.48 ps=7.48
.ends tia_sf
