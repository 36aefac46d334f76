# ngspice runs driven from Tcl, and the results they print.

namespace eval ::ludex::spice {
    variable ngspice ngspice
}

# DECK
# NAME.sp in dir, beside the .spiceinit that every run there reads.
proc ::ludex::spice::write_deck {dir name text} {
    init_file $dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return $deck
}

# RUN
# Writes the deck into dir and runs ngspice there in batch mode. Any error line voids the run,
# because ngspice carries on after a failed measure and keeps the old value.
proc ::ludex::spice::run {dir name text} {
    variable ngspice
    set deck [write_deck $dir $name $text]
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec $ngspice -b $name.sp >& $name.log} message]
    cd $here
    set output [read_file $log]
    if {$status} {
        error "ngspice failed on $deck: [last_lines $output]"
    }
    check_log $output $deck
    return $output
}

# ngspice reads .spiceinit from its working folder: one thread a run, and the kit's compiled
# device models.
proc ::ludex::spice::init_file {dir} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach name {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $models $name.osdi]
        if {![file exists $path]} {
            error "missing device model $path"
        }
        append text "osdi $path\n"
    }
    set handle [open [file join $dir .spiceinit] w]
    puts -nonewline $handle $text
    close $handle
}

proc ::ludex::spice::check_log {output deck} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|simulation aborted|doanalyses} $line]} {
            error "ngspice reported a fault in $deck: $line"
        }
    }
}

# Finite numbers only: Tcl takes nan and inf as doubles.
proc ::ludex::spice::is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![regexp -nocase {nan|inf} $text]}]
}

proc ::ludex::spice::read_file {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::ludex::spice::last_lines {text {count 5}} {
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] " | "]
}

# RESULTS
# A deck driven from Tcl echoes "result NAME VALUE". Every name asked for must appear once,
# with a number.
proc ::ludex::spice::results {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^result\s+(\S+)\s+(.*)$} [string trim $line] -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![is_number $value]} {
            error "result $name is not a number: '$value'"
        }
        if {[dict exists $found $name]} {
            error "result $name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "result $name missing from the ngspice output"
        }
    }
    return $found
}

# TABLES
# Reads a wrdata file of one real vector: two numbers a line. The first column must rise
# strictly and the table must reach last_x, so a truncated file fails.
proc ::ludex::spice::table {path {last_x {}}} {
    set xs {}
    set ys {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected two columns, got '$line'"
        }
        lassign $fields x y
        if {![is_number $x] || ![is_number $y]} {
            error "$path line $number: not a number in '$line'"
        }
        if {[llength $xs] && $x <= [lindex $xs end]} {
            error "$path line $number: first column does not rise"
        }
        lappend xs $x
        lappend ys $y
    }
    if {[llength $xs] < 2} {
        error "$path holds fewer than two rows"
    }
    if {$last_x ne "" && abs([lindex $xs end] - $last_x) > 1e-6 * abs($last_x)} {
        error "$path ends at [lindex $xs end], expected $last_x"
    }
    return [list $xs $ys]
}

