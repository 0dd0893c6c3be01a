# sizes, as in spice/vco_core.spice
set pair_w 400
set pair_nf 40
set pair_l 0.5
set ca_size 24.3
set cb_size 7
set rg_w 1
set rg_l 60
set cc_count 4
set cc_size 30
set var_count 7
set var_w 120
set var_nf 12
set var_l 1
set rn_w 0.35
set rn_l 20
set rm_w 0.35
set rm_l 5
set rw_w 0.35
set rw_l 2
set bank_size {8 11.3}
set bank_w {16 32}
set bank_nf {2 4}
set bank_l 0.5
set pd_w 1
set pu_w 0.35
set pu_l 200

# varactor gates along a side's rows, bottom to top, an and af near and far of group a, bn and bf of b
# each kind centres one row, so both groups share one centroid
set var_patterns {
    {bf af bn an bn af bf}
    {af bf an bn an bf af}
    {an bn af bf af bn an}
    {bn an bf af bf an bn}
}

if {$pair_nf % 8 || $cc_count % 2} {
    error "pair fingers must split into four even units, coupling capacitors into two columns a group"
}
foreach kind {an af bn bf} {
    if {[llength [lsearch -all [concat {*}$var_patterns] $kind]] != $var_count} {
        error "the varactor rows must hold $var_count devices of kind $kind a side"
    }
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

proc cbox {x y w h} {
    box values [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] \
        [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
}

proc mcon {x y w h} {
    cbox $x $y $w $h
    paint mcon
    rect m1 [expr {$x - $w / 2 - 0.03}] [expr {$y - $h / 2 - 0.06}] [expr {$x + $w / 2 + 0.03}] [expr {$y + $h / 2 + 0.06}]
}

# via1 with its metal1 landing stretched along dir (v or h)
proc via1 {x y {w 0.26} {h 0.26} {dir h}} {
    cbox $x $y $w $h
    paint via1
    if {$dir eq "v"} {
        rect m1 [expr {$x - $w / 2}] [expr {$y - $h / 2 - 0.05}] [expr {$x + $w / 2}] [expr {$y + $h / 2 + 0.05}]
    } else {
        rect m1 [expr {$x - $w / 2 - 0.05}] [expr {$y - $h / 2}] [expr {$x + $w / 2 + 0.05}] [expr {$y + $h / 2}]
    }
    rect m2 [expr {$x - $w / 2}] [expr {$y - $h / 2 - 0.05}] [expr {$x + $w / 2}] [expr {$y + $h / 2 + 0.05}]
}

proc via2 {x y {w 0.28} {h 0.28}} {
    cbox $x $y $w $h
    sky130::via2_draw
}

proc via3 {x y {w 0.32} {h 0.32}} {
    cbox $x $y $w $h
    sky130::via3_draw
}

proc via4 {x y {w 1.18} {h 1.18}} {
    cbox $x $y $w $h
    sky130::via4_draw
}

# substrate tap along a line, the diffusion widened so that its thick-oxide marker is wide enough
proc tap_line {x0 y0 x1 y1} {
    if {$y0 == $y1} {
        rect mvpsd $x0 [expr {$y0 - 0.35}] $x1 [expr {$y0 + 0.35}]
        box values [um $x0] [um [expr {$y0 - 0.085}]] [um $x1] [um [expr {$y0 + 0.085}]]
    } else {
        rect mvpsd [expr {$x0 - 0.35}] $y0 [expr {$x0 + 0.35}] $y1
        box values [um [expr {$x0 - 0.085}]] [um $y0] [um [expr {$x0 + 0.085}]] [um $y1]
    }
    sky130::mvsubconn_draw
}

# kit device in a cell of its own, centred on the origin
proc device {cell type args} {
    global half
    load $cell -silent
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    sky130::${type}_draw $parameters
    select top cell
    lassign [box values] x0 y0 x1 y1
    set half($cell) [list [expr {($x1 - $x0) * 0.0025}] [expr {($y1 - $y0) * 0.0025}]]
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# finger geometry of the kit's mos generator, w per finger
proc pitch {l} {
    return [expr {$l + 0.29}]
}

proc strip {i nf l} {
    return [expr {($i - $nf / 2.0) * [pitch $l]}]
}

proc finger {j nf l} {
    return [expr {($j + 0.5 - $nf / 2.0) * [pitch $l]}]
}

# gate contact pads, centre height above the finger's middle and half width
proc pad_y {w type} {
    if {[string match *pfet* $type]} {
        return [expr {$w / 2.0 + 0.32}]
    }
    return [expr {$w / 2.0 + 0.275}]
}

proc pad_x {l} {
    return [expr {max($l / 2.0 - 0.02, 0.145)}]
}

# metal1 bar over the gate pads of fingers j0..j1, side 1 top or -1 bottom
proc gate_bar {x y j0 j1 nf w l type side} {
    set yp [expr {$y + $side * [pad_y $w $type]}]
    set x0 [expr {$x + [finger $j0 $nf $l] - [pad_x $l]}]
    set x1 [expr {$x + [finger $j1 $nf $l] + [pad_x $l]}]
    rect m1 $x0 [expr {$yp - 0.115}] $x1 [expr {$yp + 0.115}]
    return $yp
}

# dummy finger j tied to the strip beside it, side 1 top or -1 bottom
proc tie_dummy {x y j i nf w l type side} {
    set yp [expr {$y + $side * [pad_y $w $type]}]
    set xs [expr {$x + [strip $i $nf $l]}]
    set xf [expr {$x + [finger $j $nf $l]}]
    rect m1 [expr {min($xs, $xf) - 0.115}] [expr {$yp - 0.115}] [expr {max($xs, $xf) + 0.115}] [expr {$yp + 0.115}]
    rect m1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] $yp
}

set nmv sky130_fd_pr__nfet_g5v0d10v5
set pmv sky130_fd_pr__pfet_g5v0d10v5
set mim sky130_fd_pr__cap_mim_m3_1

# cross-coupled pair, two rows of four units and a dummy at each end
# rows ABBA over BAAB, drains of A on tp, B on tn, sources and dummies on tail
set pair_fw [expr {$pair_w / $pair_nf}]
set pair_unit [expr {$pair_nf / 4}]
set pair_row_nf [expr {4 * $pair_unit + 2}]
device core_pair_row $nmv w $pair_fw l $pair_l nf $pair_row_nf guard 0

load vco_core -silent

set pair_x 0
set pair_y 20
set pair_dy [expr {$pair_fw / 2.0 + 0.7}]
set pair_hx [expr {[strip $pair_row_nf $pair_row_nf $pair_l] + 0.95}]
set pair_hy [expr {$pair_dy + [pad_y $pair_fw $nmv] + 0.75}]
set dnw_hx [expr {$pair_hx + 1.6}]
set dnw_hy [expr {$pair_hy + 1.6}]
set tp_strap [expr {$pair_x - $dnw_hx - 2.0}]
set tn_strap [expr {$pair_x + $dnw_hx + 2.0}]
set gp_column [expr {$pair_x - $dnw_hx - 3.5}]
set gn_column [expr {$pair_x + $dnw_hx + 3.5}]
array set pair_bus {}
set pair_rows {{A B B A} {B A A B}}
foreach units $pair_rows side {-1 1} {
    set y [expr {$pair_y + $side * $pair_dy}]
    place core_pair_row $pair_x $y
    set nf $pair_row_nf
    # strips: outer and odd ones to tail, even ones to the unit's drain
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$pair_x + [strip $i $nf $pair_l]}]
        if {$i == 0 || $i == $nf || $i % 2 == 1} {
            via1 $xs $y 0.26 1.2
        } else {
            set unit [expr {($i - 2) / $pair_unit}]
            set offset [expr {[lindex $units $unit] eq "A" ? 2.8 : -2.8}]
            via1 $xs [expr {$y + $offset}] 0.26 1.2
        }
    }
    set xl [expr {$pair_x - $pair_hx}]
    set xr [expr {$pair_x + $pair_hx}]
    rect m2 $xl [expr {$y - 0.65}] $xr [expr {$y + 0.65}]
    rect m2 [expr {$tp_strap - 0.8}] [expr {$y + 2.15}] [expr {$pair_x + [strip $nf $nf $pair_l]}] [expr {$y + 3.45}]
    rect m2 [expr {$pair_x + [strip 0 $nf $pair_l]}] [expr {$y - 3.45}] [expr {$tn_strap + 0.8}] [expr {$y - 2.15}]
    foreach xt [list $tp_strap $tn_strap] yt [list [expr {$y + 2.8}] [expr {$y - 2.8}]] {
        via2 $xt $yt 1.2 1.0
    }
    # tail bar onto the tap ring sides
    foreach xt [list $xl $xr] {
        via1 $xt $y 0.26 1.0 v
        mcon $xt $y 0.17 1.0
    }
    # gates: unit bars on both sides, the outer side goes to the buses
    for {set unit 0} {$unit < 4} {incr unit} {
        set j0 [expr {1 + $unit * $pair_unit}]
        set j1 [expr {$j0 + $pair_unit - 1}]
        gate_bar $pair_x $y $j0 $j1 $nf $pair_fw $pair_l $nmv [expr {-$side}]
        set yb [gate_bar $pair_x $y $j0 $j1 $nf $pair_fw $pair_l $nmv $side]
        set net [expr {[lindex $units $unit] eq "A" ? "gp" : "gn"}]
        set far [expr {$net eq "gn" ? 1 : 0}]
        set ybus [expr {$pair_y + $side * ($dnw_hy + 1.3 + $far * 1.0)}]
        set xb [expr {$pair_x + ([finger $j0 $nf $pair_l] + [finger $j1 $nf $pair_l]) / 2.0}]
        rect m1 [expr {$xb - 0.15}] $yb [expr {$xb + 0.15}] $ybus
        via1 $xb $ybus 0.26 0.26 v
        lappend pair_bus($net,$side) $xb
    }
    foreach s {-1 1} {
        tie_dummy $pair_x $y 0 0 $nf $pair_fw $pair_l $nmv $s
        tie_dummy $pair_x $y [expr {$nf - 1}] $nf $nf $pair_fw $pair_l $nmv $s
    }
}

