# sizes, as in spice/vco_tail.spice
set finger_w 5
set bottom_l 0.5
set bottom_nf 20
set cascode_l 0.25
set cascode_nf 12
set ru_w 5.73
set ru_l 6.6
set rf_w 2.85
set rf_l 18
set cap_w 10
set cap_l 10
set cap_nf 40
set cva_nf 9
set rr_l 26
set ra_w 1.41
set ra_l 28
set rh_l 21
set replica_w 2.8
set tail_mim 22.5
set bias_mim 30

# unit order along the array, the input at the centre
# the base units stand at -7, -4, 1, 3 and 7 from it, so both legs share its centroid
set order {M B M M B M M M I B M B M M M B M}

array set count {I 0 B 0 M 0}
set moment 0
foreach kind $order index [lsearch -all $order *] {
    incr count($kind)
    if {$kind eq "B"} {
        incr moment [expr {$index - [llength $order] / 2}]
    }
}
if {$count(I) != 1 || $count(B) != 5 || $count(M) != 11 || $moment != 0} {
    error "the unit order must hold 1 input, 5 base and 11 mode units around one centroid"
}
if {$bottom_nf % 2 || $cap_nf % 4} {
    error "bottom fingers must split into two halves, capacitor fingers into four rows"
}

# drawing units and vias
proc g {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc um {v} {
    return [format %.3fum [g $v]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {kind x y width height} {
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
    sky130::${kind}_draw
}

# metal2 pad to metal3 over a metal1 contact
proc up2 {x y width height} {
    via via1 $x $y $width $height
    via via2 $x $y [expr {max($width, 0.28)}] [expr {max($height, 0.28)}]
}

# substrate taps, all on vss
proc tap_line {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::subconn_draw
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::mcon_draw
}

proc tap_row {x0 x1 y} {
    tap_line $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.5}] [expr {$y - 0.25}] [expr {$x1 + 0.5}] [expr {$y + 0.25}]
}

proc tap_column {x y0 y1} {
    tap_line [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect m1 [expr {$x - 0.5}] [expr {$y0 - 0.5}] [expr {$x + 0.5}] [expr {$y1 + 0.5}]
}

# one kit device a cell, centred on the origin
proc device {cell type args} {
    global finger fingers length diffusion poly_top poly_bottom size
    load $cell -silent
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    sky130::${type}_draw $parameters
    set finger($cell) [dict get $parameters w]
    if {[dict exists $parameters nf]} {
        set fingers($cell) [dict get $parameters nf]
        set length($cell) [dict get $parameters l]
    }
    select top cell
    set size($cell) [lmap value [select bbox] {expr {$value * 0.005}}]
    select area ndiff,pdiff,mvndiff,mvpdiff
    set diffusion($cell) [lmap value [select bbox] {expr {$value * 0.005}}]
    select top cell
    select area poly
    set poly_top($cell) [expr {[lindex [select bbox] 3] * 0.005}]
    set poly_bottom($cell) [expr {[lindex [select bbox] 1] * 0.005}]
    select clear
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# a cell placed with its diffusion centred on y
proc place_row {cell x y} {
    global diffusion
    place $cell $x [expr {$y - ([lindex $diffusion($cell) 1] + [lindex $diffusion($cell) 3]) / 2.0}]
}

# finger geometry of the kit's mos generator
proc strip {x i nf l} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

proc finger {x j nf l} {
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

proc pad_x {l} {
    return [expr {max($l / 2.0 - 0.02, 0.145)}]
}

# dummy finger j tied to strip i, its gate pad at yp
proc tie_dummy {x y j i nf l yp} {
    set xs [strip $x $i $nf $l]
    set xf [finger $x $j $nf $l]
    rect m1 [expr {min($xs, $xf) - 0.115}] [expr {$yp - 0.115}] [expr {max($xs, $xf) + 0.115}] [expr {$yp + 0.115}]
    rect m1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] $yp
}

# mirror devices, a bottom half unit and a cascode unit, each between two dummies
set nfet sky130_fd_pr__nfet_01v8
set half_nf [expr {$bottom_nf / 2 + 2}]
set unit_nf [expr {$cascode_nf + 2}]
device tail_bottom_up $nfet w $finger_w l $bottom_l nf $half_nf guard 0 topc 1 botc 0
device tail_bottom_dn $nfet w $finger_w l $bottom_l nf $half_nf guard 0 topc 0 botc 1
device tail_cascode $nfet w $finger_w l $cascode_l nf $unit_nf guard 0 topc 1 botc 0 min_allc 0
device tail_ru sky130_fd_pr__res_high_po_5p73 w $ru_w l $ru_l guard 0

# gate line filter capacitor, two blocks of two rows
device tail_cap $nfet w $cap_w l $cap_l nf [expr {$cap_nf / 4}] m 2 guard 0
# legs' cascode line capacitor, one row
device tail_cva $nfet w $cap_w l $cap_l nf $cva_nf guard 0
device tail_mim sky130_fd_pr__cap_mim_m3_1 w $tail_mim l $tail_mim
device tail_mimv sky130_fd_pr__cap_mim_m3_1 w $bias_mim l $bias_mim
device tail_mimsh sky130_fd_pr__cap_mim_m3_1 w 46 l 22
device tail_mimen sky130_fd_pr__cap_mim_m3_1 w 5 l 5

# bias and logic devices, gate contact on top only
set single {guard 0 topc 1 botc 0 min_allc 0}
set nmv sky130_fd_pr__nfet_g5v0d10v5
set pmv sky130_fd_pr__pfet_g5v0d10v5
device tail_cr $nfet w 2 l 0.25 nf 1 {*}$single
device tail_ca $nfet w 2 l 0.25 nf 4 {*}$single
device tail_bh $nfet w $replica_w l 0.5 nf 1 {*}$single
device tail_sh $nfet w 2 l 0.15 nf 1 {*}$single
device tail_bf $nfet w 10 l 0.15 nf 4 guard 0
device tail_bd $nfet w 10 l 0.15 nf 2 guard 0
device tail_sw sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 2 guard 0
device tail_sci sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 {*}$single
device tail_hn1 $nmv w 1 l 0.5 nf 1 {*}$single
device tail_hn2 $nmv w 2 l 0.5 nf 1 {*}$single
device tail_hn4 $nmv w 4 l 0.5 nf 1 {*}$single
device tail_hn6 $nmv w 6 l 0.5 nf 1 {*}$single
device tail_hp1 $pmv w 1 l 0.5 nf 1 {*}$single
device tail_hp2 $pmv w 2 l 0.5 nf 1 {*}$single
device tail_rf sky130_fd_pr__res_high_po_2p85 w $rf_w l $rf_l guard 0
device tail_rr sky130_fd_pr__res_high_po_0p35 w 0.35 l $rr_l guard 0
device tail_rh sky130_fd_pr__res_high_po_0p35 w 0.35 l $rh_l guard 0
device tail_ra sky130_fd_pr__res_high_po_1p41 w $ra_w l $ra_l guard 0

load vco_tail -silent

# floorplan
# a column is one unit, cascode over two bottom halves over the resistor
# the lower bottom row holds the units in mirrored order, so each unit's two halves share the centre
set column [expr {13 * ($bottom_l + 0.29)}]
set centre [expr {[llength $order] / 2}]
set y_cascode 0
set y_vcg 3.5
set y_vcm 4.3
set y_vci 4.95
set y_bus(xm) -3.2
set y_bus(xb) -4.5
set y_bus(xi) -5.8
set y_upper -9.0
set y_isum -12.4
set y_gl -13.2
set y_lower -16.6
set y_bus(sm) -19.7
set y_bus(sb) -21.0
set y_bus(si) -22.3
set y_res -28.2
set ring_left -100.5
set ring_right 99.5
set ring_bottom -35.2
set ring_top 64.15
set rungs {-4.5 -21.0}
set tap_low 5.5
set cap_x -45.5
set cap_nfr [expr {$cap_nf / 4}]
set comb_x [expr {[strip $cap_x 0 $cap_nfr $cap_l] - 0.65}]
set gl_left $comb_x
set array_edge [expr {($centre + 0.5) * $column - 1.0}]
array set leg {I i B b M m}

proc column_x {c} {
    global column centre
    return [expr {($c - $centre) * $column}]
}

# strap slots of a column, upper drain, lower drain, upper source, lower source
proc slot {c k} {
    return [expr {[column_x $c] + [lindex {-3.6 -1.8 1.8 3.6} $k]}]
}

# metal3 strap, a via2 at each stop
proc strap {x y0 y1 stops} {
    rect m3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
    foreach y $stops {
        via via2 $x $y 0.6 0.5
    }
}

# source and drain bars of a row, drains above
proc bars {x y half} {
    rect m2 [expr {$x - $half}] [expr {$y + 0.35}] [expr {$x + $half}] [expr {$y + 2.25}]
    rect m2 [expr {$x - $half}] [expr {$y - 2.25}] [expr {$x + $half}] [expr {$y - 0.35}]
}

# cascode unit, drains on the tail, the input's on isum
proc cascode_unit {c kind} {
    global y_cascode y_vcg y_vcm y_vci unit_nf cascode_l
    set x [column_x $c]
    set y $y_cascode
    set nf $unit_nf
    set l $cascode_l
    place_row tail_cascode $x $y
    for {set i 0} {$i <= $nf} {incr i} {
        set side [expr {($i % 2 || $i == 0 || $i == $nf) ? 1 : -1}]
        via via1 [strip $x $i $nf $l] [expr {$y + $side * 1.3}] 0.26 1.5
    }
    bars $x $y 4.2
    set yp [expr {$y + 2.775}]
    tie_dummy $x $y 0 0 $nf $l $yp
    tie_dummy $x $y [expr {$nf - 1}] $nf $nf $l $yp
    set px [pad_x $l]
    rect m1 [expr {[finger $x 1 $nf $l] - $px}] [expr {$yp - 0.115}] [expr {[finger $x [expr {$nf - 2}] $nf $l] + $px}] [expr {$yp + 0.115}]
    # the input's gate crosses both lanes to its own line above them
    set lane [dict get [list I $y_vci M $y_vcm B $y_vcg] $kind]
    foreach j {3 10} {
        set xs [finger $x $j $nf $l]
        rect m1 [expr {$xs - 0.13}] $yp [expr {$xs + 0.13}] $lane
        via via1 $xs $lane 0.26 0.26
    }
    # the tail through a via stack to the metal4 plate
    if {$kind ne "I"} {
        via via2 [expr {$x + 0.3}] [expr {$y + 1.3}] 6.0 1.3
        via via3 [expr {$x + 0.3}] [expr {$y + 1.3}] 6.0 1.3
    }
}

# bottom half unit, sources and dummies on the leg's source node, drains above
# side 1 has its gate pads on top, -1 below
proc bottom_half {c y side kind} {
    global half_nf bottom_l y_gl y_isum
    set x [column_x $c]
    set nf $half_nf
    set l $bottom_l
    place_row [expr {$side > 0 ? "tail_bottom_up" : "tail_bottom_dn"}] $x $y
    for {set i 0} {$i <= $nf} {incr i} {
        set drain [expr {$i % 2 == 0 && $i > 0 && $i < $nf}]
        via via1 [strip $x $i $nf $l] [expr {$y + ($drain ? 1.3 : -1.3)}] 0.26 1.5
    }
    bars $x $y 4.9
    set yp [expr {$y + $side * 2.775}]
    tie_dummy $x $y 0 0 $nf $l $yp
    tie_dummy $x $y [expr {$nf - 1}] $nf $nf $l $yp
    set px [pad_x $l]
    rect m1 [expr {[finger $x 1 $nf $l] - $px}] [expr {$yp - 0.115}] [expr {[finger $x [expr {$nf - 2}] $nf $l] + $px}] [expr {$yp + 0.115}]
    # gate stubs to the line between the rows, the input's to isum
    set lane [expr {$kind eq "I" ? $y_isum : $y_gl}]
    foreach j {2 9} {
        set xs [finger $x $j $nf $l]
        rect m1 [expr {$xs - 0.13}] $yp [expr {$xs + 0.13}] $lane
        if {$side < 0} {
            via via1 $xs $lane 0.26 0.26
        }
    }
}

# mirror array
set last [expr {[llength $order] - 1}]
foreach kind $order c [lsearch -all $order *] {
    set mirror [lindex $order [expr {$last - $c}]]
    set upper $leg($kind)
    set lower $leg($mirror)
    cascode_unit $c $kind
    bottom_half $c $y_upper -1 $kind
    bottom_half $c $y_lower 1 $mirror
    # drain straps, the upper half from its cascode, the lower half up to its bus
    strap [slot $c 0] [expr {$y_cascode - 0.7}] [expr {$y_upper + 0.7}] \
        [list [expr {$y_cascode - 1.3}] $y_bus(x$upper) [expr {$y_upper + 1.3}]]
    strap [slot $c 1] [expr {$y_lower + 0.7}] [expr {$y_bus(x$lower) + 0.4}] \
        [list [expr {$y_lower + 1.3}] $y_bus(x$lower)]
    # source straps, the upper half down to its own resistor, the lower half to its bus
    strap [slot $c 2] [expr {$y_upper - 0.7}] [expr {$y_res + 3.6}] \
        [list [expr {$y_upper - 1.3}] $y_bus(s$upper)]
    strap [slot $c 3] [expr {$y_lower - 0.7}] [expr {$y_bus(s$lower) - 0.4}] \
        [list [expr {$y_lower - 1.3}] $y_bus(s$lower)]
    lappend bus_x(x$upper) $c
    lappend bus_x(x$lower) $c
    lappend bus_x(s$upper) $c
    lappend bus_x(s$lower) $c
}

# buses joining each leg's columns
foreach net [array names bus_x] {
    set cs [lsort -integer $bus_x($net)]
    set x0 [expr {[column_x [lindex $cs 0]] - 4.2}]
    set x1 [expr {[column_x [lindex $cs end]] + 4.2}]
    rect m2 $x0 [expr {$y_bus($net) - 0.4}] $x1 [expr {$y_bus($net) + 0.4}]
}

# cascode gate lanes and the bottom gate line
rect m2 -$array_edge [expr {$y_vcg - 0.25}] $array_edge [expr {$y_vcg + 0.25}]
rect m2 -$array_edge [expr {$y_vcm - 0.25}] $array_edge [expr {$y_vcm + 0.25}]
set gl_right 88.5
rect m2 [expr {$gl_left - 0.5}] [expr {$y_gl - 0.25}] [expr {$gl_right + 0.5}] [expr {$y_gl + 0.25}]
rect m2 -3.2 [expr {$y_isum - 0.25}] 3.2 [expr {$y_isum + 0.25}]
# the input's cascode gate line, out to the right of the capacitor's columns
set vci_x 11.6
rect m2 [expr {[finger 0 3 $unit_nf $cascode_l] - 0.2}] [expr {$y_vci - 0.15}] [expr {$vci_x + 0.2}] [expr {$y_vci + 0.15}]

# source resistors in the unit order, a dummy at each end on vss
for {set c -1} {$c <= [llength $order]} {incr c} {
    set x [column_x $c]
    place tail_ru $x $y_res
    via via1 $x [expr {$y_res - 4.3}] 4.8 1.4
    rect m1 [expr {$x - 2.5}] $ring_bottom [expr {$x + 2.5}] [expr {$y_res - 4.3}]
    if {$c < 0 || $c > $last} {
        via via1 $x [expr {$y_res + 4.3}] 4.8 1.4
        rect m2 [expr {$x - 2.4}] [expr {$y_res - 4.3}] [expr {$x + 2.4}] [expr {$y_res + 4.3}]
    } else {
        up2 [slot $c 2] [expr {$y_res + 4.3}] 0.6 1.4
    }
}
# vss bus under the resistors, metal3 over metal2 for the whole tail current
rect m2 [expr {$ring_left - 0.5}] [expr {$y_res - 5.2}] [expr {$ring_right + 0.5}] [expr {$y_res - 3.4}]
rect m3 [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.25}] [expr {$ring_right + 0.5}] [expr {$y_res - 3.3}]
via via2 [expr {($ring_left + $ring_right) / 2}] [expr {$y_res - 4.3}] [expr {$ring_right - $ring_left}] 1.2

# tail plate over the cascodes on metal4
set plate_left -97.0
rect m4 $plate_left [expr {$y_cascode - 2.5}] [expr {$array_edge - 0.5}] [expr {$y_cascode + 2.6}]

# isum strap up the centre column, the input's gates, cascode drains and the channel
set isum_x [column_x $centre]
set isum_top 12.9
strap $isum_x $y_isum $isum_top [list $y_isum [expr {$y_cascode + 1.3}]]

# gate line capacitor under the MiMs, two blocks of two rows with substrate taps below and between
# gates combed on metal1 from the left, sources and drains on metal2 columns up to the ring
lassign $size(tail_cap) cx0 cy0 cx1 cy1
set cap_dy [expr {$cap_w + 1.09}]
set cap_y0 [expr {$tap_low + 0.8 - $cy0}]
set cap_y1 [expr {$cap_y0 + 2 * $cap_dy + 1.0}]
set tap_cap [expr {($cap_y0 + $cap_y1) / 2}]
set cap_rows {}
set gate_lines {}
foreach y [list $cap_y0 $cap_y1] {
    place tail_cap $cap_x $y
    lappend cap_rows [expr {$y - $cap_dy / 2}] [expr {$y + $cap_dy / 2}]
    lappend gate_lines [list [expr {$y - $cap_dy / 2 - $cap_w / 2 - 0.275}] 0.115] [list $y 0.385] \
        [list [expr {$y + $cap_dy / 2 + $cap_w / 2 + 0.275}] 0.115]
}
set cap_right [expr {[strip $cap_x $cap_nfr $cap_nfr $cap_l] + 0.3}]
foreach line $gate_lines {
    lassign $line yl h
    rect m1 [expr {$comb_x - 0.25}] [expr {$yl - $h}] [expr {[finger $cap_x [expr {$cap_nfr - 1}] $cap_nfr $cap_l] + 4.9}] [expr {$yl + $h}]
}
set gl_top 5.9
rect m1 [expr {$comb_x - 0.25}] [expr {$gl_top - 0.3}] [expr {$comb_x + 0.25}] [lindex $gate_lines end 0]
tap_row [expr {$comb_x + 1.1}] [expr {$cap_right + 1.0}] $tap_cap
for {set i 0} {$i <= $cap_nfr} {incr i} {
    set xs [strip $cap_x $i $cap_nfr $cap_l]
    foreach yr $cap_rows {
        via via1 $xs $yr 0.26 [expr {$cap_w - 1.0}]
    }
    via via1 $xs $tap_cap 0.26 0.26
    rect m2 [expr {$xs - 0.3}] [expr {[lindex $cap_rows 0] - $cap_w / 2}] [expr {$xs + 0.3}] $ring_top
}
up2 $comb_x $gl_top 0.26 0.4
strap $gl_left $y_gl $gl_top [list $y_gl]

# legs' cascode line capacitor above it, a tap row between
# its strips stand on the right ten capacitor columns, its gates combed from the right
set cva_x [expr {$cap_x + ($cap_l + 0.29) / 2}]
set tap_cva [expr {[lindex $gate_lines end 0] + 0.77}]
set cva_y [expr {$tap_cva + 0.77 + $cap_w / 2 + 0.275}]
set cva_comb [expr {[strip $cva_x $cva_nf $cva_nf $cap_l] + 0.65}]
place tail_cva $cva_x $cva_y
tap_row [expr {$comb_x + 1.1}] [expr {$cap_right + 1.0}] $tap_cva
for {set i 0} {$i <= $cap_nfr} {incr i} {
    via via1 [strip $cap_x $i $cap_nfr $cap_l] $tap_cva 0.26 0.26
}
for {set i 0} {$i <= $cva_nf} {incr i} {
    via via1 [strip $cva_x $i $cva_nf $cap_l] $cva_y 0.26 [expr {$cap_w - 1.0}]
}
foreach side {-1 1} {
    set yl [expr {$cva_y + $side * ($cap_w / 2 + 0.275)}]
    rect m1 [expr {[finger $cva_x 0 $cva_nf $cap_l] - 4.9}] [expr {$yl - 0.115}] [expr {$cva_comb + 0.25}] [expr {$yl + 0.115}]
}
rect m1 [expr {$cva_comb - 0.25}] [expr {$cva_y - $cap_w / 2 - 0.39}] [expr {$cva_comb + 0.25}] [expr {$cva_y + $cap_w / 2 + 0.39}]

# tail MiM, four squares with their bottom contacts outward, and the itail MiM beside it
lassign $size(tail_mim) mx0 my0 mx1 my1
set mim_h [expr {$my1 - $my0}]
set mim_xl -85.0
set mim_xr -59.6
set mim_y0 [expr {7.3 - $my0}]
set mim_y1 [expr {$mim_y0 + $mim_h + 1.4}]
foreach y [list $mim_y0 $mim_y1] {
    place tail_mim $mim_xl $y 180
    place tail_mim $mim_xr $y
}
foreach x0 [list [expr {$mim_xl - 9.5}] [expr {$mim_xr - 11.0}]] {
    set x1 [expr {$x0 + 20.0}]
    rect m4 $x0 [expr {$y_cascode + 2.0}] $x1 [expr {$mim_y0 - 10.0}]
    rect m4 $x0 [expr {$mim_y0 + 10.0}] $x1 [expr {$mim_y1 - 10.0}]
}
lassign $size(tail_mimv) vx0 vy0 vx1 vy1
set mimv_x -31.0
set mimv_y [expr {7.3 - $vy0}]
place tail_mimv $mimv_x $mimv_y 180
set mim_right [expr {$mimv_x - $vx0}]
rect m3 [expr {$mim_xl + $mx0}] 7.3 $mim_right $ring_top

# channel above the cascodes, a metal2 track a net
set channel {gl isum xr sh vss vcg vcm vci icas itail enb modeb ihold fastb fast en mode vdd}
set index 0
foreach net $channel {
    set track($net) [expr {12.0 + 0.9 * $index}]
    incr index
}

proc pin_column {net x y} {
    global track pins
    rect m3 [expr {$x - 0.2}] [expr {min($y, $track($net)) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $track($net)) + 0.2}]
    via via2 $x $track($net) 0.28 0.28
    lappend pins($net) $x
}

# long resistors along the channel, pins up to their tracks
proc long_res {cell x y nets} {
    global size
    place $cell $x $y 90
    set reach [expr {[lindex $size($cell) 3] - 1.0825}]
    foreach side {-1 1} net $nets {
        set xp [expr {$x + $side * $reach}]
        up2 $xp $y 0.26 0.26
        pin_column $net $xp $y
    }
}

long_res tail_rh 35.6 7.0 {sh vss}
long_res tail_rr 30.1 9.5 {xr vss}
long_res tail_rf 73.6 8.25 {isum gl}

# bias and logic row, every pin a metal3 column down to its track
set row_y [expr {$track([lindex $channel end]) + 5.8}]
set tap_row_y [expr {$row_y - 4.5}]
proc row_centre {cell} {
    global diffusion finger row_y
    return [expr {$row_y - $finger($cell) / 2.0 - [lindex $diffusion($cell) 1]}]
}

proc gate_y {cell} {
    global poly_top
    return [expr {[row_centre $cell] + $poly_top($cell) - 0.165}]
}

proc small {cell x nets {reach 1.0}} {
    global diffusion row_y
    place $cell $x [row_centre $cell]
    set gate [gate_y $cell]
    set strip [expr {[lindex $diffusion($cell) 2] - 0.145}]
    lassign $nets left gate_net right
    # the two strip contacts are staggered to clear each other on metal1
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side * $strip}]
        set xc [expr {$x + $side * $reach}]
        set y [expr {$row_y - $side * 0.22}]
        via via1 $xs $y 0.26 0.26
        rect m2 [expr {min($xs, $xc) - 0.13}] [expr {$y - 0.18}] [expr {max($xs, $xc) + 0.14}] [expr {$y + 0.18}]
        via via2 $xc $y 0.28 0.28
        pin_column $net $xc $y
    }
    via via1 $x $gate 0.26 0.26
    rect m2 [expr {$x - 0.14}] [expr {$gate - 0.18}] [expr {$x + 0.14}] [expr {$gate + 0.7}]
    via via2 $x [expr {$gate + 0.5}] 0.28 0.28
    pin_column $gate_net $x [expr {$gate + 0.5}]
}

