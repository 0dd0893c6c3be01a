ref_dc, vco_ref output currents and supply
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vdr vdd vdd_r 0
* the reference is drawn through the meter, so idd counts the block's whole bias
iref vdd_r iref 20u
ven en 0 {vdd}
xref vdd_r 0 iref en isum icgm ibuf itail ihold icas fast vco_ref
xla icas icas 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
* diode loads near 0.7 v
vms isum ls 0
vmc icgm lc 0
vmb ibuf lb 0
vmt itail lt 0
xls ls ls 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
xlc lc lc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb lb lb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlh ihold ihold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt lt lt 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* compliance copy, every output forced by one source
xref2 vdd 0 iref2 en isum2 icgm2 ibuf2 itail2 ihold2 icas2 fast2 vco_ref
vma2 icas2 ox 0
iref2 vdd iref2 20u
vx ox 0 0.7
vms2 isum2 ox 0
vmc2 icgm2 ox 0
vmb2 ibuf2 ox 0
vmt2 itail2 ox 0
vmh2 ihold2 ox 0
.control
set num_threads=1
op
let ref_isum_ua = i(vms)*1e6
let ref_icgm_ua = i(vmc)*1e6
let ref_ibuf_ua = i(vmb)*1e6
let ref_itail_ua = i(vmt)*1e6
let ref_idd_ua = i(vdr)*1e6
let ref_iref_v = v(iref)
echo "ref_isum_ua = $&ref_isum_ua"
echo "ref_icgm_ua = $&ref_icgm_ua"
echo "ref_ibuf_ua = $&ref_ibuf_ua"
echo "ref_itail_ua = $&ref_itail_ua"
echo "ref_idd_ua = $&ref_idd_ua"
echo "ref_iref_v = $&ref_iref_v"
* worst deviation from nominal, outputs from 0.4 to 1.1 v
dc vx 0.4 1.1 0.01
let es = 100*abs(i(vms2)/50u - 1)
let ec = 100*abs(i(vmc2)/20u - 1)
let eb = 100*abs(i(vmb2)/20u - 1)
let et = 100*abs(i(vmt2)/10u - 1)
meas dc ref_isum_err_pct max es
meas dc ref_icgm_err_pct max ec
meas dc ref_ibuf_err_pct max eb
meas dc ref_itail_err_pct max et
echo "ref_isum_err_pct = $&ref_isum_err_pct"
echo "ref_icgm_err_pct = $&ref_icgm_err_pct"
echo "ref_ibuf_err_pct = $&ref_ibuf_err_pct"
echo "ref_itail_err_pct = $&ref_itail_err_pct"
* en low, the reference diode and the gate line stay biased
alter ven dc=0
op
let ioff = vector(8)
let ioff[0] = abs(i(vms))
let ioff[1] = abs(i(vmc))
let ioff[2] = abs(i(vmb))
let ioff[3] = abs(i(vmt))
let ioff[4] = abs(i(vms2))
let ioff[5] = abs(i(vmc2))
let ioff[6] = abs(i(vmb2))
let ioff[7] = abs(i(vmt2))
let ref_off_ua = vecmax(ioff)*1e6
let ref_off_idd_ua = abs(i(vdr))*1e6
echo "ref_off_ua = $&ref_off_ua"
echo "ref_off_idd_ua = $&ref_off_idd_ua"
.endc
.end
