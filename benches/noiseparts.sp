abbey-peak noiseparts: the largest input noise contributors, on the leaf schematics
.include benches/core_leaves.sp
.include benches/frontend.sp
xdut in out outref ibias vbno vbno vc vc vdd 0 tia_leaves
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}
iph vdd in dc 160u ac 1
.control
set num_threads=1
* Step 1 MHz so that the sweep, and the total, end exactly at 1.2 GHz.
noise v(out) iph lin 1191 10e6 1.2e9 1
setplot noise2
let irn_ua = inoise_total*1e6
echo "irn_schematic_ua = $&irn_ua"
* largest contributors, input-referred rms over the band in uA; repeated units counted once each
let n_m2 = inoise_total.m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8*1e6
let n_rfn = inoise_total_r.xdut.xcore.xbias.xrfn.rbody*1e6
let n_rl = sqrt(3)*sqrt(inoise_total_r.xdut.xcore.xcg.xrl1.rbody^2 + inoise_total_r.xdut.xcore.xcg.xrl1.rhead^2)*1e6
let n_m1 = inoise_total.m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8*1e6
let n_m3 = inoise_total.m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt*1e6
let n_md = inoise_total.m.xdut.xcore.xcs1.xmd1.msky130_fd_pr__nfet_01v8*1e6
let n_m4 = sqrt(3)*inoise_total.m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8*1e6
echo "irn_m2_ua = $&n_m2"
echo "irn_rfn_ua = $&n_rfn"
echo "irn_rl_ua = $&n_rl"
echo "irn_m1_ua = $&n_m1"
echo "irn_m3_ua = $&n_m3"
echo "irn_md_ua = $&n_md"
echo "irn_m4_ua = $&n_m4"

* the two sinks at the input, M2 and Mc with Rc (4 equal units), at 160 uA and at 1 mA
let n_mc = inoise_total.m.xdut.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8*1e6
let n_rc = 2*inoise_total_r.xdut.xdcc.xsink.xrc1.rsky130_fd_pr__res_generic_po*1e6
let n_sinks = sqrt(n_m2^2 + n_mc^2 + n_rc^2)
echo "irn_mc_ua = $&n_mc"
echo "irn_rc_ua = $&n_rc"
echo "irn_sinks_ua = $&n_sinks"
alter iph dc=1m
noise v(out) iph lin 1191 10e6 1.2e9 1
let n_m2_1ma = inoise_total.m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8*1e6
let n_mc_1ma = inoise_total.m.xdut.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8*1e6
let n_rc_1ma = 2*inoise_total_r.xdut.xdcc.xsink.xrc1.rsky130_fd_pr__res_generic_po*1e6
let n_sinks_1ma = sqrt(n_m2_1ma^2 + n_mc_1ma^2 + n_rc_1ma^2)
echo "irn_mc_1ma_ua = $&n_mc_1ma"
echo "irn_sinks_1ma_ua = $&n_sinks_1ma"
.endc
.end
