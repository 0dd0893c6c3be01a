.subckt vco_buf vdd vss gp gn lop lon ibias
* follower bodies sit on their sources, an isolated p-well over deep n-well in layout

* no enable of its own, the sinks stop with the reference's output while en is low
* ibias then rests on the diode's leakage level, about 57 mv at ff_hot
* pulled to vss instead, it fell below vss as the outputs dropped at turn-on and put more than vdd across the reference's output device

* sink mirror 1 to 45, one 6/0.5 finger per 20 uA
xd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wide for a vdsat near 0.11 V under the lowest output
xsp lop ibias vss vss sky130_fd_pr__nfet_01v8 w=270 l=0.5 nf=45 ad=40.02 as=40.02 pd=289.34 ps=289.34
xsn lon ibias vss vss sky130_fd_pr__nfet_01v8 w=270 l=0.5 nf=45 ad=40.02 as=40.02 pd=289.34 ps=289.34

* followers, wide for a small vgs so the output stays above the sink vdsat
xfp vdd gp lop lop sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
xfn vdd gn lon lon sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
.ends
