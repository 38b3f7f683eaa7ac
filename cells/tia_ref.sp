* tia_ref: outref, a replica of out's zero-signal level
.subckt tia_ref ibias outref ga gp vdd vss

* outref: Rd4's copy, 11 of its units in series, carries vbsr / 17 units of the same resistor
* (~200 uA at tt), so its drop is 11/17 of the reference diode's gate voltage. A mirror copy
* moves 6.6%/mV with the diode's threshold; this current moves 0.11%/mV.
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

* V-to-I: an nfet pair (tail one 4/1.2 um unit on vbsr, pfet_01v8_lvt mirror load) forces vbsr
* onto sv through the lvt pass device xmp; 2 pF at ga is the dominant pole. ga (the amplifier)
* and gp (the pass gate) are one net in tia_dcc, apart here for the refloop bench's probe.
xmp rc gp sv vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=25.52 pd=2.32 ps=45.8
xrv1 sv sv1 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv2 sv1 sv2 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv3 sv2 sv3 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv4 sv3 sv4 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv5 sv4 sv5 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv6 sv5 sv6 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv7 sv6 sv7 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv8 sv7 sv8 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv9 sv8 sv9 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv10 sv9 sv10 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv11 sv10 sv11 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv12 sv11 sv12 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv13 sv12 sv13 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv14 sv13 sv14 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv15 sv14 sv15 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv16 sv15 sv16 vss sky130_fd_pr__res_high_po w=4 l=1.85
xrv17 sv16 vss vss sky130_fd_pr__res_high_po w=4 l=1.85
xmta ta vbsr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmia pa vbsr ta vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xmib ga sv ta vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xmpa pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xmpb ga pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xcg ga vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* 5 pF from rc to vdd: 2.8 kohm and 5 pF filter the copies' own noise above ~11 MHz, and rc
* still follows vdd as d4 does
xcrc rc vdd sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* follower copy at 1/5: 8 of M5's 40 fingers, and 1/5 of M6 (8.8 um against 11 x 4 um) on a
* gate filtered like vbs
xm5r vdd rc outref vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=15.16
xm6r outref vbsr vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.3 nf=2 ad=1.28 as=2.55 pd=1.16 ps=9.96

* 2 pF on outref: with the copy's ~2 mS it rolls the follower's own noise off above ~150 MHz
xcor outref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrfr ibias vbsr vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfr vbsr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends tia_ref
