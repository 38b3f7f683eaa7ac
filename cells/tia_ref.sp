* tia_ref: outref, a replica of out's zero-signal level
.subckt tia_ref ibias outref vdd vss

* outref: Rd4's copy, 11 of its units in series on two units of the reference (200 uA, gate
* filtered like vbs), drops what Rd4 does at 22 x Iref. The loop so holds M4 8% under its 24 x
* Iref, which lifts out ~50 mV, so that a fall of 0.25 mA faster than the loop keeps out above
* 0.2 V at ss_cold.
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
xrr11 r10 rc vss sky130_fd_pr__res_high_po w=4 l=1.85

* Rd4 copy's source: two units of the reference's own 4/0.3 um, since the loop puts their
* mismatch on out's level. A longer copy of the same W/L carries ~60% more than the 0.3 um unit,
* and its ratio moves over the corners.
xmrc1 rc vbsr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmrc2 rc vbsr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58

* 5 pF from rc to vdd: 2.8 kohm and 5 pF filter the copies' own noise above ~11 MHz, and rc
* still follows vdd as d4 does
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
