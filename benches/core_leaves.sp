* core_leaves: tia_core's wiring over the leaf schematics, with the bias loop's ports apart
.subckt core_leaves in out ibias rl d1 g3 fb vbno vbr vdd vss
xbias ibias vbn vbs vcg vbno vbr vdd vss tia_bias
xcg in rl d1 vbn vcg vdd vss tia_cg
xcs1 g3 fb d3 vdd vss tia_cs1
xcs2 d3 d4 vdd vss tia_cs2
xsf d4 out vbs vdd vss tia_sf

* the schematic's wire estimates: 10 fF on nets between blocks, 5 fF on bias nets
cw_in in vss 10f
cw_d3 d3 vss 10f
cw_d4 d4 vss 10f
cw_out out vss 10f
cw_vbn vbn vss 5f
cw_vbs vbs vss 5f
cw_vcg vcg vss 5f
.ends core_leaves

* dcc_leaves: tia_dcc's wiring over its leaf schematics
.subckt dcc_leaves in out outref ibias dcc_en vc vcm vdd vss
xint out outref ibias dcc_en vc vdd vss tia_int
xsink in vcm vss tia_sink
xref ibias outref vdd vss tia_ref
.ends dcc_leaves

* tia.sp's wiring around core_leaves: the transformer, fb on g3, the wires to the windings, dcc_leaves
.subckt tia_leaves in out outref ibias vbno vbr vc vcm vdd vss
xcore in out ibias rl d1 g3 g3 vbno vbr vdd vss core_leaves
xtf rl d1 g3 tia_tf
xdcc in out outref ibias vdd vc vcm vdd vss dcc_leaves
cw_rl rl vss 20f
cw_d1 d1 vss 20f
cw_g3 g3 vss 20f

* wires from the core to tia_dcc: Mc's drain on in, the low-pass on out
cw_mc in vss 10f
cw_sense out vss 15f
.ends tia_leaves
