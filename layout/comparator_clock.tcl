# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator_clock.tcl

if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
} else {
    set out_dir build/layout
}
file mkdir $out_dir

# one row on the kit's rails, um
set vss_rail {-0.24 0.24}
set vdd_rail {2.48 2.96}
set row_y 1.36
set tap_width 0.46

# the clock gate's nwell reaches 0.19 past its outline
set chain_start 7.23
set stage_gap 0.7
set pair_gap 0.7
set finger_gap 0.5

# inverter chain, left to right: name, type, w, l; the nfet of every stage on the left
set chain {
    slow_n1 n 1 0.4   fast_p1 p 1 0.15
    fast_n2 n 1 0.15  slow_p2 p 1 0.4
    slow_n3 n 1 0.4   fast_p3 p 1 0.15
    fast_n4 n 1 0.15  slow_p4 p 1 0.4
    buf_n5 n 0.5 0.15 buf_p5 p 1 0.15
    buf_n6 n 1 0.15   buf_p6a p 1 0.15  buf_p6b p 1 0.15
}

proc fmt {value} {
    return [format "%.3f" $value]
}

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [fmt $left]um [fmt $bottom]um [fmt $right]um [fmt $top]um
    paint $layer
}

proc mark {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc tag {name layer x1 y1 x2 y2} {
    mark $name $layer $x1 $y1 $x2 $y2
    port make
}

# via1 with its metal1 and metal2 pads
proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

drc off
cellname create comparator_clock
load comparator_clock
box values 0 0 0 0

# kit clock gate with a well tap on its left
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 0 child 0 0 parent -${tap_width}um 0
getcell sky130_fd_sc_hd__dlclkp_1 0 child 0 0 parent 0 0

# chain devices from the kit generators; ring sides with contacts face their own rail
set left $chain_start
set previous ""
foreach {name type w l} $chain {
    if {$previous ne ""} {
        set gap $stage_gap
        if {$type eq "p" && $previous eq "n"} {
            set gap $pair_gap
        } elseif {$type eq "p" && $previous eq "p"} {
            set gap $finger_gap
        }
        set left [expr {$left + $gap}]
    }
    if {$type eq "n"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 1 \
            topc 1 botc 0 viagb 100 viagt 0]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l $l nf 1 guard 1 \
            topc 0 botc 1 viagt 100 viagb 0]
    }
    lappend made $cell
    load comparator_clock
    set half [expr {$l / 2.0 + 0.8}]
    set x($name) [expr {$left + $half}]
    set half_x($name) $half
    set type_of($name) $type
    set w_of($name) $w
    set l_of($name) $l
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [fmt $x($name)]um [fmt $row_y]um
    set left [expr {$x($name) + $half}]
    set previous $type
}
set chain_end $left

# device landmarks, absolute; with contacts on one side only, the generator moves the
# diffusion 0.155 um down in an nfet and 0.18 um up in a pfet
proc centre_y {name} {
    global row_y type_of
    return [expr {$row_y + ($type_of($name) eq "n" ? -0.155 : 0.18)}]
}

proc strip_x {name side} {
    global x l_of
    return [expr {$x($name) + $side * ($l_of($name) / 2.0 + 0.145)}]
}

proc pad_y {name} {
    global type_of w_of
    set y [centre_y $name]
    set w $w_of($name)
    if {$type_of($name) eq "n"} {
        return [list [expr {$y + $w / 2.0 + 0.16}] [expr {$y + $w / 2.0 + 0.39}]]
    }
    return [list [expr {$y - $w / 2.0 - 0.435}] [expr {$y - $w / 2.0 - 0.205}]]
}

# drain via at the top of the strip, clear of the bridge via below it
proc drain_y {name} {
    global row_y w_of
    set top [expr {[centre_y $name] + $w_of($name) / 2.0}]
    return [expr {min($top, $row_y + 0.345) - 0.16}]
}

