# One corner in a session, so no clock latency mixes corners.
foreach name {SEQUENCER_RESULTS SEQUENCER_LIBERTY SEQUENCER_CORNER} {
  if {![info exists ::env($name)]} {
    puts stderr "missing environment variable $name"
    exit 1
  }
}
set results $::env(SEQUENCER_RESULTS)

read_liberty $::env(SEQUENCER_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# 5% derate on every cell and net delay, data and clock alike: late paths
# 1.05 times slower, early paths 0.95 times faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

puts "sequencer timing at corner $::env(SEQUENCER_CORNER)"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
