set output build/layout/preamp.gds
set schematic spice/preamp.spice
units microns
drc off
source layout/draw.tcl

# SCHEMATIC
# Sizes are read from the schematic, so a resized device is drawn as it now stands.
proc microns {value} {
    return [expr {[string trimright $value u]}]
}

proc read_devices {path} {
    set devices [dict create]
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {![string match X* $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set params {w 0 l 0 ng 1 m 1}
        set nets {}
        set type ""
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set params $key $value
            } elseif {$type eq "" && [string match sg13_* $field] || $field in {cap_cmim rppd}} {
                set type $field
            } elseif {$type eq ""} {
                lappend nets $field
            }
        }
        dict set devices $name [dict create type $type nets $nets \
            w [microns [dict get $params w]] l [microns [dict get $params l]] \
            ng [dict get $params ng] m [dict get $params m]]
    }
    close $file
    return $devices
}

set devices [read_devices $schematic]

# One drawn unit of a schematic device. The finger width is rounded to the 5 nm grid.
proc unit {name {suffix ""}} {
    global devices
    set device [dict get $devices $name]
    set ng [dict get $device ng]
    set finger [grid [expr {double([dict get $device w]) / $ng}]]
    set params [list w $finger l [dict get $device l] nf $ng]
    if {$finger < 0.5} {lappend params guard 0}
    return [list $name$suffix [dict get $device type] $params [dict get $device nets]]
}

proc unit_array {name first count} {
    set result {}
    for {set k $first} {$k < $first + $count} {incr k} {lappend result [unit $name _$k]}
    return $result
}

# A device narrower than 0.5 um is drawn as terminals draws one, without a ring and with its
# source and drain taken out sideways, but its gate pads sit at the middle of the gate. At
# w = 0.15 um the generator's gate contact bars reach over the source and drain contacts at
# 0.145 um (M1.b), so the device is flattened and the ends of the bars are cut back.
proc narrow_terminals {name bbox width} {
    lassign [find $name/D] drain_x strip_y
    lassign [find $name/S] source_x
    lassign [find $name/G] - gate_y
    set other_y [expr {2 * $strip_y - $gate_y}]
    if {$width < 0.2} {
        flatten -doinplace $name
        box values {*}[lmap value $bbox {format %sum $value}]
        erase labels
        foreach bar_y [list $gate_y $other_y] {
            foreach {x0 x1} [list [expr {$drain_x - 0.3}] [expr {$drain_x + 0.25}] \
                    [expr {$source_x - 0.25}] [expr {$source_x + 0.3}]] {
                box values [grid $x0]um [grid [expr {$bar_y - 0.1}]]um [grid $x1]um [grid [expr {$bar_y + 0.1}]]um
                erase m1
            }
        }
    }

    set strips {}
    foreach {kind sx out} [list D $drain_x [expr {$drain_x - 0.5}] S $source_x [expr {$source_x + 0.5}]] {
        rect m1 [expr {min($sx, $out) - 0.08}] [expr {$strip_y - 0.08}] [expr {max($sx, $out) + 0.08}] [expr {$strip_y + 0.08}]
        lappend strips $kind $out $strip_y
    }
    set gate_x [expr {($drain_x + $source_x) / 2.0}]
    foreach gy [list $gate_y $other_y] {
        rect m1 [expr {$gate_x - 0.22}] [expr {$gy - 0.105}] [expr {$gate_x + 0.22}] [expr {$gy + 0.105}]
    }
    return [list $strips [list $gate_x [expr {min($gate_y, $other_y)}]] {}]
}

