# one Liberty corner per session, so that no clock latency mixes corners
foreach name {STA_LIB STA_ODB STA_SPEF STA_SDC STA_OUT} {
  if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the SDC's set_load is timed only once the parasitics are read again
read_spef $::env(STA_SPEF)
set_cmd_units -time ns

report_checks -path_delay max -format end -group_path_count 1000 -digits 3 > $::env(STA_OUT)_max.rpt
report_checks -path_delay min -format end -group_path_count 1000 -digits 3 > $::env(STA_OUT)_min.rpt
check_setup -verbose > $::env(STA_OUT)_check.rpt

# worst paths for the reader
report_checks -path_delay min_max -fields {slew cap fanout} -digits 3 > $::env(STA_OUT)_paths.rpt
