* tia_core: the drawn core of abbey-peak: bias, CG, shunt-feedback CS, second CS and follower.
* The transformer (tia_tf) stays outside; its nodes rl, d1, g3 are ports, and fb (Rf's far end)
* is a port of its own so that the loop bench can open the Rf loop between fb and g3.
* Its wire loads come from the extracted layout (layout/tia_core.py), so none are estimated here.
.subckt tia_core in out ibias rl d1 g3 fb vdd vss
xbias ibias vbn vbs vcg vdd vss tia_bias
xcg in rl d1 vbn vcg vdd vss tia_cg
xcs1 g3 fb d3 vdd vss tia_cs1
xcs2 d3 d4 vdd vss tia_cs2
xsf d4 out vbs vdd vss tia_sf
.ends tia_core
