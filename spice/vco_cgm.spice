.subckt vco_cgm vdd vss vt vref ibias en s0 s1 s2 isum
* output leg unit against the fixed 120 um diode, 8.4 ua at full scale for wu=50
* scales the whole c-gm in steps of 10 um, up to wu=250 where the 4-unit leg meets the 1000 um model bin
.param wu=100
* enable inverter and code nands, each code switch off while en is low
* code device at the foot of each nand, so that its source holds still when en switches
* thick oxide, since each output rests on one rail with the full supply across the off device
* wide nfets hold enb and the code outputs against the ripple that the switches couple back
xien_n enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xien_p enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_n n0 s0f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xe0_n s0b en n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi0_p s0b s0f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe0_p s0b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_n n1 s1f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xe1_n s1b en n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi1_p s1b s1f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1_p s1b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_n n2 s2f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xe2_n s2b en n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi2_p s2b s2f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe2_p s2b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* code filters, 100 ns, since the nands switch at the en edge and kick their inputs back
* through two stages of vco_cdrv that kick reached the register outputs, 2.8 mv above vdd at ff_hot
xrk0 s0 s0f vss sky130_fd_pr__res_high_po w=0.35 l=100
xck0 s0f vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrk1 s1 s1f vss sky130_fd_pr__res_high_po w=0.35 l=100
xck1 s1f vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrk2 s2 s2f vss sky130_fd_pr__res_high_po w=0.35 l=100
xck2 s2f vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* sink bias reservoir, charged to vdd while en is low and shared with the sink gates at turn-on
* sized to land below the diode's level at every corner, since the diode pulls an undershoot up fast and an overshoot down slowly
xrp res en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs res en ibias vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrc res vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* tail sinks, 10 ua each from the 20 ua diode
* wide for a low vdsat
* at ss_cold the vt-side sink still falls into triode at low vt, which sets the full scale
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=640 l=2 nf=32 ad=185.6 as=185.6 pd=1300 ps=1300
xmt1 sa ibias vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=16 ad=92.8 as=92.8 pd=650 ps=650
xmt2 sb ibias vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=16 ad=92.8 as=92.8 pd=650 ps=650
* off pulldown, thick oxide since enb sits at vdd while off
xmboff ibias enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair in isolated p-wells, bodies at sources
* vt rides above vdd by the 2 f0 ripple, too much for a gate over a body at vss
xma ca vtf sa sa sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329 ps=329
xmr pg vref sb sb sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329 ps=329
* vt-side cascode, off the output path, so it adds no noise
* gate at vdd, since at vref it clamps sa below the top of the vt span and i_cgm stops falling
* thin pair, since a thick one leaves the tail sinks no headroom at ss_cold
xmc vdd vdd ca ca sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329 ps=329
* 1 ua bleed, holds the cascode on while the vt side is off
xmt3 ca ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=66.4 ps=66.4
* bleed of a few ua while en is low, so that ca rests below vdd by the cascode's vgs
* left floating it sat 11 mv below vdd at ff_hot, and the sinks' turn-on lifted it 82 mv above
xbc ca enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* degeneration, about 28 kohm, sets 20 ua over 0.7 v of vt, the span where the varactors tune
xr1 sa rm vss sky130_fd_pr__res_high_po w=1.41 l=15
xr2 rm sb vss sky130_fd_pr__res_high_po w=1.41 l=15
* pmos diode, 3 units of 40 um, with an always-on copy of the leg switch
xmd pg pg pd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=528 ps=528
* switches are thick oxide, since an on switch holds the full supply from gate to source
* twice the thin width, about 5 mv of drop at ss_cold
xsd pd vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=247.2 ps=247.2
* bleed of a few ua while en is low, so that pg waits near its level at the top of vt and not at vdd
xbl pg enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output legs of 1, 2 and 4 units, switched at the source
* switches scale with the unit, so their drop matches xsd
xm0 isum pg p0 vdd sky130_fd_pr__pfet_01v8 w={wu} l=1 nf={0.1*wu} ad={0.29*wu} as={0.29*wu} pd={2.2*wu} ps={2.2*wu}
xs0 p0 s0b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wu/2} l=0.5 nf={ceil(wu/20)} ad={0.145*wu} as={0.145*wu} pd={1.03*wu} ps={1.03*wu}
xm1 isum pg p1 vdd sky130_fd_pr__pfet_01v8 w={2*wu} l=1 nf={0.2*wu} ad={0.58*wu} as={0.58*wu} pd={4.4*wu} ps={4.4*wu}
xs1 p1 s1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wu} l=0.5 nf={ceil(wu/10)} ad={0.29*wu} as={0.29*wu} pd={2.06*wu} ps={2.06*wu}
xm2 isum pg p2 vdd sky130_fd_pr__pfet_01v8 w={4*wu} l=1 nf={0.4*wu} ad={1.16*wu} as={1.16*wu} pd={8.8*wu} ps={8.8*wu}
xs2 p2 s2b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wu} l=0.5 nf={ceil(wu/5)} ad={0.58*wu} as={0.58*wu} pd={4.12*wu} ps={4.12*wu}
* vt filter, 90 ns, the lag of the varactor bias behind vt
* so that during a vt move the tail current follows the frequency, not vt
xrf vt vtf vss sky130_fd_pr__res_high_po w=0.35 l=5
xcf vtf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
