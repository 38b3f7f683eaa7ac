* tia: the core with its transformer and the cancellation loop
.subckt tia in out outref ibias dcc_en vdd vss
xcore in out ibias rl d1 g3 g3 vdd vss tia_core
xtf rl d1 g3 tia_tf
xdcc in out outref ibias dcc_en vc vc vdd vss tia_dcc

* wires from the core's edge to the off-core transformer
cw_rl rl vss 20f
cw_d1 d1 vss 20f
cw_g3 g3 vss 20f

* wires from the core to tia_dcc: Mc's drain on in, the low-pass on out
cw_mc in vss 10f
cw_sense out vss 5f
.ends tia
