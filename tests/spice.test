package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc read_case {name} {
    ::ludex::spice::read_file [file join $::cases $name]
}

test results-good {named results are read and other lines ignored} -body {
    set found [::ludex::spice::results [read_case results_good.log] {vpre im1_ua}]
    list [dict get $found vpre] [dict get $found im1_ua]
} -result {0.512 851.2}

test results-missing {a result that was not printed fails} -body {
    ::ludex::spice::results [read_case results_missing.log] {vpre im1_ua}
} -returnCodes error -match glob -result {result im1_ua missing*}

test results-garbled {a garbled number fails} -body {
    ::ludex::spice::results [read_case results_garbled.log] {vpre im1_ua}
} -returnCodes error -match glob -result {result im1_ua is not a number*}

test results-twice {a result printed twice fails} -body {
    ::ludex::spice::results "result a 1\nresult a 2\n" {a}
} -returnCodes error -match glob -result {*twice*}

test run-good {a deck runs and its result is read} -setup {
    set dir [makeDirectory spice_good]
} -body {
    set output [::ludex::spice::run $dir good [read_case deck_good.sp]]
    set t1 [dict get [::ludex::spice::results $output t1] t1]
    near $t1 1.0005e-6 1e-3
} -cleanup {
    removeDirectory spice_good
} -result 1

test run-failed-measure {a failed measure voids the run} -setup {
    set dir [makeDirectory spice_bad]
} -body {
    ::ludex::spice::run $dir bad [read_case deck_failed_measure.sp]
} -cleanup {
    removeDirectory spice_bad
} -returnCodes error -match glob -result {ngspice reported a fault*}

test run-missing-simulator {a missing ngspice fails} -setup {
    set dir [makeDirectory spice_none]
    set saved $::ludex::spice::ngspice
    set ::ludex::spice::ngspice no-such-ngspice
} -body {
    ::ludex::spice::run $dir good [read_case deck_good.sp]
} -cleanup {
    set ::ludex::spice::ngspice $saved
    removeDirectory spice_none
} -returnCodes error -match glob -result {ngspice failed*}

# LOOP GAIN
# The stability bench reads loop gain from the two-port admittances. On a loop whose return ratio
# is known, it must agree with that and with a double injection at a series probe.
test loop-two-port {the two-port loop gain matches the known return ratio and the probe} -setup {
    set dir [makeDirectory spice_loop]
} -body {
    set output [::ludex::spice::run $dir loop [read_case loop_toy.sp]]
    set r [::ludex::spice::results $output {low_known low_two_port low_probe fc_known fc_two_port
        fc_probe pm_known pm_two_port pm_probe}]
    list [near [dict get $r low_two_port] [dict get $r low_known] 1e-3] \
         [near [dict get $r low_probe] [dict get $r low_known] 1e-3] \
         [near [dict get $r fc_two_port] [dict get $r fc_known] 1e-3] \
         [near [dict get $r fc_probe] [dict get $r fc_known] 1e-3] \
         [expr {abs([dict get $r pm_two_port] - [dict get $r pm_known]) < 0.2}] \
         [expr {abs([dict get $r pm_probe] - [dict get $r pm_known]) < 0.2}] \
         [near [dict get $r low_known] 60.24 1e-3] \
         [expr {abs(180 + [dict get $r pm_known] - 50.95) < 0.5}]
} -cleanup {
    removeDirectory spice_loop
} -result {1 1 1 1 1 1 1 1}

test loop-two-node {the two-node loop gain of a loop active both ways matches the probe} -setup {
    set dir [makeDirectory spice_active]
} -body {
    set output [::ludex::spice::run $dir active [read_case loop_active.sp]]
    set r [::ludex::spice::results $output {low_nodes low_probe fc_nodes fc_probe pm_nodes pm_probe}]
    list [near [dict get $r low_nodes] [dict get $r low_probe] 1e-3] \
         [near [dict get $r fc_nodes] [dict get $r fc_probe] 5e-3] \
         [expr {abs([dict get $r pm_nodes] - [dict get $r pm_probe]) < 0.5}] \
         [near [dict get $r low_probe] 1965 1e-2] \
         [expr {abs(180 + [dict get $r pm_probe] - 72.1) < 0.5}]
} -cleanup {
    removeDirectory spice_active
} -result {1 1 1 1 1}


