# ONE CORNER
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_DB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

proc section { name } {
  puts "### $name"
}

# The annotation report also lists outputs that drive nothing (tie cells, dummy clock loads), which need no
# parasitics. Only a driver whose net has a load counts.
proc unannotated_loaded_drivers { } {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set text [sta::redirect_string_end]
  set count 0
  foreach line [split $text "\n"] {
    if { ![string match " *" $line] } {
      continue
    }
    set net [get_nets -quiet -of_objects [get_pins [string trim $line]]]
    if { $net eq "" || $net eq "NULL" } {
      continue
    }
    if { [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
      incr count
    }
  }
  return $count
}

# PARASITICS
section parasitics
puts "unannotated loaded drivers [unannotated_loaded_drivers]"

# SLACK
section worst
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

section max
report_checks -path_delay max -format end -digits 4

section min
report_checks -path_delay min -format end -digits 4

# REGISTERED OUTPUTS
section outputs_max
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_outputs] \
  -format end -group_path_count 100 -digits 4

section outputs_min
report_checks -path_delay min -from [all_registers -clock_pins] -to [all_outputs] \
  -format end -group_path_count 100 -digits 4

# CONSTRAINTS AND LIMITS
section constraints
check_setup -verbose

section electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4

# LAYOUT
# check_placement stops the script on an illegal placement.
section placement
check_placement -verbose

section antennas
check_antennas

section cells
report_cell_usage

section die
set block [ord::get_db_block]
set box [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "die [expr {double([$box dx]) / $micron}] [expr {double([$box dy]) / $micron}]"

section end