# thin two-finger switch, outer strips on one net and the middle strip on the other
# the fingers' gate pads alternate top and bottom and meet on metal3
proc pass_pair {x nets} {
    global row_y
    lassign $nets outer gate_net middle
    place_row tail_sw $x $row_y
    set top [expr {$row_y + 2.82}]
    set bottom [expr {$row_y - 2.82}]
    via via1 [expr {$x - 0.44}] [expr {$row_y + 1.0}] 0.26 0.26
    via via1 [expr {$x + 0.44}] [expr {$row_y + 1.0}] 0.26 0.26
    rect m2 [expr {$x - 1.5}] [expr {$row_y + 0.82}] [expr {$x + 0.57}] [expr {$row_y + 1.18}]
    via via2 [expr {$x - 1.3}] [expr {$row_y + 1.0}] 0.28 0.28
    pin_column $outer [expr {$x - 1.3}] [expr {$row_y + 1.0}]
    via via1 $x [expr {$row_y - 1.0}] 0.26 0.26
    rect m2 [expr {$x - 0.13}] [expr {$row_y - 1.18}] [expr {$x + 1.5}] [expr {$row_y - 0.82}]
    via via2 [expr {$x + 1.3}] [expr {$row_y - 1.0}] 0.28 0.28
    pin_column $middle [expr {$x + 1.3}] [expr {$row_y - 1.0}]
    up2 [expr {$x + 0.22}] $top 0.26 0.26
    up2 [expr {$x - 0.22}] $bottom 0.26 0.26
    rect m3 [expr {$x - 0.42}] [expr {$bottom - 0.2}] [expr {$x + 0.42}] [expr {$bottom + 0.2}]
    rect m3 [expr {$x + 0.02}] $bottom [expr {$x + 0.42}] [expr {$top + 0.2}]
    pin_column $gate_net [expr {$x + 0.22}] $bottom
}

