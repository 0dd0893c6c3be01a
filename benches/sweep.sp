wescgm slow VT ramp, C-gm off then on
.include spice/vco_wires.spice
.include spice/vco_analog.spice

vdd vdd 0 {vdd}

* loop filter and pin drive impedances
vvt vt_src 0 pwl(0 0 30n 0 1030n {vdd})
rvt vt_src vt 1k
iref vdd iref 20u
rref vdd iref 10meg
ven en_src 0 {vdd}
ren en_src en 1k
vmode mode_src 0 0
rmode mode_src mode 1k
* default codes, B = 1 and S = 4 or 0
.param cgm_on=0
vb0 b0_src 0 {vdd}
rb0 b0_src b0 1k
vb1 b1_src 0 0
rb1 b1_src b1 1k
vs0 s0_src 0 0
rs0 s0_src s0 1k
vs1 s1_src 0 0
rs1 s1_src s1 1k
vs2 s2_src 0 {cgm_on*vdd}
rs2 s2_src s2 1k

xdut vdd 0 vt iref en mode b0 b1 s0 s1 s2 lop lon vco_analog

* mixer gate load
cload_p lop 0 200f
cload_n lon 0 200f

* small differential kick
.ic v(xdut.tp)={vdd+0.002} v(xdut.tn)={vdd-0.002}
.save v(xdut.tp) v(xdut.tn) v(vt)

* 125 points a cycle at 800 MHz, as in the command benches
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1050n 0 10p
wrdata waves_off.txt v(xdut.tp) v(xdut.tn) v(vt)
alterparam cgm_on=1
reset
tran 10p 1050n 0 10p
wrdata waves_on.txt v(xdut.tp) v(xdut.tn) v(vt)
.endc
.end
