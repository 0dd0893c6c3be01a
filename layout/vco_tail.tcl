proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via {kind x y width height} {
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
    sky130::${kind}_draw
}

# one kit device a cell, its gate centred on the origin
# a thick pfet's cell also holds its own well, so the diffusion and poly set the placement
proc device {cell type args} {
    global finger diffusion poly_top
    load $cell -silent
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    sky130::${type}_draw $parameters
    set finger($cell) [dict get $parameters w]
    select top cell
    select area ndiff,pdiff,mvndiff,mvpdiff
    set diffusion($cell) [lmap value [select bbox] {expr {$value * 0.005}}]
    select top cell
    select area poly
    set poly_top($cell) [expr {[lindex [select bbox] 3] * 0.005}]
    select clear
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# mirror devices
set nfet sky130_fd_pr__nfet_01v8
device tail_bottom $nfet w 5 l 0.5 nf 1 guard 0
device tail_cascode $nfet w 5 l 0.25 nf 2 guard 0

# bias and logic devices, gate contact on top only
set single {guard 0 topc 1 botc 0 min_allc 0}
device tail_ci $nfet w 5 l 0.25 nf 3 {*}$single
device tail_cr $nfet w 1.7 l 0.25 nf 1 {*}$single
device tail_br $nfet w 1.5 l 2 nf 1 {*}$single
device tail_n2 $nfet w 2 l 0.15 nf 1 {*}$single

# thick-oxide switches and inverters
set nmv sky130_fd_pr__nfet_g5v0d10v5
set pmv sky130_fd_pr__pfet_g5v0d10v5
device tail_hn1 $nmv w 1 l 0.5 nf 1 {*}$single
device tail_hn2 $nmv w 2 l 0.5 nf 1 {*}$single
device tail_hn4 $nmv w 4 l 0.5 nf 1 {*}$single
device tail_hp2 $pmv w 2 l 0.5 nf 1 {*}$single
device tail_mim sky130_fd_pr__cap_mim_m3_1 w 22.5 l 22.5

load vco_tail -silent

# floorplan
set bottom_pitch 0.79
set cascode_pitch 1.08
set cascode_x0 1.73
set pad 2.775
set ring_left -60.6
set ring_right 67.0
set ring_bottom -22.8
set ring_top 31.5
set rungs {-3.5 3.5 10.5 17.5 24.5}

# spines on metal3, x and width
array set spine {
    xb {-1.75 1.5} xm {-4.05 1.5} xi {-6.35 1.5} tail {-8.9 2.0}
    vss {58.13 1.5} isum {60.43 1.5} gm {62.73 1.5} itail {65.03 1.5}
}

proc spine_x {net} {
    global spine
    return [lindex $spine($net) 0]
}

proc to_spine {net y height} {
    global spine
    lassign $spine($net) x width
    via via2 $x $y [expr {$width - 0.1}] [expr {max($height - 0.1, 0.28)}]
    lappend ::spine_y($net) $y
}

# metal2 line from x to a spine, joined there
proc line {net x y height} {
    global spine
    lassign $spine($net) sx width
    if {$sx < $x} {
        rect m2 [expr {$sx - $width / 2}] [expr {$y - $height / 2}] $x [expr {$y + $height / 2}]
    } else {
        rect m2 $x [expr {$y - $height / 2}] [expr {$sx + $width / 2}] [expr {$y + $height / 2}]
    }
    to_spine $net $y $height
}

# dummy gate tied to its outer strip, side -1 for the left
proc tie_gate {x y strip side sign} {
    set top [expr {$y + $sign * 2.89}]
    set inner [expr {$y + $sign * 2.4}]
    set edge [expr {$y + $sign * 2.66}]
    rect m1 [expr {$strip - 0.115}] [expr {min($top, $inner)}] [expr {$strip + 0.115}] [expr {max($top, $inner)}]
    if {$side < 0} {
        rect m1 [expr {$strip - 0.115}] [expr {min($top, $edge)}] [expr {$x + 0.23}] [expr {max($top, $edge)}]
    } else {
        rect m1 [expr {$x - 0.23}] [expr {min($top, $edge)}] [expr {$strip + 0.115}] [expr {max($top, $edge)}]
    }
}

# bottom row, one character a gate: B base, M mode, I input, D dummy, . none
# sources stay on vss, each drain strip belongs to the leg of its two gates
proc bottom_row {y first pattern} {
    global bottom_pitch pad
    array set track [list vss [expr {$y + 1.8}] xb [expr {$y + 0.6}] xm [expr {$y - 0.6}] xi [expr {$y - 1.8}]]
    array set leg {B xb M xm I xi}
    set left vss
    set index $first
    set gates {}
    set previous .
    set used {}
    foreach kind [split $pattern ""] {
        set x [expr {0.54 + $bottom_pitch * $index}]
        incr index
        if {$kind eq "."} {
            set left vss
            set previous .
            continue
        }
        place tail_bottom $x $y
        if {$kind eq "D" || $left ne "vss"} {
            set right vss
        } else {
            set right $leg($kind)
        }
        foreach strip [list [expr {$x - 0.395}] [expr {$x + 0.395}]] net [list $left $right] {
            via via1 $strip $track($net) 0.26 0.8
            lappend used $net
        }
        switch $kind {
            D {
                if {$previous eq "."} {
                    tie_gate $x $y [expr {$x - 0.395}] -1 1
                } else {
                    tie_gate $x $y [expr {$x + 0.395}] 1 1
                }
            }
            M {
                via via1 $x [expr {$y - $pad}] 0.26 0.26
                lappend gates $x
            }
            default {
                via via1 $x [expr {$y + $pad}] 0.26 0.26
                lappend gates $x
            }
        }
        set left $right
        set previous $kind
    }
    set x0 [expr {[lindex [lsort -real $gates] 0] - 0.2}]
    set start [expr {0.54 + $bottom_pitch * $first - 0.54}]
    set end [expr {0.54 + $bottom_pitch * ($index - 1) + 0.54}]
    line isum $x0 [expr {$y + $pad}] 0.36
    line gm $x0 [expr {$y - $pad}] 0.36
    line vss $start $track(vss) 0.9
    foreach net {xb xm xi} {
        if {$net in $used} {
            line $net $end $track($net) 0.9
        }
    }
}

# cascode row, one character a pair: B base, M mode, D dummy
# the outer strips are the tail, the middle strip is the leg
proc cascode_row {y pattern} {
    global cascode_pitch cascode_x0 pad
    array set track [list tail [expr {$y + 1.6}] xb $y xm [expr {$y - 1.6}]]
    array set leg {B xb M xm D tail}
    set index 0
    set pairs {}
    foreach kind [split $pattern ""] {
        set x [expr {$cascode_x0 + $cascode_pitch * $index}]
        incr index
        place tail_cascode $x $y
        foreach strip [list [expr {$x - 0.54}] $x [expr {$x + 0.54}]] net [list tail $leg($kind) tail] {
            via via1 $strip $track($net) 0.26 1.1
        }
        if {$kind eq "D"} {
            rect m1 [expr {$x - 0.115}] [expr {$y + 2.4}] [expr {$x + 0.115}] [expr {$y + 2.89}]
            rect m1 [expr {$x - 0.115}] [expr {$y + 2.66}] [expr {$x + 0.415}] [expr {$y + 2.89}]
            rect m1 [expr {$x - 0.115}] [expr {$y - 2.89}] [expr {$x + 0.115}] [expr {$y - 2.4}]
            rect m1 [expr {$x - 0.415}] [expr {$y - 2.89}] [expr {$x + 0.115}] [expr {$y - 2.66}]
        } else {
            via via1 [expr {$x - 0.27}] [expr {$y - $pad}] 0.26 0.26
            via via1 [expr {$x + 0.27}] [expr {$y + $pad}] 0.26 0.26
            lappend pairs $x
        }
    }
    set x0 [expr {[lindex $pairs 0] - 0.5}]
    set start [expr {$cascode_x0 - 0.6}]
    set end [expr {$cascode_x0 + $cascode_pitch * ($index - 1) + 0.6}]
    line itail $x0 [expr {$y + $pad}] 0.36
    line itail $x0 [expr {$y - $pad}] 0.36
    line tail $end $track(tail) 1.2
    line xb $end $track(xb) 1.2
    line xm $end $track(xm) 1.2
}

# interleaving, 30 base and 66 mode pairs, a dummy at every diffusion end
# the three bottom rows share one centroid, the input sits at the middle
set half MMBBMMMMBBMMMMBBMMMMBBMMMMBBMMMM
set flip [string reverse $half]
bottom_row 14 3 D${half}${flip}D
bottom_row 7 0 D${half}III.D${flip}D
bottom_row 0 3 D${half}${flip}D
set pairs MBMMBMMMBMMBMMBMMBMMMBMMBMMBMMBMMMBMMBMMBMMBMMMB
cascode_row 28 D${pairs}D
cascode_row 21 D[string reverse $pairs]D

# substrate ring and rungs, all on vss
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

tap_row $ring_left $ring_right $ring_bottom
tap_row $ring_left $ring_right $ring_top
tap_column $ring_left $ring_bottom $ring_top
tap_column $ring_right $ring_bottom $ring_top
foreach y [concat $rungs $ring_top] {
    if {$y < $ring_top} {
        tap_row $ring_left $ring_right $y
    }
    set x [spine_x vss]
    via via1 [expr {$x - 0.4}] $y 0.26 0.26
    rect m2 [expr {$x - 0.6}] [expr {$y - 0.19}] [expr {$x + 0.6}] [expr {$y + 0.19}]
    via via2 [expr {$x + 0.35}] $y 0.28 0.28
    lappend spine_y(vss) $y
}

# tail capacitor, four squares, the bottom plate contacts outward
set mim_x {-47.1 -23.1}
set mim_y [expr {($ring_top + $ring_bottom) / 2}]
foreach x $mim_x {
    place tail_mim $x [expr {$mim_y + 13.48}] 270
    place tail_mim $x [expr {$mim_y - 13.48}] 90
}
rect m3 [expr {$ring_left + 0.5}] [expr {$mim_y - 26.16}] [expr {[lindex $mim_x 1] + 11.95}] [expr {$mim_y + 26.16}]
rect m4 [expr {[lindex $mim_x 0] - 11.055}] [expr {$mim_y - 1.8}] [expr {[lindex $mim_x 1] + 11.055}] [expr {$mim_y + 1.8}]
rect m4 [expr {[lindex $mim_x 1] + 11.0}] [expr {$mim_y - 1.0}] [expr {[spine_x tail] + 1.0}] [expr {$mim_y + 1.0}]
via via3 [spine_x tail] $mim_y 1.6 1.6
lappend spine_y(tail) $mim_y
via via1 $ring_left $mim_y 0.26 48
rect m2 [expr {$ring_left - 0.3}] [expr {$mim_y - 24.1}] [expr {$ring_left + 1.3}] [expr {$mim_y + 24.1}]
via via2 [expr {$ring_left + 1.0}] $mim_y 0.28 48

# channel under the array, a metal2 track a net
set channel {vss isum gm itail xi xr enb modeb mode vdd en}
set index 0
foreach net $channel {
    set track($net) [expr {-4.6 - 0.9 * $index}]
    incr index
}

# logic row, every pin a metal3 column up to its track
set row_y -18.5
proc pin_column {net x y} {
    global track column
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$track($net) + 0.2}]
    via via2 $x $track($net) 0.28 0.28
    lappend column($net) $x
}

