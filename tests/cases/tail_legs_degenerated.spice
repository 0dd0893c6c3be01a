.subckt vco_tail vdd vss isum itail tail mode en
xcr itail itail xr vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xrr xr vss vss sky130_fd_pr__res_high_po w=0.35 l=26
xci isum itail xi vss sky130_fd_pr__nfet_01v8 w={wc} l=0.25
xbi xi isum si vss sky130_fd_pr__nfet_01v8 w={wb} l=0.5
xri si vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xcb tail itail xb vss sky130_fd_pr__nfet_01v8 w={5*wc} l=0.25
xbb xb isum sb vss sky130_fd_pr__nfet_01v8 w={5*wb} l=0.5
xrb1 sb vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrb2 sb vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xcm tail itail xm vss sky130_fd_pr__nfet_01v8 w={11*wc} l=0.25
xbm1 xm gm sm vss sky130_fd_pr__nfet_01v8 w={5.5*wb} l=0.5
xbm2 xm gm sm vss sky130_fd_pr__nfet_01v8 w={5.5*wb} l=0.5
xrm1 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm2 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xsgn isum mode gm gm sky130_fd_pr__nfet_01v8 w=80 l=0.15
xsgo gm modeb xr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xeg isum enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xct1 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends
