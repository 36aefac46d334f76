# Measurements on simulated waveforms and figures.

namespace eval ::ludex::measure {}

# LINE FIT
# Least squares. Returns slope, intercept and the largest deviation from the line.
proc ::ludex::measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "line fit: $count x values and [llength $ys] y values"
    }
    if {$count < 3} {
        error "line fit needs at least three points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "line fit: all x values are equal"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set deviation 0.0
    foreach x $xs y $ys {
        set d [expr {abs($y - ($slope * $x + $intercept))}]
        if {$d > $deviation} {
            set deviation $d
        }
    }
    return [dict create slope $slope intercept $intercept deviation $deviation]
}

# SETTLING
# Time from start until the waveform last leaves a band of +-tolerance around its final
# value. The final value is the last sample, so the record must end well after settling.
proc ::ludex::measure::settle_time {times values start tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling: times and values differ in length or are too short"
    }
    if {$tolerance <= 0} {
        error "settling: tolerance must be positive"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "settling: start $start outside the record"
    }
    set final [lindex $values end]
    set last_out $start
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {abs($v - $final) > $tolerance} {
            set last_out $t
        }
    }
    return [expr {$last_out - $start}]
}

# WORST
# Largest magnitude and its index; ties keep the first.
proc ::ludex::measure::worst {values} {
    if {![llength $values]} {
        error "worst of an empty list"
    }
    set index 0
    set best [expr {abs([lindex $values 0])}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set v [expr {abs([lindex $values $i])}]
        if {$v > $best} {
            set best $v
            set index $i
        }
    }
    return [list $best $index]
}

# Largest step between neighbours of a list.
proc ::ludex::measure::largest_step {values} {
    if {[llength $values] < 2} {
        error "largest step needs two values"
    }
    set steps {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        lappend steps [expr {[lindex $values $i] - [lindex $values [expr {$i - 1}]]}]
    }
    return [lindex [worst $steps] 0]
}
