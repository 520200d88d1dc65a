# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bootstrap_switch.tcl

if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
} else {
    set out_dir build/layout
}
file mkdir $out_dir

# devices: generator, w, l, fingers, body, then the nets on the strips from left to right and on the gate
set devices {
    xinvp      pfet_01v8 0.42 0.15 1 vdd       {vdd hold}                sample
    xlatep     pfet_01v8 1.5  0.15 1 vdd       {vdd bottom_hold}         sample
    xclamp     pfet_01v8 0.42 0.15 1 vdd       {vdd discharge}           hold
    xinvn      nfet_01v8 0.42 0.15 1 vss       {vss hold}                sample
    xlaten     nfet_01v8 0.42 0.5  1 vss       {vss bottom_hold}         sample
    xdelay     nfet_01v8 3    1.5  1 vss       {vss vss}                 bottom_hold
    xbottom    nfet_01v8 4    0.15 1 vss       {vss boost_bottom}        bottom_hold
    xdischarge nfet_01v8 2    0.15 1 vss       {vss discharge}           hold
    xprotect   nfet_01v8 6    0.15 1 vss       {discharge gate}          vdd
    xstart     nfet_01v8 1    0.15 1 vss       {boost_bottom pass_control} sample
    xfollow    nfet_01v8 0.42 0.15 1 vss       {boost_bottom pass_control} gate
    xinput     nfet_01v8 0.42 4    1 vss       {vin boost_bottom}        gate
    xrelease   pfet_01v8 0.42 0.15 1 boost_top {boost_top pass_control}  gate
    xpass      pfet_01v8 5    0.15 1 boost_top {boost_top gate}          pass_control
    xcharge    pfet_01v8 1    0.15 1 boost_top {vdd boost_top}           gate
    xmain      nfet_01v8 6.5  0.15 2 vss       {vin vout vin}            gate
}

# row from left to right; a link joins a net's track above the row to its track below
# hold is pulled up by a minimum device, so its four devices sit together; both drains on gate are side by side
set row {
    xlaten xdelay {link bottom_hold} xlatep xinvp xclamp xinvn {link hold} xdischarge xbottom xstart
    {link vdd} xprotect {link gate} xpass xrelease xcharge {link pass_control} xfollow xinput xmain
}

# tracks on met3, counted away from the row
# The nets of xstart, xfollow and xmain take the nearest tracks below, so that a source and its drain run
# side by side only briefly: charge that the bottom plate or the gate couples into pass_control at turn-off
# holds xpass on, and vin couples into the held vout. hold, pulled up by a minimum device, is near the row
# on both sides. Nets grouped in braces share a track, each on its own stretch of it.
set upper_tracks {{gate hold} {pass_control bottom_hold} vdd sample}
set lower_tracks {{pass_control vout hold} vin {boost_top bottom_hold} boost_bottom gate discharge vss vdd}
set track_width 0.4
set track_pitch 1.0

# ring to ring: same well, different wells, nfet beside pfet, each link, before the main switch
set gap_same 0.4
set gap_wells 1.7
set gap_mixed 0.8
set gap_link 0.9
set gap_main 1.4