# drain straps up to metal4
foreach xt [list $tp_strap $tn_strap] {
    rect m3 [expr {$xt - 0.8}] [expr {$pair_y - $pair_dy - 3.6}] [expr {$xt + 0.8}] [expr {$pair_y + $pair_dy + 3.6}]
    via3 $xt $pair_y 0.8 [expr {2 * $pair_dy + 6}]
    rect m4 [expr {$xt - 0.8}] [expr {$pair_y - $pair_dy - 3.6}] [expr {$xt + 0.8}] [expr {$pair_y + $pair_dy + 3.6}]
}

# gate buses, one column each down to the channel
foreach side {-1 1} {
    foreach net {gp gn} far {0 1} column [list $gp_column $gn_column] {
        set ybus [expr {$pair_y + $side * ($dnw_hy + 1.3 + $far * 1.0)}]
        set xs [lsort -real [concat $pair_bus($net,$side) $column]]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$ybus - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$ybus + 0.25}]
        via2 $column $ybus
    }
}

# isolated p-well, tap ring on tail, deep n-well ring on vdd
box values [um [expr {$pair_x - $pair_hx}]] [um [expr {$pair_y - $pair_hy}]] [um [expr {$pair_x + $pair_hx}]] [um [expr {$pair_y + $pair_hy}]]
sky130::mvsubconn_guard_draw
box values [um [expr {$pair_x - $pair_hx}]] [um [expr {$pair_y - 0.085}]] [um [expr {$pair_x + $pair_hx}]] [um [expr {$pair_y + 0.085}]]
sky130::mvsubconn_draw
box values [um [expr {$pair_x - $dnw_hx}]] [um [expr {$pair_y - $dnw_hy}]] [um [expr {$pair_x + $dnw_hx}]] [um [expr {$pair_y + $dnw_hy}]]
sky130::mvdeep_nwell_draw
mcon $pair_x [expr {$pair_y - $dnw_hy - 0.03}] 1.0 0.17

