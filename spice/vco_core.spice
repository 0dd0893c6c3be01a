.subckt vco_core tp tn tail gp gn vg vb vbh vt b0 b1 wp wn vdd vss

* cross-coupled pair, body at the common source
* 400 um gives 13 mS at 0.95 mA, loop gain near 1.8 in low mode at 740 MHz
xm1 tp gp tail tail sky130_fd_pr__nfet_g5v0d10v5 w=400 nf=40 l=0.5 ad=120 as=126 pd=424 ps=445
xm2 tn gn tail tail sky130_fd_pr__nfet_g5v0d10v5 w=400 nf=40 l=0.5 ad=120 as=126 pd=424 ps=445

* quasi-tapping, drain to opposite gate, n = 2 with the pair's cgs and cgd and the buffer's 156 fF
xca1 tp gn sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xca2 tn gp sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xcb1 gp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb2 gn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* gate bias, 20 kohm keeps the tap unloaded at 800 MHz
xrg1 vg gp vss sky130_fd_pr__res_high_po w=1 l=60
xrg2 vg gn vss sky130_fd_pr__res_high_po w=1 l=60

* varactor coupling, 14.6 pF a side, about four times the largest varactor
* half of it to each bias group
xccpa0 tp vpa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccpa1 tp vpa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccpa2 tp vpa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccpa3 tp vpa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccpb0 tp vpb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccpb1 tp vpb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccpb2 tp vpb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccpb3 tp vpb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccna0 tn vna sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccna1 tn vna sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccna2 tn vna sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccna3 tn vna sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccnb0 tn vnb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccnb1 tn vnb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccnb2 tn vnb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccnb3 tn vnb sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* varactor bias, group a at vb, group b at vbh, so the two knees of the c-v fall at different vt
* the near gates swing with the tank, 20 kohm keeps their loss small against the tank's
xrbpa vb vpa vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbna vb vna vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbpb vbh vpb vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbnb vbh vnb vss sky130_fd_pr__res_high_po w=0.35 l=20
* midpoints, a differential ground, 5 kohm
xrbma vb vma vss sky130_fd_pr__res_high_po w=0.35 l=5
xrbmb vbh vmb vss sky130_fd_pr__res_high_po w=0.35 l=5
* wells are the tuning port, 2 kohm against 12 pF follows a 1 us ramp within 45 mV
xrwp vt wp vss sky130_fd_pr__res_high_po w=0.35 l=2
xrwn vt wn vss sky130_fd_pr__res_high_po w=0.35 l=2

* varactors in anti-series, near gate on the coupling cap, far gates joined at the midpoint
* wells at wp and wn, so each device sees half the gate swing
xvpan0 wp vpa wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpan1 wp vpa wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpan2 wp vpa wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpan3 wp vpa wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpan4 wp vpa wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpan5 wp vpa wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpan6 wp vpa wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpaf0 wp vma wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpaf1 wp vma wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpaf2 wp vma wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpaf3 wp vma wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpaf4 wp vma wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpaf5 wp vma wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpaf6 wp vma wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbn0 wp vpb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbn1 wp vpb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbn2 wp vpb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbn3 wp vpb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbn4 wp vpb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbn5 wp vpb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbn6 wp vpb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbf0 wp vmb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbf1 wp vmb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbf2 wp vmb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbf3 wp vmb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbf4 wp vmb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbf5 wp vmb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvpbf6 wp vmb wp wp sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnan0 wn vna wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnan1 wn vna wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnan2 wn vna wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnan3 wn vna wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnan4 wn vna wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnan5 wn vna wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnan6 wn vna wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnaf0 wn vma wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnaf1 wn vma wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnaf2 wn vma wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnaf3 wn vma wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnaf4 wn vma wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnaf5 wn vma wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnaf6 wn vma wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbn0 wn vnb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbn1 wn vnb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbn2 wn vnb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbn3 wn vnb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbn4 wn vnb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbn5 wn vnb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbn6 wn vnb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbf0 wn vmb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbf1 wn vmb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbf2 wn vmb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbf3 wn vmb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbf4 wn vmb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbf5 wn vmb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvnbf6 wn vmb wn wn sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293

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
