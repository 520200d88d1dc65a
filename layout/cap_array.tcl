# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_array.tcl

if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
} else {
    set out_dir build/layout
}
file mkdir $out_dir

# grid, um
set pitch_x 5.0
set pitch_y 4.0
set columns 16
set rows 32
set bits 9

# drawn about the centre, then shifted so that the ring's lower left corner is at 0 0
set edge_x 84.43
set edge_y 67.2

# unit as the generator draws it: met3 plate centred, top-plate square to -x, tab to +x
set plate_half_x 1.93
set plate_half_y 1.2
set stub_span {-0.93 -0.53}
set tie_span {0.07 1.44}
set via2_span {0.45 1.2}
set via1_span {-1.0 -0.3}

# met2 tile under each unit and over the gap beside its square, so that the
# square's fringe reaches only the unit's own bottom plate
set tile_span {-3.0 1.86}
set tile_y {-0.98 0.98}
set centre_reach 0.07

# met1 tracks under a row, row-relative y; the two centre rows hold five bits
set wide_track {-0.98 0.98}
set slot_track {{-0.98 -0.70} {-0.56 -0.28} {-0.14 0.14} {0.28 0.56} {0.70 0.98}}
array set centre_slot {4 0 2 1 0 2 vss 2 1 3 3 4}

# top-plate straps, channel-relative, and the spines beside the centre line
set strap_half 0.2
set spine_x(p) {-0.45 -0.15}
set spine_x(n) {0.15 0.45}

# met2 collectors under the outer dummy column, from the edge inward; vss innermost
set collector_width {8 0.8 7 0.5 6 0.3 5 0.26 4 0.26 3 0.26 2 0.26 1 0.26 0 0.26 vss 0.3}
set collector_space 0.14
set collector_start 0.03

proc fmt {value} {
    return [format "%.3f" $value]
}

