.subckt vco_tail vdd vss isum itail ihold tail mode en
.param wb=100
.param wc=60
.param ru_l=6.6
.param rf_l=18
.param ncap=40

* enable and mode inverters
xien enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinen enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipm modeb mode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinm modeb mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias, always on
xcr itail itail xr vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr xr vss vss sky130_fd_pr__res_high_po w=0.35 l=26
xcv itail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* cascode gates, off while en is low, mode leg off in low mode
xsc vcg enb itail itail sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12.58 ps=12.58
xpc vcg enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm vcm modeb vcg itail sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12.58 ps=12.58
* parks at the replica's source, about 0.13 v, since at vss the off pfet above saw the whole supply
xpm vcm modeb sh vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate line replica, always on, holds isum while en is low
xbh ihold ihold sh vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 nf=1 ad=0.49 as=0.49 pd=3.98 ps=3.98
xrh sh vss vss sky130_fd_pr__res_high_po w=0.35 l=21
xsh isum enb ihold ihold sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input unit
xci isum vcg xi vss sky130_fd_pr__nfet_01v8 w={wc} l=0.25 nf={wc/5} ad={0.145*wc} as={0.145*wc} pd={1.058*wc} ps={1.058*wc}
xbi xi isum si vss sky130_fd_pr__nfet_01v8 w={wb} l=0.5 nf={wb/5} ad={0.145*wb} as={0.145*wb} pd={1.058*wb} ps={1.058*wb}
xri si vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}

* gate line filter
xrf isum gl vss sky130_fd_pr__res_high_po w=2.85 l={rf_l}
xcf vss gl vss vss sky130_fd_pr__nfet_01v8 w={ncap*10} l=10 nf={ncap} ad={0.29*ncap*10} as={0.29*ncap*10} pd={2.2*ncap*10} ps={2.2*ncap*10}

* base leg, 5 units
xcb tail vcg xb vss sky130_fd_pr__nfet_01v8 w={5*wc} l=0.25 nf={wc} ad={0.725*wc} as={0.725*wc} pd={5.29*wc} ps={5.29*wc}
xbb xb gl sb vss sky130_fd_pr__nfet_01v8 w={5*wb} l=0.5 nf={wb} ad={0.725*wb} as={0.725*wb} pd={5.29*wb} ps={5.29*wb}
xrb1 sb vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrb2 sb vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrb3 sb vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrb4 sb vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrb5 sb vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}

* mode leg, 11 units
xcm tail vcm xm vss sky130_fd_pr__nfet_01v8 w={11*wc} l=0.25 nf={2.2*wc} ad={1.595*wc} as={1.595*wc} pd={11.64*wc} ps={11.64*wc}
xbm1 xm gl sm vss sky130_fd_pr__nfet_01v8 w={5.5*wb} l=0.5 nf={1.1*wb} ad={0.7975*wb} as={0.7975*wb} pd={5.82*wb} ps={5.82*wb}
xbm2 xm gl sm vss sky130_fd_pr__nfet_01v8 w={5.5*wb} l=0.5 nf={1.1*wb} ad={0.7975*wb} as={0.7975*wb} pd={5.82*wb} ps={5.82*wb}
xrm1 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm2 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm3 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm4 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm5 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm6 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm7 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm8 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm9 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm10 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}
xrm11 sm vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}

* tail shunt near 2 f0
xct1 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xct2 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xct3 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xct4 tail vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends
