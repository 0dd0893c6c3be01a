.subckt vco_core tp tn tail gp gn vg vb vt b0 b1 wp wn vdd vss

* cross-coupled pair, body at the common source
* 400 um gives 13 mS at 0.95 mA, loop gain near 1.8 in low mode at 740 MHz
xm1 tp gp tail tail sky130_fd_pr__nfet_g5v0d10v5 w=400 nf=40 l=0.5 ad=120 as=126 pd=424 ps=445
xm2 tn gn tail tail sky130_fd_pr__nfet_g5v0d10v5 w=400 nf=40 l=0.5 ad=120 as=126 pd=424 ps=445

* quasi-tapping, drain to opposite gate, n = 2 with the pair's cgs and cgd and the buffer's 156 fF
xca1 tp gn sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xca2 tn gp sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcb1 gp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb2 gn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* gate bias, 20 kohm keeps the tap unloaded at 800 MHz
xrg1 vg gp vss sky130_fd_pr__res_high_po w=1 l=60
xrg2 vg gn vss sky130_fd_pr__res_high_po w=1 l=60

* varactor coupling, 14.6 pF a side, about four times the largest varactor
xccp0 tp vp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp1 tp vp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp2 tp vp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp3 tp vp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp4 tp vp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp5 tp vp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp6 tp vp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp7 tp vp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn0 tn vn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn1 tn vn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn2 tn vn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn3 tn vn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn4 tn vn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn5 tn vn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn6 tn vn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn7 tn vn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* varactor bias, 100 kohm each
xrbp vb vp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbn vb vn vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbm vb vm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrwp vt wp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrwn vt wn vss sky130_fd_pr__res_high_po w=0.35 l=100

* varactors in anti-series, near gate on the coupling cap, far gates joined at vm
* wells at wp and wn, so each device sees half the gate swing
xvpa00 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa01 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa02 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa03 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa04 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa05 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa06 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa07 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa08 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa09 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa10 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa11 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa12 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpa13 wp vp wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb00 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb01 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb02 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb03 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb04 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb05 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb06 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb07 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb08 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb09 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb10 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb11 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb12 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpb13 wp vm wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna00 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna01 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna02 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna03 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna04 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna05 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna06 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna07 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna08 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna09 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna10 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna11 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna12 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvna13 wn vn wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb00 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb01 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb02 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb03 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb04 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb05 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb06 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb07 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb08 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb09 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb10 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb11 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb12 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnb13 wn vm wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293

* centring capacitor, across the tank
xcc tp tn sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* band bank, differential switches, b counts capacitance
xcl0p tp bl0p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcl0n tn bl0n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsw0 bl0p b0 bl0n vss sky130_fd_pr__nfet_g5v0d10v5 w=16 nf=2 l=0.5 ad=4.8 as=4.8 pd=20 ps=20
xpd0p bl0p b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd0n bl0n b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpu0p vdd bl0p vss sky130_fd_pr__res_high_po w=0.35 l=200
xpu0n vdd bl0n vss sky130_fd_pr__res_high_po w=0.35 l=200
xcl1p tp bl1p sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
xcl1n tn bl1n sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
xsw1 bl1p b1 bl1n vss sky130_fd_pr__nfet_g5v0d10v5 w=32 nf=4 l=0.5 ad=9.6 as=9.6 pd=40 ps=40
xpd1p bl1p b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd1n bl1n b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpu1p vdd bl1p vss sky130_fd_pr__res_high_po w=0.35 l=200
xpu1n vdd bl1n vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends
