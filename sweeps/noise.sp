abbey-peak noise sweep: input-referred noise density from 1 MHz to 20 GHz, written to noise.txt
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

* Integrate on the noise bench's grid first, as a check of the density below. Its last point is
* the 1.2 GHz end of the band.
noise v(out) iph lin 1191 10e6 1.2e9 1
setplot noise1
let irn_end_ghz = real(frequency[length(frequency) - 1])/1e9
echo "irn_end_ghz = $&irn_end_ghz"
setplot noise2
let irn_ua = inoise_total*1e6
echo "irn_ua = $&irn_ua"

* Write the density referred to the photocurrent (A/rtHz)
noise v(out) iph dec 50 1e6 20e9 1
setplot noise3
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
