.subckt vco_gbias vdd vss vg vb vbh vref

* gate bias, replica of one pair device at high-mode density
* the pair is 400 um at 3 mA, the replica 8 um at about 60 uA
xrt vdd vg vss sky130_fd_pr__res_high_po w=2 l=44
xrep vg vg vs_rep vs_rep sky130_fd_pr__nfet_g5v0d10v5 w=8 nf=1 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
* sets the tail headroom, 0.35 V at typical
xrh vs_rep vss vss sky130_fd_pr__res_high_po w=2 l=34

* varactor diode replica, eight fingers of 10.2 um, 8.14 times the former 10 um finger as the 2.85 um string is to 0.35 um
* vb = vdd - 0.31 vd keeps the top of vt short of inversion at every corner
* vbh = vdd - 0.09 vd puts the second varactor group's knee about 0.25 v higher
* vref = vdd - 0.20 vd puts the c-gm's fall over the steep part of the c-v
* the string runs at 8 times its least current, since the varactor gates pull on vb and vbh as vt moves
xdv vd vd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=81.4 nf=8 l=1 ad=23.6 as=23.6 pd=167.7 ps=167.7
xr1a vdd vbh vss sky130_fd_pr__res_high_po w=2.85 l=18
xr1b vbh vref vss sky130_fd_pr__res_high_po w=2.85 l=22
xr2 vref vb vss sky130_fd_pr__res_high_po w=2.85 l=22
xr3 vb vd vss sky130_fd_pr__res_high_po w=2.85 l=138
* diode current, 90 to 270 uA over the corners
xrd vd vss vss sky130_fd_pr__res_high_po w=2.85 l=31.9

* decoupling
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbh vbh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
