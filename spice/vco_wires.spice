.subckt vco_wires tp tn gp gn tail lop lon isum vss
* estimated routing between blocks, dropped net by net as blocks are drawn
cwtp tp vss 40f
cwtn tn vss 40f
cwgp gp vss 15f
cwgn gn vss 15f
cwlop lop vss 20f
cwlon lon vss 20f
.ends
