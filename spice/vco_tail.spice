.subckt vco_tail vdd vss isum itail tail mode en
* cascodes are short, their noise is degenerated and the bias line runs on 10 uA

* enable and mode inverters
* thick oxide, since each output rests on one rail with the full supply across the off device
* wide nfets hold enb and modeb against the ripple that the switches couple back
xien enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinen enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipm modeb mode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinm modeb mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias from itail, vc is the itail pin
* replica cascode at unit density
xcr itail itail xr vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.25 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* triode leg, sets the bottom vds near 0.18 V, 40 mV above vdsat
xbr xr itail vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input, one unit, gate line on the cascode drain
xci isum itail xi vss sky130_fd_pr__nfet_01v8 w=15 l=0.25 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbi xi isum vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* base leg, 20 units
xcb tail itail xb vss sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
xbb xb isum vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* mode leg, 44 units in two halves (the models are binned to 1000 um)
* its cascodes stay on the bias line, so a mode change moves only the bottom gates
xcm1 tail itail xm vss sky130_fd_pr__nfet_01v8 w=330 l=0.25 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xcm2 tail itail xm vss sky130_fd_pr__nfet_01v8 w=330 l=0.25 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xbm1 xm gm vss vss sky130_fd_pr__nfet_01v8 w=330 l=0.5 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72
xbm2 xm gm vss vss sky130_fd_pr__nfet_01v8 w=330 l=0.5 nf=66 ad=47.85 as=49.3 pd=349.14 ps=359.72

* mode leg gate switches
* isolated p-well on gm, since its gate holds vdd in high mode and a thick device can't pass isum at ss_cold
xsgn isum mode gm gm sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off state parks the gates at xr, about 0.18 v, so that ripple coupled onto gm never takes it below vss
* thick oxide, its gate sits at vdd over the substrate in low mode
xsgo gm modeb xr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable pulldowns, thick oxide since enb sits at vdd while off
* sized to hold 110 uA of isum under 0.15 V at ss_cold
xeg isum enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xec itail enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail shunt near 2 f0, tuned against squegging
* four 22.5 um squares, as a MiM stops at 30 um a side
xct1 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xct2 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xct3 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xct4 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends
