.subckt vco_core tp tn tail gp gn vg vb vt b0 b1 vdd vss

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

* varactors, gates ac-coupled and biased at vb, wells at vt
* coupling is about three times the largest varactor capacitance
* 70 um squares as six 28.58 um units, since the kit's generator stops at 30 um
xcc1a tp vp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc1b tp vp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc1c tp vp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc1d tp vp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc1e tp vp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc1f tp vp sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc2a tn vn sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc2b tn vn sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc2c tn vn sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc2d tn vn sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc2e tn vn sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcc2f tn vn sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xrb1 vb vp vss sky130_fd_pr__res_high_po w=1 l=60
xrb2 vb vn vss sky130_fd_pr__res_high_po w=1 l=60
* l = 1 um trades c ratio (2.3) against accumulation q (about 40)
* ten devices a side, the kit's body resistance does not scale with width
* so one wide device would read a q near 5 where the fingers give about 30
xvp00 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp01 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp02 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp03 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp04 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp05 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp06 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp07 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp08 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvp09 vt vp vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn00 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn01 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn02 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn03 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn04 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn05 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn06 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn07 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn08 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293
xvn09 vt vn vt vt sky130_fd_pr__pfet_g5v0d10v5 w=120 nf=12 l=1 ad=35 as=38 pd=264 ps=293

* the varactors put a ripple at 2 f0 on vt, shunted here against the loop filter's resistance
* a 70 um square split the same way
xcvta vt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcvtb vt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcvtc vt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcvtd vt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcvte vt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58
xcvtf vt vss sky130_fd_pr__cap_mim_m3_1 w=28.58 l=28.58

* band bank, differential switches, b counts capacitance
xcl0p tp bl0p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcl0n tn bl0n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xsw0 bl0p b0 bl0n vss sky130_fd_pr__nfet_g5v0d10v5 w=40 nf=4 l=0.5 ad=12 as=12 pd=46 ps=46
xpd0p bl0p b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd0n bl0n b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpu0p vdd bl0p vss sky130_fd_pr__res_high_po w=0.35 l=200
xpu0n vdd bl0n vss sky130_fd_pr__res_high_po w=0.35 l=200
xcl1p tp bl1p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl1n tn bl1n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xsw1 bl1p b1 bl1n vss sky130_fd_pr__nfet_g5v0d10v5 w=80 nf=8 l=0.5 ad=24 as=24 pd=92 ps=92
xpd1p bl1p b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpd1n bl1n b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xpu1p vdd bl1p vss sky130_fd_pr__res_high_po w=0.35 l=200
xpu1n vdd bl1n vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends
