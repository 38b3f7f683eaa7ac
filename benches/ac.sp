abbey-peak ac: transimpedance, bandwidth, peaking, DC levels and saturation margins
.include cells/tia_core.sp
.include cells/tia.sp
.include benches/frontend.sp
xdut in out ibias vdd 0 tia
xfe in out ibias vdd frontend
vdd vdd 0 {vdd}
iph vdd in dc 160u ac 1
.control
set num_threads=1
op
* Levels of the DC plan, and the supply current (reference included: it flows from vdd).
let d1_v = v(xdut.d1)
let in_v = v(in)
let d3_v = v(xdut.xcore.d3)
let d4_v = v(xdut.xcore.d4)
let out_v = v(out)
let vbn_v = v(xdut.xcore.vbn)
let idd_ma = -i(vdd)*1e3
echo "d1_v = $&d1_v"
echo "in_v = $&in_v"
echo "d3_v = $&d3_v"
echo "d4_v = $&d4_v"
echo "out_v = $&out_v"
echo "vbn_v = $&vbn_v"
echo "idd_ma = $&idd_ma"
* Saturation margin VDS - Vdsat of each signal-path device (the first of repeated units; ngspice
* gives both as magnitudes for the pfets).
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
* Bias devices that must stay saturated: the loop amplifier's tail and output pair, the replicas.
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
* The input stack at the photocurrent's extremes (design review, R2): M1 and M2 margins with
* 2.5 uA and 317.5 uA, the levels of the PRBS bits.
alter iph dc=2.5u
op
let m1_lo = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_lo = @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vdsat]
echo "sat_m1_iph_lo_v = $&m1_lo"
echo "sat_m2_iph_lo_v = $&m2_lo"
alter iph dc=317.5u
op
let m1_hi = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_hi = @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vdsat]
echo "sat_m1_iph_hi_v = $&m1_hi"
echo "sat_m2_iph_hi_v = $&m2_hi"
alter iph dc=160u
ac dec 50 1e6 20e9
* Zt from the one output vector: at 10 MHz (a grid point), the first fall through Zt - 3 dB
* (interpolated in log frequency), and the largest value from 10 MHz up to that crossing.
let f = real(frequency)
let zdb = vdb(out)
let n = length(f)
let k0 = 0
while f[k0] < 10e6*0.9999
  let k0 = k0 + 1
end
let zt_dbohm = zdb[k0]
* Stage gains at 10 MHz: d1 in ohm (1 A ac), then CS1, CS2 and the follower.
let zt1_ohm = mag(v(xdut.d1))[k0]
let a_cs1 = mag(v(xdut.xcore.d3)/v(xdut.g3))[k0]
let a_cs2 = mag(v(xdut.xcore.d4)/v(xdut.xcore.d3))[k0]
let a_sf = mag(v(out)/v(xdut.xcore.d4))[k0]
echo "zt1_ohm = $&zt1_ohm"
echo "a_cs1 = $&a_cs1"
echo "a_cs2 = $&a_cs2"
echo "a_sf = $&a_sf"
let lim = zt_dbohm - 3
let k = k0
let zmax = zt_dbohm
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
  echo "ac: no -3 dB crossing below 20 GHz"
  quit 1
end
let fr = (lim - zdb[k])/(zdb[k + 1] - zdb[k])
let bw_ghz = exp(ln(f[k]) + fr*(ln(f[k + 1]) - ln(f[k])))/1e9
let peak_db = zmax - zt_dbohm
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peak_db = $&peak_db"
.endc
.end
