abbey-peak loop: loop gain of the Rf shunt-feedback loop by Tian's method, probe between fb and g3
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include benches/frontend.sp
* The core with fb and g3 apart, the transformer and the wire estimates of tia.sp (design review,
* R7): L2's resonance with M3's gate is inside the loop that the probe sees.
xcore in out ibias rl d1 g3 fb vdd 0 tia_core
xdcc in out outref ibias vdd vc vc vdd 0 tia_dcc
xtf rl d1 g3 tia_tf
cw_rl rl 0 20f
cw_d1 d1 0 20f
cw_g3 g3 0 20f
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}
iph vdd in dc 160u
* Probe: vt from g3 (M3's gate, the forward side) to fb (Rf's end, the return side) carries Rf's
* DC current; it injects the voltage in the first run, it the current into g3 in the second.
vt g3 fb dc 0 ac 0
it 0 g3 dc 0 ac 0
.control
set num_threads=1
alter vt acmag=1
ac dec 50 1e6 20e9
alter vt acmag=0
alter it acmag=1
ac dec 50 1e6 20e9
* Tv = -v(fb)/v(g3) under voltage injection; Ti = iy/ix under current injection, iy through vt
* into the fb side and ix = 1 - iy into the g3 side; T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's
* double injection, which Tian's probe computes). T(0) > 0: the loop is negative feedback.
let tv = -ac1.v(fb)/ac1.v(g3)
let iy = ac2.i(vt)
let ti = iy/(1 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tdb = db(t)
let f = real(ac1.frequency)
let n = length(f)
let loop_gain_dc_db = tdb[0]
let loop_gain_max_db = vecmax(tdb)
echo "loop_gain_dc_db = $&loop_gain_dc_db"
echo "loop_gain_max_db = $&loop_gain_max_db"
* The last fall of |T| through 1; where |T| < 1 at every frequency the loop cannot ring and the
* margin is 180 degrees (design review, R6).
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
if kc < 0
  let pm_deg = 180
  let fc_ghz = 0
else
  let fr = (0 - tdb[kc])/(tdb[kc + 1] - tdb[kc])
  let fc_ghz = exp(ln(f[kc]) + fr*(ln(f[kc + 1]) - ln(f[kc])))/1e9
  let ph = cph(t)*180/pi
  let phc = ph[kc] + fr*(ph[kc + 1] - ph[kc])
  let phw = phc - 360*floor((phc + 180)/360)
  let pm_deg = 180 - abs(phw)
end
echo "loop_fc_ghz = $&fc_ghz"
echo "pm_deg = $&pm_deg"
.endc
.end
