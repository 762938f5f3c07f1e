foreach name {CTRL_LIBERTY CTRL_ODB CTRL_SPEF CTRL_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts "sta: $name is missing or unreadable"
    exit 1
  }
}

read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

report_parasitic_annotation

# the bench fails on anything printed between these markers
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 4 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 4 -fields {slew cap input_pins} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

check_antennas
