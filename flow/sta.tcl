# Routed logic timing and power at one corner

proc need { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "sta: $name is not set"
  }
  return $::env($name)
}

# Settings from the environment of openroad -exit -no_init flow/sta.tcl
#   STA_CORNER   slow, fast or typ
#   STA_LIBS     that corner's Liberty files
#   STA_ODB      the routed design, STA_SPEF its parasitics
#   STA_SDC      the block's constraints
#   STA_REPORT   the report to write
set corner [need STA_CORNER]
set report [need STA_REPORT]
foreach file [list [need STA_ODB] [need STA_SPEF] [need STA_SDC] {*}[need STA_LIBS]] {
  if { ![file readable $file] } {
    error "sta: cannot read $file"
  }
}

# Design, constraints and parasitics
# One corner is loaded per session, because with several corners in one session OpenSTA
# can mix their clock latencies (slow data against a fast strobe).
puts "sta: loading the routed design at the $corner corner"
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

set out [open $report w]
puts $out "corner $corner"
close $out

if { $corner eq "typ" } {
  # Power at typical
  # Every data net toggles on a fifth of the cycles of the fastest clock, div_clk, which
  # bounds the reference domain's share from above. The density is given outright, because
  # -activity divides by a minimum period that this OpenSTA still holds at zero here.
  set div_period [get_property [get_clocks div_clk] period]
  set density [expr { 0.2 / $div_period }]
  puts "sta: power at 20% toggle rate of div_clk, [format %.4f $density] per ns"
  set_power_activity -global -density $density
  report_power -digits 6 >> $report
} else {
  # Worst slack and the paths behind it
  puts "sta: timing at the $corner corner"
  # check_setup prints nothing when every endpoint is constrained and no loop is cut.
  check_setup -verbose >> $report
  report_worst_slack -max -digits 4 >> $report
  report_worst_slack -min -digits 4 >> $report
  report_tns -digits 4 >> $report
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $report
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $report
  report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
}
puts "sta: wrote $report"
