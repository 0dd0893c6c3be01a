vco_tail dc bench
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* low mode
isl 0 isum_l 265u
itl 0 itail_l 10u
ihl 0 ihold_l 5u
icl 0 icas_l 40u
vtl tail_l 0 0.5
rml lo mode_l 1k
rel hi en_l 1k
xl vdd 0 isum_l itail_l ihold_l icas_l tail_l mode_l en_l lo vco_tail

* high mode
ish 0 isum_h 265u
ith 0 itail_h 10u
ihh 0 ihold_h 5u
ich 0 icas_h 40u
vth tail_h 0 0.5
rmh hi mode_h 1k
reh hi en_h 1k
xh vdd 0 isum_h itail_h ihold_h icas_h tail_h mode_h en_h lo vco_tail

* off, high mode
iso 0 isum_o 265u
ito 0 itail_o 10u
iho 0 ihold_o 5u
ico 0 icas_o 40u
vto tail_o 0 0.5
rmo hi mode_o 1k
reo lo en_o 1k
xo vdd 0 isum_o itail_o ihold_o icas_o tail_o mode_o en_o lo vco_tail

.control
set num_threads=1
op
let tail_low_ma = -i(vtl)*1e3
let tail_high_ma = -i(vth)*1e3
let tail_ratio = tail_low_ma/tail_high_ma
let tail_off_ua = -i(vto)*1e6
let isum_v = v(isum_h)
let tail_idd_ua = -i(vdd)*1e6
echo "tail_low_ma = $&tail_low_ma"
echo "tail_high_ma = $&tail_high_ma"
echo "tail_ratio = $&tail_ratio"
echo "tail_off_ua = $&tail_off_ua"
echo "isum_v = $&isum_v"
echo "tail_idd_ua = $&tail_idd_ua"
dc vth 0.3 0.6 0.3
let ih = -i(vth)
let tail_drop_pct = 100*(ih[1]-ih[0])/ih[1]
echo "tail_drop_pct = $&tail_drop_pct"
alter ish dc = 334u
op
let isum_334_v = v(isum_h)
echo "isum_334_v = $&isum_334_v"
.endc
.end