proc rect {layer x1 y1 x2 y2} {
    global edge_x edge_y
    set left [expr {min($x1, $x2) + $edge_x}]
    set right [expr {max($x1, $x2) + $edge_x}]
    set bottom [expr {min($y1, $y2) + $edge_y}]
    set top [expr {max($y1, $y2) + $edge_y}]
    box values [fmt $left]um [fmt $bottom]um [fmt $right]um [fmt $top]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# P side is -1 and mirrored, so that both halves have their tabs at the outer edge
proc sign {side} {
    return [expr {$side eq "p" ? -1 : 1}]
}

proc unit_x {side column} {
    global pitch_x columns
    return [expr {[sign $side] * ($pitch_x / 2.0 + ($columns - 1 - $column) * $pitch_x)}]
}

proc row_y {row} {
    global pitch_y rows
    return [expr {($row - ($rows - 1) / 2.0) * $pitch_y}]
}

# absolute x span of a unit-relative span
proc span_x {side x span} {
    set s [sign $side]
    set a [expr {$x + $s * [lindex $span 0]}]
    set b [expr {$x + $s * [lindex $span 1]}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# each row pair about the half's centre holds one bit, by the ruler sequence
proc row_bit {row} {
    global rows
    set pair [expr {$row < $rows / 2 ? $rows / 2 - 1 - $row : $row - $rows / 2}]
    if {$pair == 0} {
        return centre
    }
    set bit 8
    while {$pair % 2 == 0} {
        set pair [expr {$pair / 2}]
        incr bit -1
    }
    return $bit
}

# centre rows: bit 4 outside, the small bits and the spare unit in the middle
set centre_lower {4 4 4 4 3 3 2 0 1 2 3 3 4 4 4 4}
set centre_upper {4 4 4 4 3 3 2 1 vss 2 3 3 4 4 4 4}

proc unit_bit {row column} {
    global rows centre_lower centre_upper
    set bit [row_bit $row]
    if {$bit ne "centre"} {
        return $bit
    }
    if {$row == $rows / 2 - 1} {
        return [lindex $centre_lower $column]
    }
    return [lindex $centre_upper $column]
}

proc track_y {row bit} {
    global wide_track slot_track centre_slot
    if {[row_bit $row] eq "centre"} {
        return [lindex $slot_track $centre_slot($bit)]
    }
    return $wide_track
}

# outer and inner x of a collector
proc collector_x {side name} {
    global collector_width collector_space collector_start edge_x
    set s [sign $side]
    set offset $collector_start
    foreach {key width} $collector_width {
        if {$key eq $name} {
            return [list [expr {$s * ($edge_x - $offset)}] [expr {$s * ($edge_x - $offset - $width)}]]
        }
        set offset [expr {$offset + $width + $collector_space}]
    }
    error "no collector $name"
}

drc off

# unit cell from the kit generator
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
cellname create cap_array
load cap_array
box values 0 0 0 0

proc place {side x y} {
    global unit edge_x edge_y
    set orient [expr {$side eq "p" ? "h" : "0"}]
    getcell $unit $orient child 0 0 parent [fmt [expr {$x + $edge_x}]]um [fmt [expr {$y + $edge_y}]]um
}

# dummy: top plate to its own bottom plate on met4
proc tie {side x y} {
    global tie_span
    set span [span_x $side $x $tie_span]
    rect metal4 [lindex $span 0] [expr {$y - 0.2}] [lindex $span 1] [expr {$y + 0.2}]
}

foreach side {p n} {
    set s [sign $side]
    set dummy_x [unit_x $side -1]

    # units, ring included
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column < $columns} {incr column} {
            set x [unit_x $side $column]
            set y [row_y $row]
            place $side $x $y
            if {$row < 0 || $row >= $rows || $column < 0} {
                tie $side $x $y
            }
        }
    }

    # ring plates joined on met3
    for {set row -1} {$row < $rows} {incr row} {
        set y1 [expr {[row_y $row] + $plate_half_y}]
        set y2 [expr {[row_y [expr {$row + 1}]] - $plate_half_y}]
        rect metal3 [expr {$dummy_x - $plate_half_x}] $y1 [expr {$dummy_x + $plate_half_x}] $y2
    }
    foreach row [list -1 $rows] {
        set y [row_y $row]
        for {set column -1} {$column < $columns - 1} {incr column} {
            set x1 [expr {[unit_x $side $column] - $s * $plate_half_x}]
            set x2 [expr {[unit_x $side [expr {$column + 1}]] + $s * $plate_half_x}]
            rect metal3 $x1 [expr {$y - $plate_half_y}] $x2 [expr {$y + $plate_half_y}]
        }
    }

    # bottom plates: via2 to the unit's tile, via1 to its bit's track
    array unset track_top
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row]
        array unset inner
        for {set column 0} {$column < $columns} {incr column} {
            set x [unit_x $side $column]
            set bit [unit_bit $row $column]
            set tile [span_x $side $x $tile_span]
            if {$column == $columns - 1} {
                if {$s < 0} {
                    set tile [list [lindex $tile 0] -$centre_reach]
                } else {
                    set tile [list $centre_reach [lindex $tile 1]]
                }
            }
            rect metal2 [lindex $tile 0] [expr {$y + [lindex $tile_y 0]}] [lindex $tile 1] [expr {$y + [lindex $tile_y 1]}]
            set via [span_x $side $x $via2_span]
            rect via2 [lindex $via 0] [expr {$y + [lindex $tile_y 0]}] [lindex $via 1] [expr {$y + [lindex $tile_y 1]}]
            set track [track_y $row $bit]
            set via [span_x $side $x $via1_span]
            rect via1 [lindex $via 0] [expr {$y + [lindex $track 0]}] [lindex $via 1] [expr {$y + [lindex $track 1]}]
            set end [expr {$s < 0 ? [lindex $via 1] + 0.03 : [lindex $via 0] - 0.03}]
            set inner($bit) $end
            # spare unit, both plates on vss
            if {$bit eq "vss"} {
                tie $side $x $y
            }
        }
        foreach bit [array names inner] {
            set track [track_y $row $bit]
            set y1 [expr {$y + [lindex $track 0]}]
            set y2 [expr {$y + [lindex $track 1]}]
            set collector [collector_x $side $bit]
            rect metal1 [expr {[lindex $collector 0] + $s * 0.03}] $y1 $inner($bit) $y2
            rect via1 [lindex $collector 0] $y1 [lindex $collector 1] $y2
            if {![info exists track_top($bit)] || $y2 > $track_top($bit)} {
                set track_top($bit) $y2
            }
        }
    }

    # collectors to the bottom edge, vss to the ring's bottom row
    foreach {name width} $collector_width {
        set collector [collector_x $side $name]
        rect metal2 [lindex $collector 0] -$edge_y [lindex $collector 1] [expr {$track_top($name) + 0.05}]
        if {$name eq "vss"} {
            set y [row_y -1]
            rect via2 [lindex $collector 0] [expr {$y + [lindex $tile_y 0]}] [lindex $collector 1] [expr {$y + [lindex $tile_y 1]}]
        } else {
            tag bot_$side$name metal2 [lindex $collector 0] -$edge_y [lindex $collector 1] [expr {0.5 - $edge_y}]
        }
    }

    # top plates: stub to the channel above, strap along each channel, spine at the centre line
    set spine $spine_x($side)
    set strap_outer [expr {[unit_x $side 0] + $s * $plate_half_x}]
    set strap_inner [expr {$s < 0 ? [lindex $spine 1] : [lindex $spine 0]}]
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set y [expr {[row_y $channel] - $pitch_y / 2.0}]
        rect metal4 $strap_outer [expr {$y - $strap_half}] $strap_inner [expr {$y + $strap_half}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row]
        for {set column 0} {$column < $columns} {incr column} {
            if {[unit_bit $row $column] eq "vss"} {
                continue
            }
            set stub [span_x $side [unit_x $side $column] $stub_span]
            rect metal4 [lindex $stub 0] [expr {$y + 0.8}] [lindex $stub 1] [expr {$y + $pitch_y / 2.0}]
        }
    }
    set bottom [expr {[row_y 0] - $pitch_y / 2.0 - $strap_half}]
    rect metal4 [lindex $spine 0] $bottom [lindex $spine 1] $edge_y
    tag top_$side metal4 [lindex $spine 0] [expr {$edge_y - 0.5}] [lindex $spine 1] $edge_y
}

# the two rings meet below the spines
set y [row_y -1]
set last [expr {$columns - 1}]
tag vss metal3 [expr {[unit_x p $last] + $plate_half_x}] [expr {$y - $plate_half_y}] [expr {[unit_x n $last] - $plate_half_x}] [expr {$y + $plate_half_y}]

select top cell
set outline [box values]
gds write $out_dir/cap_array.gds
save $out_dir/cap_array.mag
load $unit
save $out_dir/$unit.mag

# the build looks for this line, because magic exits 0 after a script error
puts "cap_array written, outline $outline in internal units"
quit -noprompt
