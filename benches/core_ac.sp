wescgm core tap ratio and tank capacitance

vdd vdd 0 {vdd}
vvt vt 0 {vdd/2}
vb0 b0 0 {vdd}
vb1 b1 0 0
xg vdd 0 vg vb vbh vref vco_gbias
* the pair biased at the low-mode current, the coil replaced by dc feeds
itail tail 0 1m
ctail tail 0 4p
ldp vdd tp 10u
ldn vdd tn 10u
iac tp tn dc 0 ac 1
xcore tp tn tail gp gn vg vb vbh vt b0 b1 wp wn vdd 0 vco_core
* well junctions, as in vco_analog
xdwp 0 wp sky130_fd_pr__model__parasitic__diode_ps2dn area=16700 perim=0.001
xdwn 0 wn sky130_fd_pr__model__parasitic__diode_ps2dn area=16700 perim=0.001
* the buffer as the gate-side load
ibuf vdd ibias 20u
xbuf vdd 0 gp gn lop lon ibias vco_buf
cload_p lop 0 200f
cload_n lon 0 200f

.control
set num_threads=1
ac lin 1 800e6 800e6
let vd = v(tp) - v(tn)
let vg = v(gp) - v(gn)
let n = mag(vd)/mag(vg)
* the source pulls from tp, so the admittance reads with its sign turned
let y = 1/vd
let cside = -2*imag(y)/(2*pi*800e6)*1e12
echo "core_n = $&n"
echo "core_c_side_pf = $&cside"
.endc
.end
