* tia_dcc: DC photocurrent cancellation loop and reference output
.subckt tia_dcc in out outref ibias dcc_en vc vcm vdd vss

* mode pin: weak pull-up (~4 uA when driven low), then two inverters for en and enb
xmpu dcc_en vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p enb dcc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n enb dcc_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmi2p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Mc: 16 fingers of M2's 5 um / 0.3 um over Rc = 100 ohm (4 x 400 ohm). Up to 1.5 mA at about
* M2's current density; Rc drops ~0.15 V there, which leaves Mc 60 mV of VDS - Vdsat at ss, 1.7 V,
* 0 C with low resistors, and cuts Mc's noise at in to ~9 pA/rtHz.
xmc in vcm sc vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
xrc1 sc vss sky130_fd_pr__res_generic_po w=2 l=16
xrc2 sc vss sky130_fd_pr__res_generic_po w=2 l=16
xrc3 sc vss sky130_fd_pr__res_generic_po w=2 l=16
xrc4 sc vss sky130_fd_pr__res_generic_po w=2 l=16

* reference: one unit of the core's reference diode into a pfet diode of 16 x 4 um / 1 um
xmrb pb ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.86

* hold bias for mode 0: one finger of Mc over 16 x Rc at 1/16 of S + 160 uA (5 of pb's 16
* units, 31 uA), so that vhold makes Mc sink ~0.5 mA
xmph vhold pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
xmch vhold vhold sch vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=5.58 ps=5.58
xrch1 sch sch1 sky130_fd_pr__res_generic_po w=2 l=16
xrch2 sch1 sch2 sky130_fd_pr__res_generic_po w=2 l=16
xrch3 sch2 sch3 sky130_fd_pr__res_generic_po w=2 l=16
xrch4 sch3 vss sky130_fd_pr__res_generic_po w=2 l=16

* out's low-pass before the integrator: 30 kohm into 0.3 pF and the pair's gate, corner ~5 MHz
xrs out outf vss sky130_fd_pr__res_high_po w=0.35 l=30
xcs outf vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* integrator tail: 1/128 of pb (w/l 0.5 against 64), ~1 uA; off in mode 0
xmtp ptg enb pb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtu ptg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt ts ptg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair: 80 um / 4 um in weak inversion, gm ~ 13 uS a side. Its offset is out - outref, so it is
* sized for ~1.5 mV of sigma. The wells sit at vdd: their body effect lifts the tail node, which
* keeps the pair saturated above the mirror diodes at ss_hot.
xmia na outref ts vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=1.16 ps=42.32
xmib nb outf ts vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=1.16 ps=42.32

* loads and the symmetric output: long mirrors in strong inversion, so their mismatch refers to
* the input at a third of their own offset. The outref side reaches vc through the pfet mirror,
* the out side directly: out above outref raises vc.
xmna na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 np na vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 vc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 np np vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 vc np vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ci: 16 pF at vc, to vss like Mc's source, so supply ripple does not reach Mc's gate. With
* gm ~ 13 uS and Zt x Gm_c of 1-3, the loop crosses over at 60-280 kHz.
xci vc vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88

* hold switch: vc to vhold in mode 0, so that enabling starts from Mc at S + 160 uA
xmhn vc enb vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp vc en vhold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
.ends tia_dcc