# varactor rows, wells interleaved P N N P so that both sides share one centroid
# each row is one generator device, a group of fingers per varactor and a dummy at each end
# n rows take the p rows' patterns onto the other side's trunks
set var_fw [expr {$var_w / $var_nf}]
set var_rows [llength $var_patterns]
set var_group [llength [lindex $var_patterns 0]]
set var_row_nf [expr {$var_group * $var_nf + 2}]
# contacts on the middle fifth of each strip halve the gates' coupling to the well
# and cost little, since a varactor draws almost no current through its strips
device core_var_row $pmv w $var_fw l $var_l nf $var_row_nf guard 0 viasrc 10 viadrn 10 diffcov 20

load vco_core -silent
set var_y0 60
set var_pitch 16.5
set var_hx [expr {[strip $var_row_nf $var_row_nf $var_l] + 0.745}]
set var_hy 6.0
set trunk_x [expr {$var_hx + 1.7}]
set trunk_pitch 1.2

# gate kinds, net a side, strap side and bus offset
array set kind_net {an,-1 vpa af,-1 vma bn,-1 vpb bf,-1 vmb an,1 vna af,1 vma bn,1 vnb bf,1 vmb}
array set kind_side {an 1 bn 1 af -1 bf -1}
array set kind_bus {an 0.7 bn 1.5 af 0.7 bf 1.5}

# trunks from the array outwards: well, far gates, near gate b, near gate a
array set trunk {}
foreach side {-1 1} well {wp wn} {
    foreach net [list $well $kind_net(af,$side) $kind_net(bf,$side) $kind_net(bn,$side) $kind_net(an,$side)] k {0 1 2 3 4} {
        set trunk($net,$side) [expr {$side * ($trunk_x + $k * $trunk_pitch)}]
    }
}
array set trunk_y {}
array set row_y {-1 {} 1 {}}

