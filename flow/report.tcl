# wakdet_cal timing at one corner

# load the routed block with one corner's Liberty
foreach liberty $::env(WAKDET_LIBERTY) { read_liberty $liberty }
read_db $::env(WAKDET_ODB)
read_spef $::env(WAKDET_SPEF)

# Constrain against the built tree, then read the parasitics again, because
# OpenSTA times a load set after the SPEF wrongly until it is read anew.
set ::clock_tree_built 1
source $::env(WAKDET_SDC)
read_spef $::env(WAKDET_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# capture what a report command prints
proc captured {args} {
  sta::redirect_string_begin
  {*}$args
  return [sta::redirect_string_end]
}

# count drivers of loaded nets that have no parasitics
# Dangling outputs, such as an unused half-adder sum or a tie cell's spare
# side, carry no wire and are left out.
set text [captured report_parasitic_annotation -report_unannotated]
puts -nonewline $text
set unannotated 0
foreach line [split $text "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { incr unannotated; continue }
  set net [$pin net]
  if {$net eq "NULL"} continue
  set ends [expr {[llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}]
  if {$ends > 1} { incr unannotated }
}

# count the constraint problems
set text [captured check_setup -verbose]
puts -nonewline $text
set problems [llength [lsearch -all -inline -not [split $text "\n"] ""]]

# report the worst paths
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# print the corner's results
set corner $::env(WAKDET_CORNER)
puts "wakdet $corner unannotated_drivers $unannotated"
puts "wakdet $corner constraint_problems $problems"
puts "wakdet $corner setup_slack_ns [format %.4f [worst_slack -max]]"
puts "wakdet $corner hold_slack_ns [format %.4f [worst_slack -min]]"
