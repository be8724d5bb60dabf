# the flow's figures from the routed block: slacks, the band hop, antennas, cells, leakage
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(RESULTS)
set reports $::env(REPORTS)

define_corners slow fast
read_liberty -corner slow $kit/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

proc worst {args} {
  set paths [find_timing_paths {*}$args -group_path_count 1]
  if {[llength $paths] == 0} { error "no path for $args" }
  set slack [get_property [lindex $paths 0] slack]
  foreach path $paths { set slack [expr {min($slack, [get_property $path slack])}] }
  return $slack
}

puts [format "setup_slack_ns = %.3f" [worst -path_delay max -scenes slow]]
puts [format "hold_slack_ns = %.3f" [worst -path_delay min -scenes fast]]
set hop [worst -from [get_ports band*] -to [get_ports code*] -path_delay max -scenes slow]
puts [format "band_code_ns = %.3f" [expr {2.0 - $hop}]]

# drc: klayout's deck on the final gds, and what the detailed router left
set count [open $reports/6_drc_count.rpt]
set klayout [string trim [read $count]]
close $count
if {![string is integer -strict $klayout]} { error "unreadable drc count '$klayout'" }
set route [open $reports/5_route_drc.rpt]
set router [regexp -all {violation type:} [read $route]]
close $route
puts "drc_violations = [expr {$klayout + $router}]"
puts "antenna_violations = [check_antennas]"

# logic cells: tap, fill and decap cells are physical only
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![regexp {tapvpwrvgnd|fill_|decap_} [[$inst getMaster] getName]]} { incr cells }
}
puts "cell_count = $cells"

# leakage with the fast corner's library (ff_100C_1v95), from its power report
report_power -scene fast -digits 6 > $reports/power_fast.rpt
set power [open $reports/power_fast.rpt]
set text [read $power]
close $power
if {![regexp -line {^Total\s+\S+\s+\S+\s+(\S+)\s} $text -> leakage]} { error "no total in the power report" }
puts [format "leakage_ua = %.3f" [expr {$leakage / 1.95 * 1e6}]]