set side_rows {0 0}
for {set k 0} {$k < 2 * $var_rows} {incr k} {
    set y [expr {$var_y0 + $k * $var_pitch}]
    set p_row [expr {$k % 4 == 0 || $k % 4 == 3}]
    set side [expr {$p_row ? -1 : 1}]
    set well [expr {$p_row ? "wp" : "wn"}]
    set index [lindex $side_rows $p_row]
    lset side_rows $p_row [expr {$index + 1}]
    set pattern [lindex $var_patterns $index]
    if {[llength $pattern] != $var_group} {
        error "every varactor row must hold $var_group groups"
    }
    place core_var_row 0 $y
    lappend row_y($side) $y
    set nf $var_row_nf

    # every strip is on the well through one narrow bar, since metal over the gates adds to the varactor's fixed part
    for {set i 0} {$i <= $nf} {incr i} {
        via1 [strip $i $nf $var_l] $y 0.26 0.26 v
    }
    set xe $trunk($well,$side)
    rect m2 [expr {min(-$var_hx - 0.3, $xe - 0.3)}] [expr {$y - 0.18}] [expr {max($var_hx + 0.3, $xe + 0.3)}] [expr {$y + 0.18}]
    foreach xt [list [expr {-$var_hx}] $var_hx] {
        via1 $xt $y 0.26 1.0 v
        mcon $xt $y 0.17 1.0
    }
    via2 $xe $y 0.28 1.0
    lappend trunk_y($well,$side) $y
    box values [um [expr {-$var_hx}]] [um [expr {$y - $var_hy}]] [um $var_hx] [um [expr {$y + $var_hy}]]
    sky130::mvnwell_draw

    # gate bars on both sides, near gates strapped up and far gates down
    array unset reach
    for {set group 0} {$group < $var_group} {incr group} {
        set j0 [expr {1 + $group * $var_nf}]
        set j1 [expr {$j0 + $var_nf - 1}]
        set kind [lindex $pattern $group]
        set s $kind_side($kind)
        gate_bar 0 $y $j0 $j1 $nf $var_fw $var_l $pmv [expr {-$s}]
        set yb [gate_bar 0 $y $j0 $j1 $nf $var_fw $var_l $pmv $s]
        set ybus [expr {$y + $s * ($var_hy + $kind_bus($kind))}]
        set xb [expr {([finger $j0 $nf $var_l] + [finger $j1 $nf $var_l]) / 2.0}]
        rect m1 [expr {$xb - 0.15}] [expr {min($yb, $ybus)}] [expr {$xb + 0.15}] [expr {max($yb, $ybus)}]
        via1 $xb $ybus 0.26 0.26 v
        lappend reach($kind) $xb
    }
    foreach s {-1 1} {
        tie_dummy 0 $y 0 0 $nf $var_fw $var_l $pmv $s
        tie_dummy 0 $y [expr {$nf - 1}] $nf $nf $var_fw $var_l $pmv $s
    }
    foreach kind {an bn af bf} {
        set net $kind_net($kind,$side)
        set ybus [expr {$y + $kind_side($kind) * ($var_hy + $kind_bus($kind))}]
        set xe $trunk($net,$side)
        set xs [lsort -real [concat $reach($kind) $xe]]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$ybus - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$ybus + 0.25}]
        via2 $xe $ybus
        lappend trunk_y($net,$side) $ybus
    }
}

# substrate taps between the rows, on vss, railed out to the outer ring
set var_taps {}
for {set k 0} {$k <= 2 * $var_rows} {incr k} {
    set y [expr {$var_y0 + ($k - 0.5) * $var_pitch}]
    tap_line [expr {-$var_hx}] $y $var_hx $y
    mcon 0 $y [expr {2 * $var_hx - 1}] 0.17
    lappend var_taps $y
}
set var_top [expr {$var_y0 + (2 * $var_rows - 0.5) * $var_pitch}]
set var_bottom [expr {$var_y0 - 0.5 * $var_pitch}]
set var_centre [expr {($var_top + $var_bottom) / 2.0}]

