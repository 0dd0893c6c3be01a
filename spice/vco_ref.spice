.subckt vco_ref vdd vss iref en isum icgm ibuf itail ihold icas fast
* output sizes in 5 ua units of the pmos mirror
.param n_sum=40
.param n_cgm=16
.param n_buf=4
.param n_tail=2
.param n_cas=8
.param wu=20
* every pmos unit is a stack of two devices split by its enable switch
* upper to lower length 3 to 1 sets the charge balance of pg at turn-on
.param lt=1.5
.param lb=0.5
* switch width per unit, twice the thin width for about the same drop
.param wsw=5

* iref diode and its copy, long for matching
xmr ra iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
* the copy is twice the diode, so that the pmos diode's 40 ua settles the gate line within the settling pulse
xm1 rb iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.4 ps=82.4
* self cascodes, hold the drains of both at the same voltage
xcr iref iref ra vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=88 ps=88
xc1 pg iref rb vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=176 ps=176

* pmos diode, 8 units stacked like an output, its switch held on
xdt dio_t pg vdd vdd sky130_fd_pr__pfet_01v8 w={8*wu} l={lt} nf=16 ad={0.29*8*wu} as={0.29*8*wu} pd={2.2*8*wu} ps={2.2*8*wu}
xdw dio_b vss dio_t vdd sky130_fd_pr__pfet_g5v0d10v5 w={8*wsw} l=0.5 nf=1 ad={0.29*8*wsw} as={0.29*8*wsw} pd={2*8*wsw+0.58} ps={2*8*wsw+0.58}
xdb pg pg dio_b vdd sky130_fd_pr__pfet_01v8 w={8*wu} l={lb} nf=16 ad={0.29*8*wu} as={0.29*8*wu} pd={2.2*8*wu} ps={2.2*8*wu}

