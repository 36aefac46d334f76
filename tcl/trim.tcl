# Threshold trim of one channel: successive approximation on the trim pins, then bisection of
# the firing charge. A trial is a command prefix called as {*}$fires code charge_fc, which
# returns 1 when the pump fires for that charge at that trim code.

namespace eval ::ludex::trim {
    variable bits 3
    variable target_fc 490.0
    variable resolution_fc 2.0
    variable widen_limit 4
}

# SEARCH
# Highest code whose threshold is still below the target, as the threshold rises with the code.
proc ::ludex::trim::approximate {fires} {
    variable bits
    variable target_fc
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[{*}$fires $trial $target_fc]} {
            set code $trial
        }
    }
    return $code
}

# FIRING CHARGE
# Bisection between a charge that does not fire and one that does, to the resolution. A bound
# that turns out wrong is moved out by the span, a limited number of times.
proc ::ludex::trim::firing_charge {fires code low high {low_known 0} {high_known 0}} {
    variable resolution_fc
    variable widen_limit
    set span [expr {$high - $low}]
    if {$span <= 0} {
        error "firing charge: empty bracket $low to $high"
    }
    set tries 0
    if {!$low_known} {
        while {[{*}$fires $code $low]} {
            if {[incr tries] > $widen_limit} {
                error "firing charge of code $code is below $low fC"
            }
            set high $low
            set low [expr {$low - $span}]
        }
    }
    set tries 0
    if {!$high_known} {
        while {![{*}$fires $code $high]} {
            if {[incr tries] > $widen_limit} {
                error "firing charge of code $code is above $high fC"
            }
            set low $high
            set high [expr {$high + $span}]
        }
    }
    while {$high - $low > $resolution_fc} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$fires $code $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# TRIM
# The search ends on the code just below the target. Its neighbour above can lie nearer, so both
# firing charges are measured and the nearer code is kept. Codes 0 and 7 give the trim range.
proc ::ludex::trim::run {fires {bracket_fc 24.0} {range_bracket_fc 30.0} {nominal_step_fc 10.0}} {
    variable bits
    variable target_fc
    set top [expr {(1 << $bits) - 1}]
    set code [approximate $fires]
    if {$code > 0} {
        set fired 1
    } else {
        set fired [{*}$fires 0 $target_fc]
    }
    set charges [dict create]

    if {$fired} {
        dict set charges $code [firing_charge $fires $code \
            [expr {$target_fc - $bracket_fc}] $target_fc 0 1]
    } else {
        dict set charges $code [firing_charge $fires $code \
            $target_fc [expr {$target_fc + $bracket_fc}] 1 0]
    }
    if {$fired && $code < $top} {
        set neighbour [expr {$code + 1}]
        dict set charges $neighbour [firing_charge $fires $neighbour \
            $target_fc [expr {$target_fc + $bracket_fc}] 1 0]
    }

    set chosen $code
    set error_fc [expr {abs([dict get $charges $code] - $target_fc)}]
    if {[info exists neighbour]} {
        set other [expr {abs([dict get $charges $neighbour] - $target_fc)}]
        if {$other < $error_fc} {
            set chosen $neighbour
            set error_fc $other
        }
    }

    foreach end [list 0 $top] {
        if {[dict exists $charges $end]} {
            continue
        }
        set guess [expr {[dict get $charges $code] + ($end - $code) * $nominal_step_fc}]
        dict set charges $end [firing_charge $fires $end \
            [expr {$guess - $range_bracket_fc}] [expr {$guess + $range_bracket_fc}]]
    }
    set q_low [dict get $charges 0]
    set q_high [dict get $charges $top]
    if {$q_high == $q_low} {
        error "trim codes 0 and $top fire at the same charge"
    }
    set position [expr {($target_fc - $q_low) / ($q_high - $q_low)}]
    return [dict create code $chosen error_fc $error_fc position $position charges $charges]
}
