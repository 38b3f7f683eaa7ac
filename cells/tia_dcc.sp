* tia_dcc: DC photocurrent cancellation loop and reference output
.subckt tia_dcc in out outref ibias dcc_en vc vcm vdd vss
xint out outref ibias dcc_en vc vdd vss tia_int
xsink in vcm vss tia_sink
xref ibias outref vdd vss tia_ref
.ends tia_dcc
