foreach file $::env(TIMING_LIBERTY) {
  read_liberty $file
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
# The SDC propagates the clocks and counts the port budgets from the tree once this is set.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
# Read the SPEF again, since the SDC sets the port loads after the first reading.
read_spef $::env(TIMING_SPEF)

# parasitics on every loaded net
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} {
    continue
  }
  set driver [expr {[string first / $name] < 0 ? [get_ports $name] : [get_pins $name]}]
  set net [get_nets -quiet -of_objects $driver]
  # An output left open, such as a half adder's unused sum, has the net NULL and needs no parasitics.
  if {$net eq "NULL"} {
    continue
  }
  if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
    error "net [get_full_name $net] has loads but no parasitics in the SPEF"
  }
}

# constraints
if {![check_setup -verbose]} {
  error "check_setup found paths that the SDC leaves untimed"
}

# reports
set report $::env(TIMING_REPORT)
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
