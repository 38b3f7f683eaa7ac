abbey-peak zt sweep: transimpedance from 1 MHz to 20 GHz, written to zt.txt
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out outref ibias vdd vdd 0 tia
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}
iph vdd in dc 160u ac 1
.control
set num_threads=1
ac dec 50 1e6 20e9

* Write Zt in dBohm (1 A ac in)
let zt_dbohm = vdb(out)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata zt.txt zt_dbohm
let zt_10mhz_dbohm = zt_dbohm[50]
echo "zt_10mhz_dbohm = $&zt_10mhz_dbohm"
.endc
.end
