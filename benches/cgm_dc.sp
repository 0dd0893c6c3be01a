cgm_dc, c-gm output current against vt with vco_ref and vco_cgm
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vdr vdd vdd_r 0
vdc vdd vdd_c 0
iref vdd iref 20u
ven en 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 {vdd}
vt vt 0 0
* vref divider stand-in
vrs vrs 0 {0.593*vdd}
rvref vrs vref 10k
xref vdd_r 0 iref en isum_r icgm ibuf itail ihold icas fast vco_ref
xla icas icas 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
xcgm vdd_c 0 vt vref icgm en s0 s1 s2 isum_c vco_cgm
* sum node into a tail mirror input
vmr isum_r sum 0
vmc isum_c sum 0
xsum sum sum 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
xlb ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlh ihold ihold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt itail itail 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* output compliance copy, isum forced by a source
xref2 vdd 0 iref2 en isum_r2 icgm2 ibuf2 itail2 ihold2 icas2 fast2 vco_ref
xla2 icas2 icas2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
iref2 vdd iref2 20u
xcgm2 vdd 0 vt2 vref icgm2 en vdd vdd vdd isum_c2 vco_cgm
vt2 vt2 0 0
vmc2 isum_c2 0 0.7
xlr2 isum_r2 isum_r2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
xlb2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlh2 ihold2 ihold2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt2 itail2 itail2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
set num_threads=1
save vt vref sum i(vmc) i(vmr) i(vdr) i(vdc) i(vmc2)
let vrv = 0.593*vddc
let vlo = vrv - 0.5
let vhi = vrv + 0.5
* vref + 0.5 v lies above vdd at 1.62 v
if vhi > vddc
  let vhi = vddc
end
* s = 4
dc vt 0 $&vddc 0.01
let i4 = i(vmc)*1e6
let d4 = deriv(i4)
let iddc = i(vdc)*1e6
let iddr = i(vdr)*1e6
meas dc cgm_i_low_ua find i4 at=0
meas dc cgm_i_high_ua find i4 at=$&vddc
meas dc cgm_i_vref_ua find i4 at=$&vrv
meas dc cgm_i_vlo_ua find i4 at=$&vlo
meas dc cgm_i_vhi_ua find i4 at=$&vhi
meas dc cgm_slope_ua_per_v find d4 at=$&vrv
meas dc cgm_idd_ua max iddc
meas dc ref_idd_ua find iddr at=0
meas dc ref_isum_ua find i(vmr) at=0
meas dc sum_v_low find v(sum) at=0
echo "cgm_i_low_ua = $&cgm_i_low_ua"
echo "cgm_i_high_ua = $&cgm_i_high_ua"
echo "cgm_i_vref_ua = $&cgm_i_vref_ua"
echo "cgm_i_vlo_ua = $&cgm_i_vlo_ua"
echo "cgm_i_vhi_ua = $&cgm_i_vhi_ua"
echo "cgm_slope_ua_per_v = $&cgm_slope_ua_per_v"
echo "cgm_idd_ua = $&cgm_idd_ua"
echo "ref_idd_ua = $&ref_idd_ua"
let ref_isum_ua = ref_isum_ua*1e6
echo "ref_isum_ua = $&ref_isum_ua"
echo "sum_v_low = $&sum_v_low"
* s = 7
alter vs0 dc=$&vddc
alter vs1 dc=$&vddc
dc vt 0 $&vddc 0.01
let i7 = i(vmc)*1e6
let d7 = deriv(i7)
meas dc cgm_i_low_s7_ua find i7 at=0
meas dc cgm_i_high_s7_ua find i7 at=$&vddc
meas dc cgm_slope_s7_ua_per_v find d7 at=$&vrv
echo "cgm_i_low_s7_ua = $&cgm_i_low_s7_ua"
echo "cgm_i_high_s7_ua = $&cgm_i_high_s7_ua"
echo "cgm_slope_s7_ua_per_v = $&cgm_slope_s7_ua_per_v"
* s = 0
alter vs0 dc=0
alter vs1 dc=0
alter vs2 dc=0
dc vt 0 $&vddc 0.01
let i0 = i(vmc)*1e6
let i0a = abs(i0)
meas dc cgm_off_ua max i0a
echo "cgm_off_ua = $&cgm_off_ua"
* output compliance at s = 7, vt = 0, isum from 0.4 to 1.1 v
dc vmc2 0.4 1.1 0.01
let ic = i(vmc2)
let dev = 100*abs(ic/ic[30] - 1)
meas dc cgm_comp_pct max dev
echo "cgm_comp_pct = $&cgm_comp_pct"
* en low at s = 7
alter vs0 dc=$&vddc
alter vs1 dc=$&vddc
alter vs2 dc=$&vddc
alter ven dc=0
op
let cgm_en_off_ua = abs(i(vmc))*1e6
let cgm_en_off_idd_ua = abs(i(vdc))*1e6
echo "cgm_en_off_ua = $&cgm_en_off_ua"
echo "cgm_en_off_idd_ua = $&cgm_en_off_idd_ua"
* en low at vt = vdd
alter vt dc=$&vddc
op
let cgm_en_off_vth_idd_ua = abs(i(vdc))*1e6
echo "cgm_en_off_vth_idd_ua = $&cgm_en_off_vth_idd_ua"
* vt and isum at s = 0, 4, 7
setplot dc1
let isum_s4_ua = i4
let isum_s7_ua = dc2.i7
let isum_s0_ua = dc3.i0
set wr_singlescale
set wr_vecnames
wrdata cgm_dc.txt isum_s0_ua isum_s4_ua isum_s7_ua
* output compliance at twice the leg unit, s = 7, vt = 0
setplot dc4
let ic1 = ic[30]
alterparam vco_cgm wu=80
reset
dc vmc2 0.4 1.1 0.01
let ic = i(vmc2)
let dev = 100*abs(ic/ic[30] - 1)
meas dc cgm_comp_2x_pct max dev
let cgm_2x_ratio = ic[30]/dc4.ic1
echo "cgm_comp_2x_pct = $&cgm_comp_2x_pct"
echo "cgm_2x_ratio = $&cgm_2x_ratio"
* 4-unit leg, vsd above vdsat at isum = 0.7 v
op
let vsd = @m.xcgm2.xm2.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xcgm2.xm2.msky130_fd_pr__pfet_01v8[vdsat]
let cgm_2x_leg_margin_v = abs(vsd) - abs(vdsat)
echo "cgm_2x_leg_margin_v = $&cgm_2x_leg_margin_v"
.endc
.end