* enable inverter, thick oxide since its output rests on a rail with the full supply across the off device
* minimum pull-up so its turn-off kick on enb stays small
xip enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide pulldown holds enb against the ripple that the switches couple back
xin enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* settling pulse, high from en until dly crosses the inverter threshold, about 230 ns at tt
* it closes the gate line filters of this block and of the tail, whose outputs kick their lines at turn-on
xrd en dly vss sky130_fd_pr__res_high_po w=0.35 l=100
xcd dly vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* clears dly while en is low, so that a short standby still gives a whole pulse
* its own inverter, since enb rises slowly through its small pull-up and would let fast glitch as en falls
xrip enr en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin enr en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr dly enr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p dlb dly vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n dlb dly vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p dld dlb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n dld dlb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast is the nor of enr and dld
* long pulldowns slow its fall, so that the bypass switches give their channel charge to the low side
xf1p fx enr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2p fast dld fx vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1n fast enr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2n fast dld vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp fastb fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn fastb fast vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
* gate line filter, bypassed during the pulse
xrpg pg pgf vss sky130_fd_pr__res_high_po w=0.35 l=27
xbyp pg fast pgf pg sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummy takes back the bypass switch's channel charge as it opens
* both sit in isolated p-wells on their own lines, since a gate at vdd over vss would hold the whole supply
xbyd pgf fastb pgf pgf sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* with en low the upper device of each stack sits in triode with no current and the lower one is off.
* at turn-on the charge that the upper channel gives up fills the lower one through the switch, so pgf moves by a few millivolts only.
* switches are thick oxide, since an on switch holds the full supply from its gate to its well.
xmst sum_t pgf vdd vdd sky130_fd_pr__pfet_01v8 w={n_sum*wu} l={lt} nf={2*n_sum} ad={0.29*n_sum*wu} as={0.29*n_sum*wu} pd={2.2*n_sum*wu} ps={2.2*n_sum*wu}
xmsw sum_b enb sum_t vdd sky130_fd_pr__pfet_g5v0d10v5 w={n_sum*wsw} l=0.5 nf=1 ad={0.29*n_sum*wsw} as={0.29*n_sum*wsw} pd={2*n_sum*wsw+0.58} ps={2*n_sum*wsw+0.58}
xmsb isum pgf sum_b vdd sky130_fd_pr__pfet_01v8 w={n_sum*wu} l={lb} nf={2*n_sum} ad={0.29*n_sum*wu} as={0.29*n_sum*wu} pd={2.2*n_sum*wu} ps={2.2*n_sum*wu}
xmct cgm_t pgf vdd vdd sky130_fd_pr__pfet_01v8 w={n_cgm*wu} l={lt} nf={2*n_cgm} ad={0.29*n_cgm*wu} as={0.29*n_cgm*wu} pd={2.2*n_cgm*wu} ps={2.2*n_cgm*wu}
xmcw cgm_b enb cgm_t vdd sky130_fd_pr__pfet_g5v0d10v5 w={n_cgm*wsw} l=0.5 nf=1 ad={0.29*n_cgm*wsw} as={0.29*n_cgm*wsw} pd={2*n_cgm*wsw+0.58} ps={2*n_cgm*wsw+0.58}
xmcb icgm pgf cgm_b vdd sky130_fd_pr__pfet_01v8 w={n_cgm*wu} l={lb} nf={2*n_cgm} ad={0.29*n_cgm*wu} as={0.29*n_cgm*wu} pd={2.2*n_cgm*wu} ps={2.2*n_cgm*wu}
xmbt buf_t pgf vdd vdd sky130_fd_pr__pfet_01v8 w={n_buf*wu} l={lt} nf={2*n_buf} ad={0.29*n_buf*wu} as={0.29*n_buf*wu} pd={2.2*n_buf*wu} ps={2.2*n_buf*wu}
xmbw buf_b enb buf_t vdd sky130_fd_pr__pfet_g5v0d10v5 w={n_buf*wsw} l=0.5 nf=1 ad={0.29*n_buf*wsw} as={0.29*n_buf*wsw} pd={2*n_buf*wsw+0.58} ps={2*n_buf*wsw+0.58}
xmbb ibuf pgf buf_b vdd sky130_fd_pr__pfet_01v8 w={n_buf*wu} l={lb} nf={2*n_buf} ad={0.29*n_buf*wu} as={0.29*n_buf*wu} pd={2.2*n_buf*wu} ps={2.2*n_buf*wu}
* the tail's two cascode bias lines and its replica stay on while en is low
xmtt tail_t pgf vdd vdd sky130_fd_pr__pfet_01v8 w={n_tail*wu} l={lt} nf={2*n_tail} ad={0.29*n_tail*wu} as={0.29*n_tail*wu} pd={2.2*n_tail*wu} ps={2.2*n_tail*wu}
xmtw tail_b vss tail_t vdd sky130_fd_pr__pfet_g5v0d10v5 w={n_tail*wsw} l=0.5 nf=1 ad={0.29*n_tail*wsw} as={0.29*n_tail*wsw} pd={2*n_tail*wsw+0.58} ps={2*n_tail*wsw+0.58}
xmtb itail pgf tail_b vdd sky130_fd_pr__pfet_01v8 w={n_tail*wu} l={lb} nf={2*n_tail} ad={0.29*n_tail*wu} as={0.29*n_tail*wu} pd={2.2*n_tail*wu} ps={2.2*n_tail*wu}
xmat cas_t pgf vdd vdd sky130_fd_pr__pfet_01v8 w={n_cas*wu} l={lt} nf={2*n_cas} ad={0.29*n_cas*wu} as={0.29*n_cas*wu} pd={2.2*n_cas*wu} ps={2.2*n_cas*wu}
xmaw cas_b vss cas_t vdd sky130_fd_pr__pfet_g5v0d10v5 w={n_cas*wsw} l=0.5 nf=1 ad={0.29*n_cas*wsw} as={0.29*n_cas*wsw} pd={2*n_cas*wsw+0.58} ps={2*n_cas*wsw+0.58}
xmab icas pgf cas_b vdd sky130_fd_pr__pfet_01v8 w={n_cas*wu} l={lb} nf={2*n_cas} ad={0.29*n_cas*wu} as={0.29*n_cas*wu} pd={2.2*n_cas*wu} ps={2.2*n_cas*wu}
xmht hold_t pgf vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lt} nf=2 ad={0.29*wu} as={0.29*wu} pd={2.2*wu} ps={2.2*wu}
xmhw hold_b vss hold_t vdd sky130_fd_pr__pfet_g5v0d10v5 w={wsw} l=0.5 nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xmhb ihold pgf hold_b vdd sky130_fd_pr__pfet_01v8 w={wu} l={lb} nf=2 ad={0.29*wu} as={0.29*wu} pd={2.2*wu} ps={2.2*wu}
.ends
