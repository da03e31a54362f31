foreach name {APATRIM_ODB APATRIM_LIB APATRIM_RULES APATRIM_SDC APATRIM_SPEF APATRIM_OUT} {
    if {![info exists ::env($name)]} {
        puts "error: $name is not set"
        exit 1
    }
}
set out $::env(APATRIM_OUT)
read_db $::env(APATRIM_ODB)
read_liberty $::env(APATRIM_LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(APATRIM_RULES)
write_spef $::env(APATRIM_SPEF)
read_spef $::env(APATRIM_SPEF)
read_sdc $::env(APATRIM_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} > $out.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} > $out.hold.rpt
check_setup -verbose > $out.check_setup.rpt
# the violation counts crash openroad unless this report runs first
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.electrical.rpt

set warnings 0
set file [open $out.check_setup.rpt]
foreach line [split [read $file] "\n"] {
    if {[string trim $line] ne ""} { incr warnings }
}
close $file

set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]

puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts "check_setup_warnings = $warnings"
puts "antenna_violations = [check_antennas]"
puts "area_um2 = [format %.1f [expr {[$die dx] * [$die dy] / $dbu / $dbu}]]"
puts "core_width_um = [format %.2f [expr {[$core dx] / $dbu}]]"
puts "core_height_um = [format %.2f [expr {[$core dy] / $dbu}]]"
puts "cell_area_um2 = [format %.1f [expr {[rsz::design_area] * 1e12}]]"
