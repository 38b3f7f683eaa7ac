* tia_cs1: shunt-feedback common-source stage
.subckt tia_cs1 g3 fb d3 vdd vss

* Rs3: 2 x 310 ohm in parallel = 155 ohm; the 1/8 replica in tia_bias is 4 such units in series
xrs3a vdd s3 sky130_fd_pr__res_generic_po w=2 l=12.5
xrs3b vdd s3 sky130_fd_pr__res_generic_po w=2 l=12.5

* M3: 8 x 18 um at the lvt minimum L, 0.8 mA, VSG ~ 0.6 V, gm/ID ~ 7, gm3*Rs3 ~ 0.9. Its
* square-law HD2 is the TIA's largest and grows with the overdrive, so M3 runs at less than half
* the current density it had at 1.8 mA and is degenerated harder. The width stays, because its
* ~0.25 pF gate sits on g3, behind L2, and sets the bandwidth.
xm3 d3 g3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=8 ad=20.88 as=26.1 pd=2.32 ps=38.9

* Md: diode load, one unit of M4's (4 x 6 um, L = 0.25, own 124 ohm source resistor); M4 has 3
* units, so I4 = 3 I(Md) whatever the resistors. L = 0.25 rather than 0.15: gm/gds ~ 45, so the
* mirror and CS2's gain do not sag with the fast process and low supply. Fingers of 6 um rather
* than 8 put less capacitance on d3 and run the mirror at a larger overdrive, for less noise.
xmd1 d3 d3 sd1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xrsd1 sd1 vss sky130_fd_pr__res_generic_po w=2 l=5

* Rf: 39 kohm, far above RL, so the loop gain stays near -40 dB and Zt1 ~ RL; its noise at g3
* is small against RL's
xrf d3 fb vss sky130_fd_pr__res_high_po w=1 l=120
.ends tia_cs1
