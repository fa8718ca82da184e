# Sign-off timing of the routed sequencer at one Liberty corner: LIBERTY, ODB, SPEF and SDC come from the
# environment, and the worst slacks are printed as name = value.
read_db $::env(ODB)
read_liberty $::env(LIBERTY)

# CLOCK GATE LOOP
# The gate's enable comes partly from registers behind the gate, so it closes a loop through their clock pins.
# OpenSTA cuts a loop where its levelizer meets it, which set_disable_timing does not steer, and it cuts this one
# at the register inputs of the OR that makes the enable: the register paths to WEAK_ON and FOOT_ON would go
# untimed. The enable pin of the gate is disconnected here instead, in this session only, so the gate has no
# gating check. The enable can fall while CLK is high: after the edge that turns STRONG_ON off, which shortens
# that high pulse once it has clocked the registers, or when a WAKE pulse ends within one high phase, where only
# the synchronizer's first stage has an input that is not already its state. The wake benches simulate the first
# case on the gate netlist's transistors; the second runs only in the logic bench, in Icarus without delays.
proc from_clock_port {net} {
  for {set depth 0} {$depth < 20} {incr depth} {
    if {[llength [get_ports -quiet -of_objects $net]] > 0} {
      return [expr {[get_full_name [get_ports -of_objects $net]] eq "CLK"}]
    }
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} { return 0 }
    set cell [get_cells -of_objects $driver]
    if {![string match "*buf*" [get_property $cell ref_name]]} { return 0 }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
  return 0
}

set gate [get_cells -of_objects [get_pins -of_objects [get_nets gclk] -filter "direction == output"]]
set cut 0
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if {![from_clock_port [get_nets -of_objects $pin]]} {
    set inst [[ord::get_db_block] findInst [get_full_name $gate]]
    [$inst findITerm [get_property $pin lib_pin_name]] disconnect
    incr cut
  }
}
if {$cut != 1} {
  puts "error: found $cut enable pins on the clock gate [get_full_name $gate]"
  exit 1
}
puts "clock_gate = [get_full_name $gate] [get_property $gate ref_name]"

# CONSTRAINTS AND PARASITICS
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SPEF)

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