# multi-finger device on the row, even and odd strips each on a metal2 bar out to its column
# the kit alternates the pads of short gates top and bottom, so each side is joined apart
proc comb {cell x nets columns {base 1.0}} {
    global diffusion finger fingers length poly_bottom row_y track
    lassign $nets even gate_net odd
    lassign $columns xe xg xo
    set nf $fingers($cell)
    set w $finger($cell)
    lassign $diffusion($cell) dx0 dy0 dx1
    set pitch [expr {($dx1 - $dx0 - 0.29) / $nf}]
    set s0 [expr {$x + $dx0 + 0.145}]
    set y0 [expr {$row_y - $base}]
    place $cell $x [expr {$y0 - $dy0}]
    set h [expr {max(0.26, min(2.0, $w / 2.0 - 0.8))}]
    foreach first {0 1} net [list $even $odd] xc [list $xe $xo] {
        set y [expr {$y0 + $w * (0.3 + 0.4 * $first)}]
        set xs {}
        for {set i $first} {$i <= $nf} {incr i 2} {
            lappend xs [expr {$s0 + $i * $pitch}]
            via via1 [lindex $xs end] $y 0.26 $h
        }
        lappend xs $xc
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}] [expr {$y - $h / 2 - 0.05}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] [expr {$y + $h / 2 + 0.05}]
        via via2 $xc $y 0.28 [expr {max($h, 0.28)}]
        if {[info exists track($net)]} {
            pin_column $net $xc $y
        }
    }
    set px [pad_x $length($cell)]
    set sides [expr {$dy0 - $poly_bottom($cell) > 0.2 ? {1 -1} : {1}}]
    foreach side $sides {
        set first [expr {[llength $sides] == 1 ? 0 : ($side > 0)}]
        set step [llength $sides]
        set xf {}
        for {set j $first} {$j < $nf} {incr j $step} {
            lappend xf [expr {$s0 + ($j + 0.5) * $pitch}]
        }
        set yp [expr {$side > 0 ? $y0 + $w + 0.275 : $y0 - 0.275}]
        set yg [expr {$yp + $side * 0.5}]
        set xm [expr {([lindex $xf 0] + [lindex $xf end]) / 2}]
        rect m1 [expr {[lindex $xf 0] - $px}] [expr {$yp - 0.115}] [expr {[lindex $xf end] + $px}] [expr {$yp + 0.115}]
        rect m1 [expr {$xm - 0.13}] $yp [expr {$xm + 0.13}] $yg
        via via1 $xm $yg 0.26 0.26
        rect m2 [expr {min($xm, $xg) - 0.14}] [expr {$yg - 0.19}] [expr {max($xm, $xg) + 0.14}] [expr {$yg + 0.19}]
        via via2 $xg $yg 0.28 0.28
        pin_column $gate_net $xg $yg
    }
    return [list [expr {$y0 + $w * 0.3}] [expr {$y0 + $w * 0.7}]]
}

