# The tree builder crashes on an inverter in the clock net whose output
# reaches only a port (drive_c1_n, drive_d2), so the phase drivers leave ph1
# while the tree is built and rejoin it in cts_attach.tcl.
set block [ord::get_db_block]
set ::phase_driver_pins {}
foreach iterm [[$block findNet ph1] getITerms] {
  set inst [$iterm getInst]
  if {[string match drive_* [$inst getName]]} {
    lappend ::phase_driver_pins $iterm
  }
}
if {[llength $::phase_driver_pins] != 3} {
  error "expected three phase drivers on ph1, found [llength $::phase_driver_pins]"
}
foreach iterm $::phase_driver_pins {
  set inst [$iterm getInst]
  $inst setDoNotTouch 0
  $iterm disconnect
  $inst setDoNotTouch 1
}
