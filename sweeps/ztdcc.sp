abbey-peak ztdcc sweep: transimpedance from 1 kHz to 5 GHz with the loop running, at 25 uA, 160 uA and 1 mA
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
set wr_singlescale
set wr_vecnames
option numdgt=9

* Averages and counter, made before the first analysis
compose averages values 25e-6 160e-6 1e-3
let j = 0
foreach point 25u 160u 1m

  * Start each average from a fresh circuit, so that its operating point is not searched from
  * the previous one
  reset
  let iavg = averages[j]
  alter iph dc=$&iavg

  * End at 5.0119 GHz, just above 10^9.7 Hz. ngspice stretches its decade grid to end on the
  * stop frequency, and this stop keeps 10 MHz and 100 kHz on the grid.
  ac dec 50 1e3 5.0119e9

  * Write Zt in dBohm (1 A ac in)
  let zt_dbohm = vdb(out)
  wrdata zt_{$point}.txt zt_dbohm
  let f = real(frequency)
  let n = length(f)

  * Find 10 MHz on the grid, the low-frequency Zt
  let k0 = 0
  while f[k0] < 10e6*0.9999
    let k0 = k0 + 1
  end
  let zt10 = zt_dbohm[k0]
  echo "zt_dbohm_$point = $&zt10"

  * Walk down from 10 MHz to the low cut-off, keeping the largest Zt on the way
  let k = k0
  let zflat = zt10
  while k > 0
    if zt_dbohm[k - 1] < zt10 - 3
      break
    end
    let k = k - 1
    if zt_dbohm[k] > zflat
      let zflat = zt_dbohm[k]
    end
  end
  if k = 0
    echo "ztdcc: Zt does not fall 3 dB below its 10 MHz value by 1 kHz at $point A"
  else
    let fr = (zt10 - 3 - zt_dbohm[k - 1])/(zt_dbohm[k] - zt_dbohm[k - 1])
    let fl = exp(ln(f[k - 1]) + fr*(ln(f[k]) - ln(f[k - 1])))/1e3
    let flat = zflat - zt10
    echo "fl_khz_$point = $&fl"
    echo "flatness_db_$point = $&flat"
  end

  * Walk up from 10 MHz to the first fall 3 dB below it. Peaking counts the largest Zt from
  * 100 kHz up to that fall, as the ac and dccrange benches read it.
  let kp = 0
  while f[kp] < 100e3*0.9999
    let kp = kp + 1
  end
  let zpeak = zt_dbohm[kp]
  let k = kp
  while k < n - 1
    if k >= k0
      if zt_dbohm[k + 1] < zt10 - 3
        break
      end
    end
    let k = k + 1
    if zt_dbohm[k] > zpeak
      let zpeak = zt_dbohm[k]
    end
  end
  if k >= n - 1
    echo "ztdcc: Zt does not fall 3 dB below its 10 MHz value by 5 GHz at $point A"
  else
    let fr = (zt10 - 3 - zt_dbohm[k])/(zt_dbohm[k + 1] - zt_dbohm[k])
    let bw = exp(ln(f[k]) + fr*(ln(f[k + 1]) - ln(f[k])))/1e9
    let peak = zpeak - zt10
    echo "bw_ghz_$point = $&bw"
    echo "peak_db_$point = $&peak"
  end
  let j = j + 1
end
.endc
.end
