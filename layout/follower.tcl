set output build/layout/follower.gds
units microns
drc off
source layout/draw.tcl

# GEOMETRY
# No MIM may exceed 5625 um2 (MIM.g), so both capacitors are arrays of 57.5 um units.
set cap_size 57.5
set plate [expr {$cap_size + 1.2}] ;# bottom plate, 0.6 um around the MIM
set cap_gap 3.0
set cap_pitch [expr {$plate + $cap_gap}]
set inner 0.8 ;# top plate inside the bottom plate's edge
set pin_bottom -4.0

# The generator stops at 30 um, so its limits are raised to the unit's size.
proc capacitor {name x y} {
    global cap_size
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::cap_cmim $name w $cap_size l $cap_size wmax $cap_size lmax $cap_size
    select cell $name
    move to [grid $x]um [grid $y]um
}

proc pad4 {x y} {
    via3 $x $y
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via4 $x $y
}

# An array of columns x rows units from x0, y0, bottom plates as one Metal5 sheet and top
# plates joined across every gap on TopMetal1.
proc cap_array {name x0 y0 columns rows} {
    global plate cap_pitch cap_gap inner
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            capacitor ${name}_${column}_$row [expr {$x0 + $column * $cap_pitch}] [expr {$y0 + $row * $cap_pitch}]
        }
    }
    rect m5 $x0 $y0 [expr {$x0 + ($columns - 1) * $cap_pitch + $plate}] [expr {$y0 + ($rows - 1) * $cap_pitch + $plate}]
    set reach [expr {$cap_gap / 2.0 + $inner + 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set cx [expr {$x0 + $column * $cap_pitch + $plate / 2.0}]
            set cy [expr {$y0 + $row * $cap_pitch + $plate / 2.0}]
            set gap_x [expr {$cx + $cap_pitch / 2.0}]
            set gap_y [expr {$cy + $cap_pitch / 2.0}]
            if {$column < $columns - 1} {
                rect m6 [expr {$gap_x - $reach}] [expr {$cy - 1.0}] [expr {$gap_x + $reach}] [expr {$cy + 1.0}]
            }
            if {$row < $rows - 1} {
                rect m6 [expr {$cx - 1.0}] [expr {$gap_y - $reach}] [expr {$cx + 1.0}] [expr {$gap_y + $reach}]
            }
        }
    }
}

load follower

# DEVICES
# XMr sits in the middle of the current source row, with eleven XMs units on each side.
set unit {w 10 l 4 nf 1}
set source_row {}
for {set k 1} {$k <= 23} {incr k} {
    if {$k == 12} {
        lappend source_row [list XMr sg13_hv_pmos $unit {bp bp vdd vdd}]
    } else {
        set index [expr {$k < 12 ? $k : $k - 1}]
        lappend source_row [list XMs_$index sg13_hv_pmos $unit {out bp_filt vdd vdd}]
    }
}
set follower_row {}
for {set k 1} {$k <= 12} {incr k} {
    lappend follower_row [list XMf_$k sg13_lv_pmos $unit {vss s out out}]
}
# XMkeep's gate contacts stay apart: strapped on Metal1 at 0.15 um they come within 0.145 um
# of its source and drain contacts (M1.b).
set keeper_row {
    {XMkeep sg13_lv_nmos {w 0.15 l 15 nf 1 guard 0 conn_gates 0} {bp_filt keep_gate bp vss}}
    {XMsettle sg13_lv_nmos {w 1 l 0.5 nf 1} {bp_filt settle bp vss}}
    {XMkeep_ref sg13_lv_nmos {w 10 l 0.5 nf 2} {keep_gate keep_gate bp vss}}
    {XMkeep_bias sg13_hv_pmos {w 0.5 l 12 nf 1} {keep_gate bp vdd vdd}}
}
set block [draw_block [list $follower_row $keeper_row $source_row] {s out bp settle vdd vss}]
lassign $block block_box height spines

# CAPACITORS
# XCbp takes the left column of a 5 x 4 array above the devices, XCo the other sixteen units.
set cap_y [expr {$height + 8.0}]
cap_array XCbp 0 $cap_y 1 4
cap_array XCo $cap_pitch $cap_y 4 4

# FEEDS
# Each net leaves its spine on a Metal4 track above the devices and climbs on Metal3 to its
# plate. Bottom plates are reached through Via4 in their 0.6 um margin, top plates through a
# Metal5 island below the array and a TopMetal1 strap.
set island_y [expr {$cap_y - 2.5}]
set feeds [list \
    vdd 15.0 bottom \
    bp_filt 40.0 top \
    vss [expr {$cap_pitch + 15.0}] bottom \
    out [expr {$cap_pitch + 40.0}] top]
set index 0
foreach {net fx kind} $feeds {
    set track [expr {$height + 1.0 + $index * $track_pitch}]
    incr index
    set sx [extend $spines $net 0 0.0 $track]
    via3 $sx $track
    via3 $fx $track
    rect m4 [expr {$sx - 0.15}] [expr {$track - 0.15}] [expr {$fx + 0.15}] [expr {$track + 0.15}]
    if {$kind eq "bottom"} {
        set vy [expr {$cap_y + 0.3}]
        rect m3 [expr {$fx - 0.15}] $track [expr {$fx + 0.15}] [expr {$vy + 0.15}]
        pad4 $fx $vy
    } else {
        rect m3 [expr {$fx - 0.15}] $track [expr {$fx + 0.15}] $island_y
        pad4 $fx $island_y
        rect m5 [expr {$fx - 1.0}] [expr {$island_y - 1.0}] [expr {$fx + 1.0}] [expr {$island_y + 1.0}]
        rect via5 [expr {$fx - 0.32}] [expr {$island_y - 0.32}] [expr {$fx + 0.32}] [expr {$island_y + 0.32}]
        rect m6 [expr {$fx - 1.0}] [expr {$island_y - 1.0}] [expr {$fx + 1.0}] [expr {$cap_y + 3.0}]
    }
}

# PINS
foreach net {s out bp settle vdd vss} {
    set sx [extend $spines $net 0 $pin_bottom 0.0]
    pin $net m3 [expr {$sx - 0.15}] $pin_bottom [expr {$sx + 0.15}] [expr {$pin_bottom + 0.5}]
}

select top cell
puts "follower size [box values]"
gds write $output
quit -noprompt
