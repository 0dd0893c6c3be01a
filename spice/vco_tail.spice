.subckt vco_tail vdd vss isum itail ihold icas tail mode en fast
.param wb=100
.param wc=60
.param ru_l=6.6
.param rf_l=18
.param ncap=40
.param wh=2.8

* enable and mode inverters
xien enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinen enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipm modeb mode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinm modeb mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias of the input unit, always on
xcr itail itail xr vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr xr vss vss sky130_fd_pr__res_high_po w=0.35 l=26
xcv itail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* cascode bias of the legs, always on, at four times the current so that their gate line charges within 150 ns of en
* the input unit has its own line, since this one sags as it charges the legs' gates and would starve the input
xca icas icas xa vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.45 as=1.45 pd=12.58 ps=12.58
xra xa vss vss sky130_fd_pr__res_high_po w=1.41 l=28
* keeps the reference's and the diode's noise off the legs' cascode gates near 10 mhz
xcva vss icas vss vss sky130_fd_pr__nfet_01v8 w=90 l=10 nf=9 ad=26.1 as=26.1 pd=198 ps=198
* cascode gates, off while en is low, mode leg off in low mode
* the switches share an n-well on icas
xsci vci enb itail icas sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpci vci enb sh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* each off line parks at the replica's source, about 0.1 v, since at vss its off pfet saw the whole supply
xsc vcg enb icas icas sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12.58 ps=12.58
xpc vcg enb sh vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm vcm modeb vcg icas sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12.58 ps=12.58
* wide, since the tail's fall at turn-on kicks the off mode leg's gate through its overlap
xpm vcm modeb sh vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the park holds those kicks, about 0.1 pc
xcsh sh vss sky130_fd_pr__cap_mim_m3_1 w=46 l=22
* takes the enable inverter's kick at the en edge, which lifted enb 68 mv above vdd over the off switches
xcen enb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gate line replica, always on, holds isum while en is low
* sized to hold the input unit's gate voltage at vt = vdd, where the c-gm adds least current
xbh ihold ihold sh vss sky130_fd_pr__nfet_01v8 w={wh} l=0.5 nf=1 ad={0.29*wh} as={0.29*wh} pd={2*wh+0.58} ps={2*wh+0.58}
xrh sh vss vss sky130_fd_pr__res_high_po w=0.35 l=21
xsh isum enb ihold ihold sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input unit
xci isum vci xi vss sky130_fd_pr__nfet_01v8 w={wc} l=0.25 nf={wc/5} ad={0.145*wc} as={0.145*wc} pd={1.058*wc} ps={1.058*wc}
xbi xi isum si vss sky130_fd_pr__nfet_01v8 w={wb} l=0.5 nf={wb/5} ad={0.145*wb} as={0.145*wb} pd={1.058*wb} ps={1.058*wb}
xri si vss vss sky130_fd_pr__res_high_po w=5.73 l={ru_l}

* gate line filter, bypassed during the settling pulse
xrf isum gl vss sky130_fd_pr__res_high_po w=2.85 l={rf_l}
* the bypass and its half-size dummy share the hold switch's isolated p-well on ihold
xbf isum fast gl ihold sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=46 ps=46
xbd gl fastb gl ihold sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=23 ps=23
xifp fastb fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifn fastb fast vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
