.subckt vco_coil tp tn vdd
* no inductor device in the kit, so the coil is an ideal model outside the drawn core
l1 tp mid_p 12.5n
r1 mid_p vdd 7.85
l2 tn mid_n 12.5n
r2 mid_n vdd 7.85
.ends