# legs' cascode bias, its resistor above the row ending on the ring
set ca_x 14.5
set ra_x 26.6
set ra_y [expr {$ring_top - 4.5}]
set reach [expr {[lindex $size(tail_ra) 3] - 1.0825}]
lassign [comb tail_ca $ca_x {xa icas icas} [list [expr {$ra_x - $reach}] 16.7 16.7]] y
place tail_ra $ra_x $ra_y 90
up2 [expr {$ra_x - $reach}] $ra_y 0.26 0.26
rect m3 [expr {$ra_x - $reach - 0.2}] $y [expr {$ra_x - $reach + 0.2}] [expr {$ra_y + 0.2}]
rect m1 [expr {$ra_x + $reach - 0.3}] $ra_y [expr {$ra_x + $reach + 0.3}] $ring_top

# the line capacitor's gates join the diode's icas column over the resistor
set y [expr {$ra_y + 1.8}]
up2 $cva_comb $y 0.26 0.4
rect m3 [expr {$cva_comb - 0.2}] [expr {$y - 0.2}] 16.9 [expr {$y + 0.2}]
rect m3 16.5 $row_y 16.9 [expr {$y + 0.2}]

small tail_cr 20.0 {xr itail itail}
small tail_bh 23.5 {sh ihold ihold}

