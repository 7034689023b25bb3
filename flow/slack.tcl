puts "LIBERTY $::env(SLACK_LIBERTY)"
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# The derate is set again after the SDC, so the figures keep it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "SETUP PATHS"
report_checks -path_delay max -digits 4
puts "HOLD PATHS"
report_checks -path_delay min -digits 4
puts "END OF PATHS"
