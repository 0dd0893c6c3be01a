.subckt vco_wires lop lon vss
* estimated routing of the nets that no drawn block carries
cwlop lop vss 20f
cwlon lon vss 20f
.ends
