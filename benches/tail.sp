vco_tail mirror ratio at its operating point
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* whole-circuit operating point, tail node at the low end of its range
* low mode
isl 0 isum_l 265u
itl 0 itail_l 10u
ihl 0 ihold_l 5u
icl 0 icas_l 40u
vtl tail_l 0 0.35
rml lo mode_l 1k
rel hi en_l 1k
xl vdd 0 isum_l itail_l ihold_l icas_l tail_l mode_l en_l lo vco_tail

* high mode
ish 0 isum_h 265u
ith 0 itail_h 10u
ihh 0 ihold_h 5u
ich 0 icas_h 40u
vth tail_h 0 0.35
rmh hi mode_h 1k
reh hi en_h 1k
xh vdd 0 isum_h itail_h ihold_h icas_h tail_h mode_h en_h lo vco_tail

.control
set num_threads=1
op
let tail_low_ma = -i(vtl)*1e3
let tail_high_ma = -i(vth)*1e3
let tail_ratio = tail_low_ma/tail_high_ma
let isum_v = v(isum_h)
echo "tail_low_ma = $&tail_low_ma"
echo "tail_high_ma = $&tail_high_ma"
echo "tail_ratio = $&tail_ratio"
echo "isum_v = $&isum_v"
.endc
.end
