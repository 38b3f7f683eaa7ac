abbey-peak ratio: bandwidth with the transformer over that with its inductors shorted
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
vdd vdd 0 {vdd}
* The product: tia with its transformer.
xdut in out outref ibias vdd vdd 0 tia
xfe in out outref ibias vdd frontend
iph vdd in dc 160u ac 1
* The same core, resistors and bias, with rl, d1 and g3 tied (both windings and their loss
* shorted), fb tied to g3 as in tia.sp, and the same three 20 fF wire estimates on the one node.
xsh ins outs ibiass n1 n1 n1 n1 vdd 0 tia_core
xdccs ins outs outrefs ibiass vdd vcs vcs vdd 0 tia_dcc
cws_rl n1 0 20f
cws_d1 n1 0 20f
cws_g3 n1 0 20f
xfes ins outs outrefs ibiass vdd frontend
iphs vdd ins dc 160u ac 1
.control
set num_threads=1
ac dec 100 1e7 20e9
* First fall through the 10 MHz value less 3 dB (the first grid point), for each output.
let f = real(frequency)
let n = length(f)
let bw = vector(2)
let j = 0
foreach o out outs
  let z = vdb($o)
  let lim = z[0] - 3
  let k = 0
  while z[k + 1] >= lim
    let k = k + 1
    if k >= n - 1
      echo "ratio: no -3 dB crossing for $o"
      quit 1
    end
  end
  let bw[j] = exp(ln(f[k]) + (lim - z[k])/(z[k + 1] - z[k])*(ln(f[k + 1]) - ln(f[k])))/1e9
  let j = j + 1
end
let bw_ghz = bw[0]
let bw_short_ghz = bw[1]
let bw_ratio = bw_ghz/bw_short_ghz
echo "bw_tf_ghz = $&bw_ghz"
echo "bw_short_ghz = $&bw_short_ghz"
echo "bw_ratio = $&bw_ratio"
.endc
.end
