set ph1 [[ord::get_db_block] findNet ph1]
foreach iterm $::phase_driver_pins {
  set inst [$iterm getInst]
  $inst setDoNotTouch 0
  $iterm connect $ph1
  $inst setDoNotTouch 1
}