# cascode gate switches in one n-well on icas
small tail_sci 26.3 {itail enb vci}
pass_pair 29.5 {icas enb vcg}
pass_pair 34.0 {vcg modeb vcm}
box values [um 24.8] [um [expr {$row_y - 3.5}]] [um 36.8] [um [expr {$row_y + 3.7}]]
sky130::nwell_draw
set y [expr {$row_y - 1.5}]
via mcon 36.8 $y 0.17 0.6
via via1 36.8 $y 0.26 0.6
rect m2 36.67 [expr {$y - 0.3}] 37.8 [expr {$y + 0.3}]
via via2 37.6 $y 0.28 0.28
pin_column icas 37.6 $y

# pulldowns and inverters, thick oxide
small tail_hn2 40.5 {sh enb vcg}
small tail_hn1 43.5 {sh enb vci}
small tail_hn6 46.5 {sh modeb vcm}
small tail_hn4 49.5 {vss en enb}
small tail_hn4 52.5 {vss mode modeb}
small tail_hn1 55.5 {vss fast fastb}
small tail_hp2 61.0 {vdd en enb}
small tail_hp2 64.0 {vdd mode modeb}
small tail_hp1 67.0 {vdd fast fastb}

# n-well of the three pfets, tapped to vdd
# the tap diffusion is widened so that its thick-oxide marker is wide enough
set y [expr {$row_y - 2.0}]
rect nwell 58.0 [expr {$row_y - 2.7}] 70.3 [expr {$row_y + 1.9}]
rect mvnsd 58.5 [expr {$y - 0.35}] 69.8 [expr {$y + 0.35}]
box values [um 58.6] [um [expr {$y - 0.085}]] [um 69.7] [um [expr {$y + 0.085}]]
paint mvnsc
box grow e 0.08um
box grow w 0.08um
paint li
box values [um 58.6] [um [expr {$y - 0.085}]] [um 69.7] [um [expr {$y + 0.085}]]
sky130::mcon_draw
via via1 69.2 $y 0.26 0.26
rect m2 69.0 [expr {$y - 0.19}] 70.2 [expr {$y + 0.19}]
via via2 70.0 $y 0.28 0.28
pin_column vdd 70.0 $y

