# ROUTED LAYOUT AT ONE CORNER
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# 5% derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

check_setup -verbose
report_checks -path_delay min_max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Setup includes recovery and hold includes removal
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"

# UNROUTED NETS
# A signal net with a driver and a load but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets $unrouted"