# DEVICE ROWS
# M1, the drain sink and the fold sink are arrays of units, each unit in its own ring. The
# input rows sit at the bottom with the preset switches, so that in stays short. Each settle
# switch sits beside the reference or keeper that it ties its held gate to. The switches come
# early in their rows, so that the settle tracks lie beside vss and its spine between bn and
# drain_ref, away from in and pre.
load preamp
set regulation_pair [list {*}[unit_array XMregulation 0 1] {*}[unit_array XMreference 0 2] {*}[unit_array XMregulation 1 1]]
set rows [list \
    [list {*}[unit_array XM1 0 10] [unit XMS3n] [unit XMS3p] [unit XMS2p] [unit XMS2n] [unit XMS1] [unit XMS1_dummy]] \
    [unit_array XM1 10 10] \
    [list {*}[unit_array XM1 20 10] {*}[unit_array XMcascode 0 5]] \
    [unit_array XMdrain_sink 0 8] \
    [unit_array XMdrain_sink 8 8] \
    [unit_array XMsink 0 10] \
    [unit_array XMsink 10 10] \
    [list {*}[unit_array XMsink 20 9] [unit XMboost_sense]] \
    [list {*}[unit_array XMcascode_n 0 4] {*}[unit_array XMload 0 9]] \
    [list [unit XMboost_mirror] [unit XMboost] {*}[unit_array XMtail 0 4] {*}$regulation_pair \
        [unit XMmirror] [unit XMmirror_out] [unit XMclamp]] \
    [list [unit XMsink_ref] [unit XMsink_settle] [unit XMdrain_ref] [unit XMsink_keep_bias] \
        [unit XMfold_ref] [unit XMfold_hold] [unit XMfold_settle] [unit XMfold_keep] [unit XMfold_keep_ref]] \
    [list [unit XMload_settle] [unit XMload_keep] [unit XMload_keep_ref] [unit XMtarget_settle] \
        [unit XMtarget_keep] [unit XMtarget_keep_ref] \
        [unit XMinput_n] [unit XMbuffer_n] [unit XMdelay1a_n] [unit XMdelay1b_n] [unit XMdelay2a_n] \
        [unit XMdelay2b_n] [unit XMdelay3a_n] [unit XMdelay3b_n]] \
    [list [unit XMs1_nand_na] [unit XMs1_nand_nb] [unit XMs1_driver_n] [unit XMs2_nand_na] \
        [unit XMs2_nand_nb] [unit XMs2_driver_n] [unit XMs3_nor_na] [unit XMs3_nor_nb] \
        [unit XMs3_inverter_n]] \
    [list [unit XMdrain_ref_bias] [unit XMfold_ref_bias] [unit XMload_ref] [unit XMtarget] \
        [unit XMfold_keep_bias] [unit XMload_keep_bias] [unit XMtarget_keep_bias] [unit XMhold] \
        [unit XMsink_keep] [unit XMsink_keep_ref]] \
    [list [unit XMinput_p] [unit XMbuffer_p] [unit XMdelay1a_p] [unit XMdelay1b_p] [unit XMdelay2a_p] \
        [unit XMdelay2b_p] [unit XMdelay3a_p] [unit XMdelay3b_p] [unit XMs1_nand_pa] [unit XMs1_nand_pb] \
        [unit XMs1_driver_p] [unit XMs2_nand_pa] [unit XMs2_nand_pb] [unit XMs2_driver_p] \
        [unit XMs3_nor_pa] [unit XMs3_nor_pb] [unit XMs3_inverter_p]] \
]

set ports {in pre vbase rst settle bn bp vdd vss}
set plate_nets {sink_gate fold_gate load_gate target cascode_n cf_plate target_raw}
# Narrow devices go through narrow_terminals, two PMOS on different wells are 2 um apart, and
# port spines run down to the bottom edge only. The row bodies are kept, because Metal4 carries
# the capacitor connections across the block inside them.
lassign [draw_block $rows $ports [dict create extra $plate_nets narrow narrow_terminals \
    well_gap 0.5 ports_up 0]] - height spine_x extent bodies boxes
set spine_left [tcl::mathfunc::min {*}[dict values $spine_x]]

# A PMOS narrower than 0.5 um has no ring of its own, so one n-well is painted over it and the
# ringed PMOS beside it on the same bulk, which ties it.
proc shared_well {first last} {
    global boxes
    lassign [dict get $boxes $first] x0 y0
    lassign [dict get $boxes $last] - - x1 y1
    rect nwell $x0 $y0 $x1 $y1
}
shared_well XMinput_p XMs3_inverter_p
shared_well XMsink_keep XMsink_keep_ref

