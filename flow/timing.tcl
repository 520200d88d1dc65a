# one library corner of the routed controller, in a session of its own
set corner $::env(CTRL_CORNER)
define_corners $corner
read_liberty -corner $corner $::env(CTRL_LIBERTY)
read_db $::env(CTRL_ODB)

# parasitics of the routed wires
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(CTRL_RC_RULES)
write_spef $::env(CTRL_SPEF)
read_spef $::env(CTRL_SPEF)

# the SDC's port budgets need the parasitics, and its loads need the SPEF read again
set ::clock_tree_built 1
source $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

if {![check_setup -verbose]} {
  error "the constraints leave paths untimed"
}

# no buffer or inverter may drive an output port
foreach port [get_ports -filter "direction == output"] {
  foreach pin [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"] {
    set cell [get_property [get_cells -of_objects $pin] ref_name]
    if {[regexp {__(buf|clkbuf|inv|clkinv|dly|dlygate|clkdly)} $cell]} {
      error "[get_full_name $port] is driven through $cell"
    }
  }
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay max -group_path_count 100 -format end -digits 3
report_checks -path_delay min -group_path_count 100 -format end -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

proc path_ends {args} {
  set ends [find_timing_paths {*}$args -group_path_count 1000 -endpoint_path_count 1]
  if {![llength $ends]} {
    error "no timed path for $args"
  }
  return $ends
}

proc figure {name value} {
  puts "$name = [format %.4f [sta::time_sta_ui $value]]"
}

# recovery and removal of every register that the synchroniser resets
set resets {}
foreach pin [get_pins -quiet {*/RESET_B */SET_B}] {
  if {![string match reset_sync* [get_full_name [get_cells -of_objects $pin]]]} { lappend resets $pin }
}
foreach {name side} {recovery_slack_ns max removal_slack_ns min} {
  set worst {}
  foreach end [path_ends -to $resets -path_delay $side] {
    if {![$end is_check]} { error "a path to a reset pin is no recovery or removal check" }
    set worst [expr {$worst eq {} ? [$end slack] : min($worst, [$end slack])}]
  }
  figure $name $worst
}

# The gated clocks must come late enough for their registers' inputs (cmp at
# the slow library) and early enough for the ports (at the fast one): each
# register's latency against the bound that its slack gives.
set gated {}
foreach gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *] {
  foreach pin [get_pins -of_objects [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == output"]] -filter "direction == input"] {
    lappend gated [get_cells -of_objects $pin]
  }
}
if {[llength $gated] < 19} {
  error "the clock gates clock [llength $gated] registers"
}
# the register with the least margin to each bound
set floor {}
set ceiling {}
foreach register $gated {
  set clock_pin [get_pins -of_objects $register -filter "lib_pin_name == CLK"]
  set early [expr {[get_property $clock_pin arrival_min_rise] - $high}]
  set late [expr {[get_property $clock_pin arrival_max_rise] - $high}]
  set slack [get_property [get_pins -of_objects $register -filter "lib_pin_name == D"] slack_max]
  if {$floor eq {} || $slack < [lindex $floor 0]} {
    set floor [list $slack $early [expr {$early - $slack}]]
  }
  foreach port [get_ports -quiet -of_objects [get_nets -of_objects [get_pins -of_objects $register -filter "lib_pin_name == Q"]]] {
    set slack [sta::time_sta_ui [[lindex [path_ends -to $port -path_delay max] 0] slack]]
    if {$ceiling eq {} || $slack < [lindex $ceiling 0]} {
      set ceiling [list $slack $late [expr {$late + $slack}]]
    }
  }
}
if {$ceiling eq {}} {
  error "no gated register drives a port"
}
puts "gate_latency_early_ns = [format %.4f [lindex $floor 1]]"
puts "gate_latency_floor_ns = [format %.4f [lindex $floor 2]]"
puts "gate_latency_late_ns = [format %.4f [lindex $ceiling 1]]"
puts "gate_latency_ceiling_ns = [format %.4f [lindex $ceiling 2]]"

# dec of each bit at its port after act of the same bit, latest against earliest
set skew {}
for {set bit 0} {$bit < 9} {incr bit} {
  set dec_late [[lindex [path_ends -to [get_ports "dec\[$bit\]"] -path_delay max] 0] data_arrival_time]
  set act_early [[lindex [path_ends -rise_to [get_ports "act\[$bit\]"] -path_delay min] 0] data_arrival_time]
  set skew [expr {$skew eq {} ? $dec_late - $act_early : max($skew, $dec_late - $act_early)}]
}
figure dec_after_act_ns $skew
