* tia_int: the cancellation loop's integrator, its mode pin and hold bias
.subckt tia_int out outref ibias dcc_en vc vdd vss

* mode pin: weak pull-up (~4 uA when driven low), then two inverters for en and enb
xmpu dcc_en vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p enb dcc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n enb dcc_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmi2p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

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

* out's low-pass before the integrator: 20 kohm into the pair's gate (~0.45 pF), corner ~18 MHz.
* Every ns of delay in the loop beyond vc lifts Zt between the crossover and 10 MHz, and 20 kohm
* keeps the load on out at 1 GHz light.
xrs out outf vss sky130_fd_pr__res_high_po w=0.35 l=20

* integrator tail: 2 x 1/128 of pb (w/l 0.5 against 64), ~2 uA; off in mode 0
xmtp ptg enb pb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtu ptg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1 ts ptg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 ts ptg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair: 80 um / 4 um in weak inversion at 1 uA, gm ~ 19 uS a side. Its offset is out - outref,
* so it is sized for ~0.9 mV of sigma. The wells sit at vdd: their body effect lifts the tail
* node, which keeps the pair saturated above the mirror diodes at ss_hot.
xmia na outref ts vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=1.16 ps=42.32
xmib nb outf ts vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=1.16 ps=42.32

* loads and the symmetric output: the outref side reaches vc through the pfet mirror, the out
* side directly, so out above outref raises vc. Each mirror node is a pole of the loop, and half
* the signal passes na and np, half nb. At 0.42 um wide the nfets (7 um) and pfets (6 um) stay in
* strong inversion with their poles near 10 MHz, and each mirror adds ~1 mV of offset sigma. The
* diodes at na and nb are two units on 1 uA against one unit at the outputs: the 2:1 ratio halves
* the pair's transconductance back to ~10 uS at vc and doubles gm at the two nodes that carry the
* pair's drain and its wiring.
xmna1 na na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna2 na na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn3 np na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn4 vc nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp3 np np vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp4 vc np vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ci: 16 pF at vc, to vss like Mc's source, so supply ripple does not reach Mc's gate. With
* ~10 uS at vc and Zt x Gm_c of 1-3, the loop crosses over at 75-280 kHz.
xci vc vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88

* hold switch: vc to vhold in mode 0, so that enabling starts from Mc at S + 160 uA
xmhn vc enb vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp vc en vhold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tia_int
