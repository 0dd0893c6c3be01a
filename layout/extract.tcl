# capacitance-only netlist of one drawn cell, named by CELL
# parallel fingers are merged so that the whole circuit simulates at schematic speed
set cell $env(CELL)

gds read build/layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
load $cell

# port order of the schematic
readspice spice/$cell.spice

# the extraction files go beside the GDS
cd build/layout
extract do capacitance
extract do coupling
extract no resistance
extract all

ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
# without -d, m multiplies the whole node's junction that ext2spice gives a dummy finger
ext2spice -d -o $cell.spice
quit -noprompt
