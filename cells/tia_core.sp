* tia_core: the drawn core of abbey-peak: bias, CG, shunt-feedback CS, second CS and follower.
* The transformer (tia_tf) stays outside; its nodes rl, d1, g3 are ports, and fb (Rf's far end)
* is a port of its own so that the loop bench can open the Rf loop between fb and g3. The replica
* bias loop closes here too: vbno (the loop amplifier's output) drives vbr (its replica sink's gate),
* which the biasloop bench opens.
* Estimated wire loads (until the core is drawn and extracted): 5 fF on short inner nets, 10 fF
* on the nets that cross between blocks.
.subckt tia_core in out ibias rl d1 g3 fb vdd vss
xbias ibias vbn vbs vcg vbno vbno vdd vss tia_bias
xcg in rl d1 vbn vcg vdd vss tia_cg
xcs1 g3 fb d3 vdd vss tia_cs1
xcs2 d3 d4 vdd vss tia_cs2
xsf d4 out vbs vdd vss tia_sf
cw_in in vss 10f
cw_d3 d3 vss 10f
cw_d4 d4 vss 10f
cw_out out vss 10f
cw_vbn vbn vss 5f
cw_vbs vbs vss 5f
cw_vcg vcg vss 5f
.ends tia_core