# gate line hold switch, bypass and its dummy
# their bodies on ihold in one isolated p-well over deep n-well
# the bypass's gl column joins the strap up from the bottom rows
set x 81.0
small tail_sh $x {ihold enb isum}
comb tail_bf 86.0 {gl fast isum} [list $gl_right 86.0 84.3] 0
comb tail_bd 90.0 {gl fastb gl} [list $gl_right 90.0 $gl_right] 0
set ring [list [expr {$x - 1.6}] [expr {$row_y - 1.7}] 91.9 [expr {$row_y + 11.5}]]
box values {*}[lmap v $ring {um $v}]
sky130::subconn_guard_draw
rect li [expr {$x - 1.6}] [expr {$row_y - 0.9}] [expr {$x - 0.135}] [expr {$row_y - 0.73}]
lassign $ring x0 y0 x1 y1
box values [um [expr {$x0 - 1.6}]] [um [expr {$y0 - 1.6}]] [um [expr {$x1 + 1.6}]] [um [expr {$y1 + 1.6}]]
sky130::deep_nwell_draw
set x [expr {$x1 + 1.63}]
set y [expr {$row_y + 4.0}]
via mcon $x $y 0.17 0.6
via via1 $x $y 0.26 0.6
rect m2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 1.1}] [expr {$y + 0.3}]
via via2 [expr {$x + 0.9}] $y 0.28 0.28
pin_column vdd [expr {$x + 0.9}] $y

