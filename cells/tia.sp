* tia: abbey-peak, the core with its transformer. fb is tied to g3 here, so Rf closes its loop.
* Wire estimates from the core's edge to the off-core transformer: 20 fF on each of rl, d1, g3.
.subckt tia in out ibias vdd vss
xcore in out ibias rl d1 g3 g3 vdd vss tia_core
xtf rl d1 g3 tia_tf
cw_rl rl vss 20f
cw_d1 d1 vss 20f
cw_g3 g3 vss 20f
.ends tia