# sources and rings to the rails; the source is on the side away from the stage's drains
proc supply {name side} {
    global x l_of w_of type_of row_y vdd_rail
    set strip [strip_x $name $side]
    set ring [expr {$l_of($name) / 2.0 + 0.69}]
    set w $w_of($name)
    if {$type_of($name) eq "n"} {
        set ring_bottom [expr {$row_y - $w / 2.0 - 0.715}]
        rect metal1 [expr {$strip - 0.115}] 0 [expr {$strip + 0.115}] [centre_y $name]
        rect metal1 [expr {$x($name) - $ring}] 0 [expr {$x($name) + $ring}] [expr {$ring_bottom + 0.17}]
    } else {
        set ring_top [expr {$row_y + $w / 2.0 + 0.74}]
        set rail [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
        rect metal1 [expr {$strip - 0.115}] [centre_y $name] [expr {$strip + 0.115}] $rail
        rect metal1 [expr {$x($name) - $ring}] [expr {$ring_top - 0.17}] [expr {$x($name) + $ring}] $rail
    }
}

# rails across the row
set rail_end [expr {$chain_end + 0.2}]
rect metal1 -$tap_width [lindex $vss_rail 0] $rail_end [lindex $vss_rail 1]
rect metal1 -$tap_width [lindex $vdd_rail 0] $rail_end [lindex $vdd_rail 1]

# stages: gate bridge from the nfet's top contact to the pfet's bottom contact, drains on metal2
set stages {{slow_n1 fast_p1} {fast_n2 slow_p2} {slow_n3 fast_p3} {fast_n4 slow_p4} {buf_n5 buf_p5} {buf_n6 buf_p6a}}
set outputs {d1 d2 d3 d4 d5 cmp_clk}
set via_y [expr {[lindex [pad_y fast_p1] 0] + 0.16}]
set index 0
foreach stage $stages {
    lassign $stage n p
    supply $n -1
    supply $p 1

    set bridge [expr {($x($n) + $half_x($n) + $x($p) - $half_x($p)) / 2.0}]
    set gate_n [pad_y $n]
    set gate_p [pad_y $p]
    rect metal1 $x($n) [lindex $gate_n 0] [expr {$bridge + 0.115}] [lindex $gate_n 1]
    rect metal1 [expr {$bridge - 0.115}] [lindex $gate_p 0] [expr {$bridge + 0.115}] [lindex $gate_n 1]
    rect metal1 [expr {$bridge - 0.115}] [lindex $gate_p 0] $x($p) [lindex $gate_p 1]
    set bridge_x($index) $bridge

    set drain_n [strip_x $n 1]
    set drain_p [strip_x $p -1]
    set low [expr {min([drain_y $n], [drain_y $p]) - 0.16}]
    set high [expr {max([drain_y $n], [drain_y $p]) + 0.16}]
    via $drain_n [drain_y $n]
    via $drain_p [drain_y $p]
    rect metal2 $drain_n $low $drain_p $high
    set drain_x($index) $drain_n
    set band($index) [list $low $high]
    incr index
}

# second finger of the last pfet, in the same nwell
supply buf_p6b -1
set gate_a [pad_y buf_p6a]
rect metal1 $x(buf_p6a) [lindex $gate_a 0] $x(buf_p6b) [lindex $gate_a 1]
set well_half [expr {$w_of(buf_p6a) / 2.0 + 0.92}]
rect nwell [expr {$x(buf_p6a) + $half_x(buf_p6a)}] [expr {$row_y - $well_half}] \
    [expr {$x(buf_p6b) - $half_x(buf_p6b)}] [expr {$row_y + $well_half}]
set drain_last [strip_x buf_p6b 1]
set output_y [drain_y buf_p6b]
via $drain_last $output_y
rect metal2 $drain_x(5) [lindex $band(5) 0] $drain_last [lindex $band(5) 1]

# each stage's output: along the row past its pfet, down the gap, into the next stage's bridge
for {set stage 0} {$stage < 5} {incr stage} {
    lassign [lindex $stages $stage] n p
    set turn [expr {$x($p) + $half_x($p) + $stage_gap / 2.0}]
    set next $bridge_x([expr {$stage + 1}])
    lassign $band($stage) low high
    rect metal2 $drain_x($stage) $low [expr {$turn + 0.16}] $high
    mark [lindex $outputs $stage] metal2 [expr {$turn - 0.16}] [expr {$via_y - 0.16}] [expr {$turn + 0.16}] $high
    rect metal2 [expr {$turn - 0.16}] [expr {$via_y - 0.16}] [expr {$next + 0.16}] [expr {$via_y + 0.16}]
    via $next $via_y
}

# gclk from the clock gate's output to the first stage
set gate_1 [pad_y slow_n1]
rect viali 6.14 1.85 6.31 2.02
mark gclk metal1 6.11 1.79 6.34 [lindex $gate_1 1]
rect metal1 6.11 [lindex $gate_1 0] $x(slow_n1) [lindex $gate_1 1]

# cmp_en from the clock gate's GATE pin to the left edge on metal2
rect viali 1.95 1.475 2.12 1.645
rect metal1 1.87 1.415 2.19 1.705
rect via1 1.90 1.43 2.16 1.69
rect metal2 -$tap_width 1.40 2.19 1.72

# ports, in the schematic's order
tag clk metal1 0.085 1.075 0.38 1.305
tag cmp_en metal2 -$tap_width 1.40 [expr {0.32 - $tap_width}] 1.72
tag cmp_clk metal2 [expr {$drain_last - 0.16}] [expr {$output_y - 0.16}] [expr {$drain_last + 0.16}] [expr {$output_y + 0.16}]
tag vdd metal1 -$tap_width [lindex $vdd_rail 0] [expr {0.5 - $tap_width}] [lindex $vdd_rail 1]
tag vss metal1 -$tap_width [lindex $vss_rail 0] [expr {0.5 - $tap_width}] [lindex $vss_rail 1]

select top cell
set outline [box values]
gds write $out_dir/comparator_clock.gds
save $out_dir/comparator_clock.mag
# generated devices only; a bare writeall would also rewrite the kit's cells in place
foreach cell [lsort -unique $made] {
    cellname filepath $cell $out_dir
    writeall force $cell
}

# the build looks for this line, because magic exits 0 after a script error
puts "comparator_clock written, outline $outline in internal units"
quit -noprompt
