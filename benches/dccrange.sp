abbey-peak dccrange: the TIA at the ends of the cancellation range, 25 uA and 1 mA average
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out outref ibias vdd vdd 0 tia
xfe in out outref ibias vdd frontend
vdd vdd 0 dc {vdd} ac 0
iph vdd in dc 160u ac 1 sin(160u 157.5u 200meg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Each end: the average, and the sine's peak (2 x the average pp at 25 uA, 315 uA pp at 1 mA)
compose averages values 25e-6 1e-3
compose peaks values 25e-6 157.5e-6
let j = 0
foreach point lo hi

  * Start each end from a fresh circuit: an operating point searched from the state that a
  * transient leaves lands on a false solution
  reset
  let iavg = averages[j]
  alter iph dc=$&iavg

  * Offset of the settled loop, no signal
  op
  let offset = (v(out) - v(outref))*1e3
  let out_level = v(out)
  echo "offset_mv_$point = $&offset"
  echo "out_v_$point = $&out_level"

  * Zt from 1 kHz, so that dccrange.py finds the low cut-off as well as the bandwidth
  ac dec 50 1e3 20e9
  let zt_ohm = mag(v(out))
  wrdata ac_{$point}.txt zt_ohm

  * Supply rejection at 1, 10 and 100 MHz, input-referred in uA per mV of vdd ripple: the
  * output's response to 1 V on vdd over Zt at the same frequency
  ac dec 1 1e6 100e6
  set pz = $curplot
  alter iph acmag=0
  alter vdd acmag=1
  ac dec 1 1e6 100e6
  let psr_out = mag(v(out))/mag({$pz}.v(out))*1e3
  let psr_diff = mag(v(out) - v(outref))/mag({$pz}.v(out))*1e3
  let psr_out_1 = psr_out[0]
  let psr_out_10 = psr_out[1]
  let psr_out_100 = psr_out[2]
  let psr_diff_1 = psr_diff[0]
  let psr_diff_10 = psr_diff[1]
  let psr_diff_100 = psr_diff[2]
  echo "psr_out_1mhz_ua_per_mv_$point = $&psr_out_1"
  echo "psr_out_10mhz_ua_per_mv_$point = $&psr_out_10"
  echo "psr_out_100mhz_ua_per_mv_$point = $&psr_out_100"
  echo "psr_diff_1mhz_ua_per_mv_$point = $&psr_diff_1"
  echo "psr_diff_10mhz_ua_per_mv_$point = $&psr_diff_10"
  echo "psr_diff_100mhz_ua_per_mv_$point = $&psr_diff_100"
  alter vdd acmag=0
  alter iph acmag=1

  * Input noise over the band, and outref's own noise over the same band
  noise v(out) iph lin 1191 10e6 1.2e9 1
  let irn = inoise_total*1e6
  let out_noise = onoise_total*1e3
  echo "irn_ua_$point = $&irn"
  echo "out_noise_mv_$point = $&out_noise"
  noise v(outref) iph lin 1191 10e6 1.2e9 1
  let ref_noise = onoise_total*1e3
  echo "outref_noise_mv_$point = $&ref_noise"

  * Short THD: 5 ns, then the 8 periods that dccrange.py transforms
  let iavg = averages[j]
  let ipk = peaks[j]
  alter @iph[sin] = [ $&iavg $&ipk 200e6 ]
  tran 5p 45n 0 5p
  linearize v(out)
  wrdata thd_{$point}.txt v(out)
  let j = j + 1
end
.endc
.end
