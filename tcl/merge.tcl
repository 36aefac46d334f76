# Extracted netlist with the schematic's transistors: Magic's fingers merged back into the
# devices as the schematic writes them, every extracted capacitor kept.

namespace eval ::ludex::merge {}

# PARSING
# Returns {subckt ports lines}, with continuation lines joined and comments dropped.
proc ::ludex::merge::read_subckt {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {error "continuation before any line"}
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set name {}
    set ports {}
    set body {}
    set open 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                if {$open} {error "nested .subckt [lindex $words 1]"}
                set open 1
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
            }
            .ends {
                if {!$open} {error ".ends without .subckt"}
                set open 0
            }
            default {
                if {$open} {lappend body $words}
            }
        }
    }
    if {$name eq ""} {error "no .subckt found"}
    if {$open} {error ".subckt $name has no .ends"}
    return [list $name $ports $body]
}

# Device card to {name nets model params}, for subcircuit devices of the kit.
proc ::ludex::merge::device {words} {
    set params [dict create]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {error "device [lindex $words 0] has no model"}
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $params]
}

proc ::ludex::merge::value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "not a value: $text"
    }
    if {![string is double -strict $number]} {error "not a value: $text"}
    set factor 1.0
    if {$suffix ne ""} {set factor [dict get $scale [string tolower $suffix]]}
    return [expr {$number * $factor}]
}

proc ::ludex::merge::sum {totals group} {
    expr {[dict exists $totals $group] ? [dict get $totals $group] : 0.0}
}

proc ::ludex::merge::is_mos {model} {
    regexp {^sg13_(lv|hv)_(n|p)mos$} $model
}

# Drain and source are interchangeable, so a transistor is keyed by its sorted pair. A MIM
# capacitor is keyed by its plates, top first.
proc ::ludex::merge::key {model nets params} {
    if {$model eq "cap_cmim"} {
        if {[llength $nets] != 2} {error "cap_cmim on [llength $nets] nets"}
        return [list $model {*}$nets]
    }
    if {[llength $nets] != 4} {error "$model on [llength $nets] nets"}
    lassign $nets drain gate source bulk
    set pair [lsort [list $drain $source]]
    return [list $model [format %.4g [value [dict get $params l]]] $gate $bulk {*}$pair]
}

# Width of a transistor or area of a capacitor, summed over its units
proc ::ludex::merge::size {model params} {
    set m [expr {[dict exists $params m] ? [value [dict get $params m]] : 1}]
    set w [value [dict get $params w]]
    if {$model eq "cap_cmim"} {
        set w [expr {$w * [value [dict get $params l]] * 1e6}]
    }
    return [expr {$w * $m}]
}

proc ::ludex::merge::merged {model} {
    expr {[is_mos $model] || $model eq "cap_cmim"}
}

# MERGE
# Transistors of the extraction are summed by model, length and nets, and each group must hold
# the schematic's width of that group within 1 %, as MIM capacitors must hold its area (in
# um2, printed as um). A group with no schematic device is allowed only as a dummy, whose
# terminals are all on one net. Resistors and extracted capacitances are kept as drawn.
proc ::ludex::merge::merge {schematic_text extracted_text} {
    lassign [read_subckt $schematic_text] name ports schematic
    lassign [read_subckt $extracted_text] extracted_name extracted_ports extracted
    if {$name ne $extracted_name} {error "schematic $name against extraction $extracted_name"}
    if {$ports ne $extracted_ports} {error "ports differ: $ports against $extracted_ports"}

    set wanted [dict create]
    set cards [dict create]
    foreach words $schematic {
        lassign [device $words] device nets model params
        if {![merged $model]} continue
        set group [key $model $nets $params]
        dict set wanted $group [expr {[sum $wanted $group] + [size $model $params]}]
        dict lappend cards $group [join $words]
    }

    set found [dict create]
    set kept {}
    set dummies 0
    set fingers 0
    foreach words $extracted {
        set first [string toupper [string index [lindex $words 0] 0]]
        if {$first eq "C" || $first eq "R"} {
            lappend kept [join $words]
            continue
        }
        lassign [device $words] device nets model params
        if {![merged $model]} {
            lappend kept [join $words]
            continue
        }
        set group [key $model $nets $params]
        if {![dict exists $wanted $group]} {
            if {[llength [lsort -unique $nets]] != 1} {
                error "extracted $device ($model [join $nets]) is in no schematic device"
            }
            lappend kept [join $words]
            incr dummies
            continue
        }
        dict set found $group [expr {[sum $found $group] + [size $model $params]}]
        incr fingers
    }

    set lines {}
    dict for {group width} $wanted {
        set drawn [sum $found $group]
        if {abs($drawn - $width) > 0.01 * $width} {
            error [format "%s: drawn %.4g um against %.4g um in the schematic" \
                [join $group] [expr {$drawn * 1e6}] [expr {$width * 1e6}]]
        }
        lappend lines {*}[dict get $cards $group]
    }

    set names {}
    foreach line [concat $lines $kept] {
        set device [string tolower [lindex $line 0]]
        if {[dict exists $names $device]} {error "device name $device used twice"}
        dict set names $device 1
    }
    set text "* $name, extracted by Magic, transistors merged into the schematic's devices\n"
    append text ".subckt $name [join $ports]\n"
    append text [join [concat $lines $kept] \n] \n
    append text ".ends $name\n"
    return [list $text [dict size $wanted] $fingers $dummies]
}

proc ::ludex::merge::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Run as a script: tclsh tcl/merge.tcl SCHEMATIC EXTRACTED OUTPUT
if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/merge.tcl schematic.spice extracted.spice merged.spice"
        exit 2
    }
    lassign $argv schematic extracted output
    if {[catch {
        lassign [::ludex::merge::merge [::ludex::merge::read_file $schematic] \
            [::ludex::merge::read_file $extracted]] text groups fingers dummies
    } message]} {
        puts stderr "merge: $message"
        exit 1
    }
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "merge: $fingers extracted devices into $groups schematic groups, $dummies dummies kept, $output"
}
