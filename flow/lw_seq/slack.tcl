# Worst setup and hold slack of the routed lw_seq in RESULTS_DIR, one openroad session a corner

set here [file dirname [file normalize [info script]]]
set results $::env(RESULTS_DIR)
set libraries [dict create \
    slow $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# Every corner
# A session holds one corner alone, so that no latency of one corner mixes into the other.
if {![info exists ::env(SLACK_CORNER)]} {
    set worst_setup Inf
    set worst_hold Inf
    foreach corner [dict keys $libraries] {
        set ::env(SLACK_CORNER) $corner
        set failed [catch {exec openroad -no_init -no_splash -threads 1 -exit [info script] 2>@1} log]
        set file [open $results/slack_$corner.log w]
        puts $file $log
        close $file
        if {$failed || ![regexp -line {^corner \S+ setup (\S+) hold (\S+)$} $log -> setup hold]
            || ![string is double -strict $setup] || ![string is double -strict $hold]} {
            error "no slack found for corner $corner; see $results/slack_$corner.log"
        }
        puts [format "corner %s: setup %.3f ns, hold %.3f ns" $corner $setup $hold]
        set worst_setup [expr {min($worst_setup, $setup)}]
        set worst_hold [expr {min($worst_hold, $hold)}]
    }
    puts [format "setup_slack_ns = %.3f" $worst_setup]
    puts [format "hold_slack_ns = %.3f" $worst_hold]
    exit
}

# One corner
set corner $::env(SLACK_CORNER)
read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC's port budgets measure the built tree, and they need the routed wires for that.
set ::clock_tree_built 1
source $here/constraint.sdc
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# A load set in the SDC reaches a net only when its parasitics are read again.
read_spef $results/6_final.spef

set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path at corner $corner"
}

# Endpoints without a check, one a line under OpenSTA's count (an empty report when there are none)
check_setup -verbose -unconstrained_endpoints > $results/unconstrained_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "corner $corner setup $setup hold $hold"
