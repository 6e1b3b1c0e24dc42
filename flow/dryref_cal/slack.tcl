foreach name {DRYREF_LIBERTY DRYREF_RESULTS DRYREF_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# one corner's Liberty alone, so that no other corner's delays mix in
foreach path $::env(DRYREF_LIBERTY) {
    read_liberty $path
}
read_db [file join $::env(DRYREF_RESULTS) 6_final.odb]
read_sdc $::env(DRYREF_SDC)
read_spef [file join $::env(DRYREF_RESULTS) 6_final.spef]
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# an unclocked or unconstrained endpoint would drop out of the worst slack unseen
if {![check_setup -verbose]} {
    error "check_setup found paths without constraints"
}

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
