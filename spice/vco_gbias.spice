.subckt vco_gbias vdd vss vg vb vref

* gate bias, replica of one pair device at high-mode density
* the pair is 400 um at 3 mA, the replica 8 um at about 60 uA
xrt vdd vg vss sky130_fd_pr__res_high_po w=2 l=44
xrep vg vg vs_rep vs_rep sky130_fd_pr__nfet_g5v0d10v5 w=8 nf=1 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
* sets the tail headroom, 0.35 V at typical
xrh vs_rep vss vss sky130_fd_pr__res_high_po w=2 l=34

* varactor gate and c-gm reference taps
xr1 vdd vb vss sky130_fd_pr__res_high_po w=1 l=112
xr2 vb vref vss sky130_fd_pr__res_high_po w=1 l=34
xr3 vref vss vss sky130_fd_pr__res_high_po w=1 l=215

* decoupling
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
