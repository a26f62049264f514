# Final timing at one corner

set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)

# Load the routed design
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Constrain
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Read the parasitics again, because a load set after them is timed wrongly
# until they are read.
read_spef $results/6_final.spef

# Report
puts "Timing at the $corner corner"

# Mark the checks' bounds and their own verdict, because check_setup prints
# nothing when it finds nothing.
puts "check_setup begins"
set setup_clean [check_setup -verbose]
puts "check_setup ends, clean $setup_clean"

# Mark the annotation report and list the outputs that drive no load,
# because those carry no parasitics and are counted as unannotated.
puts "annotation begins"
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  set net [$pin net]
  if {$net eq "NULL" || [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
      + [llength [get_ports -quiet -of_objects $net -filter "direction == output"]] == 0} {
    puts "no load [get_full_name $pin]"
  }
}
puts "annotation ends"

report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
