# The tree builder reconnects every clock pin it reaches, so the clock gates and
# their inverter are released for it and held again once post_cts.tcl has
# taken its buffers back out.
foreach inst [[ord::get_db_block] getInsts] {
  if {[regexp {__(dlclkp_\d+)$} [[$inst getMaster] getName]] || [$inst getName] eq "gate_feed"} {
    $inst setDoNotTouch 0
  }
}
