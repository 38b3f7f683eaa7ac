abbey-peak dccloop: the DC cancellation loop's gain by Tian's method, probe at vc, and its flatness
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include benches/frontend.sp
* tia.sp's wiring with tia_dcc's vc (the integrator's output) and vcm (Mc's gate) apart
xcore in out ibias rl d1 g3 g3 vdd 0 tia_core
xtf rl d1 g3 tia_tf
xdcc in out outref ibias vdd vc vcm vdd 0 tia_dcc
cw_rl rl 0 20f
cw_d1 d1 0 20f
cw_g3 g3 0 20f
cw_mc in 0 10f
cw_sense out 0 15f
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}
iph vdd in dc 160u ac 0

* Probe: vt from vcm (Mc's gate, the forward side) to vc (the integrator, the return side); it
* injects the voltage in the first run of each pair, it the current into vcm in the second.
vt vcm vc dc 0 ac 0
it 0 vcm dc 0 ac 0
.control
set num_threads=1
let pm_all = vector(3)
let fc_all = vector(3)
let flat_all = vector(3)
let lost = 0
let j = 0
foreach iavg 25u 160u 1m
  alter iph dc=$iavg

  * Inject voltage, then current
  alter it acmag=0
  alter vt acmag=1
  ac dec 40 1 1e9
  let tv = -v(vc)/v(vcm)
  set pv = $curplot
  alter vt acmag=0
  alter it acmag=1
  ac dec 40 1 1e9

  * Combine the two runs: T = (Tv Ti - 1)/(Tv + Ti + 2), Ti = iy/(1 - iy), iy through vt
  * into the vc side. T(0) > 0 is negative feedback: vcm up, Mc sinks more, M1 takes more
  * current, out falls and so does vc.
  let iy = i(vt)
  let ti = iy/(1 - iy)
  let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tmag = mag(t)
  let tdb = db(t)
  let ph = cph(t)*180/pi
  let f = real(frequency)
  let n = length(f)
  let gdc = tdb[0]
  echo "loop_gain_dc_db_$iavg = $&gdc"

  * Find the last fall of |T| through 1
  let k = n - 2
  let kc = -1
  while k >= 0
    if tmag[k] >= 1
      if tmag[k + 1] < 1
        let kc = k
        break
      end
    end
    let k = k - 1
  end

  * Read the margin there. The loop must hold the working point, so |T(0)| < 1 (a loop that has
  * latched with Mc at a rail) reads 0 degrees, as does positive feedback at DC.
  if kc < 0
    let pm = 0
    let fc = 0
    echo "dccloop: |T| never falls through 1 at $iavg A, the loop does not hold the working point"
  else
    let fr = (0 - tdb[kc])/(tdb[kc + 1] - tdb[kc])
    let fc = exp(ln(f[kc]) + fr*(ln(f[kc + 1]) - ln(f[kc])))/1e3
    let phc = ph[kc] + fr*(ph[kc + 1] - ph[kc])
    let phw = phc - 360*floor((phc + 180)/360)
    let pm = 180 - abs(phw)
  end
  if real(t[0]) < 0
    if tmag[0] >= 1
      echo "dccloop: T(0) is negative at $iavg A, positive feedback at DC"
      let pm = 0
    end
  end
  let pm_all[j] = pm
  let fc_all[j] = fc
  echo "pm_deg_$iavg = $&pm"
  echo "fc_khz_$iavg = $&fc"

  * Close the loop (probe sources at zero) and drive the photocurrent
  alter it acmag=0
  alter iph acmag=1
  ac dec 50 1e3 10e6
  let zdb = vdb(out)
  let f = real(frequency)
  let n = length(f)
  let zt10 = zdb[n - 1]

  * Walk down from 10 MHz to the low cut-off, keeping the largest Zt on the way
  let k = n - 1
  let zmax = zt10
  while k > 0
    if zdb[k - 1] < zt10 - 3
      break
    end
    let k = k - 1
    if zdb[k] > zmax
      let zmax = zdb[k]
    end
  end
  * A loop that has latched has no low cut-off: leave the flatness unprinted, so that its row
  * fails as not measured while pm_deg still reads the latch
  if k = 0
    echo "dccloop: Zt does not fall 3 dB below its 10 MHz value by 1 kHz at $iavg A"
    let lost = 1
  else
    let fr = (zt10 - 3 - zdb[k - 1])/(zdb[k] - zdb[k - 1])
    let fl = exp(ln(f[k - 1]) + fr*(ln(f[k]) - ln(f[k - 1])))/1e3
    let flat = zmax - zt10
    let flat_all[j] = flat
    echo "fl_khz_$iavg = $&fl"
    echo "flatness_db_$iavg = $&flat"
  end
  alter iph acmag=0
  let j = j + 1
end
let pm_deg = vecmin(pm_all)
let flatness_db = vecmax(flat_all)
echo "pm_deg = $&pm_deg"
if lost = 0
  echo "flatness_db = $&flatness_db"
end
.endc
.end