# met2 drops and their vias
set drop_width 0.28
set via1_size 0.26
set via2_size 0.28
set start_x 0.8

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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# shapes of one layer in a saved cell, in um
proc shapes {file wanted} {
    set channel [open $file]
    set layer ""
    set scale 0.005
    set found {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {$layer in $wanted && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $channel
    return [lsort -real -index 0 $found]
}

proc bounds {boxes} {
    set left 1e9
    set bottom 1e9
    set right -1e9
    set top -1e9
    foreach item $boxes {
        lassign $item x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

proc shift {item dx dy} {
    lassign $item x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

addpath $out_dir
drc off

# devices from the kit generators, each in its own guard ring tied on its left side
foreach {name model w l fingers body strips gate} $devices {
    set options {}
    if {$name eq "xmain"} {
        # met1 on the lower quarter of each strip only, where the drops leave, to keep vin off vout
        set options {viasrc +25 viadrn +25}
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $fingers topc 1 botc 0 viagl 100 {*}$options]
    set file $out_dir/$cell.mag
    if {![file exists $file]} {
        load $cell
        save $file
    }
    set device($name,cell) $cell
    set device($name,model) $model
    set device($name,body) $body
    set device($name,strips) $strips
    set device($name,gate) $gate
    set device($name,contacts) [shapes $file {ndiffc pdiffc}]
    set device($name,gates) [lsort -real -index 1 [shapes $file {polycont}]]
    set device($name,ring) [shapes $file {psubdiffcont nsubdiffcont}]
    set device($name,well) [shapes $file {nwell}]
}

cellname create bootstrap_switch
load bootstrap_switch
box values 0 0 0 0

# place the row with the ring bottoms level, so that no source runs beside its drain for long
set row_bottom 0.0
set cursor $start_x
set previous ""
set pending_links {}
set upper_limit 0.0
foreach item $row {
    if {[lindex $item 0] eq "link"} {
        lappend pending_links [lindex $item 1]
        continue
    }
    set name $item
    lassign [bounds $device($name,ring)] ring_left ring_bottom ring_right ring_top
    set pfet [string match pfet* $device($name,model)]
    if {$previous eq ""} {
        set gap 0
    } elseif {$name eq "xmain"} {
        set gap $gap_main
    } elseif {$pfet != $previous_pfet} {
        set gap $gap_mixed
    } elseif {$pfet && $device($name,body) ne $device($previous,body)} {
        set gap $gap_wells
    } else {
        set gap $gap_same
    }
    set gap [expr {max($gap, $gap_link * [llength $pending_links])}]
    set count [llength $pending_links]
    for {set index 0} {$index < $count} {incr index} {
        set link_x([lindex $pending_links $index]) [expr {$cursor + $gap * ($index + 1) / ($count + 1)}]
    }
    set pending_links {}
    set cursor [expr {$cursor + $gap}]
    set dx [expr {$cursor - $ring_left}]
    set dy [expr {$row_bottom - $ring_bottom}]
    getcell $device($name,cell) child 0 0 parent [fmt $dx]um [fmt $dy]um
    set device($name,dx) $dx
    set device($name,dy) $dy
    set device($name,ring) [lmap item $device($name,ring) {shift $item $dx $dy}]
    set device($name,contacts) [lmap item $device($name,contacts) {shift $item $dx $dy}]
    set device($name,gates) [lmap item $device($name,gates) {shift $item $dx $dy}]
    set device($name,well) [lmap item $device($name,well) {shift $item $dx $dy}]
    set upper_limit [expr {max($upper_limit, $ring_top + $dy)}]
    set cursor [expr {$cursor + $ring_right - $ring_left}]
    set previous $name
    set previous_pfet $pfet
}
set row_right $cursor

# one nwell over neighbouring pfets of the same body
set previous ""
foreach name $row {
    if {[lindex $name 0] eq "link" || ![string match pfet* $device($name,model)]} {
        set previous ""
        continue
    }
    if {$previous ne "" && $device($previous,body) eq $device($name,body)} {
        lassign [lindex $device($previous,well) 0] x1 y1 x2 y2
        lassign [lindex $device($name,well) 0] x3 y3 x4 y4
        rect nwell $x2 [expr {max($y1, $y3)}] $x3 [expr {min($y2, $y4)}]
    }
    set previous $name
}

# track heights
set upper_base [expr {$upper_limit + 1.0}]
set index 0
foreach entry $upper_tracks {
    foreach net $entry {
        set upper_y($net) [expr {$upper_base + $index * $track_pitch}]
    }
    incr index
}
set lower_base [expr {$row_bottom - 1.0}]
set index 0
foreach entry $lower_tracks {
    foreach net $entry {
        set lower_y($net) [expr {$lower_base - $index * $track_pitch}]
    }
    incr index
}

# connections on each track, as x positions
proc reach {side net x} {
    global reach_upper reach_lower
    if {$side eq "upper"} {
        lappend reach_upper($net) $x
    } else {
        lappend reach_lower($net) $x
    }
}

# via1 with met1 and met2 reaching 0.03 um past it on both ends and on the given side
proc via1 {x y side} {
    global via1_size
    set half [expr {$via1_size / 2.0}]
    square via1 $x $y $via1_size
    if {$side < 0} {
        set x1 [expr {$x - $half - 0.03}]
        set x2 [expr {$x + $half}]
    } else {
        set x1 [expr {$x - $half}]
        set x2 [expr {$x + $half + 0.03}]
    }
    foreach layer {metal1 metal2} {
        rect $layer $x1 [expr {$y - $half - 0.03}] $x2 [expr {$y + $half + 0.03}]
    }
}

# met2 drop from y to a track, with the via2 on the track
proc drop {x y side net} {
    global drop_width via2_size upper_y lower_y
    set half [expr {$drop_width / 2.0}]
    if {$side eq "upper"} {
        set track $upper_y($net)
        set end [expr {$track + $via2_size / 2.0 + 0.06}]
    } else {
        set track $lower_y($net)
        set end [expr {$track - $via2_size / 2.0 - 0.06}]
    }
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $end
    square via2 $x $track $via2_size
    reach $side $net $x
}

foreach name $row {
    if {[lindex $name 0] eq "link"} {
        continue
    }

    # strips down to the lower tracks
    set centre [expr {$device($name,dx)}]
    foreach contact $device($name,contacts) net $device($name,strips) {
        lassign $contact x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$y1 + $via1_size / 2.0}]
        via1 $x $y [expr {$x < $centre ? -1 : 1}]
        drop $x $y lower $net
    }

    # body tie from the ring's left side
    set left [lindex $device($name,ring) 0]
    lassign $left x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$y1 + $via1_size / 2.0}]
    via1 $x $y -1
    drop $x $y lower $device($name,body)

    # gate up to the upper tracks, through a via above its contact
    set contact [lindex $device($name,gates) end]
    lassign $contact x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$y2 + 0.05}]
    rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.03}] [expr {$x + 0.145}] $y
    via1 $x $y -1
    drop $x $y upper $device($name,gate)
}

