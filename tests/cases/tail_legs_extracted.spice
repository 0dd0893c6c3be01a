* two legs and the input as an extraction names them, with dummies
.subckt vco_tail vdd vss isum itail tail mode en
X0 a_316_900# w_9866_n4154# vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.75 ps=5.47 w=5 l=0.5 M=132
X1 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.73 pd=5.39 as=0.73 ps=5.39 w=5 l=0.25 M=8
X2 tail itail a_316_900# vss sky130_fd_pr__nfet_01v8 ad=0.73 pd=5.39 as=0.725 ps=5.29 w=5 l=0.25 M=132
X3 a_533_3700# itail tail vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.73 ps=5.39 w=5 l=0.25 M=60
X4 a_533_3700# isum vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.75 ps=5.47 w=5 l=0.5 M=60
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.47 as=0.75 ps=5.47 w=5 l=0.5 M=7
X6 a_517_n4200# isum vss vss sky130_fd_pr__nfet_01v8 ad=0.96 pd=7.05 as=0.75 ps=5.47 w=5 l=0.5 M=3
X9 tail vss sky130_fd_pr__cap_mim_m3_1 l=22.5 w=22.5
X13 a_517_n4200# itail isum vss sky130_fd_pr__nfet_01v8 ad=0.96 pd=7.05 as=1.02 ps=7.57 w=5 l=0.25 M=3
X14 w_9866_n4154# mode isum w_9866_n4154# sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.40 ps=3.02 w=2 l=0.15
.ends
