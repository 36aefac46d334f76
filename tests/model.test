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

cleanupTests