# the park's MiM and enb's above the row, top plates on metal4, bottom plates up to the ring
# the park's plate comes down to metal3 in the gap between the inverters' columns
set y_up [expr {$row_y + 4.0}]
set csh_x 52.0
set csh_y 50.5
place tail_mimsh $csh_x $csh_y
set x 58.3
rect m4 [expr {$x - 0.3}] [expr {$y_up - 0.3}] [expr {$x + 0.3}] [expr {$csh_y - 5.0}]
via via3 $x $y_up 0.4 0.4
rect m3 [expr {$x - 0.2}] [expr {$track(sh) - 0.2}] [expr {$x + 0.2}] [expr {$y_up + 0.2}]
via via2 $x $track(sh) 0.28 0.28
lappend pins(sh) $x
# enb's comes down beside the row and joins the input switch's gate column
set cen_x 21.5
set cen_y 44.0
place tail_mimen $cen_x $cen_y
rect m4 [expr {$cen_x - 0.3}] [expr {$y_up - 0.3}] [expr {$cen_x + 0.3}] $cen_y
via via3 $cen_x $y_up 0.4 0.4
rect m3 [expr {$cen_x - 0.2}] [expr {$y_up - 0.2}] 26.5 [expr {$y_up + 0.2}]
rect m3 26.1 [expr {$row_y + 1.5}] 26.5 [expr {$y_up + 0.2}]
foreach x0 {19.0 28.5} x1 {24.0 75.5} y0 [list $cen_y [expr {$csh_y + 5.0}]] {
    rect m3 $x0 $y0 $x1 [expr {$ring_top + 0.2}]
    for {set x [expr {$x0 + 1.0}]} {$x < $x1 - 0.5} {set x [expr {$x + 4.0}]} {
        up2 $x $ring_top 0.26 0.26
    }
}