# Metal4 strips to the spines run inside the rows, where there are no tracks.
set strips {}
foreach {y0 y1} $bodies {
    for {set sy [expr {$y0 + 1.0}]} {$sy < $y1 - 1.0} {set sy [expr {$sy + 1.2}]} {lappend strips $sy}
}

proc take_strip {low high {from lowest}} {
    global strips
    set candidates [expr {$from eq "lowest" ? $strips : [lreverse $strips]}]
    foreach sy $candidates {
        if {$sy > $low && $sy < $high} {
            set strips [lsearch -all -inline -not -exact $strips $sy]
            return $sy
        }
    }
    error "no free strip between $low and $high"
}

proc reach_spine {net x sy} {
    global spine_x extent
    set sx [dict get $spine_x $net]
    lassign [dict get $extent $net] y0 y1
    rect m3 [expr {$sx - 0.15}] [expr {min($sy, $y0) - 0.15}] [expr {$sx + 0.15}] [expr {max($sy, $y1) + 0.15}]
    via3 $sx $sy
    rect m4 [expr {min($sx, $x) - 0.2}] [expr {$sy - 0.2}] [expr {max($sx, $x) + 0.2}] [expr {$sy + 0.2}]
}

# MIM CAPACITORS
# The kit's generator draws no plate over 30 um, so each capacitor is the square array of
# units that the schematic writes. Bottom plates are joined on Metal5 and top plates on TopMetal1, as
# in the pump array. The capacitors sit over the device rows. The array takes a via4 in the
# rim of its lower left bottom plate, and its top plate is taken out on TopMetal1 to a Metal5
# island left of the array and down from there.
set plate_gap 3.0

proc capacitor {name x y} {
    global devices plate_gap
    set device [dict get $devices $name]
    set size [dict get $device w]
    set side [expr {int(round(sqrt([dict get $device m])))}]
    if {$side * $side != [dict get $device m]} {error "$name: m is not a square"}
    lassign [dict get $device nets] top_net bottom_net
    set pitch [expr {$size + 1.2 + $plate_gap}]
    set half [expr {($size + 1.2) / 2.0}]
    for {set row 0} {$row < $side} {incr row} {
        for {set column 0} {$column < $side} {incr column} {
            set cx [expr {$x + $half + $column * $pitch}]
            set cy [expr {$y + $half + $row * $pitch}]
            set id ${name}_${row}_$column
            box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
            magic::gencell sg13g2::cap_cmim $id w $size l $size
            select cell $id
            move to [grid [expr {$cx - $half}]]um [grid [expr {$cy - $half}]]um
            if {$column < $side - 1} {
                rect m5 [expr {$cx + $half - 0.8}] [expr {$cy - 1.0}] [expr {$cx + $pitch - $half + 0.8}] [expr {$cy + 1.0}]
                rect m6 [expr {$cx + $half - 1.8}] [expr {$cy - 1.0}] [expr {$cx + $pitch - $half + 1.8}] [expr {$cy + 1.0}]
            }
            if {$row < $side - 1} {
                rect m5 [expr {$cx - 1.0}] [expr {$cy + $half - 0.8}] [expr {$cx + 1.0}] [expr {$cy + $pitch - $half + 0.8}]
                rect m6 [expr {$cx - 1.0}] [expr {$cy + $half - 1.8}] [expr {$cx + 1.0}] [expr {$cy + $pitch - $half + 1.8}]
            }
        }
    }
    set x0 [grid $x]
    set y0 [grid $y]
    set unit_top [expr {$y0 + 2 * $half}]

    set sy [take_strip [expr {$y0 + 1.5}] [expr {$unit_top - 1.5}]]
    cut via4 [expr {$x0 + 0.35}] $sy
    reach_spine $bottom_net [expr {$x0 + 0.35}] $sy

    set sy [take_strip [expr {$y0 + 1.5}] [expr {$unit_top - 1.5}]]
    set island [expr {$x0 - 2.5}]
    rect m6 [expr {$island - 1.0}] [expr {$sy - 1.0}] [expr {$x0 + 3.0}] [expr {$sy + 1.0}]
    rect m5 [expr {$island - 0.6}] [expr {$sy - 0.6}] [expr {$island + 0.6}] [expr {$sy + 0.6}]
    rect via5 [expr {$island - 0.32}] [expr {$sy - 0.32}] [expr {$island + 0.32}] [expr {$sy + 0.32}]
    cut via4 $island $sy
    reach_spine $top_net $island $sy
    set extent [expr {$side * $pitch - $plate_gap}]
    return [list $x0 $y0 [expr {$x0 + $extent}] [expr {$y0 + $extent}]]
}

