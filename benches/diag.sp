abbey-peak diag
.include cells/tia_core.sp
.include cells/tia.sp
xdut in out ibias vdd 0 tia
vdd vdd 0 {vdd}
iref vdd ibias 100u
iph vdd in dc 160u ac 1
cpd in vdd 250f
cpad in 0 100f
cload out 0 100f
.control
set num_threads=1
op
print v(xdut.d1) v(in) v(xdut.xcore.d3) v(xdut.xcore.d4) v(out) v(xdut.xcore.xbias.xr) v(xdut.xcore.xbias.x3r) v(xdut.xcore.xbias.inv) v(xdut.xcore.xbias.inr) v(xdut.xcore.vbn) v(xdut.xcore.vbs) v(xdut.xcore.vcg) v(xdut.xcore.xbias.tail) v(xdut.xcore.xbias.oa)
let xcg_xm1_id = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
let xcg_xm1_vgs = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vgs]
let xcg_xm1_vds = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds]
let xcg_xm1_vdsat = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let xcg_xm1_gmid = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id]
echo "xcg.xm1 id_ma=$&xcg_xm1_id vgs=$&xcg_xm1_vgs vds=$&xcg_xm1_vds vdsat=$&xcg_xm1_vdsat gmid=$&xcg_xm1_gmid"
let xcg_xm2_id = @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[id]*1e3
let xcg_xm2_vgs = @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vgs]
let xcg_xm2_vds = @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vds]
let xcg_xm2_vdsat = @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let xcg_xm2_gmid = @m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[id]
echo "xcg.xm2 id_ma=$&xcg_xm2_id vgs=$&xcg_xm2_vgs vds=$&xcg_xm2_vds vdsat=$&xcg_xm2_vdsat gmid=$&xcg_xm2_gmid"
let xcs1_xmd1_id = @m.xdut.xcore.xcs1.xmd1.msky130_fd_pr__nfet_01v8[id]*1e3
let xcs1_xmd1_vgs = @m.xdut.xcore.xcs1.xmd1.msky130_fd_pr__nfet_01v8[vgs]
let xcs1_xmd1_vds = @m.xdut.xcore.xcs1.xmd1.msky130_fd_pr__nfet_01v8[vds]
let xcs1_xmd1_vdsat = @m.xdut.xcore.xcs1.xmd1.msky130_fd_pr__nfet_01v8[vdsat]
let xcs1_xmd1_gmid = @m.xdut.xcore.xcs1.xmd1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xcs1.xmd1.msky130_fd_pr__nfet_01v8[id]
echo "xcs1.xmd1 id_ma=$&xcs1_xmd1_id vgs=$&xcs1_xmd1_vgs vds=$&xcs1_xmd1_vds vdsat=$&xcs1_xmd1_vdsat gmid=$&xcs1_xmd1_gmid"
let xcs2_xm4a_id = @m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8[id]*1e3
let xcs2_xm4a_vgs = @m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8[vgs]
let xcs2_xm4a_vds = @m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8[vds]
let xcs2_xm4a_vdsat = @m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8[vdsat]
let xcs2_xm4a_gmid = @m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xcs2.xm4a.msky130_fd_pr__nfet_01v8[id]
echo "xcs2.xm4a id_ma=$&xcs2_xm4a_id vgs=$&xcs2_xm4a_vgs vds=$&xcs2_xm4a_vds vdsat=$&xcs2_xm4a_vdsat gmid=$&xcs2_xm4a_gmid"
let xsf_xm5_id = @m.xdut.xcore.xsf.xm5.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let xsf_xm5_vgs = @m.xdut.xcore.xsf.xm5.msky130_fd_pr__nfet_01v8_lvt[vgs]
let xsf_xm5_vds = @m.xdut.xcore.xsf.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]
let xsf_xm5_vdsat = @m.xdut.xcore.xsf.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let xsf_xm5_gmid = @m.xdut.xcore.xsf.xm5.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xdut.xcore.xsf.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
echo "xsf.xm5 id_ma=$&xsf_xm5_id vgs=$&xsf_xm5_vgs vds=$&xsf_xm5_vds vdsat=$&xsf_xm5_vdsat gmid=$&xsf_xm5_gmid"
let xsf_xm6_id = @m.xdut.xcore.xsf.xm6.msky130_fd_pr__nfet_01v8[id]*1e3
let xsf_xm6_vgs = @m.xdut.xcore.xsf.xm6.msky130_fd_pr__nfet_01v8[vgs]
let xsf_xm6_vds = @m.xdut.xcore.xsf.xm6.msky130_fd_pr__nfet_01v8[vds]
let xsf_xm6_vdsat = @m.xdut.xcore.xsf.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let xsf_xm6_gmid = @m.xdut.xcore.xsf.xm6.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xsf.xm6.msky130_fd_pr__nfet_01v8[id]
echo "xsf.xm6 id_ma=$&xsf_xm6_id vgs=$&xsf_xm6_vgs vds=$&xsf_xm6_vds vdsat=$&xsf_xm6_vdsat gmid=$&xsf_xm6_gmid"
let xbias_xm1v_id = @m.xdut.xcore.xbias.xm1v.msky130_fd_pr__nfet_01v8[id]*1e3
let xbias_xm1v_vgs = @m.xdut.xcore.xbias.xm1v.msky130_fd_pr__nfet_01v8[vgs]
let xbias_xm1v_vds = @m.xdut.xcore.xbias.xm1v.msky130_fd_pr__nfet_01v8[vds]
let xbias_xm1v_vdsat = @m.xdut.xcore.xbias.xm1v.msky130_fd_pr__nfet_01v8[vdsat]
let xbias_xm1v_gmid = @m.xdut.xcore.xbias.xm1v.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xbias.xm1v.msky130_fd_pr__nfet_01v8[id]
echo "xbias.xm1v id_ma=$&xbias_xm1v_id vgs=$&xbias_xm1v_vgs vds=$&xbias_xm1v_vds vdsat=$&xbias_xm1v_vdsat gmid=$&xbias_xm1v_gmid"
let xbias_xmsr_id = @m.xdut.xcore.xbias.xmsr.msky130_fd_pr__nfet_01v8[id]*1e3
let xbias_xmsr_vgs = @m.xdut.xcore.xbias.xmsr.msky130_fd_pr__nfet_01v8[vgs]
let xbias_xmsr_vds = @m.xdut.xcore.xbias.xmsr.msky130_fd_pr__nfet_01v8[vds]
let xbias_xmsr_vdsat = @m.xdut.xcore.xbias.xmsr.msky130_fd_pr__nfet_01v8[vdsat]
let xbias_xmsr_gmid = @m.xdut.xcore.xbias.xmsr.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xbias.xmsr.msky130_fd_pr__nfet_01v8[id]
echo "xbias.xmsr id_ma=$&xbias_xmsr_id vgs=$&xbias_xmsr_vgs vds=$&xbias_xmsr_vds vdsat=$&xbias_xmsr_vdsat gmid=$&xbias_xmsr_gmid"
let xbias_xm1r_id = @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[id]*1e3
let xbias_xm1r_vgs = @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[vgs]
let xbias_xm1r_vds = @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[vds]
let xbias_xm1r_vdsat = @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[vdsat]
let xbias_xm1r_gmid = @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[id]
echo "xbias.xm1r id_ma=$&xbias_xm1r_id vgs=$&xbias_xm1r_vgs vds=$&xbias_xm1r_vds vdsat=$&xbias_xm1r_vdsat gmid=$&xbias_xm1r_gmid"
let xbias_xma_id = @m.xdut.xcore.xbias.xma.msky130_fd_pr__nfet_01v8[id]*1e3
let xbias_xma_vgs = @m.xdut.xcore.xbias.xma.msky130_fd_pr__nfet_01v8[vgs]
let xbias_xma_vds = @m.xdut.xcore.xbias.xma.msky130_fd_pr__nfet_01v8[vds]
let xbias_xma_vdsat = @m.xdut.xcore.xbias.xma.msky130_fd_pr__nfet_01v8[vdsat]
let xbias_xma_gmid = @m.xdut.xcore.xbias.xma.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xbias.xma.msky130_fd_pr__nfet_01v8[id]
echo "xbias.xma id_ma=$&xbias_xma_id vgs=$&xbias_xma_vgs vds=$&xbias_xma_vds vdsat=$&xbias_xma_vdsat gmid=$&xbias_xma_gmid"
let xbias_xmb_id = @m.xdut.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[id]*1e3
let xbias_xmb_vgs = @m.xdut.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[vgs]
let xbias_xmb_vds = @m.xdut.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[vds]
let xbias_xmb_vdsat = @m.xdut.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let xbias_xmb_gmid = @m.xdut.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[id]
echo "xbias.xmb id_ma=$&xbias_xmb_id vgs=$&xbias_xmb_vgs vds=$&xbias_xmb_vds vdsat=$&xbias_xmb_vdsat gmid=$&xbias_xmb_gmid"
let xbias_xmn1_id = @m.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]*1e3
let xbias_xmn1_vgs = @m.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[vgs]
let xbias_xmn1_vds = @m.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds]
let xbias_xmn1_vdsat = @m.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let xbias_xmn1_gmid = @m.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "xbias.xmn1 id_ma=$&xbias_xmn1_id vgs=$&xbias_xmn1_vgs vds=$&xbias_xmn1_vds vdsat=$&xbias_xmn1_vdsat gmid=$&xbias_xmn1_gmid"
let xbias_xmn2_id = @m.xdut.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]*1e3
let xbias_xmn2_vgs = @m.xdut.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[vgs]
let xbias_xmn2_vds = @m.xdut.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds]
let xbias_xmn2_vdsat = @m.xdut.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let xbias_xmn2_gmid = @m.xdut.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
echo "xbias.xmn2 id_ma=$&xbias_xmn2_id vgs=$&xbias_xmn2_vgs vds=$&xbias_xmn2_vds vdsat=$&xbias_xmn2_vdsat gmid=$&xbias_xmn2_gmid"
let xbias_xmref_id = @m.xdut.xcore.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e3
let xbias_xmref_vgs = @m.xdut.xcore.xbias.xmref.msky130_fd_pr__nfet_01v8[vgs]
let xbias_xmref_vds = @m.xdut.xcore.xbias.xmref.msky130_fd_pr__nfet_01v8[vds]
let xbias_xmref_vdsat = @m.xdut.xcore.xbias.xmref.msky130_fd_pr__nfet_01v8[vdsat]
let xbias_xmref_gmid = @m.xdut.xcore.xbias.xmref.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "xbias.xmref id_ma=$&xbias_xmref_id vgs=$&xbias_xmref_vgs vds=$&xbias_xmref_vds vdsat=$&xbias_xmref_vdsat gmid=$&xbias_xmref_gmid"
let xcs1_xm3_id = @m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt[id]*1e3
let xcs1_xm3_vgs = @m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs]
let xcs1_xm3_vds = @m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]
let xcs1_xm3_vdsat = @m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xcs1_xm3_gmid = @m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xdut.xcore.xcs1.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
echo "xcs1.xm3 id_ma=$&xcs1_xm3_id vgs=$&xcs1_xm3_vgs vds=$&xcs1_xm3_vds vdsat=$&xcs1_xm3_vdsat gmid=$&xcs1_xm3_gmid"
let xbias_xm3r_id = @m.xdut.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8_lvt[id]*1e3
let xbias_xm3r_vgs = @m.xdut.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8_lvt[vgs]
let xbias_xm3r_vds = @m.xdut.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8_lvt[vds]
let xbias_xm3r_vdsat = @m.xdut.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xbias_xm3r_gmid = @m.xdut.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xdut.xcore.xbias.xm3r.msky130_fd_pr__pfet_01v8_lvt[id]
echo "xbias.xm3r id_ma=$&xbias_xm3r_id vgs=$&xbias_xm3r_vgs vds=$&xbias_xm3r_vds vdsat=$&xbias_xm3r_vdsat gmid=$&xbias_xm3r_gmid"
let xbias_xmpb_id = @m.xdut.xcore.xbias.xmpb.msky130_fd_pr__pfet_01v8[id]*1e3
let xbias_xmpb_vgs = @m.xdut.xcore.xbias.xmpb.msky130_fd_pr__pfet_01v8[vgs]
let xbias_xmpb_vds = @m.xdut.xcore.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds]
let xbias_xmpb_vdsat = @m.xdut.xcore.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
let xbias_xmpb_gmid = @m.xdut.xcore.xbias.xmpb.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xcore.xbias.xmpb.msky130_fd_pr__pfet_01v8[id]
echo "xbias.xmpb id_ma=$&xbias_xmpb_id vgs=$&xbias_xmpb_vgs vds=$&xbias_xmpb_vds vdsat=$&xbias_xmpb_vdsat gmid=$&xbias_xmpb_gmid"
let xbias_xmp1_id = @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]*1e3
let xbias_xmp1_vgs = @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vgs]
let xbias_xmp1_vds = @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds]
let xbias_xmp1_vdsat = @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let xbias_xmp1_gmid = @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
echo "xbias.xmp1 id_ma=$&xbias_xmp1_id vgs=$&xbias_xmp1_vgs vds=$&xbias_xmp1_vds vdsat=$&xbias_xmp1_vdsat gmid=$&xbias_xmp1_gmid"
ac dec 20 1e7 2e10
let f=frequency
foreach n in in xdut.d1 xdut.g3 xdut.xcore.d3 xdut.xcore.d4 out
let mg = mag(v($n))
let m0 = mg[0]
let k = 0
let pk = m0
while k < length(mg)
  if mg[k] > pk
    let pk = mg[k]
  end
  if mg[k] < m0/sqrt(2)
    break
  end
  let k = k + 1
end
let fb = f[k]/1e9
echo "node $n lf=$&m0 f3db_ghz=$&fb pk=$&pk"
end
.endc
.end
