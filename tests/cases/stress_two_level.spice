* two levels under the top, mixed case on purpose
.SUBCKT pair_leg D G S B w_leg=1
* thin device, then a poly resistor that is not a MOS
xmn D G mid B sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xr mid S B sky130_fd_pr__res_high_po w=0.35 l=2
.ends

.subckt core tp tn vss vdd
xl tp tn tail vss pair_leg w_leg = 2
xmt tail vdd vss gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ; tail switch
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
c1 tp tn 1p
.ends core