# every diffusion centred on the row, the gate contact is 0.33 high
proc centre {cell} {
    global diffusion finger row_y
    return [expr {$row_y - $finger($cell) / 2.0 - [lindex $diffusion($cell) 1]}]
}

proc gate_y {cell} {
    global poly_top
    return [expr {[centre $cell] + $poly_top($cell) - 0.165}]
}

proc small {cell x nets {reach 1.0}} {
    global diffusion row_y
    place $cell $x [centre $cell]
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

# input cascode, three fingers with drains on isum and sources on xi
set x 3.0
place tail_ci $x [centre tail_ci]
set gate [gate_y tail_ci]
rect m1 [expr {$x - 0.69}] [expr {$gate - 0.115}] [expr {$x + 0.69}] [expr {$gate + 0.115}]
via via1 $x $gate 0.26 0.26
rect m2 [expr {$x - 0.14}] [expr {$gate - 0.18}] [expr {$x + 0.14}] [expr {$gate + 0.7}]
via via2 $x [expr {$gate + 0.5}] 0.28 0.28
pin_column itail $x [expr {$gate + 0.5}]
foreach offset {-0.81 0.27} {
    via via1 [expr {$x + $offset}] [expr {$row_y + 1.2}] 0.26 0.8
}
foreach offset {-0.27 0.81} {
    via via1 [expr {$x + $offset}] [expr {$row_y - 1.2}] 0.26 0.8
}
rect m2 [expr {$x - 1.8}] [expr {$row_y + 0.75}] [expr {$x + 0.45}] [expr {$row_y + 1.65}]
rect m2 [expr {$x - 0.45}] [expr {$row_y - 1.65}] [expr {$x + 1.8}] [expr {$row_y - 0.75}]
via via2 [expr {$x - 1.6}] [expr {$row_y + 1.2}] 0.28 0.28
via via2 [expr {$x + 1.6}] [expr {$row_y - 1.2}] 0.28 0.28
pin_column isum [expr {$x - 1.6}] [expr {$row_y + 1.2}]
pin_column xi [expr {$x + 1.6}] [expr {$row_y - 1.2}]

# replica, switches and inverters, left strip, gate, right strip
small tail_cr 6.6 {itail itail xr}
small tail_br 10.5 {xr itail vss} 1.9
small tail_hn2 14.4 {itail enb vss}
small tail_hn4 17.4 {isum enb vss}
small tail_hn1 20.4 {gm modeb xr}
small tail_hn4 23.4 {modeb mode vss}
small tail_hn4 26.4 {enb en vss}
small tail_hp2 36.9 {modeb mode vdd}
small tail_hp2 39.9 {enb en vdd}

# n-well of the two pfets, tapped to vdd
# the tap diffusion is widened so that its thick-oxide marker is wide enough
rect nwell 32.4 -21.2 43.2 -16.6
rect mvnsd 32.9 -20.85 42.7 -20.15
box values [um 33.0] [um -20.585] [um 42.6] [um -20.415]
paint mvnsc
box grow e 0.08um
box grow w 0.08um
paint li
box values [um 33.0] [um -20.585] [um 42.6] [um -20.415]
sky130::mcon_draw
via via1 41.6 -20.5 0.26 0.26
rect m2 41.4 -20.69 42.6 -20.31
via via2 42.4 -20.5 0.28 0.28
pin_column vdd 42.4 -20.5

# high-mode gate switch in an isolated p-well tied to gm
# on the substrate its gate would hold vdd over vss, and a thick device can't pass isum at ss_cold
set x 51.5
set well_y [expr {$row_y + 0.25}]
small tail_n2 $x {isum mode gm}
box values [um [expr {$x - 1.6}]] [um [expr {$well_y - 1.95}]] [um [expr {$x + 1.6}]] [um [expr {$well_y + 1.95}]]
sky130::subconn_guard_draw
rect li [expr {$x + 0.135}] [expr {$row_y - 0.9}] [expr {$x + 1.6}] [expr {$row_y - 0.73}]
box values [um [expr {$x - 3.2}]] [um [expr {$well_y - 3.55}]] [um [expr {$x + 3.2}]] [um [expr {$well_y + 3.55}]]
sky130::deep_nwell_draw
set y [expr {$well_y + 3.58}]
via mcon [expr {$x + 1.6}] $y 0.6 0.17
via via1 [expr {$x + 1.6}] $y 0.6 0.26
rect m2 [expr {$x + 1.2}] [expr {$y - 0.18}] [expr {$x + 2.6}] [expr {$y + 0.18}]
via via2 [expr {$x + 2.4}] $y 0.28 0.28
pin_column vdd [expr {$x + 2.4}] $y
tap_row $ring_left 31.8 -14.6

# tracks, joined to the spines where the array uses them
foreach net $channel {
    set xs $column($net)
    if {[info exists spine($net)]} {
        lappend xs [spine_x $net]
        to_spine $net $track($net) 0.5
    }
    set xs [lsort -real $xs]
    set x1 [lindex $xs end]
    if {$net in {vdd en mode}} {
        set x1 [expr {$ring_right + 0.5}]
    }
    rect m2 [expr {[lindex $xs 0] - 0.75}] [expr {$track($net) - 0.25}] [expr {$x1 + 0.75}] [expr {$track($net) + 0.25}]
}

# spines
foreach net [array names spine] {
    lassign $spine($net) x width
    set ys [lsort -real $spine_y($net)]
    rect m3 [expr {$x - $width / 2}] [expr {[lindex $ys 0] - 0.6}] [expr {$x + $width / 2}] [expr {[lindex $ys end] + 0.6}]
}

# ports
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    port make
}
foreach net {tail isum itail} {
    port_label $net m3 [spine_x $net] [lindex [lsort -real $spine_y($net)] end]
}
port_label vss m1 0.0 $ring_bottom
port_label vdd m2 $ring_right $track(vdd)
port_label en m2 $ring_right $track(en)
port_label mode m2 $ring_right $track(mode)

select top cell
file mkdir build/layout
gds write build/layout/vco_tail.gds
quit -noprompt
