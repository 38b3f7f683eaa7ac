abbey-peak margins: VDS - Vdsat of the core's devices, on the leaf schematics
.include benches/core_leaves.sp
.include benches/frontend.sp
xdut in out outref ibias vbno vbno vc vc vdd 0 tia_leaves
xfe in out outref ibias vdd frontend
vdd vdd 0 {vdd}
iph vdd in dc 160u

* A second copy for the levels of the data bits, which the slow cancellation loop does not
* follow: its Mc gate is held by vhold at the first copy's settled vc.
xbit inb outb outrefb ibiasb vbnob vbnob vcb vcmb vdd 0 tia_leaves
xfeb inb outb outrefb ibiasb vdd frontend
iphb vdd inb dc 160u
vhold vcmb 0 dc 0.8
.control
set num_threads=1
op
* VDS - Vdsat of each signal-path device, the first of repeated units (magnitudes for pfets)
let s_m1 = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let s_m2 = @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let s_m3 = @m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let s_m4 = @m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8[vdsat]
let s_m5 = @m.xdut.xcore.xsf.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xsf.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let s_m6 = @m.xdut.xcore.xsf.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsf.xm6.msky130_fd_pr__nfet_01v8[vdsat]
echo "sat_m1_v = $&s_m1"
echo "sat_m2_v = $&s_m2"
echo "sat_m3_v = $&s_m3"
echo "sat_m4_v = $&s_m4"
echo "sat_m5_v = $&s_m5"
echo "sat_m6_v = $&s_m6"
let s_all = vector(6)
let s_all[0] = s_m1
let s_all[1] = s_m2
let s_all[2] = s_m3
let s_all[3] = s_m4
let s_all[4] = s_m5
let s_all[5] = s_m6
let sat_min_v = vecmin(s_all)
echo "sat_min_v = $&sat_min_v"
* bias devices that must saturate: loop amplifier tail and output side, replicas, pfet mirror
let b_tail = @m.xdut.xcore.xbias.xmpt.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbias.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
let b_ob = @m.xdut.xcore.xbias.xmb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xbias.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let b_op = @m.xdut.xcore.xbias.xmnb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
let b_sr = @m.xdut.xcore.xbias.xmsr.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xmsr.msky130_fd_pr__nfet_01v8[vdsat]
let b_1r = @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[vdsat]
let b_p1 = @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let b_all = vector(6)
let b_all[0] = b_tail
let b_all[1] = b_ob
let b_all[2] = b_op
let b_all[3] = b_sr
let b_all[4] = b_1r
let b_all[5] = b_p1
let sat_bias_min_v = vecmin(b_all)
echo "sat_bias_min_v = $&sat_bias_min_v"
* M1 and M2 at the levels of the PRBS bits, 2.5 uA and 317.5 uA on 160 uA of average
let vc_held = v(vc)
alter vhold dc=$&vc_held
alter iphb dc=2.5u
op
let m1_lo = @m.xbit.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xbit.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_lo = @m.xbit.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xbit.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let mc_lo = @m.xbit.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xbit.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "sat_m1_iph_lo_v = $&m1_lo"
echo "sat_m2_iph_lo_v = $&m2_lo"
echo "sat_mc_iph_lo_v = $&mc_lo"
alter iphb dc=317.5u
op
let m1_hi = @m.xbit.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xbit.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_hi = @m.xbit.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xbit.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let mc_hi = @m.xbit.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xbit.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[vdsat]
echo "sat_m1_iph_hi_v = $&m1_hi"
echo "sat_m2_iph_hi_v = $&m2_hi"
echo "sat_mc_iph_hi_v = $&mc_hi"

* Mc at the ends of the cancellation range, loop on: 1 mA + S is the least headroom, 25 uA + S
* the least current
alter iph dc=1m
op
let mc_1ma = @m.xdut.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let ic_1ma = @m.xdut.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[id]*1e3
let m1_1ma = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo "sat_mc_1ma_v = $&mc_1ma"
echo "ic_1ma_ma = $&ic_1ma"
echo "sat_m1_1ma_v = $&m1_1ma"
alter iph dc=25u
op
let mc_25ua = @m.xdut.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let ic_25ua = @m.xdut.xdcc.xsink.xmc.msky130_fd_pr__nfet_01v8[id]*1e3
let s_ma = ic_25ua - 25e-3
echo "sat_mc_25ua_v = $&mc_25ua"
echo "ic_25ua_ma = $&ic_25ua"
echo "standing_share_ma = $&s_ma"
.endc
.end
