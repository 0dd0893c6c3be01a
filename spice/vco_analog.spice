.subckt vco_analog vdd vss vt iref en mode b0 b1 s0 s1 s2 lop lon
xgbias vdd vss vg vb vref vco_gbias
xref vdd vss iref en isum icgm ibuf itail vco_ref
xcgm vdd vss vt vref icgm en s0 s1 s2 isum vco_cgm
xtail vdd vss isum itail tail mode en vco_tail
xcore tp tn tail gp gn vg vb vt b0 b1 vdd vss vco_core
xcoil tp tn vdd vco_coil
xbuf vdd vss gp gn lop lon ibuf en vco_buf
xwires tp tn gp gn tail lop lon isum vss vco_wires
.ends
