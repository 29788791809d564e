foreach library $::env(DECIMATOR_LIBERTY) {
    read_liberty $library
}
read_db $::env(DECIMATOR_ODB)
read_sdc $::env(DECIMATOR_SDC)
read_spef $::env(DECIMATOR_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
