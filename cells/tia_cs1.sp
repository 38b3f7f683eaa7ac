* tia_cs1: shunt-feedback common-source stage of abbey-peak.
* M3 (pfet_01v8_lvt, source resistor Rs3) drives Md, a diode-connected replica of M4 with its own
* copy of Rs4, so that M4 (tia_cs2) mirrors M3's current whatever the resistors, and d3 sits at
* VGS4 + I*Rs4. A pfet square law into an nfet diode is close to linear, which keeps this stage's
* HD2 small. Rf closes the shunt loop from d3 back to g3 through the port fb (tied to g3 in tia.sp,
* apart in the loop bench).
.subckt tia_cs1 g3 fb d3 vdd vss
* Rs3 = 4 x 124 ohm in parallel = 31 ohm (res_generic_po w=2 l=5, the unit of Rs4): gm3*Rs3 ~ 0.25,
* 50 mV. The 1/16 replica in tia_bias is the same unit, 4 in series.
xrs3a vdd s3 sky130_fd_pr__res_generic_po w=2 l=5
xrs3b vdd s3 sky130_fd_pr__res_generic_po w=2 l=5
xrs3c vdd s3 sky130_fd_pr__res_generic_po w=2 l=5
xrs3d vdd s3 sky130_fd_pr__res_generic_po w=2 l=5
* M3: 16 fingers of 9 um at L = 0.35 (the lvt minimum), 1.65 mA at VSG ~ 0.69 V: the lvt device
* leaves M1 its headroom at 1.7 V (design review, R2). 11.5 uA/um is gm/ID ~ 5 and ft ~ 4 GHz in
* the gm/ID tables (pfet_01v8_lvt, L = 0.35: gm/ID 6 at 7.5 uA/um, ft 3.75 GHz), so its gate
* (~0.3 pF) hangs on g3, behind L2, not on d1.
xm3 d3 g3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=16 ad=20.88 as=23.49 pd=4.64 ps=23.22
* Md: 3 units of M4's unit (4 fingers of 8 um, L = 0.15, each with its own 124 ohm source
* resistor); M4 has 4 units, so I4 = 4/3 I(Md).
xmd1 d3 d3 sd1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrsd1 sd1 vss sky130_fd_pr__res_generic_po w=2 l=5
xmd2 d3 d3 sd2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrsd2 sd2 vss sky130_fd_pr__res_generic_po w=2 l=5
xmd3 d3 d3 sd3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xrsd3 sd3 vss sky130_fd_pr__res_generic_po w=2 l=5
* Rf: 5 kohm (res_high_po w=1 l=14): Rf/(1+A1) >> RL, so the loop gain stays below 1 (design
* review, R6) and Zt1 ~ RL. It carries ~30 uA DC from g3 to d3, counted in M2's sizing; the loop
* bench reads T(0) ~ -28 dB.
xrf d3 fb vss sky130_fd_pr__res_high_po w=1 l=14
.ends tia_cs1
