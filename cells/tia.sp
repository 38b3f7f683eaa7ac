* tia: the core with its transformer and the cancellation loop
.subckt tia in out outref ibias dcc_en vdd vss
xcore in out ibias rl d1 g3 g3 vdd vss tia_core
xtf rl d1 g3 tia_tf
xdcc in out outref ibias dcc_en vc vc vdd vss tia_dcc

* wires from the core's edge to the off-core transformer
cw_rl rl vss 20f
cw_d1 d1 vss 20f
cw_g3 g3 vss 20f

* wires from the core to tia_dcc: Mc's drain on in (14 um of met3, ~1.2 fF drawn, kept at 10 fF
* for its via stacks), the sense wire on out (104 um across the core on met5, ~9 fF to substrate
* and more over the core's met4 buses)
cw_mc in vss 10f
cw_sense out vss 15f
.ends tia
