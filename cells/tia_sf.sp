* tia_sf: source-follower output stage of abbey-peak, driving the 100 fF load.
.subckt tia_sf d4 out vbs vdd vss
* M5: 40 fingers of 4 um, 2.5 mA at gm/ID ~ 12: 1/gm5 ~ 35 ohm puts the out pole far above
* 6 GHz into 100 fF; body effect (bulk at vss) brings the gain to ~0.8.
xm5 vdd d4 out vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18
* M6: 25 fingers of 4 um at L = 0.3, a 25:1 copy of the reference diode in tia_bias through the
* filtered vbs: 2.5 mA.
xm6 out vbs vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=25 ad=13.92 as=15.08 pd=6.96 ps=15.54
.ends tia_sf