# RAW FILES
test raw-good {a small noise plot is read} -body {
    set plot [::ludex::spice::raw [file join $cases noise_small_plot.txt]]
    list [dict get $plot names] [dict get $plot vectors onoise_spectrum]
} -result {{frequency onoise_r1 onoise_spectrum} {3.0e-09 3.5e-09}}

test raw-truncated {a plot cut short fails} -body {
    ::ludex::spice::raw [file join $cases noise_truncated_plot.txt]
} -returnCodes error -match glob -result {*truncated at point 1}

test raw-garbled {a garbled value fails} -body {
    ::ludex::spice::raw [file join $cases noise_garbled_plot.txt]
} -returnCodes error -match glob -result {*not a number}

test raw-no-values {a plot without its values section fails} -body {
    ::ludex::spice::raw [file join $cases noise_no_values_plot.txt]
} -returnCodes error -match glob -result {*no values*}

# SESSIONS
proc session_edge {session} {
    set output [::ludex::spice::session_send $session \
        {{tran 10n 3u} {meas tran t1 when v(a)=0.5 rise=1} {echo "result t1 $&t1"} {destroy all}}]
    dict get [::ludex::spice::results $output t1] t1
}

test session-alter {a session runs again after an alter, on the altered source} -setup {
    set dir [makeDirectory spice_session]
} -body {
    set session [::ludex::spice::session_open $dir session [read_case session.sp]]
    set first [session_edge $session]
    ::ludex::spice::session_send $session {{alter @v1[pulse] = [ 0 1 2u 1n 1n 1u 4u ]}}
    set second [session_edge $session]
    ::ludex::spice::session_close $session
    list [near $first 1.0005e-6 1e-3] [near $second 2.0005e-6 1e-3] \
        [file exists [file join $dir session.log]]
} -cleanup {
    removeDirectory spice_session
} -result {1 1 1}

test session-failed-measure {a failed measure in a session fails its exchange} -setup {
    set dir [makeDirectory spice_session_bad]
    set session [::ludex::spice::session_open $dir session [read_case session.sp]]
} -body {
    ::ludex::spice::session_send $session {{tran 10n 3u} {meas tran t1 when v(a)=2 rise=1}}
} -cleanup {
    catch {::ludex::spice::session_close $session}
    removeDirectory spice_session_bad
} -returnCodes error -match glob -result {ngspice reported a fault*}

test session-ended {an ngspice that quits before the marker fails the exchange} -setup {
    set dir [makeDirectory spice_session_quit]
    set session [::ludex::spice::session_open $dir session [read_case session.sp]]
} -body {
    ::ludex::spice::session_send $session {quit}
} -cleanup {
    catch {::ludex::spice::session_close $session}
    removeDirectory spice_session_quit
} -returnCodes error -match glob -result {ngspice session * ended*}

# CHANNEL DECKS
test driven-head {a deck on the analog part includes the phases and not the logic} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
} -body {
    set lines [split [::ludex::spice::driven_head $::root {trim ramp}] \n]
    set project {}
    foreach line [lrange $lines 3 end-1] {
        lappend project [file tail [lindex $line 1]] [file exists [lindex $line 1]]
    }
    list [lindex $lines 0] [lrange $lines 1 2] $project [lindex $lines end]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {{* trim ramp} {{.include header.spice} {.include netlist.spice}} {channel.spice 1 board.spice 1 phases.spice 1} {.param holes=0}}

test driven-head-holes {a deck in hole mode sets the polarity after the board} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
} -body {
    lindex [split [::ludex::spice::driven_head $::root {trim ramp} 1] \n] end
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {.param holes=1}

test polarity-words {a command bench reads holes or nothing, and refuses any other word} -body {
    list [::ludex::spice::polarity {}] [::ludex::spice::polarity holes] \
        [catch {::ludex::spice::polarity electrons} message] $message
} -result {0 1 1 {unknown polarity 'electrons', expected holes or nothing}}

cleanupTests
