# routed timing at one corner

set corner $::env(HAGLANE_CORNER)
set results $::env(RESULTS_DIR)

# read the corner's own libraries only
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $results/5_route.odb

# read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(HAGLANE_SDC)
set_propagated_clock [all_clocks]

# annotate the extracted parasitics
read_spef $results/haglane.spef
report_parasitic_annotation

# Count the unannotated drivers that have loads. Outputs that drive nothing, such as an adder's
# unused sum or the tree builder's dummy loads, have no wire to extract.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [sta::find_pin $name]
  if {$pin eq "NULL" || $pin eq ""} {
    incr loaded
    continue
  }
  set net [$pin net]
  if {$net ne "NULL" && $net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
    incr loaded
  }
}
puts "haglane loaded drivers without parasitics $loaded"

puts "haglane corner $corner"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "haglane end"
