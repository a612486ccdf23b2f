# SDF of the routed logic at one corner, for the gate-level simulation (openroad -exit)

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)

# the same order as corner_sta.tcl, so that the SDC's loads are timed right
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
source $::env(PUMA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

write_sdf -digits 4 -no_timestamp $::env(STA_SDF)
