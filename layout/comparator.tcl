# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
} else {
    set out_dir build/layout
}
file mkdir $out_dir

# the generator's single-finger device, in um from its centre: source and drain
# strips at +-0.22, gate pads above and below the diffusion, guard ring at +-0.79
set strip 0.22
set ring 0.79
array set pad_offset {p 0.32 n 0.275}
array set ring_offset {p 0.83 n 0.785}

# every route is on a 5 nm grid, drawn about the pair's axis at x = 0
proc fmt {value} {
    return [format "%.3f" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [fmt $left]um [fmt $bottom]um [fmt $right]um [fmt $top]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc tag {name layer x y {port 1}} {
    box values [fmt [expr {$x - 0.05}]]um [fmt [expr {$y - 0.05}]]um [fmt [expr {$x + 0.05}]]um [fmt [expr {$y + 0.05}]]um
    label $name c $layer
    if {$port} {
        port make
    }
}

# vias, each with its metals
proc via1 {x y} {
    centred metal1 $x $y 0.26 0.32
    centred metal2 $x $y 0.28 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.37
    centred metal3 $x $y 0.34 0.34
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.44
    centred metal4 $x $y 0.42 0.42
    centred via3 $x $y 0.32 0.32
}

proc mcon {x y} {
    centred metal1 $x $y 0.23 0.3
    centred mcon $x $y 0.17 0.17
}

# vertical met2, horizontal met3 and met1
proc column {x y1 y2} {
    rect metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

proc bar {y x1 x2 {height 0.3}} {
    rect metal1 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

drc off

array set cells {}
proc device {type w} {
    global cells
    set key $type$w
    if {![info exists cells($key)]} {
        set generator [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
        set cells($key) [magic::gencell_makecell sky130::$generator w $w l 0.15 nf 1]
    }
    return $cells($key)
}

cellname create comparator
load comparator
box values 0 0 0 0

# both gate pads are widened on met1 to the minimum area, the unused one too
proc place {type w x y} {
    global pad_offset
    set cell [device $type $w]
    load comparator
    getcell $cell 0 child 0 0 parent [fmt $x]um [fmt $y]um
    set inner [expr {$w / 2.0 + $pad_offset($type) - 0.115}]
    foreach s {1 -1} {
        rect metal1 [expr {$x - 0.145}] [expr {$y + $s * $inner}] [expr {$x + 0.145}] [expr {$y + $s * ($inner + 0.32)}]
    }
}

# centre of the gate pad above or below the diffusion
proc pad_y {type w y side} {
    global pad_offset
    set offset [expr {$w / 2.0 + $pad_offset($type)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# gate: met1 column from the pad to y
proc gate {type w x y side to} {
    set pad [pad_y $type $w $y $side]
    rect metal1 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] $to
}

# strip tied to the guard ring beside it; side is -1 (left strip) or 1
proc tie {x y side {height 0.3}} {
    global strip ring
    set inner [expr {$x + $side * 0.105}]
    set tap [expr {$x + $side * $ring}]
    bar $y $inner [expr {$tap + $side * 0.115}] $height
    mcon $tap $y
}

# met1 on the guard ring's rail side, with a contact at every device
proc ring_rail {type w y xs} {
    global ring_offset ring
    set offset [expr {$w / 2.0 + $ring_offset($type)}]
    set rail_y [expr {$type eq "p" ? $y + $offset : $y - $offset}]
    foreach x $xs {
        bar $rail_y [expr {$x - $ring - 0.085}] [expr {$x + $ring + 0.085}] 0.23
        centred mcon $x $rail_y 0.17 0.17
    }
    return $rail_y
}

proc mirror {values} {
    set out {}
    foreach value $values {
        lappend out [expr {-$value}]
    }
    return $out
}

proc both {values} {
    return [concat $values [mirror $values]]
}

# rails at both ends: clkb, vdd, vss (met2)
set rail_x(clkb) 8.8
set rail_x(vdd) 9.5
set rail_x(vss) 10.2

# row centres, top to bottom
set row_a 0.0
set row_t -8.0
set row_u -19.3
set row_c -26.5
set row_d -32.9
set row_e -40.1
set row_f -47.3

# tail, six fingers of 4 um, three each side of the axis
set tail_x {-0.79 -2.37 -3.95}
foreach x $tail_x {
    foreach s {1 -1} {
        set xc [expr {$s * $x}]
        place p 4 $xc $row_a
        tie $xc $row_a [expr {-$s}]
        via1 [expr {$xc + $s * $strip}] $row_a
    }
}
set rail_a [ring_rail p 4 $row_a [both $tail_x]]

# input pair as a cross quad in two rows, each half of a row one side of the pair:
# upper row D A A | B B D, lower row D B B | A A D, so that the mirror about the
# axis maps every part of inp, dip to inn, din
set quad_x {-0.79 -2.37}
set dummy_x -3.95
foreach row [list $row_t $row_u] {
    foreach s {1 -1} {
        foreach x $quad_x {
            set xc [expr {$s * $x}]
            place p 4 $xc $row
            via1 [expr {$xc - 0.22}] $row
            via1 [expr {$xc + 0.22}] $row
        }
        set xc [expr {$s * $dummy_x}]
        place p 4 $xc $row
        tie $xc $row -1
        tie $xc $row 1
        set side [expr {$row == $row_t ? "top" : "bottom"}]
        set pad [pad_y p 4 $row $side]
        set rail [expr {$row == $row_t ? $row + 2.83 : $row - 2.83}]
        rect metal1 [expr {$xc - 0.145}] $pad [expr {$xc + 0.145}] $rail
    }
}
set rail_t [ring_rail p 4 $row_t [both [concat $quad_x $dummy_x]]]
set rail_u [expr {$row_u - 2.0 - 0.83}]
foreach x [both [concat $quad_x $dummy_x]] {
    bar $rail_u [expr {$x - 0.875}] [expr {$x + 0.875}] 0.23
    centred mcon $x $rail_u 0.17 0.17
}

# channel between tail and pair: clkb on met1 to the tail gates, tail on met2
set clkb_a [expr {$row_a - 2.915 - 0.55}]
set tail_y [expr {$clkb_a - 0.65}]
foreach x [both $tail_x] {
    gate p 4 $x $row_a bottom [expr {$clkb_a - 0.15}]
}
bar $clkb_a -$rail_x(clkb) $rail_x(clkb)
foreach s {1 -1} {
    via1 [expr {$s * $rail_x(clkb)}] $clkb_a
}
foreach x [both {-0.57 -2.15 -3.73}] {
    column $x [expr {$tail_y - 0.15}] $row_a
}
foreach x [both {-0.57 -2.59}] {
    column $x $row_t [expr {$tail_y + 0.15}]
}
set tail_x_outer 6.4
rect metal2 -$tail_x_outer [expr {$tail_y - 0.15}] $tail_x_outer [expr {$tail_y + 0.15}]
tag tail metal2 0 $tail_y 0

# lower row's sources on met3 below it, joined to the upper row's beside the pair
set tail_low [expr {$row_u - 2.915 - 0.7}]
track $tail_low -$tail_x_outer $tail_x_outer
foreach x [both {-1.01 -2.15}] {
    column $x $tail_low $row_u
    via2 $x $tail_low
}
foreach s {1 -1} {
    column [expr {$s * $tail_x_outer}] $tail_low $tail_y
    via2 [expr {$s * $tail_x_outer}] $tail_low
}

# channel between the pair's rows: gates on met1 next to each row, two input tracks,
# then dip and din between two vdd shields; every drain column spans both drain
# tracks, so that dip and din see the same wiring
set gate_t [expr {$row_t - 3.2}]
set upper_y [expr {$gate_t - 0.7}]
set lower_y [expr {$upper_y - 0.7}]
set shield_top [expr {$lower_y - 0.7}]
set dip_y [expr {$shield_top - 0.7}]
set din_y [expr {$dip_y - 0.7}]
set shield_bottom [expr {$din_y - 0.7}]
set gate_u [expr {$shield_bottom - 0.7}]
set edge_x 10.6
track $dip_y -5.05 5.05
track $din_y -5.05 5.05
foreach y [list $shield_top $shield_bottom] {
    track $y -$rail_x(vdd) $rail_x(vdd)
    foreach s {1 -1} {
        via2 [expr {$s * $rail_x(vdd)}] $y
    }
}
# inp and inn change tracks at the axis, so that each side of the channel is the
# mirror of the other; inp crosses on met4
set cross_x 1.0
track $upper_y -$edge_x -$cross_x
track $lower_y $cross_x 3.0
track $lower_y -3.0 0.17
track $upper_y -0.17 $edge_x
rect metal3 -0.17 $lower_y 0.17 $upper_y
via3 -$cross_x $upper_y
via3 $cross_x $lower_y
rect metal4 -$cross_x [expr {$upper_y - 0.21}] [expr {$cross_x + 0.21}] [expr {$upper_y + 0.21}]
rect metal4 [expr {$cross_x - 0.21}] $lower_y [expr {$cross_x + 0.21}] $upper_y

# upper row: drains face each other at +-1.58, gates joined on met1 over each half
foreach s {-1 1} {
    set drain_y [expr {$s < 0 ? $dip_y : $din_y}]
    set gate_y $upper_y
    foreach x {1.01 2.15} {
        column [expr {$s * $x}] [expr {$din_y - 0.1}] $row_t
        via2 [expr {$s * $x}] $drain_y
    }
    foreach x $quad_x {
        gate p 4 [expr {-$s * $x}] $row_t bottom $gate_t
    }
    bar $gate_t [expr {$s * 0.645}] [expr {$s * 2.515}] 0.3
    rect metal1 [expr {$s * 1.58 - 0.145}] $gate_t [expr {$s * 1.58 + 0.145}] [expr {$gate_y - 0.16}]
    via1 [expr {$s * 1.58}] $gate_y
    via2 [expr {$s * 1.58}] $gate_y
}

# lower row: drains face the axis and the dummies, gates reach the tracks outside
foreach s {-1 1} {
    set drain_y [expr {$s < 0 ? $din_y : $dip_y}]
    set gate_y $lower_y
    foreach x {0.57 2.59} {
        column [expr {$s * $x}] $row_u [expr {$dip_y + 0.1}]
        via2 [expr {$s * $x}] $drain_y
    }
    foreach x $quad_x {
        gate p 4 [expr {-$s * $x}] $row_u top $gate_u
    }
    bar $gate_u [expr {$s * 0.645}] [expr {$s * 3.0}] 0.3
    rect metal1 [expr {$s * 3.0 - 0.145}] $gate_u [expr {$s * 3.0 + 0.145}] [expr {$gate_y + 0.16}]
    via1 [expr {$s * 3.0}] $gate_y
    via2 [expr {$s * 3.0}] $gate_y
}
# trim: without it Magic extracts dip 0.02 fF above din, enough to turn the
# decisions at 100 uV wrong at ff, so one din column runs on under the lower shield
set trim 0.565
column 2.15 [expr {$din_y - 0.1 - $trim}] [expr {$din_y - 0.1}]
tag dip metal3 -4.0 $dip_y 0
tag din metal3 4.0 $din_y 0

# latch pmos cross pair, drain outside, source up to dip and din
set latch_x 1.93
foreach s {-1 1} {
    set xc [expr {$s * $latch_x}]
    place p 3 $xc $row_c
    via1 [expr {$xc - $s * $strip}] $row_c
    via1 [expr {$xc + $s * $strip}] $row_c
}
set rail_c [ring_rail p 3 $row_c [list -$latch_x $latch_x]]
bar $rail_c -$latch_x $latch_x 0.23
column -1.71 $row_c [expr {$dip_y + 0.1}]
via2 -1.71 $dip_y
column 1.71 $row_c [expr {$dip_y + 0.1}]
via2 1.71 $din_y

# latch nmos cross pair and the dip and din resets, bottoms in line
set rail_d [expr {$row_d - 0.75 - 0.785}]
set reset_d_y [expr {$rail_d + 0.25 + 0.785}]
set reset_d_x 5.07
foreach s {-1 1} {
    set xc [expr {$s * $latch_x}]
    place n 1.5 $xc $row_d
    via1 [expr {$xc + $s * $strip}] $row_d
    tie $xc $row_d [expr {-$s}]
    set xr [expr {$s * $reset_d_x}]
    place n 0.5 $xr $reset_d_y
    via1 [expr {$xr - $s * $strip}] $reset_d_y
    tie $xr $reset_d_y $s 0.26
}
ring_rail n 1.5 $row_d [list -$latch_x $latch_x]
ring_rail n 0.5 $reset_d_y [list -$reset_d_x $reset_d_x]
bar $rail_d -$rail_x(vss) $rail_x(vss) 0.23

# dip and din down to their resets
column -4.85 $reset_d_y [expr {$dip_y + 0.1}]
via2 -4.85 $dip_y
column 4.85 $reset_d_y [expr {$dip_y + 0.1}]
via2 4.85 $din_y

# cross coupling between the latch rows: lp on the left, ln on the right
set cross_lp [expr {$row_c - 2.415 - 0.75}]
set cross_ln [expr {$cross_lp - 0.7}]
set reset_clkb [expr {$cross_ln - 0.7}]
foreach s {-1 1} {
    set xc [expr {$s * $latch_x}]
    set top [pad_y n 1.5 $row_d top]
    gate p 3 $xc $row_c bottom $top
}
bar $cross_lp -0.145 $latch_x 0.32
via1 0 $cross_lp
rect metal2 -2.75 [expr {$cross_lp - 0.16}] 0 [expr {$cross_lp + 0.16}]
bar $cross_ln -$latch_x 0.145 0.32
via1 0 $cross_ln
rect metal2 0 [expr {$cross_ln - 0.16}] 2.75 [expr {$cross_ln + 0.16}]
foreach s {-1 1} {
    set xr [expr {$s * $reset_d_x}]
    gate n 0.5 $xr $reset_d_y top [expr {$reset_clkb + 0.15}]
    bar $reset_clkb [expr {$s * $rail_x(clkb)}] $xr
    via1 [expr {$s * $rail_x(clkb)}] $reset_clkb
}

# lp and ln run down from the latch to the sr latch
set row_e_top [expr {$row_e + 0.5 + 0.87}]
set row_f_top [expr {$row_f + 1.0 + 0.915}]

# tracks between the nmos and pmos rows, outn and outp on either side of clkb
set ef_clk [expr {$row_f_top + 0.55}]
set ef_outn [expr {$ef_clk + 0.7}]
set ef_clkb [expr {$ef_outn + 0.7}]
set ef_outp [expr {$ef_clkb + 0.7}]
set ef_lp [expr {$ef_outp + 0.7}]
set lp_bottom [expr {$ef_lp - 0.3}]

# between the latch rows lp and ln step outward, off the other side's gate column
set jog_c [expr {$row_c - 1.6}]
set jog_d [expr {$row_d + 0.85}]
foreach s {-1 1} {
    set xs [expr {$s * 2.15}]
    set xj [expr {$s * 2.75}]
    column $xs [expr {$jog_c - 0.14}] $row_c
    rect metal2 $xs [expr {$jog_c - 0.14}] $xj [expr {$jog_c + 0.14}]
    column $xj [expr {$jog_d - 0.14}] [expr {$jog_c + 0.14}]
    rect metal2 $xs [expr {$jog_d - 0.14}] $xj [expr {$jog_d + 0.14}]
    column $xs $lp_bottom [expr {$jog_d + 0.14}]
}
tag lp metal2 -2.15 [expr {$row_c - 1.0}] 0
tag ln metal2 2.15 [expr {$row_c - 1.0}] 0

# nmos row: clk_n on the axis, then the lp and ln resets, then the sr latch
set row_e_x {-0.79 -2.37 -3.95 -5.53}
foreach s {1 -1} {
    foreach x $row_e_x {
        place n 1 [expr {$s * $x}] $row_e
    }
    # clk_n: drain inside, source to the ring outside
    via1 [expr {-$s * 0.57}] $row_e
    tie [expr {-$s * 0.79}] $row_e [expr {-$s}]
    # reset: drain is the lp or ln column, source to the ring
    via1 [expr {-$s * 2.15}] $row_e
    tie [expr {-$s * 2.37}] $row_e [expr {-$s}]
    # sr latch: shared drain joined over the ring, sources to the ring
    via1 [expr {-$s * 4.17}] $row_e
    tie [expr {-$s * 3.95}] $row_e $s
    bar $row_e [expr {-$s * 4.17}] [expr {-$s * 5.31}]
    tie [expr {-$s * 5.53}] $row_e [expr {-$s}]
}
set rail_e [ring_rail n 1 $row_e [both $row_e_x]]
bar $rail_e -$rail_x(vss) $rail_x(vss) 0.23

# pmos row: clk_p on the axis, then the sr latch's series devices
set row_f_x {-0.79 -2.37 -3.95}
foreach s {1 -1} {
    foreach x $row_f_x {
        place p 2 [expr {$s * $x}] $row_f
    }
    via1 [expr {-$s * 0.57}] $row_f
    tie [expr {-$s * 0.79}] $row_f [expr {-$s}]
    tie [expr {-$s * 2.37}] $row_f $s
    bar $row_f [expr {-$s * 2.59}] [expr {-$s * 3.73}]
    via1 [expr {-$s * 4.17}] $row_f
}
tag outp_pu metal1 -3.16 $row_f 0
tag outn_pu metal1 3.16 $row_f 0

# the pmos sr row has its rail below
set rail_f [expr {$row_f - 1.0 - 0.83}]
foreach x [both $row_f_x] {
    bar $rail_f [expr {$x - 0.875}] [expr {$x + 0.875}] 0.23
    centred mcon $x $rail_f 0.17 0.17
}
bar $rail_f -$rail_x(vdd) $rail_x(vdd) 0.23

# channel above the nmos row: clk, then outp and outn on either side of clkb, then lp and ln
set de_clk [expr {$row_e_top + 0.6}]
set de_outp [expr {$de_clk + 0.7}]
set de_clkb [expr {$de_outp + 0.7}]
set de_outn [expr {$de_clkb + 0.7}]
set de_lp [expr {$de_outn + 0.7}]
foreach s {1 -1} {
    gate n 1 [expr {$s * 0.79}] $row_e top $de_clk
    gate n 1 [expr {$s * 2.37}] $row_e top [expr {$de_clkb + 0.16}]
    bar $de_clkb [expr {$s * 2.37}] [expr {$s * 2.8}] 0.32
    via1 [expr {$s * 2.8}] $de_clkb
    via2 [expr {$s * 2.8}] $de_clkb
    track $de_clkb [expr {$s * 2.8}] [expr {$s * $rail_x(clkb)}]
    via2 [expr {$s * $rail_x(clkb)}] $de_clkb
    # np1's gate steps off the outp column at once, since their overlap made the
    # sr latch's state an input offset
    set jog_e [expr {$row_e_top + 0.3}]
    gate n 1 [expr {$s * 3.95}] $row_e top [expr {$jog_e + 0.15}]
    bar $jog_e [expr {$s * 3.95}] [expr {$s * 3.5}]
    rect metal1 [expr {$s * 3.5 - 0.145}] [expr {$jog_e - 0.15}] [expr {$s * 3.5 + 0.145}] [expr {$de_lp + 0.16}]
    via1 [expr {$s * 3.5}] $de_lp
    rect metal2 [expr {$s * 3.5}] [expr {$de_lp - 0.16}] [expr {$s * 2.15}] [expr {$de_lp + 0.16}]
    gate n 1 [expr {$s * 5.53}] $row_e top [expr {$de_outp + 0.16}]
}
bar $de_clk -0.79 0.79 0.3
via1 0 $de_clk
# np2's gate is outn and nn2's is outp, each crossing the axis
via1 -5.53 $de_outn
via2 -5.53 $de_outn
gate n 1 -5.53 $row_e top [expr {$de_outn + 0.16}]
# both gate columns and both output columns reach the upper track, so that the
# two sides carry the same metal
gate n 1 5.53 $row_e top [expr {$de_outn + 0.16}]
via1 5.53 $de_outp
via2 5.53 $de_outp
track $de_outp -4.17 5.53
track $de_outn -5.53 4.17
column -4.17 $row_e [expr {$de_outn + 0.1}]
via2 -4.17 $de_outp
column 4.17 $row_e [expr {$de_outn + 0.1}]
via2 4.17 $de_outn

# channel between the nmos and pmos rows
foreach s {1 -1} {
    gate p 2 [expr {$s * 0.79}] $row_f top $ef_clk
    column [expr {$s * 0.57}] $row_f $row_e
    via2 [expr {$s * 0.57}] $ef_clkb
    gate p 2 [expr {$s * 2.37}] $row_f top [expr {$ef_lp + 0.16}]
    bar $ef_lp [expr {$s * 2.37}] [expr {$s * 2.15}] 0.32
    via1 [expr {$s * 2.15}] $ef_lp
    column [expr {$s * 4.17}] $row_f $row_e
}
bar $ef_clk -0.79 0.79 0.3
via1 0 $ef_clk
# pp2's gate is outn and pn2's is outp
gate p 2 -3.95 $row_f top [expr {$ef_outp + 0.16}]
bar $ef_outn -3.95 -3.5 0.32
via1 -3.5 $ef_outn
via2 -3.5 $ef_outn
track $ef_outn -3.5 4.17
via2 4.17 $ef_outn
gate p 2 3.95 $row_f top [expr {$ef_outp + 0.16}]
bar $ef_outp 3.95 3.5 0.32
via1 3.5 $ef_outp
via2 3.5 $ef_outp
track $ef_outp -4.17 3.5
via2 -4.17 $ef_outp
track $ef_clkb -$rail_x(clkb) $rail_x(clkb)
foreach s {1 -1} {
    via2 [expr {$s * $rail_x(clkb)}] $ef_clkb
}

# clk down the axis to the lower edge
set bottom [expr {$rail_f - 0.6}]
column 0 $bottom $de_clk

# rails
foreach s {1 -1} {
    column [expr {$s * $rail_x(clkb)}] [expr {$ef_clkb - 0.2}] [expr {$clkb_a + 0.2}]
    column [expr {$s * $rail_x(vdd)}] [expr {$rail_f - 0.2}] [expr {$rail_a + 0.2}]
    column [expr {$s * $rail_x(vss)}] [expr {$rail_e - 0.2}] [expr {$rail_d + 0.2}]
    foreach y [list $rail_a $rail_t $rail_u $rail_c $rail_f] {
        bar $y [expr {$s * 2.0}] [expr {$s * $rail_x(vdd)}] 0.23
        via1 [expr {$s * $rail_x(vdd)}] $y
    }
    foreach y [list $rail_d $rail_e] {
        via1 [expr {$s * $rail_x(vss)}] $y
    }
}

# ports in the schematic's order
tag inp metal3 [expr {0.3 - $edge_x}] $upper_y
tag inn metal3 [expr {$edge_x - 0.3}] $upper_y
tag clk metal2 0 [expr {$bottom + 0.2}]
tag outp metal2 -4.17 [expr {($row_e + $row_f) / 2.0}]
tag outn metal2 4.17 [expr {($row_e + $row_f) / 2.0}]
tag vdd metal2 -$rail_x(vdd) [expr {$rail_a}]
tag vss metal2 -$rail_x(vss) [expr {$rail_d}]
tag clkb metal3 [expr {2.0 - $rail_x(clkb)}] $ef_clkb 0

select top cell
set outline [box values]
gds write $out_dir/comparator.gds
save $out_dir/comparator.mag
foreach key [array names cells] {
    load $cells($key)
    save $out_dir/$cells($key).mag
}

# the build looks for this line, because magic exits 0 after a script error
puts "comparator written, outline $outline in internal units"
quit -noprompt
