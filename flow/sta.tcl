# silvern_encoder: timing, area and power of the routed design, one corner a session.
#   SILVERN_CORNER = slow | fast | typ, SILVERN_RESULTS = the flow's results folder
# Reads 6_final.odb and the flow's extracted 6_final.spef (OpenRCX, the platform's rules), the
# corner's Liberty alone, and the committed SDC with the tree built (propagated clock, 5 % derate,
# that corner's therm arrivals). Prints "name = number" lines for flow/run.py.
set corner  $::env(SILVERN_CORNER)
set results $::env(SILVERN_RESULTS)
set libs {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ  sg13g2_stdcell_typ_1p20V_25C.lib
}
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libs $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(SILVERN_SDC)

puts "== check_setup (unconstrained, loops, no clock)"
check_setup -verbose
puts "== report_checks setup ($corner)"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
puts "== report_checks hold ($corner)"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
puts "== electrical violations ($corner)"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# OpenSTA's own report beside the figure: flow/run.py requires the two to agree, so a slack
# read in the wrong unit (the internal one is seconds) cannot pass as 0.
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"

if { $corner == "typ" } {
  # OpenSTA's default activity: each input toggles 0.1 a clock period, duty 0.5
  report_power
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts "power_uw = [format %.3f [expr {$total * 1e6}]]"
  report_design_area
  set area 0.0
  foreach inst [get_cells *] {
    set master [[sta::sta_to_db_inst $inst] getMaster]
    if { ![$master isFiller] } {
      set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
  }
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  puts "cell_area_um2 = [format %.2f [expr {$area / $dbu / $dbu}]]"
  set die [[ord::get_db_block] getDieArea]
  puts "die_area_um2 = [format %.2f [expr {[$die dx] * [$die dy] / double($dbu) / $dbu}]]"
}
