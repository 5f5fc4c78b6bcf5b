# Times one race at one layer corner. The caller sets libraries, verilog, top, spef, sdf, sdf_out, calculator, period,
# input_slew, hold, setup, checks ({clock_edge data_edge} at the endpoints for each root edge), ties ({port level} pairs),
# tie_method (case, logic or netlist), pins and json. A non-empty sdf is read in place of the SPEF, and a non-empty
# sdf_out is written after timing.
foreach library $libraries {
  read_liberty $library
}
read_verilog $verilog
link_design $top
set_delay_calculator $calculator
if {$sdf ne ""} {
  read_sdf $sdf
  puts "itwire: sdf read"
  report_annotated_delay -cell -net -report_unannotated
} else {
  read_spef $spef
  puts "itwire: spef read"
  report_parasitic_annotation -report_unannotated
}

# CLOCK AND TIES
create_clock -name root -period $period [get_ports root]
set_input_transition $input_slew [get_ports root]
set_propagated_clock [all_clocks]
foreach {port level} $ties {
  switch $tie_method {
    case { set_case_analysis $level [get_ports $port] }
    logic { if {$level} { set_logic_one [get_ports $port] } else { set_logic_zero [get_ports $port] } }
    default { error "itwire: unknown tie method $tie_method" }
  }
}

# CHECKS
# A data check compares the two endpoints in the same cycle for setup and one cycle apart for hold, so both are
# moved by one cycle to compare the same root edge for hold and the next one for setup.
foreach {clock_edge data_edge} $checks {
  set_data_check -${clock_edge}_from [get_pins cap/A] -${data_edge}_to [get_pins dat/A] -setup $setup
  set_data_check -${clock_edge}_from [get_pins cap/A] -${data_edge}_to [get_pins dat/A] -hold $hold
}
set_multicycle_path -setup 1 -from [get_clocks root] -to [get_clocks root]
set_multicycle_path -hold -1 -from [get_clocks root] -to [get_clocks root]

# LIMITS
puts "itwire: limit violations"
report_check_types -max_slew -max_capacitance -violators
puts "itwire: end of limit violations"

# JSON
proc number {value} {
  if {$value eq "INF" || $value eq "-INF" || $value eq ""} { error "itwire: no value ($value)" }
  return [format %.6f $value]
}
set out [open $json w]
puts $out "{\"pins\": \{"
set first 1
foreach pin $pins {
  set fields {}
  foreach what {arrival slew} {
    foreach min_max {max min} {
      foreach edge {rise fall} {
        lappend fields "\"${what}_${min_max}_${edge}\": [number [get_property [get_pins $pin] ${what}_${min_max}_${edge}]]"
      }
    }
  }
  if {!$first} { puts $out "," }
  puts -nonewline $out " \"$pin\": \{[join $fields {, }]\}"
  set first 0
}
puts $out "\n\}, \"checks\": \["
set first 1
foreach end [find_timing_paths -path_delay min_max -group_path_count 16 -endpoint_path_count 16] {
  if {![$end is_data_check]} { error "itwire: a path end is not a data check" }
  set record [list \
    "\"role\": \"[$end check_role]\"" \
    "\"data_edge\": \"[expr {[$end end_transition] eq {^} ? {rise} : {fall}}]\"" \
    "\"root_edge\": \"[expr {[[$end target_clk_edge] transition] eq {^} ? {rise} : {fall}}]\"" \
    "\"slack\": [number [expr {[$end slack] * 1e12}]]" \
    "\"data_arrival\": [number [expr {[$end data_arrival_time] * 1e12}]]" \
    "\"data_required\": [number [expr {[$end data_required_time] * 1e12}]]" \
    "\"clock_delay\": [number [expr {[$end target_clk_delay] * 1e12}]]" \
    "\"margin\": [number [expr {[$end margin] * 1e12}]]"]
  if {!$first} { puts $out "," }
  puts -nonewline $out " \{[join $record {, }]\}"
  set first 0
}
puts $out "\n\]\}"
close $out
puts "itwire: json written"

# SDF
# Six digits of the ps timescale round a delay by at most 5e-7 ps, below the float precision OpenSTA keeps it in.
# The default of three digits rounds every arc by up to 0.0005 ps, which adds up along a long race.
if {$sdf_out ne ""} {
  write_sdf -digits 6 -no_timestamp $sdf_out
  puts "itwire: sdf written"
}
