abbey-peak power: supply from a ramp (0 to vdd in 1 us), and the start-up it shows
.include cells/tia_core.sp
.include cells/tia_dcc.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out outref ibias vdd vdd 0 tia
xfe in out outref ibias vdd frontend
* The supply ramps from 0 at t = 0 to vdd at 1 us; its dc value serves the operating point.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iph vdd in dc 160u
.control
set num_threads=1
* The working state: ngspice's operating point at the full supply.
op
let w_vbn = v(xdut.xcore.vbn)
let w_d1 = v(xdut.d1)
let w_out = v(out)
let w_vc = v(xdut.vc)
let w_idd = -i(vdd)
set w_vbn = "$&w_vbn"
set w_d1 = "$&w_d1"
set w_out = "$&w_out"
set w_vc = "$&w_vc"
set w_idd = "$&w_idd"
* The ramp, then 99 us to settle: the bias loop and the vbn filter take a few us, the
* cancellation loop (crossover down to ~40 kHz) some 30 us. Settled values are the means over the
* last 5 us.
* p_mw counts all that the supply gives: the core, tia_dcc, the 100 uA reference and the 160 uA
* photocurrent.
tran 20n 100u
linearize v(vdd) v(xdut.xcore.vbn) v(xdut.d1) v(out) v(xdut.vc) i(vdd)
let n = length(time)
let k = n - 250
let vbn_ramp_v = mean(v(xdut.xcore.vbn)[k,n-1])
let d1_ramp_v = mean(v(xdut.d1)[k,n-1])
let out_ramp_v = mean(v(out)[k,n-1])
let vc_ramp_v = mean(v(xdut.vc)[k,n-1])
let s_idd = -mean(i(vdd)[k,n-1])
let s_vdd = mean(v(vdd)[k,n-1])
let p_mw = s_vdd*s_idd*1e3
echo "p_mw = $&p_mw"
* Start-up: each settled value against the working state, in percent; the largest is the figure.
let e = vector(5)
let e[0] = abs(vbn_ramp_v/$w_vbn - 1)*100
let e[1] = abs(d1_ramp_v/$w_d1 - 1)*100
let e[2] = abs(out_ramp_v/$w_out - 1)*100
let e[3] = abs(s_idd/$w_idd - 1)*100
let e[4] = abs(vc_ramp_v/$w_vc - 1)*100
let idd_ramp_ma = s_idd*1e3
let idd_op_ma = $w_idd*1e3
echo "vbn_op_v = $w_vbn"
echo "vbn_ramp_v = $&vbn_ramp_v"
echo "d1_op_v = $w_d1"
echo "d1_ramp_v = $&d1_ramp_v"
echo "out_op_v = $w_out"
echo "out_ramp_v = $&out_ramp_v"
echo "vc_op_v = $w_vc"
echo "vc_ramp_v = $&vc_ramp_v"
echo "idd_op_ma = $&idd_op_ma"
echo "idd_ramp_ma = $&idd_ramp_ma"
let startup_err_pct = vecmax(e)
echo "startup_err_pct = $&startup_err_pct"
.endc
.end