# connections out of the channel
# cascode gates down to their lanes
foreach net {vcm vcg} x {50.5 52.5} {
    set yl [set y_$net]
    rect m3 [expr {$x - 0.3}] $yl [expr {$x + 0.3}] $track($net)
    via via2 $x $yl 0.4 0.3
    via via2 $x $track($net) 0.4 0.3
    lappend pins($net) $x
}
# isum from the centre strap
set x 9.8
rect m3 [expr {$isum_x - 0.5}] [expr {$isum_top - 0.5}] [expr {$x + 0.4}] [expr {$isum_top + 0.5}]
via via2 $x $track(isum) 0.4 0.3
lappend pins(isum) $x
# gate line from the right end of the bottom rows
strap $gl_right $y_gl $track(gl) [list $y_gl $track(gl)]
lappend pins(gl) $gl_right
# itail on metal4 to its MiM
set x 10.6
via via2 $x $track(itail) 0.4 0.3
via via3 $x $track(itail) 0.5 0.5
rect m4 [expr {$mimv_x + $vx1 - 4.0}] [expr {$track(itail) - 0.5}] [expr {$x + 0.4}] [expr {$track(itail) + 0.5}]
lappend pins(itail) $x
# the input's cascode gate line
via via2 $vci_x $y_vci 0.28 0.28
pin_column vci $vci_x $y_vci
# ports and vss at the right edge
foreach net {itail ihold icas en mode fast vdd} {
    lappend pins($net) 98.2
}
lappend pins(vss) $ring_right
via via1 $ring_right $track(vss) 0.26 0.26

foreach net $channel {
    set xs [lsort -real $pins($net)]
    rect m2 [expr {[lindex $xs 0] - 0.4}] [expr {$track($net) - 0.25}] [expr {[lindex $xs end] + 0.4}] [expr {$track($net) + 0.25}]
}

# substrate ring and rungs, all on vss
tap_row $ring_left $ring_right $ring_bottom
tap_row $ring_left $ring_right $ring_top
tap_column $ring_left $ring_bottom $ring_top
tap_column $ring_right $ring_bottom $ring_top
foreach y $rungs {
    tap_row $ring_left $ring_right $y
}
tap_row [expr {$comb_x + 1.1}] $ring_right $tap_low
tap_row 8.5 $ring_right $tap_row_y
foreach x [list $ring_left $ring_right] {
    via via1 $x [expr {$y_res - 4.3}] 0.26 1.4
}
# capacitor columns and MiM plates join the top of the ring
rect m2 [expr {$ring_left - 0.5}] [expr {$ring_top - 0.25}] $cap_right [expr {$ring_top + 0.25}]
via via1 [expr {($ring_left + [strip $cap_x $cap_nfr $cap_nfr $cap_l]) / 2}] $ring_top 20.0 0.26
via via2 [expr {($mim_xl + $mx0 + $mim_right) / 2}] $ring_top 20.0 0.28

# ports
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    port make
}
port_label vdd m2 98.0 $track(vdd)
port_label vss m3 0.0 [expr {$y_res - 4.3}]
port_label isum m3 $isum_x 8.0
port_label itail m2 98.0 $track(itail)
port_label ihold m2 98.0 $track(ihold)
port_label icas m2 98.0 $track(icas)
port_label tail m4 0.0 $y_cascode
port_label mode m2 98.0 $track(mode)
port_label en m2 98.0 $track(en)
port_label fast m2 98.0 $track(fast)

select top cell
file mkdir build/layout
gds write build/layout/vco_tail.gds
quit -noprompt
