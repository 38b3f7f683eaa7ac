* tia_ref: outref, a replica of out's zero-signal level
.subckt tia_ref ibias outref vdd vss

* outref: Rd4's copy, 22 of its units in series on one reference unit (100 uA, gate filtered
* like vbs), drops what Rd4 does at 22 x Iref. The loop so holds M4 8% under its 24 x Iref, which
* lifts out ~50 mV, so that a fall of 0.25 mA faster than the loop keeps out above 0.2 V at ss_cold.
xrr1 vdd r1 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr8 r7 r8 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr9 r8 r9 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr10 r9 r10 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr11 r10 r11 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr12 r11 r12 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr13 r12 r13 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr14 r13 r14 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr15 r14 r15 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr16 r15 r16 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr17 r16 r17 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr18 r17 r18 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr19 r18 r19 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr20 r19 r20 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr21 r20 r21 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrr22 r21 rc vss sky130_fd_pr__res_high_po w=4 l=1.85
xmrc rc vbsr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58

* 5 pF from rc to vdd: 5.6 kohm and 5 pF filter the copy's own noise above ~6 MHz, and rc still
* follows vdd as d4 does
xcrc rc vdd sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* follower copy at 1/10: 4 of M5's 40 fingers, and 1/10 of M6 (4.4 um against 11 x 4 um) on a
* gate filtered like vbs
xm5r vdd rc outref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.16
xm6r outref vbsr vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.3 ad=1.28 as=1.28 pd=4.98 ps=4.98

* 2 pF on outref: with the copy's ~2 mS it rolls the follower's own noise off above ~150 MHz
xcor outref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrfr ibias vbsr vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfr vbsr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends tia_ref
