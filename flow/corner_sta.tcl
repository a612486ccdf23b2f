# Routed logic at one corner, with the 5 % derate (openroad -exit)

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)

# The SDC's loads are timed right only once the SPEF is read after them
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
source $::env(PUMA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# SDF for the gate-level simulation, without the derate
write_sdf -digits 4 -no_timestamp $::env(STA_SDF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Glitch checks on the gates that pass clk to csa_rst, dac_trk and cmp_strobe.
# OpenSTA infers none on these cells, so each data input of such a gate must
# change after the clock edge at the gate's clock input. A data check holds
# against the edge before by default, hence the multicycle of -1. The 0.1 ns
# margin covers the input slews and a tree built another way, since the flow's
# own repair never sees these checks.
suppress_message STA 1551
set registers {}
foreach cell [all_registers -cells] { lappend registers [get_full_name $cell] }
set gates {}
set nets [get_nets {csa_rst dac_trk cmp_strobe}]
while {[llength $nets]} {
  set next {}
  foreach net $nets {
    foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
      set cell [get_cells -of_objects $driver]
      set name [get_full_name $cell]
      if {$name in $registers || $name in $gates} continue
      lappend gates $name
      foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
        lappend next [get_nets -of_objects $pin]
      }
    }
  }
  set nets $next
}

set glitch_checks 0
foreach name $gates {
  set clock_pins {}
  set data_pins {}
  foreach pin [get_pins -of_objects [get_cells $name] -filter "direction == input"] {
    if {[sta::is_clock $pin]} { lappend clock_pins $pin } else { lappend data_pins $pin }
  }
  foreach clock_pin $clock_pins {
    foreach data_pin $data_pins {
      set_data_check -from $clock_pin -to $data_pin -hold 0.1
      set_multicycle_path -hold -1 -to $data_pin
      incr glitch_checks
    }
  }
}
if {!$glitch_checks} {
  puts "corner_sta: no gate on clk found"
  exit 1
}
puts "glitch checks: $glitch_checks"

set report $::env(STA_REPORT)
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 \
  -fields {slew cap input_pins} -digits 3 > $report
report_checks -path_delay min -group_path_count 10 -endpoint_path_count 1 \
  -fields {slew cap input_pins} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {$setup > 1e-3 || $hold > 1e-3} {
  puts "corner_sta: no constrained path"
  exit 1
}
puts [format "corner_slack %s %.4f %.4f" $::env(STA_CORNER) [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
