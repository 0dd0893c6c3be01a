.subckt vco_analog vdd vss vt iref en mode b0 b1 s0 s1 s2 lop lon
xgbias vdd vss vg vb vbh vref vco_gbias
xref vdd vss iref en isum icgm ibuf itail ihold icas fast vco_ref
xcgm vdd vss vt vref icgm en s0_d s1_d s2_d isum vco_cgm
xtail vdd vss isum itail ihold icas tail mode_d en fast vco_tail
* what the tail, the bank switches and the c-gm couple onto the codes stays off the code pins
xcdrv vdd vss mode b0 b1 s0 s1 s2 mode_d b0_d b1_d s0_d s1_d s2_d vco_cdrv
xcore tp tn tail gp gn vg vb vbh vt b0_d b1_d wp wn vdd vss vco_core
* well junctions of the varactors, which the pfet model leaves out
* each well sits in deep n-well, 11000 um2 with 450 um of edge
* ngspice stops at the forward knee of the kit's sidewall term, so the edge is folded into the area
* the extracted core leaves out its own linear copy of this junction (Makefile)
xdwp vss wp sky130_fd_pr__model__parasitic__diode_ps2dn area=16700 perim=0.001
xdwn vss wn sky130_fd_pr__model__parasitic__diode_ps2dn area=16700 perim=0.001
xcoil tp tn vdd vco_coil
xbuf vdd vss gp gn lop lon ibuf vco_buf
xwires lop lon vss vco_wires
.ends
