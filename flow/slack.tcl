# Routed slack at one corner

# the corner's Liberty only, so that no other corner mixes in
read_db $::env(ZAM_ODB)
foreach liberty $::env(ZAM_LIBERTY) {
    read_liberty $liberty
}
read_sdc $::env(ZAM_SDC)
read_spef $::env(ZAM_SPEF)

# list untimed endpoints, unclocked registers and loops
check_setup -verbose

puts "worst setup slack: [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst hold slack: [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full -digits 3
report_checks -path_delay min -format full -digits 3
