package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# PARAMETER FILES
test quanta-mean {mean of seven quanta, thresholds ignored} -body {
    near [::ludex::model::mean_quantum [file join $cases params_small_quantum.svh]] \
        [expr {(6 * 0.44 + 0.4268) / 7}] 1e-12
} -result 1

test quanta-missing {a file with six quanta fails} -body {
    ::ludex::model::mean_quantum [file join $cases params_six_quanta.svh]
} -returnCodes error -match glob -result {*holds 6 quanta, not 7}

# READ-BACK
test read-back-code {code 3 with a residual of 0.1 pC at 0.5 V/pC} -body {
    near [::ludex::model::read_back 3 0.55 0.50 0.5 0.4375] [expr {3 * 0.4375 + 0.1}] 1e-12
} -result 1

# FOLLOWER SLEW
test slew-round-trip {the slew of an edge computed from a known slew comes back} -body {
    set time [::ludex::model::edge_time 0.2 355.0 0.28]
    near [::ludex::model::slew_from_edge $time 355.0 0.28] 0.2 1e-6
} -result 1

test slew-known-edge {a slew-limited edge of 0.28 V in 560 ns is 0.2 V/us} -body {
    # with tau small against the edge, 40 % of 0.28 V at 0.2 V/us takes 560 ns
    near [::ludex::model::slew_from_edge 560.0 1.0 0.28] 0.2 0.01
} -result 1

test slew-too-fast {an edge faster than the small-signal exponential fails} -body {
    ::ludex::model::slew_from_edge 500.0 355.0 0.28
} -returnCodes error -match glob -result {slew: an edge of 500.0 ns*}

test slew-garbled {a missing time fails} -body {
    ::ludex::model::slew_from_edge nan 355.0 0.28
} -returnCodes error -match glob -result {slew: time, tau and step*}

# TWO LAGS
test second-lag-equal {two equal lags of 300 ns reach 63.2 % at 2.146 times 300 ns} -body {
    near [::ludex::model::second_lag [expr {2.1462 * 300.0}] 300.0] 300.0 1e-3
} -result 1

test second-lag-round-trip {the lag found brings the step to 63.2 % at the time given} -body {
    set second [::ludex::model::second_lag 630.0 290.0]
    near [::ludex::model::two_lags 630.0 290.0 $second] 0.632 1e-9
} -result 1

test second-lag-too-early {a crossing no later than the first lag alone gives fails} -body {
    ::ludex::model::second_lag 250.0 290.0
} -returnCodes error -match glob -result {second lag: 63 % at 250.0 ns*}

# MODEL RUNS
test slots-polarity {with +holes=1 a charge moves out down, without it up} -setup {
    set dir [makeDirectory model_runs]
    set params [makeFile {} defaults.svh $dir]
} -body {
    set binary [::ludex::model::compile $root $dir $params]
    set electrons [::ludex::model::slots $binary $dir electrons {0 0.2}]
    set holes [::ludex::model::slots $binary $dir holes {0 0.2} +holes=1]
    list [expr {[lindex $electrons 1 3] > [lindex $electrons 0 3] + 0.05}] \
        [expr {[lindex $holes 1 3] < [lindex $holes 0 3] - 0.05}]
} -cleanup {
    removeDirectory model_runs
} -result {1 1}

cleanupTests
