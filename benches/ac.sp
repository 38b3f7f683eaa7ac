abbey-peak ac: transimpedance, bandwidth, peaking, DC levels and saturation margins
.include cells/tia_core.sp
.include cells/tia.sp
xdut in out ibias vdd 0 tia
vdd vdd 0 {vdd}
* 100 uA bench reference into ibias.
iref vdd ibias 100u
* Photodiode: 160 uA average into in (anode at in, cathode at vdd), 250 fF; pad 100 fF; load 100 fF.
iph vdd in dc 160u ac 1
cpd in vdd 250f
cpad in 0 100f
cload out 0 100f
.control
set num_threads=1
op
let vd1 = v(xdut.d1)
let vin = v(in)
let vd3 = v(xdut.xcore.d3)
let vd4 = v(xdut.xcore.d4)
let vout = v(out)
let vbn = v(xdut.xcore.vbn)
let vcg = v(xdut.xcore.vcg)
let ivdd = -i(vdd)*1e3
echo "d1_v = $&vd1"
echo "in_v = $&vin"
echo "d3_v = $&vd3"
echo "d4_v = $&vd4"
echo "out_v = $&vout"
echo "vbn_v = $&vbn"
echo "vcg_v = $&vcg"
echo "idd_ma = $&ivdd"
ac dec 50 1e6 20e9
let ztdb = vdb(out)
meas ac zt_dbohm find ztdb at=10e6
let lim = zt_dbohm - 3
meas ac bw_hz when ztdb=lim fall=1
meas ac zt_max max ztdb from=10e6 to=bw_hz
let bw_ghz = bw_hz/1e9
let peak_db = zt_max - zt_dbohm
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peak_db = $&peak_db"
.endc
.end
