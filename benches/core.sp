abbey-peak core: 10 MHz transimpedance of the drawn core alone
.include cells/tia_core.sp
.include benches/frontend.sp
* At 10 MHz the off-core transformer is a short, so rl, d1 and g3 are one node, with fb on g3.
xdut in out ibias tf tf tf tf vdd 0 tia_core
* no outref on the core alone
xfe in out 0 ibias vdd frontend
vdd vdd 0 {vdd}
iph vdd in dc 160u ac 1
* tia_dcc's Mc in mode 0 (its standing share and the 160 uA), which the core alone leaves out
imc in 0 dc 400u
.control
set num_threads=1
op
let out_v = v(out)
echo "out_v = $&out_v"
ac lin 1 10e6 10e6
let zt_dbohm = vdb(out)
echo "zt_dbohm = $&zt_dbohm"
.endc
.end
