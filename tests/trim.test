package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A channel stand-in: code k fires once the charge reaches threshold k.
proc make_channel {thresholds} {
    set ::thresholds $thresholds
    set ::trials 0
}
proc fires {code charge} {
    incr ::trials
    expr {$charge >= [lindex $::thresholds $code]}
}

test search-upper-neighbour {codes at 476 and 492 fC: the upper one is nearer} -body {
    make_channel {440 450 460 476 492 500 510 520}
    set result [::ludex::trim::run fires]
    list [dict get $result code] [expr {[dict get $result error_fc] <= 3.0}]
} -result {4 1}

test search-lower-neighbour {codes at 488 and 504 fC: the lower one is nearer} -body {
    make_channel {450 460 470 480 488 504 512 520}
    set result [::ludex::trim::run fires]
    list [dict get $result code] [expr {[dict get $result error_fc] <= 3.0}]
} -result {4 1}

test search-unequal-steps {steps of 20 fC either side of the target} -body {
    make_channel {400 420 440 460 480 500 520 540}
    set result [::ludex::trim::run fires]
    list [expr {[dict get $result code] in {4 5}}] [expr {[dict get $result error_fc] <= 11.0}]
} -result {1 1}

test search-top-code {target above every threshold keeps code 7} -body {
    make_channel {400 410 420 430 440 450 460 485}
    set result [::ludex::trim::run fires]
    list [dict get $result code] [expr {abs([dict get $result error_fc] - 5.0) <= 1.0}] \
         [expr {[dict get $result position] > 1.0}]
} -result {7 1 1}

test search-bottom-code {target below every threshold keeps code 0} -body {
    make_channel {495 505 515 525 535 545 555 565}
    set result [::ludex::trim::run fires]
    list [dict get $result code] [expr {abs([dict get $result error_fc] - 5.0) <= 1.0}] \
         [expr {[dict get $result position] < 0.0}]
} -result {0 1 1}

test position-mid {0.49 pC half way between codes 0 and 7} -body {
    make_channel {455 465 475 485 495 505 515 525}
    set result [::ludex::trim::run fires]
    near [dict get $result position] 0.5 0.03
} -result 1

test firing-charge-resolution {bisection within 1 fC of the true charge} -body {
    make_channel {450 460 470 480 490 500 510 521.3}
    set q [::ludex::trim::firing_charge fires 7 500 540]
    expr {abs($q - 521.3) <= 1.0}
} -result 1

test firing-charge-widens {a wrong bracket is widened} -body {
    make_channel {450 460 470 480 490 500 510 580}
    set q [::ludex::trim::firing_charge fires 7 500 540]
    expr {abs($q - 580) <= 1.0}
} -result 1

test firing-charge-lost {a threshold far out of the bracket fails} -body {
    make_channel {450 460 470 480 490 500 510 5000}
    ::ludex::trim::firing_charge fires 7 500 540
} -returnCodes error -match glob -result {*above*}

test trial-count {one trim takes a bounded number of trials} -body {
    make_channel {446 457 466 476 492 500 510 520}
    ::ludex::trim::run fires
    expr {$::trials <= 30}
} -result 1

cleanupTests
