.subckt vco_cgm vdd vss vt vref ibias en s0 s1 s2 isum
* pmos unit of the output mirror, 6.7 ua at full scale
.param wu=40
* control inverters
xien_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xien_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0_n s0b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0_p s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1_n s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1_p s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2_n s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2_p s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* tail sinks, 10 ua each from the 20 ua diode
* wide so that a sink stays saturated near 0.15 v at low vt
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=8 ad=46.4 as=46.4 pd=325 ps=325
xmt1 sa ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmt2 sb ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmboff ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair, vt side drains to vdd, vref side is the output
xma vdd vt sa vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
xmr pg vref sb vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
* degeneration, about 33 kohm, sets 20 ua over 1 v of vt
xr1 sa rm vss sky130_fd_pr__res_high_po w=1.41 l=70
xr2 rm sb vss sky130_fd_pr__res_high_po w=1.41 l=70
* pmos diode, 3 units, with an always-on copy of the leg switch
xmd pg pg pd vdd sky130_fd_pr__pfet_01v8 w={3*wu} l=1 nf={0.3*wu} ad={0.87*wu} as={0.87*wu} pd={6.6*wu} ps={6.6*wu}
xsd pd vss vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7
xpu pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output legs of 1, 2 and 4 units, switched at the source
xm0 isum pg p0 vdd sky130_fd_pr__pfet_01v8 w={wu} l=1 nf={0.1*wu} ad={0.29*wu} as={0.29*wu} pd={2.2*wu} ps={2.2*wu}
xs0 p0 s0b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm1 isum pg p1 vdd sky130_fd_pr__pfet_01v8 w={2*wu} l=1 nf={0.2*wu} ad={0.58*wu} as={0.58*wu} pd={4.4*wu} ps={4.4*wu}
xs1 p1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xm2 isum pg p2 vdd sky130_fd_pr__pfet_01v8 w={4*wu} l=1 nf={0.4*wu} ad={1.16*wu} as={1.16*wu} pd={8.8*wu} ps={8.8*wu}
xs2 p2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
.ends
