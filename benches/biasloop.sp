abbey-peak biasloop: loop gain of the replica bias loop by Tian's method, probe between vbr and vbno
.include benches/core_leaves.sp
.include benches/frontend.sp
* the core from its leaf blocks with vbno and vbr apart (tia_core joins them), in tia.sp's wiring
xdut in out outref ibias vbno vbr vc vc vdd 0 tia_leaves
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}
iph vdd in dc 160u

* Probe: vt from vbr (Msr's gate, the forward side) to vbno (the loop amplifier's output, the
* return side); it injects the voltage in the first run, it the current into vbr in the second.
vt vbr vbno dc 0 ac 0
it 0 vbr dc 0 ac 0
.control
set num_threads=1

* Inject voltage, then current, from 1 Hz so that the DC gain is on the grid
alter vt acmag=1
ac dec 50 1 10e9
alter vt acmag=0
alter it acmag=1
ac dec 50 1 10e9

* Combine the two runs
* Tv = -v(vbno)/v(vbr) under voltage injection; Ti = iy/ix under current injection, iy through vt
* into the vbno side and ix = 1 - iy into the vbr side; T = (Tv Ti - 1)/(Tv + Ti + 2).
* T(0) > 0 is negative feedback: vbr up draws more current through the replica's RL x 24, xr
* falls, the pair's diode side takes more of the tail and vbno falls. By hand at tt, from the
* operating point: the pair's gm (0.58 mS at 44 uA) into xmb's ro (~20 kohm, pfet_01v8_lvt at
* L = 0.35) beside xmnb's (~250 kohm) gives ~11, and Msr's gm (0.79 mS) into RL x 24 (8.1 kohm)
* ~6.4, so T(0) ~ +70 (37 dB; the bench reads 36.4 dB). The crossover is then near
* 0.58 mS x 6.4 / (2 pi Cc) ~ 0.15 GHz with Cc = 4 pF (the bench reads 0.13 GHz).
let tv = -ac1.v(vbno)/ac1.v(vbr)
let iy = ac2.i(vt)
let ti = iy/(1 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tdb = db(t)
let ph = cph(t)*180/pi
let f = real(ac1.frequency)
let n = length(f)
let loop_gain_dc_db = tdb[0]
let loop_phase_dc_deg = ph[0]
let loop_gain_max_db = vecmax(tdb)
echo "loop_gain_dc_db = $&loop_gain_dc_db"
echo "loop_phase_dc_deg = $&loop_phase_dc_deg"
echo "loop_gain_max_db = $&loop_gain_max_db"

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

* Read the margin there
* Where |T| < 1 at every frequency the loop cannot ring and the margin is 180 degrees. A DC loop
* gain of the wrong sign and above 1 latches, so it reads 0 degrees.
let tr0 = real(t[0])
if kc < 0
  let pm_deg = 180
  let fc_mhz = 0
else
  let fr = (0 - tdb[kc])/(tdb[kc + 1] - tdb[kc])
  let fc_mhz = exp(ln(f[kc]) + fr*(ln(f[kc + 1]) - ln(f[kc])))/1e6
  let phc = ph[kc] + fr*(ph[kc + 1] - ph[kc])
  let phw = phc - 360*floor((phc + 180)/360)
  let pm_deg = 180 - abs(phw)
end
if tr0 < 0
  if tmag[0] >= 1
    echo "biasloop: T(0) is negative, positive feedback at DC"
    let pm_deg = 0
  end
end
echo "loop_fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
