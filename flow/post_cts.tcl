# The tree builder puts two levels of buffers over this block's registers and
# gives each falling-edge register an inverter of its own, which leaves the
# outputs too late. Its root buffer is kept and the network below it rebuilt.
# The decision registers' clock gates hang from an inverter of their own on the
# clk port, ahead of the root buffer, with no buffer after them.
set block [ord::get_db_block]
set port_net [$block findNet clk]

# The tree builder gives every gate a copy of the inverter (gate_feed_*),
# which are merged again below.
proc feed_copies {block} {
  set copies {}
  foreach inst [$block getInsts] {
    if {[string match gate_feed* [$inst getName]] && [regexp {__clkinv_\d+$} [[$inst getMaster] getName]]} {
      lappend copies $inst
    }
  }
  if {![llength $copies]} {
    error "no gate_feed inverter for the clock gates"
  }
  return $copies
}
set copies [feed_copies $block]

set root {}
foreach iterm [$port_net getITerms] {
  set inst [$iterm getInst]
  if {$inst in $copies} continue
  if {$root ne {} || ![regexp {__clkbuf_\d+$} [[$inst getMaster] getName]]} {
    error "the clock port drives [[$inst getMaster] getName] [$inst getName] besides the tree's root buffer and the gates' inverter"
  }
  set root $inst
}
if {$root eq {}} {
  error "the clock port drives no root buffer"
}
set root_net [[$root findITerm X] getNet]
set here [$root getLocation]

proc driven_net {iterm_name inst} { return [[$inst findITerm $iterm_name] getNet] }

proc add_cell {master_name name input_net location} {
  set block [ord::get_db_block]
  set net [odb::dbNet_create $block ${name}_net]
  $net setSigType CLOCK
  set inst [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__$master_name] $name]
  [$inst findITerm A] connect $input_net
  [$inst findITerm Y] connect $net
  $inst setLocation {*}$location
  $inst setPlacementStatus PLACED
  return $net
}

proc reconnect {iterm net} {
  $iterm disconnect
  $iterm connect $net
}

# every buffer and delay buffer of the tree's out but its root, over the
# registers and after the gates
set removed 1
while {$removed} {
  set removed 0
  foreach inst [$block getInsts] {
    if {$inst eq $root || ![regexp {^(clkbuf|delaybuf)_} [$inst getName]]} continue
    if {![regexp {__clkbuf_\d+$} [[$inst getMaster] getName]]} continue
    set input_net [driven_net A $inst]
    set output_net [driven_net X $inst]
    foreach sink [$output_net getITerms] {
      if {[$sink getInst] ne $inst} { reconnect $sink $input_net }
    }
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $output_net
    set removed 1
    break
  }
}

# one inverter for every gate, straight from the port
set copies [feed_copies $block]
set feed_master [regsub {^sky130_fd_sc_hd__} [[[lindex $copies 0] getMaster] getName] {}]
set feed_location [[lindex $copies 0] getLocation]
set gate_clocks {}
foreach copy $copies {
  set net [driven_net Y $copy]
  foreach sink [$net getITerms] {
    if {[$sink getInst] ne $copy} {
      lappend gate_clocks $sink
      $sink disconnect
    }
  }
  odb::dbInst_destroy $copy
  odb::dbNet_destroy $net
}
set feed_net [add_cell $feed_master gate_feed $port_net $feed_location]
foreach sink $gate_clocks {
  if {![regexp {__dlclkp_\d+$} [[[$sink getInst] getMaster] getName]]} {
    error "gate_feed drives [[$sink getInst] getName], which is no clock gate"
  }
  $sink connect $feed_net
}
# Repair may buffer a gate's enable, but not the gated clocks.
foreach inst [$block getInsts] {
  if {[$inst getName] eq "gate_feed"} { $inst setDoNotTouch 1 }
  if {[regexp {__dlclkp_\d+$} [[$inst getMaster] getName]]} { [driven_net GCLK $inst] setDoNotTouch 1 }
}

# The registers behind the gate that drives sample are clocked from the port
# itself, since the gate's delay comes on top of theirs.
set early {}
foreach bterm [$block getBTerms] {
  if {[$bterm getIoType] ne "OUTPUT"} continue
  foreach driver [[$bterm getNet] getITerms] {
    set gate [$driver getInst]
    if {![$driver isOutputSignal] || [[$gate getMaster] isSequential]} continue
    foreach input [$gate getITerms] {
      if {![$input isInputSignal] || [$input getNet] eq "NULL"} continue
      foreach source [[$input getNet] getITerms] {
        if {[$source isOutputSignal] && [[[$source getInst] getMaster] isSequential]} {
          lappend early [$source getInst]
        }
      }
    }
  }
}

# clock pins on the root net: rising-edge registers, and inverters that each
# clock one falling-edge register
set rising {}
set falling {}
set cloned {}
foreach iterm [$root_net getITerms] {
  set inst [$iterm getInst]
  if {$inst eq $root} continue
  if {[[$inst getMaster] isSequential]} {
    lappend rising $iterm
  } elseif {![regexp {__(clk)?inv_\d+$} [[$inst getMaster] getName]]} {
    error "[$inst getName] ([[$inst getMaster] getName]) on the clock is neither a register nor an inverter"
  } else {
    lappend cloned $inst
    foreach sink [[driven_net Y $inst] getITerms] {
      if {[$sink getInst] ne $inst} { lappend falling $sink }
    }
  }
}

# One clkinv_16 clocks the falling-edge registers, and clkinv_2 and clkinv_4
# the rising-edge ones. The two branches take about the same time, so the
# rising-edge registers that the port budgets count from sit at the mean.
set falling_net [add_cell clkinv_16 clkinv_falling $root_net $here]
set rising_net [add_cell clkinv_4 clkinv_rising [add_cell clkinv_2 clkinv_rising_pre $root_net $here] $here]
set early_falling_net [add_cell clkinv_2 clkinv_early $port_net $here]
foreach iterm $rising {
  reconnect $iterm [expr {[$iterm getInst] in $early ? $port_net : $rising_net}]
}
foreach iterm $falling {
  reconnect $iterm [expr {[$iterm getInst] in $early ? $early_falling_net : $falling_net}]
}
foreach inst $cloned {
  set net [driven_net Y $inst]
  odb::dbInst_destroy $inst
  odb::dbNet_destroy $net
}
detailed_placement
estimate_parasitics -placement

# The port budgets need the built tree. SDC_FILE is no longer set at this step.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
