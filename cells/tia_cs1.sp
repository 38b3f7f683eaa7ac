* tia_cs1: shunt-feedback common-source stage
.subckt tia_cs1 g3 fb d3 vdd vss

* Rs3: 4 x 124 ohm in parallel = 31 ohm, the unit of Rs4 and of the 1/16 replica in tia_bias
xrs3a vdd s3 sky130_fd_pr__res_generic_po w=2 l=5
xrs3b vdd s3 sky130_fd_pr__res_generic_po w=2 l=5
xrs3c vdd s3 sky130_fd_pr__res_generic_po w=2 l=5
xrs3d vdd s3 sky130_fd_pr__res_generic_po w=2 l=5

* M3: 16 x 9 um at the lvt minimum L, 1.8 mA, VSG ~ 0.69 V, so M1 keeps its headroom at 1.7 V.
* gm/ID ~ 5, ft ~ 4 GHz (gm/ID tables); its ~0.3 pF gate sits on g3, behind L2.
xm3 d3 g3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=16 ad=20.88 as=23.49 pd=4.64 ps=23.22

* Md: diode load, 3 units of M4's unit (4 x 8 um, L = 0.25, own 124 ohm source resistor); M4 has
* 4 units, so I4 = 4/3 I(Md) whatever the resistors. L = 0.25 rather than 0.15: gm/gds ~ 30
* instead of 15, so the mirror and CS2's gain no longer sag with the fast process and low supply.
xmd1 d3 d3 sd1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrsd1 sd1 vss sky130_fd_pr__res_generic_po w=2 l=5
xmd2 d3 d3 sd2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrsd2 sd2 vss sky130_fd_pr__res_generic_po w=2 l=5
xmd3 d3 d3 sd3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrsd3 sd3 vss sky130_fd_pr__res_generic_po w=2 l=5

* Rf: 5 kohm, far above RL, so the loop gain stays below 1 and Zt1 ~ RL; ~30 uA DC from g3 to d3
xrf d3 fb vss sky130_fd_pr__res_high_po w=1 l=14
.ends tia_cs1
