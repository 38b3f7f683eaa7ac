abbey-peak refloop: loop gain of outref's voltage-to-current converter by Tian's method
.include cells/tia_ref.sp
xref ibias outref ga gp vdd 0 tia_ref
vdd vdd 0 {vdd}

* reference: 100 uA into a diode like tia_bias's
iref vdd ibias 100u
xmref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=4.58 ps=4.58
cloadref outref 0 100f

* Probe: vt from gp (the pass device's gate, forward side) to ga (the amplifier's output)
vt gp ga dc 0 ac 0
it 0 gp dc 0 ac 0
.control
set num_threads=1

* Inject voltage, then current, and combine the runs as dccloop does
alter vt acmag=1
ac dec 40 1 10e9
let tv = -v(ga)/v(gp)
set pv = $curplot
alter vt acmag=0
alter it acmag=1
ac dec 40 1 10e9
let iy = i(vt)
let ti = iy/(1 - iy)
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tmag = mag(t)
let tdb = db(t)
let ph = cph(t)*180/pi
let f = real(frequency)
let n = length(f)
let gdc = tdb[0]
echo "loop_gain_dc_db = $&gdc"

* Find the last fall of |T| through 1 and read the margin there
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
* The converter must regulate, so |T| below 1 everywhere reads 0 degrees
if kc < 0
  let pm = 0
  let fc = 0
  echo "refloop: |T| never falls through 1, the converter does not regulate"
else
  let fr = (0 - tdb[kc])/(tdb[kc + 1] - tdb[kc])
  let fc = exp(ln(f[kc]) + fr*(ln(f[kc + 1]) - ln(f[kc])))/1e6
  let phc = ph[kc] + fr*(ph[kc + 1] - ph[kc])
  let phw = phc - 360*floor((phc + 180)/360)
  let pm = 180 - abs(phw)
end
echo "fc_mhz = $&fc"
echo "pm_deg = $&pm"
.endc
.end
