# no repair step may put a buffer between an output's register and its port
foreach port [all_outputs] {
  set_dont_touch [get_nets [get_full_name $port]]
}

# the decision registers' clock gates and the inverter that feeds them stay as written
foreach inst [[ord::get_db_block] getInsts] {
  if {[regexp {__(dlclkp_\d+)$} [[$inst getMaster] getName]] || [$inst getName] eq "gate_feed"} {
    $inst setDoNotTouch 1
  }
}
