.subckt vco_buf vdd vss gp gn lop lon ibias en
* follower bodies sit on their sources, an isolated p-well over deep n-well in layout

* enable inverter, thick oxide since its output rests on one rail with the full supply across the off device
xien enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinen enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pulls the sink gates down, takes ibias while off
* thick oxide since enb sits at vdd while off
xeoff ibias enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink mirror 1 to 45, one 6/0.5 finger per 20 uA
xd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wide for a vdsat near 0.11 V under the lowest output
xsp lop ibias vss vss sky130_fd_pr__nfet_01v8 w=270 l=0.5 nf=45 ad=40.02 as=40.02 pd=289.34 ps=289.34
xsn lon ibias vss vss sky130_fd_pr__nfet_01v8 w=270 l=0.5 nf=45 ad=40.02 as=40.02 pd=289.34 ps=289.34

* followers, wide for a small vgs so the output stays above the sink vdsat
xfp vdd gp lop lop sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
xfn vdd gn lon lon sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
.ends