# RAW FILES
# Reads an ASCII rawfile of one real plot. Returns a dict: names (in order) and vectors
# (name to list). A name that appears twice keeps its first vector, as ngspice does.
proc ::ludex::spice::raw {path} {
    set lines [split [read_file $path] \n]
    set count -1
    set points -1
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "$path: only real plots are read, flags '$flags'"
        }
        regexp {^No\. Variables:\s*(\d+)} $line -> count
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {$line eq "Variables:"} {
            break
        }
    }
    if {$count < 2 || $points < 1} {
        error "$path: no variable or point count before the variables"
    }
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        set fields [split [string trim [lindex $lines $index] \t] \t]
        incr index
        if {[llength $fields] < 3 || [lindex $fields 0] ne $i} {
            error "$path: variable $i garbled"
        }
        lappend names [lindex $fields 1]
    }
    if {[lindex $lines $index] ne "Values:"} {
        error "$path: no values after the variables"
    }
    incr index
    set columns [lrepeat $count {}]
    for {set p 0} {$p < $points} {incr p} {
        for {set i 0} {$i < $count} {incr i} {
            # points are separated by a blank line
            while {$index < $total && [string trim [lindex $lines $index]] eq ""} {
                incr index
            }
            if {$index >= $total} {
                error "$path: truncated at point $p"
            }
            set fields [regexp -all -inline {\S+} [lindex $lines $index]]
            incr index
            if {$i == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] ne $p} {
                    error "$path: point $p garbled"
                }
                set value [lindex $fields 1]
            } else {
                if {[llength $fields] != 1} {
                    error "$path: point $p, variable $i garbled"
                }
                set value [lindex $fields 0]
            }
            if {![is_number $value]} {
                error "$path: point $p, variable $i is not a number"
            }
            lset columns $i [concat [lindex $columns $i] [list $value]]
        }
    }
    set vectors [dict create]
    foreach name $names column $columns {
        if {![dict exists $vectors $name]} {
            dict set vectors $name $column
        }
    }
    return [dict create names $names vectors $vectors]
}

# POLARITY
# A command bench takes the word holes as its argument for a run in hole mode.
proc ::ludex::spice::polarity {arguments} {
    switch -- $arguments {
        {} {return 0}
        holes {return 1}
        default {error "unknown polarity '$arguments', expected holes or nothing"}
    }
}

# CHANNEL DECKS
# Head of a whole-channel deck driven from Tcl: the cells that signoff gives, the channel, the
# board, and the logic's model with the project's path filled in, because the run folder has
# no $ROOT of its own.
proc ::ludex::spice::channel_head {root title {holes 0}} {
    global env
    set logic [file join $env(SIGNOFF_DIR) channel_board.spice]
    if {![file exists $logic]} {
        set text [read_file [file join $root benches channel_board.spice]]
        set handle [open $logic w]
        puts -nonewline $handle [string map [list {$ROOT} $root] $text]
        close $handle
    }
    return [join [list "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/channel.spice" \
        ".include $root/benches/board.spice" \
        ".include $logic" \
        ".param holes=$holes"] \n]
}

# Head of a deck on the analog part alone: the cells that signoff gives, the channel, the board,
# and the sequencer's phases from sources. The deck sets slot_start.
proc ::ludex::spice::driven_head {root title {holes 0}} {
    global env
    return [join [list "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/channel.spice" \
        ".include $root/benches/board.spice" \
        ".include $root/benches/phases.spice" \
        ".param holes=$holes"] \n]
}

# SESSIONS
# One ngspice process driven over a pipe, for searches that run many analyses on one circuit,
# so that the kit's models are read once. Each exchange ends with an echoed marker, and its
# output is checked as a run's log is. The whole transcript is kept in NAME.log.
proc ::ludex::spice::session_open {dir name text} {
    variable ngspice
    set deck [write_deck $dir $name $text]
    set here [pwd]
    cd $dir
    set status [catch {open "|stdbuf -oL $ngspice -p $name.sp 2>@1" r+} channel]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $channel"
    }
    fconfigure $channel -buffering line
    set session [dict create channel $channel deck $deck log [open [file join $dir $name.log] w]]
    session_send $session {{set noaskquit}}
    return $session
}

proc ::ludex::spice::session_send {session commands} {
    set channel [dict get $session channel]
    set marker "@@ludex_done@@"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel
    set output ""
    set done 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq $marker} {
            set done 1
            break
        }
        append output $line\n
    }
    puts -nonewline [dict get $session log] $output
    flush [dict get $session log]
    if {!$done} {
        error "ngspice session on [dict get $session deck] ended: [last_lines $output]"
    }
    check_log $output [dict get $session deck]
    return $output
}

proc ::ludex::spice::session_close {session} {
    set channel [dict get $session channel]
    catch {
        puts $channel quit
        flush $channel
    }
    set rest [read $channel]
    set status [catch {close $channel} message]
    puts -nonewline [dict get $session log] $rest
    close [dict get $session log]
    if {$status} {
        error "ngspice session on [dict get $session deck] failed: $message"
    }
}