# the main switch's lower finger has its gate contact below: a met1 loop outside its ring joins the two
lassign [bounds $device(xmain,ring)] ring_left ring_bottom ring_right ring_top
lassign [lindex $device(xmain,gates) 0] x1 y1 x2 y2
lassign [lindex $device(xmain,gates) end] x3 y3 x4 y4
set loop_x [expr {$ring_left - 0.45}]
set loop_low [expr {$ring_bottom - 0.35}]
set loop_high [expr {$ring_top + 0.35}]
set lower_gate_x [expr {($x1 + $x2) / 2.0}]
set upper_gate_x [expr {($x3 + $x4) / 2.0}]
rect metal1 [expr {$lower_gate_x - 0.145}] [expr {$y2 + 0.03}] [expr {$lower_gate_x + 0.145}] [expr {$loop_low - 0.115}]
rect metal1 [expr {$loop_x - 0.115}] [expr {$loop_low - 0.115}] [expr {$lower_gate_x + 0.145}] [expr {$loop_low + 0.115}]
rect metal1 [expr {$loop_x - 0.115}] [expr {$loop_low - 0.115}] [expr {$loop_x + 0.115}] [expr {$loop_high + 0.115}]
rect metal1 [expr {$loop_x - 0.115}] [expr {$loop_high - 0.115}] [expr {$upper_gate_x + 0.145}] [expr {$loop_high + 0.115}]
rect metal1 [expr {$upper_gate_x - 0.145}] $y4 [expr {$upper_gate_x + 0.145}] [expr {$loop_high + 0.115}]