set column_a [expr {$spine_left - 4.0}]
set box_sink [capacitor XCsink $column_a 0.0]
set box_fold [capacitor XCfold $column_a [expr {[lindex $box_sink 3] + $plate_gap}]]
set column_b [expr {[lindex $box_sink 2] + 6.0}]
set box_cf [capacitor XCf $column_b 0.0]
set box_regulation [capacitor XCregulation $column_b [expr {[lindex $box_cf 3] + $plate_gap}]]
set box_target [capacitor XCtarget $column_b [expr {[lindex $box_regulation 3] + $plate_gap}]]
set box_load [capacitor XCload $column_b [expr {[lindex $box_target 3] + $plate_gap}]]

# TARGET RESISTOR
# Magic leaves EXTBlock out of the GDS for rppd, so it is added after the write below.
set resistor_x [expr {$column_a - 7.0}]
box values [grid $resistor_x]um 2um [grid $resistor_x]um 2um
set resistor [dict get $devices XRtarget]
magic::gencell sg13g2::rppd XRtarget w [dict get $resistor w] l [dict get $resistor l] bar 0
select cell XRtarget
move to [grid $resistor_x]um 2um
set resistor_box [select bbox]
lassign [dict get $resistor nets] head_net foot_net bulk_net
# The head goes down to the highest strip and the foot up to the lowest, so their stubs on
# the one column never overlap.
foreach {terminal net from} [list R1 $head_net highest R2 $foot_net lowest B $bulk_net lowest] {
    lassign [find XRtarget/$terminal] tx ty
    set sy [take_strip [lindex $resistor_box 1] [lindex $resistor_box 3] $from]
    if {$terminal eq "B"} {
        stub [expr {$tx - 0.6}] $ty $sy
        set tx [expr {$tx - 0.6}]
    } else {
        # the generator's Metal2 pad is the start, a second via1 there would be malformed
        set y2 [expr {$ty + ($sy > $ty ? 0.5 : -0.5)}]
        rect m2 [expr {$tx - 0.1}] [expr {min($ty, $y2) - 0.145}] [expr {$tx + 0.1}] [expr {max($ty, $y2) + 0.145}]
        cut via2 $tx $y2
        rect m3 [expr {$tx - 0.1}] [expr {min($y2, $sy) - 0.15}] [expr {$tx + 0.1}] [expr {max($y2, $sy) + 0.15}]
        via3 $tx $sy
    }
    reach_spine $net $tx $sy
}

# PINS
foreach net $ports {
    set sx [dict get $spine_x $net]
    pin $net m3 [expr {$sx - 0.15}] -0.15 [expr {$sx + 0.15}] 0.35
}

select top cell
puts "preamp size [box values]"
gds write $output

# EXTBlock over the resistor, its poly and body grown by 0.18 um as Magic's own rule does
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("preamp")
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region()
        for number in (5, 128):
            region += db.Region(cell.begin_shapes_rec(layout.find_layer(number, 0)))
        cell.shapes(block).insert(region.merged().sized(180))
layout.write(sys.argv[1])
} $output
quit -noprompt
