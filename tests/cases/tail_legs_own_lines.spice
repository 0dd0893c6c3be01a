.subckt vco_tail vdd vss isum itail ihold icas tail mode en fast
xien enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xinen enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xipm modeb mode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xinm modeb mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xcr itail itail xr vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xrr xr vss vss sky130_fd_pr__res_high_po w=0.35 l=26
xca icas icas xa vss sky130_fd_pr__nfet_01v8 w=8 l=0.25
xra xa vss vss sky130_fd_pr__res_high_po w=1.41 l=26
xsci vci enb itail icas sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpci vci enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xsc vcg enb icas icas sky130_fd_pr__pfet_01v8 w=10 l=0.15
xpc vcg enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xsm vcm modeb vcg icas sky130_fd_pr__pfet_01v8 w=10 l=0.15
xpm vcm modeb sh vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xbh ihold ihold sh vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5
xsh isum enb ihold ihold sky130_fd_pr__nfet_01v8 w=2 l=0.15
xci isum vci xi vss sky130_fd_pr__nfet_01v8 w=60 l=0.25
xbi xi isum si vss sky130_fd_pr__nfet_01v8 w=100 l=0.5
xri si vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xrf isum gl vss sky130_fd_pr__res_high_po w=2.85 l=18
xbf isum fast gl ihold sky130_fd_pr__nfet_01v8 w=40 l=0.15
xbd gl fastb gl ihold sky130_fd_pr__nfet_01v8 w=20 l=0.15
xcf vss gl vss vss sky130_fd_pr__nfet_01v8 w=400 l=10
xcb tail vcg xb vss sky130_fd_pr__nfet_01v8 w=300 l=0.25
xbb xb gl sb vss sky130_fd_pr__nfet_01v8 w=500 l=0.5
xrb1 sb vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xcm tail vcm xm vss sky130_fd_pr__nfet_01v8 w=660 l=0.25
xbm1 xm gl sm vss sky130_fd_pr__nfet_01v8 w=550 l=0.5
xrm1 sm vss vss sky130_fd_pr__res_high_po w=5.73 l=6.6
xct1 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends
