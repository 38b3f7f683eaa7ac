abbey-peak ac: transimpedance, bandwidth, peaking, stage gains and DC levels
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out outref ibias den vdd 0 tia
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}
ven den 0 {vdd}
iph vdd in dc 160u ac 1
.control
set num_threads=1
* vectors of both modes, made before the first analysis so that every plot sees them
let zt_all = vector(2)
let bw_all = vector(2)
let peak_all = vector(2)
let j = 0
op
* levels of the DC plan and the supply current, reference included
let d1_v = v(xdut.d1)
let in_v = v(in)
let d3_v = v(xdut.xcore.d3)
let d4_v = v(xdut.xcore.d4)
let out_v = v(out)
let out_mv = v(out)*1e3
let vbn_v = v(xdut.xcore.vbn)
let idd_ma = -i(vdd)*1e3
echo "d1_v = $&d1_v"
echo "in_v = $&in_v"
echo "d3_v = $&d3_v"
echo "d4_v = $&d4_v"
echo "out_v = $&out_v"
echo "out_mv = $&out_mv"
echo "vbn_v = $&vbn_v"
echo "idd_ma = $&idd_ma"
* Zt with the loop running, then in mode 0 (dcc_en low, Mc held at S + 160 uA), which must keep
* the transimpedance, bandwidth and peaking of the first release
foreach mode run hold
  if j > 0
    alter ven dc=0
  end
  ac dec 50 1e5 20e9

  * Zt from the one output vector: at 10 MHz (a grid point), the first fall through Zt - 3 dB
  * (interpolated in log frequency), and the largest value from 100 kHz up to that crossing, so
  * that a bump left by the cancellation loop below 10 MHz counts as peaking.
  let f = real(frequency)
  let zdb = vdb(out)
  let n = length(f)
  let k0 = 0
  let zmax = zdb[0]
  while f[k0] < 10e6*0.9999
    let k0 = k0 + 1
    if zdb[k0] > zmax
      let zmax = zdb[k0]
    end
  end
  let zt0 = zdb[k0]

  * Stage gains at 10 MHz with the loop running: d1 in ohm (1 A ac), then CS1, CS2 and the
  * follower
  if j = 0
    let zt1_ohm = mag(v(xdut.d1))[k0]
    let a_cs1 = mag(v(xdut.xcore.d3)/v(xdut.g3))[k0]
    let a_cs2 = mag(v(xdut.xcore.d4)/v(xdut.xcore.d3))[k0]
    let a_sf = mag(v(out)/v(xdut.xcore.d4))[k0]
    echo "zt1_ohm = $&zt1_ohm"
    echo "a_cs1 = $&a_cs1"
    echo "a_cs2 = $&a_cs2"
    echo "a_sf = $&a_sf"

    * Group delay of Zt over 100 MHz to 1.2 GHz, from the phase between neighbouring points
    let ph = cph(v(out))
    let k = k0
    while f[k] < 100e6*0.9999
      let k = k + 1
    end
    let gd = -(ph[k + 1] - ph[k])/(2*pi*(f[k + 1] - f[k]))
    let gd_min = gd
    let gd_max = gd
    while f[k + 1] < 1.2e9
      let k = k + 1
      let gd = -(ph[k + 1] - ph[k])/(2*pi*(f[k + 1] - f[k]))
      if gd < gd_min
        let gd_min = gd
      end
      if gd > gd_max
        let gd_max = gd
      end
    end
    let gd_var_ps = (gd_max - gd_min)*1e12
    let gd_ps = gd_min*1e12
    echo "gd_min_ps = $&gd_ps"
    echo "gd_var_ps = $&gd_var_ps"
  end
  let lim = zt0 - 3
  let k = k0
  while k < n - 1
    if zdb[k + 1] < lim
      break
    end
    let k = k + 1
    if zdb[k] > zmax
      let zmax = zdb[k]
    end
  end
  if k >= n - 1
    echo "ac: no -3 dB crossing below 20 GHz in mode $mode"
    quit 1
  end
  let fr = (lim - zdb[k])/(zdb[k + 1] - zdb[k])
  let zt_all[j] = zt0
  let bw_all[j] = exp(ln(f[k]) + fr*(ln(f[k + 1]) - ln(f[k])))/1e9
  let peak_all[j] = zmax - zt0
  let j = j + 1
end
let zt_dbohm = zt_all[0]
let bw_ghz = bw_all[0]
let peak_db = peak_all[0]
let zt_hold_dbohm = zt_all[1]
let bw_hold_ghz = bw_all[1]
let peak_hold_db = peak_all[1]
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peak_db = $&peak_db"
echo "zt_hold_dbohm = $&zt_hold_dbohm"
echo "bw_hold_ghz = $&bw_hold_ghz"
echo "peak_hold_db = $&peak_hold_db"
.endc
.end
