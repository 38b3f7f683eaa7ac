abbey-peak noise: input-referred noise over 10 MHz to 1.2 GHz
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
* Step 1 MHz so that the sweep, and the total, end exactly at 1.2 GHz.
noise v(out) iph lin 1191 10e6 1.2e9 1
setplot noise2
let irn_ua = inoise_total*1e6
let onoise_uv = onoise_total*1e6
echo "irn_ua = $&irn_ua"
echo "onoise_uv = $&onoise_uv"
.endc
.end
