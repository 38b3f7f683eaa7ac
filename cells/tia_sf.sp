* tia_sf: source-follower output stage
.subckt tia_sf d4 out vbs vdd vss

* M5: lvt, 40 x 4 um, 2.3 mA (gm/ID ~ 15): 1/gm5 ~ 30 ohm puts the out pole far above 6 GHz into
* 100 fF. The lvt device (VGS ~ 0.69 V) leaves M6 its VDS without cutting Rd4's drop.
xm5 vdd d4 out vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18

* M6: 25 x 4 um at L = 0.3, a 25:1 copy of the reference diode in tia_bias through vbs: 2.3 mA
xm6 out vbs vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=25 ad=15.08 as=15.08 pd=11.54 ps=11.54
.ends tia_sf