# coupling capacitors, two blocks a side, group a above group b
# the generator joins a block's bottom plates on metal4, so each group is a block of its own
# b's plates pass under a's trunk on metal2
set cc_ny [expr {$cc_count / 2}]
device core_cc $mim w $cc_size l $cc_size nx 2 ny $cc_ny
device core_cc_unit $mim w $cc_size l $cc_size
load vco_core -silent
lassign $half(core_cc) cc_hx cc_hy
lassign $half(core_cc_unit) cu_hx cu_hy
set cc_pitch_x [expr {2 * $cu_hx + 1.2}]
set cc_pitch_y [expr {2 * $cu_hy + 1.2}]
# the blocks' end vias meet on one row between them
set cc_dy [expr {$cc_hy + 1.6}]
set cc_top [expr {$var_centre + $cc_dy + $cc_hy}]
array set cc_column {}
foreach side {-1 1} orient {0 h} {
    set near_a $kind_net(an,$side)
    set near_b $kind_net(bn,$side)
    set edge [expr {$trunk($near_a,$side) + $side * 1.6}]
    set xc [expr {$edge + $side * $cc_hx}]
    set ya [expr {$var_centre + $cc_dy}]
    set yb [expr {$var_centre - $cc_dy}]
    foreach yc [list $ya $yb] {
        place core_cc $xc $yc $orient
        rect m3 [expr {$xc - $cc_hx}] [expr {$yc - $cc_hy}] [expr {$xc + $cc_hx}] [expr {$yc + $cc_hy}]
    }
    rect m3 $edge [expr {$ya - $cc_hy}] [expr {$trunk($near_a,$side) - $side * 0.25}] [expr {$ya + $cc_hy}]
    # jumpers at the other side's row centres, where metal2 is free outside the array
    foreach y $row_y([expr {-$side}]) {
        if {abs($y - $yb) > $cc_hy - 1.0} {
            continue
        }
        set xv [expr {$trunk($near_a,$side) + $side * 1.225}]
        rect m3 [expr {$trunk($near_a,$side) + $side * 0.85}] [expr {$y - 0.6}] $edge [expr {$y + 0.6}]
        via2 $xv $y 0.28 1.0
        rect m2 $xv [expr {$y - 0.5}] $trunk($near_b,$side) [expr {$y + 0.5}]
        via2 $trunk($near_b,$side) $y 0.28 1.0
        lappend trunk_y($near_b,$side) $y
    }
    # capm sits 0.73 um off the unit's centre, towards the side away from its contact strip
    foreach column {0 1} {
        set xu [expr {$xc + (2 * $column - 1) * $cc_pitch_x / 2.0 - $side * 0.73}]
        lappend cc_column($side) $xu
        # via4 may not sit on the plate contacts, so it lands between the units and past the ends
        foreach yc [list $ya $yb] {
            for {set n 0} {$n <= $cc_ny} {incr n} {
                set yu [expr {$yc + ($n - $cc_ny / 2.0) * $cc_pitch_y}]
                if {$n == 0} {
                    set yu [expr {$yu - 1.6}]
                    rect m4 [expr {$xu - 0.78}] [expr {$yu - 0.78}] [expr {$xu + 0.78}] [expr {$yu + 2.595}]
                } elseif {$n == $cc_ny} {
                    set yu [expr {$yu + 1.6}]
                    rect m4 [expr {$xu - 0.78}] [expr {$yu - 2.595}] [expr {$xu + 0.78}] [expr {$yu + 0.78}]
                } else {
                    rect m4 [expr {$xu - 0.78}] [expr {$yu - 0.995}] [expr {$xu + 0.78}] [expr {$yu + 0.995}]
                }
                via4 $xu $yu
            }
        }
    }
    set cc_outer($side) [expr {$xc + $side * $cc_hx}]
}

# columns that come down into the channel: x, net, top
set above {}
foreach key [array names trunk_y] {
    lassign [split $key ,] net side
    set ys [lsort -real $trunk_y($key)]
    rect m3 [expr {$trunk($net,$side) - 0.25}] [lindex $ys 0] [expr {$trunk($net,$side) + 0.25}] [expr {[lindex $ys end] + 0.5}]
    lappend above [list $trunk($net,$side) $net [lindex $ys 0]]
}
lappend above [list $gp_column gp [expr {$pair_y + $dnw_hy + 1.3}]]
lappend above [list $gn_column gn [expr {$pair_y + $dnw_hy + 2.3}]]
set y [expr {$pair_y - $dnw_hy - 0.03}]
via1 0 $y 0.26 0.26
via2 0 $y
lappend above [list 0 vdd $y]

# capacitors beside the pair, mirrored, contact strips towards the middle
# tank plates go up to metal5, other plates down to the channel
proc cap_cell {size} {
    global mim
    set cell core_mim_[string map {. p} $size]
    if {![info exists ::made($cell)]} {
        device $cell $mim w $size l $size
        load vco_core -silent
        set ::made($cell) 1
    }
    return $cell
}

# x is the cell's inner edge, the returned value its outer edge
set tank_via {}
proc cap_at {size edge y side top bottom} {
    global half above tank_via
    set cell [cap_cell $size]
    lassign $half($cell) hx hy
    set xc [expr {$edge + $side * $hx}]
    place $cell $xc $y [expr {$side < 0 ? 0 : "h"}]
    set xm [expr {$xc + $side * 0.73}]
    set yt [expr {$y + $size / 2.0}]
    rect m4 [expr {$xm - 0.8}] [expr {$yt - 0.2}] [expr {$xm + 0.8}] [expr {$yt + 2.6}]
    if {$top in {tp tn}} {
        via4 $xm [expr {$yt + 1.7}]
        lappend tank_via [list $top $xm [expr {$yt + 1.7}]]
    } else {
        set xo [expr {$xc + $side * ($hx + 1.5)}]
        rect m4 $xm [expr {$yt + 1.8}] [expr {$xo - $side * 0.3}] [expr {$yt + 2.6}]
        rect m4 [expr {$xo - 0.8}] [expr {$yt + 1.8}] [expr {$xo + 0.8}] [expr {$yt + 2.6}]
        via3 $xo [expr {$yt + 2.2}]
        lappend above [list $xo $top [expr {$yt + 2.2}]]
    }
    rect m3 [expr {$xm - 0.5}] [expr {$y - $hy}] [expr {$xm + 0.5}] [expr {$y - $hy + 0.5}]
    lappend above [list $xm $bottom [expr {$y - $hy + 0.5}]]
    return [expr {$xc + $side * $hx}]
}

