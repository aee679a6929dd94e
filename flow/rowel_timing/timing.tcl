# Routed timing at one corner, set by the ROWEL_* variables

read_liberty $::env(ROWEL_LIBERTY)
read_db $::env(ROWEL_ODB)
read_sdc $::env(ROWEL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROWEL_SPEF)

# Constraints as applied, for the derate
write_sdc -no_timestamp $::env(ROWEL_APPLIED_SDC)

puts "== corner $::env(ROWEL_CORNER)"
foreach library [get_libs *] {
  puts "library [get_name $library]"
}
report_units

puts "== check_setup"
check_setup -verbose

puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== end"

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
