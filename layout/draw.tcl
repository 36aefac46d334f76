# GEOMETRY
set track_pitch 0.8
set spine_pitch 0.8
set device_gap 1.5

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    cut via3 $x $y
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Climb from Metal1 at a terminal to a Metal3 stub that runs to y_end. The Metal2 pad is
# stretched along the stub to meet the minimum area.
proc stub {x y y_end} {
    set dir [expr {$y_end > $y ? 1 : -1}]
    cut via1 $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    set y2 [expr {$y + $dir * 0.5}]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $y2) - 0.145}] [expr {$x + 0.1}] [expr {max($y, $y2) + 0.145}]
    cut via2 $x $y2
    rect m3 [expr {$x - 0.1}] [expr {min($y2, $y_end) - 0.15}] [expr {$x + 0.1}] [expr {max($y2, $y_end) + 0.15}]
    via3 $x $y_end
}

proc find {name} {
    box values -999um -999um -999um -999um
    goto $name
    set found [box values]
    if {[lindex $found 0] == -999} {error "no label $name"}
    return [lrange $found 0 1]
}

# DEVICES
# Every device gets a guard ring, gate contacts at both ends and no generator vias, so
# that each terminal is reached by one stub: source and drain up, gate and bulk down.
proc device {name type x y params} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$type $name guard 1 topc 1 botc 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$params
    select cell $name
    move to [grid $x]um [grid $y]um
    return [select bbox]
}

# A device narrower than 0.5 um has no room for vias between its gate contacts, so it is
# drawn without a ring and its source and drain are taken out sideways on Metal1. Other
# source and drain vias sit 45 nm above the strip centre to clear the gate's Metal2 pad.
proc terminals {name nf bbox narrow} {
    set first [find $name/[expr {$nf == 1 ? "D" : "D0"}]]
    set second [find $name/[expr {$nf == 1 ? "S" : "S1"}]]
    lassign $first x0 strip_y
    set pitch [expr {[lindex $second 0] - $x0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x0 + $k * $pitch}]
        if {$narrow} {
            set out [expr {$k == 0 ? $sx - 0.5 : $sx + 0.5}]
            rect m1 [expr {min($sx, $out) - 0.08}] [expr {$strip_y - 0.08}] [expr {max($sx, $out) + 0.08}] [expr {$strip_y + 0.08}]
            set sx $out
            set sy $strip_y
        } else {
            set sy [expr {$strip_y + 0.045}]
        }
        lappend strips [expr {$k % 2 ? "S" : "D"}] $sx $sy
    }

    # both gate contacts get enough Metal1 for its minimum area
    lassign [find $name/G] gate_x gate_y
    set other_y [expr {2 * $strip_y - $gate_y}]
    foreach gy [list $gate_y $other_y] {
        rect m1 [expr {$gate_x - 0.22}] [expr {$gy - 0.105}] [expr {$gate_x + 0.22}] [expr {$gy + 0.105}]
    }
    set gate [list $gate_x [expr {min($gate_y, $other_y)}]]

    if {$narrow} {return [list $strips $gate {}]}
    set bulk [find $name/B]
    set inset [expr {[lindex $bulk 1] - [lindex $bbox 1]}]
    return [list $strips $gate [list [expr {[lindex $bbox 0] + $inset}] [lindex $bulk 1]]]
}

# ROWS AND CHANNELS
# A row of devices has a channel of Metal4 tracks above it for sources and drains and one
# below it for gates and bulks. Nets that leave a channel or the cell run on Metal3 spines at
# the left. Each row entry is {name type params {drain gate source bulk}}. Options:
#   extra     nets that get a spine although they stay in one channel, for wiring outside the rows
#   narrow    procedure {name bbox width} for devices narrower than 0.5 um, instead of terminals
#   well_gap  extra space between two PMOS on different bulks in one row
#   ports_up  0 to run port spines down to the bottom edge only, not over the full height
# It returns the box, the height, each spine's x, each spine's extent, each row's body from its
# devices' bottom to their top, and each device's box.
proc unique {items} {
    set result {}
    foreach item $items {if {$item ni $result} {lappend result $item}}
    return $result
}