# links through the row
foreach net [array names link_x] {
    set x $link_x($net)
    set half [expr {$drop_width / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {$lower_y($net) - $via2_size / 2.0 - 0.06}] [expr {$x + $half}] [expr {$upper_y($net) + $via2_size / 2.0 + 0.06}]
    square via2 $x $upper_y($net) $via2_size
    square via2 $x $lower_y($net) $via2_size
    reach upper $net $x
    reach lower $net $x
}

# boost capacitor under the gate devices, both plates up to their tracks on met4
# The capacitor sits 1.4 um under the lowest track, because capm must keep 1.34 um from unrelated met3.
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
load $cap
save $out_dir/$cap.mag
set plate [bounds [shapes $out_dir/$cap.mag {metal3}]]
set top_plate [bounds [shapes $out_dir/$cap.mag {mimcapcontact}]]
set plate_contact [bounds [shapes $out_dir/$cap.mag {via3}]]
load bootstrap_switch
set cap_x [expr {([lindex [bounds $device(xbottom,ring)] 0] + [lindex [bounds $device(xinput,ring)] 2]) / 2.0}]
set cap_y [expr {$lower_y([lindex $lower_tracks end 0]) - $track_width / 2.0 - 1.4 - [lindex $plate 3]}]
getcell $cap child 0 0 parent [fmt $cap_x]um [fmt $cap_y]um
lassign [shift $top_plate $cap_x $cap_y] top_left top_bottom top_right top_top
lassign [shift $plate_contact $cap_x $cap_y] contact_left contact_bottom contact_right contact_top

set x [expr {($contact_left + $contact_right) / 2.0}]
rect metal4 [expr {$contact_left - 0.08}] [expr {$contact_top - 0.1}] [expr {$contact_right + 0.08}] [expr {$lower_y(boost_bottom) + 0.3}]
square via3 $x $lower_y(boost_bottom) 0.32
reach lower boost_bottom $x

set x [expr {($top_left + $top_right) / 2.0}]
rect metal4 [expr {$x - 1.0}] [expr {$top_top - 0.005}] [expr {$x + 1.0}] [expr {$lower_y(boost_top) + 0.3}]
square via3 $x $lower_y(boost_top) 0.32
reach lower boost_top $x

# tracks, the ports' out to the cell's edge
set right_edge [expr {$row_right + 0.8}]
proc track {side net y} {
    global reach_upper reach_lower track_width right_edge
    if {$side eq "upper"} {
        set points $reach_upper($net)
    } else {
        set points $reach_lower($net)
    }
    set left [expr {[tcl::mathfunc::min {*}$points] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$points] + 0.3}]
    if {"$side $net" in {"lower vin" "upper sample" "lower vdd" "lower vss"}} {
        set left 0
    }
    if {"$side $net" eq "lower vout"} {
        set right $right_edge
    }
    set half [expr {$track_width / 2.0}]
    rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
    return [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
}

foreach net [concat {*}$upper_tracks] {
    set upper_box($net) [track upper $net $upper_y($net)]
}
foreach net [concat {*}$lower_tracks] {
    set lower_box($net) [track lower $net $lower_y($net)]
}

# nets that share a track must keep met3 spacing between their stretches
foreach side {upper lower} {
    foreach entry [set ${side}_tracks] {
        foreach first $entry {
            foreach second $entry {
                if {$first eq $second} {
                    continue
                }
                set one [set ${side}_box($first)]
                set two [set ${side}_box($second)]
                if {[lindex $one 0] < [lindex $two 2] + 0.3 && [lindex $two 0] < [lindex $one 2] + 0.3} {
                    error "$side tracks of $first and $second overlap"
                }
            }
        }
    }
}

# ports in the schematic's order, at the edges; inner nets labelled on their tracks
proc tag {name item port} {
    lassign $item x1 y1 x2 y2
    if {$port eq "left"} {
        set x2 [expr {$x1 + 0.4}]
    } elseif {$port eq "right"} {
        set x1 [expr {$x2 - 0.4}]
    }
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c metal3
    if {$port ne "inner"} {
        port make
    }
}

tag vin $lower_box(vin) left
tag vout $lower_box(vout) right
tag sample $upper_box(sample) left
tag vdd $lower_box(vdd) left
tag vss $lower_box(vss) left
foreach net {hold bottom_hold discharge gate pass_control boost_top boost_bottom} {
    tag $net $lower_box($net) inner
}

select top cell
set outline [box values]
gds write $out_dir/bootstrap_switch.gds
save $out_dir/bootstrap_switch.mag

# the build looks for this line, because magic exits 0 after a script error
puts "bootstrap_switch written, outline $outline in internal units"
quit -noprompt
