ref_en, vco_ref outputs and gate line after en rises
.csparam vddc={vdd}
vdd vdd 0 {vdd}
iref vdd iref 20u
* en rises at 20 ns through a gate-like source resistance
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_src en 1k
xref vdd 0 iref en isum icgm ibuf itail ihold icas fast vco_ref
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
.save v(en) i(vms) i(vmc) i(vmb) i(vmt) v(vdd) v(iref) v(isum) v(icgm) v(ibuf) v(itail)
.save v(xref.pg) v(xref.enb) v(xref.ra) v(xref.rb) v(xref.dio_t) v(xref.dio_b)
.save v(xref.sum_t) v(xref.sum_b) v(xref.cgm_t) v(xref.cgm_b) v(xref.buf_t) v(xref.buf_b) v(xref.tail_t) v(xref.tail_b)
.control
set num_threads=1
* 300 ns after en, the gate line settles within about 50 ns
tran 20p 320n
let last = length(time) - 1
* first sample 100 ns before the end
let back = floor(mean(time lt time[last] - 100n)*length(time))
let t_en = vecmax(time*(v(en) lt vddc/2))
* gate line against its value with en low
let pg = v(xref.pg)
let pg_off = pg[0]
let ref_pg_mv = 1e3*max(vecmax(pg) - pg_off, pg_off - vecmin(pg))
echo "ref_pg_mv = $&ref_pg_mv"
* per output, time from en to the last sample below 90% of the final current,
* the largest overshoot over the final current, and the drift over the last 100 ns
let fin = i(vms)[last]
let ref_isum_t90_ns = 1e9*(vecmax(time*(i(vms) lt 0.9*fin)) - t_en)
let ref_isum_over_pct = 100*(vecmax(i(vms))/fin - 1)
let drift_isum = 100*abs(i(vms)[back]/fin - 1)
let fin = i(vmc)[last]
let ref_icgm_t90_ns = 1e9*(vecmax(time*(i(vmc) lt 0.9*fin)) - t_en)
let ref_icgm_over_pct = 100*(vecmax(i(vmc))/fin - 1)
let drift_icgm = 100*abs(i(vmc)[back]/fin - 1)
let fin = i(vmb)[last]
let ref_ibuf_t90_ns = 1e9*(vecmax(time*(i(vmb) lt 0.9*fin)) - t_en)
let ref_ibuf_over_pct = 100*(vecmax(i(vmb))/fin - 1)
let drift_ibuf = 100*abs(i(vmb)[back]/fin - 1)
let fin = i(vmt)[last]
let ref_itail_t90_ns = 1e9*(vecmax(time*(i(vmt) lt 0.9*fin)) - t_en)
let ref_itail_over_pct = 100*(vecmax(i(vmt))/fin - 1)
let drift_itail = 100*abs(i(vmt)[back]/fin - 1)
echo "ref_isum_t90_ns = $&ref_isum_t90_ns"
echo "ref_icgm_t90_ns = $&ref_icgm_t90_ns"
echo "ref_ibuf_t90_ns = $&ref_ibuf_t90_ns"
echo "ref_itail_t90_ns = $&ref_itail_t90_ns"
echo "ref_isum_over_pct = $&ref_isum_over_pct"
echo "ref_icgm_over_pct = $&ref_icgm_over_pct"
echo "ref_ibuf_over_pct = $&ref_ibuf_over_pct"
echo "ref_itail_over_pct = $&ref_itail_over_pct"
let ref_drift_pct = max(max(drift_isum, drift_icgm), max(drift_ibuf, drift_itail))
echo "ref_drift_pct = $&ref_drift_pct"
* highest node less lowest, bounds the voltage across any two terminals of any device
* settled with en low (first sample) and with en high (last sample), then over the whole run
let lo_off = 0
let hi_off = 0
let lo_on = 0
let hi_on = 0
let lo_run = 0
let hi_run = 0
foreach nd vdd iref isum icgm ibuf itail xref.pg xref.enb xref.ra xref.rb xref.dio_t xref.dio_b xref.sum_t xref.sum_b xref.cgm_t xref.cgm_b xref.buf_t xref.buf_b xref.tail_t xref.tail_b
  let w = v($nd)
  let lo_off = min(lo_off, w[0])
  let hi_off = max(hi_off, w[0])
  let lo_on = min(lo_on, w[last])
  let hi_on = max(hi_on, w[last])
  let lo_run = min(lo_run, vecmin(w))
  let hi_run = max(hi_run, vecmax(w))
end
let ref_stress_off_v = hi_off - lo_off
let ref_stress_on_v = hi_on - lo_on
let ref_span_run_v = hi_run - lo_run
echo "ref_stress_off_v = $&ref_stress_off_v"
echo "ref_stress_on_v = $&ref_stress_on_v"
echo "ref_span_run_v = $&ref_span_run_v"
.endc
.end
