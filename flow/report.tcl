# One corner in each session, so no latency mixes the slow and fast Liberty.
read_db $::env(SICTOCK_ODB)
read_liberty $::env(SICTOCK_LIB)
read_sdc $::env(SICTOCK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SICTOCK_SPEF)

# DERATES
# The SDC sets them too. They are set again here so that the figures never depend on what the
# SDC happens to hold.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# FIGURES
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
check_antennas
