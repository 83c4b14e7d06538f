# Routed block at both corners, run by flow/run_flow.py with its paths in the environment
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# the flow's own extraction, one RC set for both corners
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

set report $::env(TIMING_REPORT)
file delete -force $report
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
foreach corner {slow fast} {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -fields {capacitance slew} -digits 3 \
            >> $::env(PATH_REPORT)
    }
}