set cap_floor 3.0
foreach side {-1 1} tank {tp tn} gate {gn gp} own {gp gn} bank_net {p n} {
    set column [expr {$side < 0 ? $gp_column : $gn_column}]
    set edge [expr {$column + $side * 1.0}]
    set size $ca_size
    cap_at $size $edge [expr {$cap_floor + [lindex $half([cap_cell $size]) 1]}] $side $tank $gate
    set edge [expr {$trunk($kind_net(an,$side),$side) + $side * 0.7}]
    foreach size $bank_size bit {0 1} {
        set y [expr {$cap_floor + [lindex $half([cap_cell $size]) 1]}]
        set edge [expr {[cap_at $size $edge $y $side $tank bl$bit$bank_net] + $side * 2.0}]
    }
    set y [expr {$cap_floor + [lindex $half([cap_cell $cb_size]) 1]}]
    cap_at $cb_size $edge $y $side $own vss
}

# the spines stop short of the centre line, the gap is what the centring capacitor once took
set spine_y 43
set spine_end(-1) -6.2
set spine_end(1) 6.2

# tank spines on metal5
foreach side {-1 1} net {tp tn} strap [list $tp_strap $tn_strap] {
    set outer [lindex [lsort -real $cc_column($side)] [expr {$side < 0 ? 0 : "end"}]]
    rect m5 [expr {$outer - $side * 1.5}] [expr {$spine_y - 1.5}] [expr {$spine_end($side) - $side * 0.8}] [expr {$spine_y + 1.5}]
    foreach xu $cc_column($side) {
        rect m5 [expr {$xu - 1.5}] [expr {$spine_y - 1.5}] [expr {$xu + 1.5}] [expr {$cc_top + 2.5}]
    }
    via4 $strap $pair_y 1.18 [expr {2 * $pair_dy + 5.0}]
    rect m5 [expr {$strap - 1.0}] [expr {$pair_y - $pair_dy - 3.0}] [expr {$strap + 1.0}] $spine_y
    foreach item $tank_via {
        lassign $item name xv yv
        if {$name eq $net} {
            rect m5 [expr {$xv - 1.0}] [expr {$yv - 0.8}] [expr {$xv + 1.0}] $spine_y
        }
    }
}


proc res_cell {w l} {
    set cell core_res_[string map {. p} "${w}_$l"]
    if {![info exists ::made($cell)]} {
        set type [expr {$w < 0.5 ? "sky130_fd_pr__res_high_po_0p35" : "sky130_fd_pr__res_high_po_1p41"}]
        device $cell $type w $w l $l guard 0
        load vco_core -silent
        set ::made($cell) 1
    }
    return $cell
}

# long resistors stand up the outer edges, the low end into the channel and the high end brought down beside them
set edge_res {
    {-1 xpu0p pu bl0p vdd} {-1 xpu1p pu bl1p vdd} {-1 xrg1 rg gp vg} {-1 xrbpa rn vpa vb} {-1 xrbpb rn vpb vbh} {-1 xrwp rw wp vt} {-1 xrbma rm vma vb}
    {1 xpu0n pu bl0n vdd} {1 xpu1n pu bl1n vdd} {1 xrg2 rg gn vg} {1 xrbna rn vna vb} {1 xrbnb rn vnb vbh} {1 xrwn rw wn vt} {1 xrbmb rm vmb vbh}
}
set edge_x(-1) [expr {$cc_outer(-1) - 3.0}]
set edge_x(1) [expr {$cc_outer(1) + 3.0}]
foreach item $edge_res {
    lassign $item side name kind low high
    set w [set ${kind}_w]
    set l [set ${kind}_l]
    set cell [res_cell $w $l]
    lassign $half($cell) hx hy
    set x [expr {$edge_x($side) + $side * $hx}]
    set edge_x($side) [expr {$x + $side * ($hx + 2.2)}]
    set y [expr {1.5 + $hy}]
    place $cell $x $y
    set yb [expr {$y - $hy + 1.28}]
    set yt [expr {$y + $hy - 1.28}]
    foreach ye [list $yb $yt] {
        rect m1 [expr {$x - max(0.13, $w / 2.0 - 0.1)}] [expr {$ye - 0.9}] [expr {$x + max(0.13, $w / 2.0 - 0.1)}] [expr {$ye + 0.9}]
        via1 $x $ye 0.26 1.2 v
    }
    via2 $x $yb 0.28 1.2
    lappend above [list $x $low $yb]
    set xh [expr {$x - $side * 1.0}]
    rect m2 [expr {min($x, $xh) - 0.13}] [expr {$yt - 0.2}] [expr {max($x, $xh) + 0.13}] [expr {$yt + 0.2}]
    via2 $xh $yt
    lappend above [list $xh $high $yt]
}

