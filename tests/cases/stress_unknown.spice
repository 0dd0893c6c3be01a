.subckt core tp tn vss vdd
xl tp tn tail vss leg_nowhere
xmt tail vdd vss 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends
