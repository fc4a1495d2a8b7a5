read_liberty $::env(LILCAP_LIBERTY)
read_db $::env(LILCAP_ODB)
read_spef $::env(LILCAP_SPEF)

set ::clock_tree_built 1
source $::env(LILCAP_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc -no_timestamp $::env(LILCAP_SDC_OUT)