# the band switches hang below the channel, pins on metal3 columns up to the tracks
# mos: name type w l nf d g s b
set items [list \
    [list mos xpd0p $nmv $pd_w $bank_l 1 bl0p b0 vss vss] \
    [list mos xsw0 $nmv [lindex $bank_w 0] $bank_l [lindex $bank_nf 0] bl0p b0 bl0n vss] \
    [list mos xpd0n $nmv $pd_w $bank_l 1 bl0n b0 vss vss] \
    [list mos xpd1p $nmv $pd_w $bank_l 1 bl1p b1 vss vss] \
    [list mos xsw1 $nmv [lindex $bank_w 1] $bank_l [lindex $bank_nf 1] bl1p b1 bl1n vss] \
    [list mos xpd1n $nmv $pd_w $bank_l 1 bl1n b1 vss vss] \
]

# channel tracks, one a net, in order of first use
set nets {vss vdd}
foreach column $above {
    lappend nets [lindex $column 1]
}
foreach item $items {
    lappend nets {*}[lrange $item 6 9]
}
set track_pitch 0.8
array set track {}
set index 0
foreach net $nets {
    if {![info exists track($net)]} {
        set track($net) [expr {-1.0 - $index * $track_pitch}]
        incr index
    }
}
set channel_bottom [expr {-1.0 - ($index - 1) * $track_pitch - 0.6}]
set row_top [expr {$channel_bottom - 1.0}]
array set track_x {}

foreach column $above {
    lassign $column x net y
    rect m3 [expr {$x - 0.2}] [expr {$track($net) - 0.2}] [expr {$x + 0.2}] $y
    via2 $x $track($net)
    lappend track_x($net) $x
}

# a pin column from y up to its track
proc pin {net x y} {
    global track track_x
    via2 $x $y
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track($net)
    via2 $x $track($net)
    lappend track_x($net) $x
}

# item drawing: each returns its width, and with draw 0 only the column offsets
proc mos_cell {type w l nf} {
    set cell core_[string range $type 13 end]_[string map {. p} "${w}_${l}_$nf"]
    if {![info exists ::made($cell)]} {
        device $cell $type w [expr {double($w) / $nf}] l $l nf $nf guard 0
        load vco_core -silent
        set ::made($cell) 1
    }
    return $cell
}

proc item_mos {x0 draw type w l nf d g s b} {
    global half row_top
    set cell [mos_cell $type $w $l $nf]
    lassign $half($cell) hx hy
    set pmos [string match *pfet* $type]
    set margin [expr {$pmos ? 0.35 : 0.6}]
    set rx [expr {$hx + $margin}]
    set ry [expr {$hy + $margin}]
    set x [expr {$x0 + 0.9 + $rx}]
    set columns [list [expr {-$rx - 0.7}] 0 [expr {$rx + 0.7}] [expr {$rx + 1.5}]]
    set width [expr {2 * $rx + 2.6}]
    if {!$draw} {
        return [list $width [lmap c $columns {expr {$c + 0.9 + $rx}}]]
    }
    set y [expr {$row_top - 1.6 - $ry}]
    place $cell $x $y
    set wf [expr {double($w) / $nf}]
    lassign $columns cs cg cd cb

    # source and drain strips
    if {$nf == 1} {
        set ys [list $y $y]
    } else {
        set ys [list [expr {$y + $wf / 4.0}] [expr {$y - $wf / 4.0}]]
    }
    foreach parity {0 1} net [list $s $d] column [list $cs $cd] yb $ys {
        set xs {}
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set xi [expr {$x + [strip $i $nf $l]}]
            via1 $xi $yb 0.26 [expr {min(1.0, $wf - 0.2)}] v
            lappend xs $xi
        }
        set xc [expr {$x + $column}]
        lappend xs $xc
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$yb - 0.18}] [expr {[lindex $xs end] + 0.13}] [expr {$yb + 0.18}]
        pin $net $xc $yb
    }

    # gate, over the top pads and up past the ring, the bottom pads only strapped
    set yp [gate_bar $x $y 0 [expr {$nf - 1}] $nf $wf $l $type -1]
    rect m1 [expr {$x - 0.3}] [expr {$yp - 0.115}] [expr {$x + 0.3}] [expr {$yp + 0.115}]
    set yp [gate_bar $x $y 0 [expr {$nf - 1}] $nf $wf $l $type 1]
    set yg [expr {$y + $ry + 0.6}]
    rect m1 [expr {$x - 0.15}] $yp [expr {$x + 0.15}] [expr {$yg + 0.1}]
    via1 $x $yg 0.26 0.26 v
    rect m2 [expr {$x - 0.13}] $yg [expr {$x + 0.13}] [expr {$yg + 0.6}]
    pin $g $x [expr {$yg + 0.5}]

    # tap ring and its tie
    box values [um [expr {$x - $rx}]] [um [expr {$y - $ry}]] [um [expr {$x + $rx}]] [um [expr {$y + $ry}]]
    set mv [expr {[string match *g5v0* $type] || [string match *nvt* $type]}]
    if {$pmos} {
        if {$mv} {sky130::mvnwell_draw} else {sky130::nwell_draw}
    } else {
        if {$mv} {sky130::mvsubconn_guard_draw} else {sky130::subconn_guard_draw}
    }
    set yb [expr {$y - $ry + 0.6}]
    mcon [expr {$x + $rx}] $yb 0.17 0.5
    via1 [expr {$x + $rx}] $yb 0.26 0.5 v
    rect m2 [expr {$x + $rx - 0.13}] [expr {$yb - 0.3}] [expr {$x + $cb + 0.14}] [expr {$yb + 0.3}]
    pin $b [expr {$x + $cb}] $yb
    return $width
}

