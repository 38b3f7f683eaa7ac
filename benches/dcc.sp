abbey-peak dcc: the largest sink current of tia_dcc alone, the integrator at its rail
.include cells/tia_dcc.sp
xdcc in out outref ibias vdd vc vc vdd 0 tia_dcc
vdd vdd 0 {vdd}

* reference: 100 uA into a diode like tia_bias's, since tia_dcc has only gates on ibias
iref vdd ibias 100u
xmref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58

* in at its lowest level, out 20 mV above outref by a source that follows it
vin in 0 dc 0.45
eout out ofs outref 0 1
vofs ofs 0 dc 20m
cloadref outref 0 100f
.control
set num_threads=1
op
let sink_ma = -i(vin)*1e3
let vc_v = v(vc)
let outref_v = v(outref)
echo "sink_ma = $&sink_ma"
echo "vc_v = $&vc_v"
echo "outref_v = $&outref_v"
.endc
.end
