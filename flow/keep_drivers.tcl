# Each phase, range and reset output has a kit driver sized for its load
# (rtl/chop_ctrl.sv), so the resizer may neither swap, remove nor buffer it.
# The supplies are connected first because global_connect skips an instance
# once it is marked.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach driver [get_cells drive_*] {
  set_dont_touch $driver
  foreach pin [get_pins -of_objects $driver -filter "direction == output"] {
    set_dont_touch [get_nets -of_objects $pin]
  }
}
