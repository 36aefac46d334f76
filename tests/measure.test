package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# LINE FIT
test fit-exact {a straight line fits with no deviation} -body {
    set fit [::ludex::measure::line_fit {0 1 2 3} {0.5 2.5 4.5 6.5}]
    list [near [dict get $fit slope] 2.0 1e-12] [near [dict get $fit intercept] 0.5 1e-12] \
         [expr {[dict get $fit deviation] < 1e-12}]
} -result {1 1 1}

test fit-negative-slope {a falling line keeps its sign} -body {
    set fit [::ludex::measure::line_fit {0 1 2 3} {3 1 -1 -3}]
    near [dict get $fit slope] -2.0 1e-12
} -result 1

test fit-outlier {one point off by 0.1 in nine} -body {
    set xs {0 1 2 3 4 5 6 7 8}
    set ys {0 1 2 3 4.1 5 6 7 8}
    set fit [::ludex::measure::line_fit $xs $ys]
    near [dict get $fit deviation] [expr {0.1 * 8.0 / 9.0}] 0.02
} -result 1

test fit-too-few {two points do not make a fit} -body {
    ::ludex::measure::line_fit {0 1} {0 1}
} -returnCodes error -match glob -result {*three points*}

# SETTLING
# A 100 mV exponential step with a 100 ns time constant settles to 1 mV in 100 ns ln 100.
proc exponential {sign} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.5e-9}]
        lappend times $t
        if {$t < 100e-9} {
            lappend values 0.0
        } else {
            lappend values [expr {$sign * 0.1 * (1 - exp(-($t - 100e-9) / 100e-9))}]
        }
    }
    return [list $times $values]
}

test settle-rising {rising exponential} -body {
    lassign [exponential 1] times values
    near [::ludex::measure::settle_time $times $values 100e-9 1e-3] [expr {100e-9 * log(100)}] 0.01
} -result 1

test settle-falling {falling exponential settles in the same time} -body {
    lassign [exponential -1] times values
    near [::ludex::measure::settle_time $times $values 100e-9 1e-3] [expr {100e-9 * log(100)}] 0.01
} -result 1

test settle-ringing {a late excursion sets the time} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1 1 1.5 1 1 1}
    ::ludex::measure::settle_time $times $values 0 0.1
} -result 3

test settle-bad-start {a start outside the record fails} -body {
    ::ludex::measure::settle_time {0 1 2} {0 1 1} 5 0.1
} -returnCodes error -match glob -result {*outside the record*}

# WORST
test worst-first-largest {the largest magnitude in one order} -body {
    ::ludex::measure::worst {3 -7 5}
} -result {7 1}

test worst-last-largest {and in the other order} -body {
    ::ludex::measure::worst {5 -7 3}
} -result {7 1}

test worst-ascending {unequal values rising} -body {
    ::ludex::measure::worst {1 2 9}
} -result {9 2}

test worst-descending {unequal values falling} -body {
    ::ludex::measure::worst {9 2 1}
} -result {9 0}

test step-largest {largest step between neighbours, either order} -body {
    list [::ludex::measure::largest_step {0 10 30 35}] [::ludex::measure::largest_step {35 30 10 0}]
} -result {20 20}

test worst-empty {an empty list fails} -body {
    ::ludex::measure::worst {}
} -returnCodes error -match glob -result {*empty*}

cleanupTests
