* tia_sink: Mc, the sink of the average photocurrent at in
.subckt tia_sink in vcm vss

* Mc: 16 fingers of M2's 5 um / 0.3 um over Rc = 100 ohm (4 x 400 ohm). Up to 1.5 mA at about
* M2's current density; Rc drops ~0.15 V there, which leaves Mc 60 mV of VDS - Vdsat at ss, 1.7 V,
* 0 C with low resistors, and cuts Mc's noise at in to ~9 pA/rtHz.
xmc in vcm sc vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
xrc1 sc vss sky130_fd_pr__res_generic_po w=2 l=16
xrc2 sc vss sky130_fd_pr__res_generic_po w=2 l=16
xrc3 sc vss sky130_fd_pr__res_generic_po w=2 l=16
xrc4 sc vss sky130_fd_pr__res_generic_po w=2 l=16
.ends tia_sink
