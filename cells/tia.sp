* tia: the core with its transformer
.subckt tia in out ibias vdd vss
xcore in out ibias rl d1 g3 g3 vdd vss tia_core
xtf rl d1 g3 tia_tf

* wires from the core's edge to the off-core transformer
cw_rl rl vss 20f
cw_d1 d1 vss 20f
cw_g3 g3 vss 20f
.ends tia
