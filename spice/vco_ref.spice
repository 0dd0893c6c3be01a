.subckt vco_ref vdd vss iref en isum icgm ibuf itail
* output sizes in 5 ua units of the pmos mirror
.param n_sum=10
.param n_cgm=4
.param n_buf=4
.param n_tail=2
.param wu=20
* iref diode and its copy to the pmos side, long for matching
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xm1 x1 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
* enable
xsw pg en x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos diode, 4 units
xmd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w={4*wu} l=2 nf={0.4*wu} ad={1.16*wu} as={1.16*wu} pd={8.8*wu} ps={8.8*wu}
* outputs
xms isum pg vdd vdd sky130_fd_pr__pfet_01v8 w={n_sum*wu} l=2 nf={n_sum*wu/10} ad={0.29*n_sum*wu} as={0.29*n_sum*wu} pd={2.2*n_sum*wu} ps={2.2*n_sum*wu}
xmc icgm pg vdd vdd sky130_fd_pr__pfet_01v8 w={n_cgm*wu} l=2 nf={n_cgm*wu/10} ad={0.29*n_cgm*wu} as={0.29*n_cgm*wu} pd={2.2*n_cgm*wu} ps={2.2*n_cgm*wu}
xmb ibuf pg vdd vdd sky130_fd_pr__pfet_01v8 w={n_buf*wu} l=2 nf={n_buf*wu/10} ad={0.29*n_buf*wu} as={0.29*n_buf*wu} pd={2.2*n_buf*wu} ps={2.2*n_buf*wu}
xmt itail pg vdd vdd sky130_fd_pr__pfet_01v8 w={n_tail*wu} l=2 nf={n_tail*wu/10} ad={0.29*n_tail*wu} as={0.29*n_tail*wu} pd={2.2*n_tail*wu} ps={2.2*n_tail*wu}
.ends
