* tia_core: the drawn core: bias, CG, shunt-feedback CS, second CS and follower
.subckt tia_core in out ibias rl d1 g3 fb vdd vss
xbias ibias vbn vbs vcg vbno vbno vdd vss tia_bias
xcg in rl d1 vbn vcg vdd vss tia_cg
xcs1 g3 fb d3 vdd vss tia_cs1
xcs2 d3 d4 vdd vss tia_cs2
xsf d4 out vbs vdd vss tia_sf
.ends tia_core