proc draw_block {rows ports {options {}}} {
    global track_pitch spine_pitch device_gap
    set options [dict merge {extra {} narrow {} well_gap 0.0 ports_up 1} $options]
    set extra [dict get $options extra]

    # channel nets and spines
    set channels {}
    foreach row $rows {
        set down {}
        set up {}
        foreach entry $row {
            lassign [lindex $entry 3] drain gate source bulk
            lappend down $gate $bulk
            lappend up $drain $source
        }
        lappend channels [unique $down] [unique $up]
    }
    set count [dict create]
    foreach channel $channels {foreach net $channel {dict incr count $net}}
    set spines {}
    foreach net [dict keys $count] {
        if {[dict get $count $net] > 1 || $net in $ports || $net in $extra} {lappend spines $net}
    }
    set spine_x [dict create]
    set index 0
    foreach net $spines {
        dict set spine_x $net [expr {-1.5 - $index * $spine_pitch}]
        incr index
    }

    # rows from the bottom
    set y 0.0
    set reach [dict create]
    set right 0.0
    set bodies {}
    set boxes [dict create]
    set channel_index 0
    foreach row $rows {
        set down [lindex $channels $channel_index]
        set up [lindex $channels [expr {$channel_index + 1}]]
        incr channel_index 2
        set down_y [dict create]
        set index 0
        foreach net $down {
            dict set down_y $net [expr {$y + 0.6 + $index * $track_pitch}]
            incr index
        }
        set row_y [expr {$y + 0.6 + $index * $track_pitch + 0.8}]

        set x 0.0
        set top $row_y
        set links {}
        set previous {}
        foreach entry $row {
            lassign $entry name type params nets
            lassign $nets drain gate source bulk
            if {[string match *pmos $type] && [llength $previous] && \
                    [string match *pmos [lindex $previous 0]] && [lindex $previous 1] ne $bulk} {
                set x [expr {$x + [dict get $options well_gap]}]
            }
            set previous [list $type $bulk]
            set bbox [device $name $type $x $row_y $params]
            dict set boxes $name $bbox
            set nf [dict get $params nf]
            set narrow [expr {[dict get $params w] < 0.5}]
            if {$narrow && [dict get $options narrow] ne ""} {
                lassign [[dict get $options narrow] $name $bbox [dict get $params w]] strips gate_at bulk_at
            } else {
                lassign [terminals $name $nf $bbox $narrow] strips gate_at bulk_at
            }
            foreach {kind sx sy} $strips {
                lappend links up [expr {$kind eq "D" ? $drain : $source}] $sx $sy
            }
            lappend links down $gate {*}$gate_at
            if {!$narrow} {lappend links down $bulk {*}$bulk_at}
            set x [expr {[lindex $bbox 2] + $device_gap}]
            set top [expr {max($top, [lindex $bbox 3])}]
        }
        set right [expr {max($right, $x)}]
        lappend bodies $row_y $top

        set up_y [dict create]
        set index 0
        foreach net $up {
            dict set up_y $net [expr {$top + 1.2 + $index * $track_pitch}]
            incr index
        }
        set y [expr {$top + 1.2 + $index * $track_pitch}]

        # stubs and tracks
        set spans [dict create]
        foreach {side net tx ty} $links {
            if {$side eq "up"} {
                set track [dict get $up_y $net]
                stub $tx $ty $track
            } else {
                set track [dict get $down_y $net]
                stub $tx $ty $track
            }
            dict lappend spans $side/$net $tx
        }
        foreach key [dict keys $spans] {
            lassign [split $key /] side net
            set xs [dict get $spans $key]
            set track [dict get [expr {$side eq "up" ? $up_y : $down_y}] $net]
            if {[dict exists $spine_x $net]} {
                lappend xs [dict get $spine_x $net]
                via3 [dict get $spine_x $net] $track
                dict lappend reach $net $track
            }
            rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track + 0.15}]
        }
    }

    # spines, ports to the full height unless told otherwise
    set height [expr {$y + 0.6}]
    set extent [dict create]
    foreach net $spines {
        set sx [dict get $spine_x $net]
        set ys [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        if {$net in $ports} {
            lappend ys 0.0
            if {[dict get $options ports_up]} {lappend ys $height}
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        rect m3 [expr {$sx - 0.15}] [expr {$y0 - 0.15}] [expr {$sx + 0.15}] [expr {$y1 + 0.15}]
        dict set extent $net [list $y0 $y1]
    }
    select top cell
    return [list [box values] $height $spine_x $extent $bodies $boxes]
}

# PLACEMENT AND PINS
proc place {cell id x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell
    identify $id
    select cell $id
    move to [grid $x]um [grid $y]um
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
}

# Spine of an instance at its x, extended in the core from y0 to y1.
proc extend {spines net origin y0 y1} {
    set sx [expr {$origin + [dict get $spines $net]}]
    rect m3 [expr {$sx - 0.15}] [expr {min($y0, $y1)}] [expr {$sx + 0.15}] [expr {max($y0, $y1)}]
    return $sx
}