# place the items left to right, clear of the columns that come down from above
set above_x [lmap column $above {lindex $column 0}]
set item_gap 1.6
set x 0
foreach item $items {
    set x [expr {$x + [lindex [item_[lindex $item 0] 0 0 {*}[lrange $item 2 end]] 0] + $item_gap}]
}
set x [expr {-$x / 2.0}]
foreach item $items {
    set kind [lindex $item 0]
    set arguments [lrange $item 2 end]
    while 1 {
        lassign [item_$kind $x 0 {*}$arguments] width offsets
        set clear 1
        foreach offset $offsets {
            foreach xa $above_x {
                if {abs($x + $offset - $xa) < 0.9} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            break
        }
        set x [expr {$x + 0.2}]
    }
    item_$kind $x 1 {*}$arguments
    set x [expr {$x + $width + $item_gap}]
}

# tracks on metal2
foreach net [array names track_x] {
    set xs [lsort -real $track_x($net)]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$track($net) - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + 0.2}]
}


# outer substrate ring on vss, with the varactor taps railed out to it
select top cell
lassign [box values] bx0 by0 bx1 by1
set ring [list [expr {$bx0 * 0.005 - 2.5}] [expr {$by0 * 0.005 - 2.5}] [expr {$bx1 * 0.005 + 2.5}] [expr {$by1 * 0.005 + 2.5}]]
lassign $ring rx0 ry0 rx1 ry1
foreach {x0 y0 x1 y1} [list $rx0 $ry0 $rx1 $ry0 $rx0 $ry1 $rx1 $ry1] {
    tap_line [expr {$x0 - 0.085}] $y0 [expr {$x1 + 0.085}] $y1
}
foreach {x0 y0 x1 y1} [list $rx0 $ry0 $rx0 $ry1 $rx1 $ry0 $rx1 $ry1] {
    tap_line $x0 $y0 $x1 $y1
}
foreach {x0 y0 x1 y1} [list $rx0 $ry0 $rx1 $ry0 $rx0 $ry1 $rx1 $ry1 $rx0 $ry0 $rx0 $ry1 $rx1 $ry0 $rx1 $ry1] {
    if {$y0 == $y1} {
        mcon [expr {($x0 + $x1) / 2}] $y0 [expr {$x1 - $x0 - 1.0}] 0.17
    } else {
        mcon $x0 [expr {($y0 + $y1) / 2}] 0.17 [expr {$y1 - $y0 - 1.0}]
    }
}
foreach y $var_taps {
    rect m1 $rx0 [expr {$y - 0.2}] $rx1 [expr {$y + 0.2}]
}
rect m2 $rx0 [expr {$track(vss) - 0.2}] [lindex [lsort -real $track_x(vss)] 0] [expr {$track(vss) + 0.2}]
via1 $rx0 $track(vss) 0.26 0.26 v

# ports
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
set outer [lindex [lsort -real $cc_column(-1)] 0]
port_label tp m5 [expr {$outer - 0.5}] $spine_y
set outer [lindex [lsort -real $cc_column(1)] end]
port_label tn m5 [expr {$outer + 0.5}] $spine_y
port_label tail m2 $pair_x [expr {$pair_y - $pair_dy}]
foreach net {gp gn vg vb vbh vt b0 b1 wp wn vdd vss} {
    port_label $net m2 [expr {[lindex [lsort -real $track_x($net)] 0] - 0.1}] $track($net)
}

select top cell
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
