set output build/layout/sampler.gds
units microns
drc off
source layout/draw.tcl

# GEOMETRY
set unit_size 28.8
set unit_half 15.0 ;# bottom plate, 0.6 um beyond the MIM
set unit_pitch 33.0
set edge_via 14.7 ;# bottom plate via, between the MIM edge and the plate edge
set array_size 8

# SWITCHES
load sampler
set switch_rows {
    {
        {XMtn sg13_lv_nmos {w 0.5 l 0.13 nf 1} {track_b track vss vss}}
        {XMbn sg13_lv_nmos {w 1 l 0.13 nf 1} {bypass_b bypass vss vss}}
        {XMpn sg13_lv_nmos {w 0.5 l 0.13 nf 1} {park_b park vss vss}}
        {XMyn sg13_lv_nmos {w 5 l 0.13 nf 2} {pre bypass plate vss}}
        {XMkn sg13_lv_nmos {w 6 l 0.13 nf 1} {r track plate vss}}
        {XMpkn sg13_lv_nmos {w 2 l 0.13 nf 1} {plate park vbase vss}}
        {XMcl sg13_lv_nmos {w 4 l 0.13 nf 1} {s clamp vclamp vss}}
    }
    {
        {XMtp sg13_lv_pmos {w 1 l 0.13 nf 1} {track_b track vdd vdd}}
        {XMbp sg13_lv_pmos {w 2 l 0.13 nf 1} {bypass_b bypass vdd vdd}}
        {XMpp sg13_lv_pmos {w 1 l 0.13 nf 1} {park_b park vdd vdd}}
        {XMyp sg13_lv_pmos {w 5 l 0.13 nf 4} {pre bypass_b plate vdd}}
        {XMkp sg13_lv_pmos {w 6 l 0.13 nf 2} {r track_b plate vdd}}
        {XMpkp sg13_lv_pmos {w 3 l 0.13 nf 1} {plate park_b vbase vdd}}
    }
}
set ports {pre s vbase vclamp track park bypass clamp vdd vss}
lassign [draw_block $switch_rows $ports] switch_box switch_height spines
lassign $switch_box switch_left switch_bottom switch_right

proc spine {net} {
    global spines
    return [dict get $spines $net]
}

# FILTER RESISTOR
# One straight rppd body under the switches. Its own end vias are left out, because the stubs
# bring their own Via1 and the two overlap (V1.a). Magic writes no EXTBlock over it, so the
# block is added as a mask hint, 0.18 um around the poly (Rppd.d). The hint's numbers are
# written with decimals: whole numbers came out as a much larger box.
set resistor_y -7.0
box values 0um 0um 0um 0um
magic::gencell sg13g2::rppd XR1 w 2 l 96.5 bar 0 vias 0
select cell XR1
rotate 90
move to 0um [grid $resistor_y]um
lassign [select bbox] res_left res_bottom res_right res_top
set res_mid [expr {($res_bottom + $res_top) / 2.0}]
select top cell
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" [expr {$res_left + 0.84}] \
    [expr {$res_mid - 1.18}] [expr {$res_right - 0.84}] [expr {$res_mid + 1.18}]]

set pre_y [expr {$res_bottom - 1.0}]
set r_y [expr {$pre_y - $track_pitch}]
set body_y [expr {$r_y - $track_pitch}]
set pin_bottom [expr {$body_y - 1.5}]

lassign [find XR1/R2] tx ty
stub $tx $ty $pre_y
rect m4 [expr {[spine pre] - 0.15}] [expr {$pre_y - 0.15}] [expr {$tx + 0.15}] [expr {$pre_y + 0.15}]
lassign [find XR1/R1] tx ty
stub $tx $ty $r_y
rect m4 [expr {[spine r] - 0.15}] [expr {$r_y - 0.15}] [expr {$tx + 0.15}] [expr {$r_y + 0.15}]
lassign [find XR1/B] tx ty
stub $tx $ty $body_y
rect m4 [expr {[spine vss] - 0.15}] [expr {$body_y - 0.15}] [expr {$tx + 0.15}] [expr {$body_y + 0.15}]
foreach {net y} [list pre $pre_y r $r_y vss $body_y] {
    via3 [spine $net] $y
    extend $spines $net 0.0 $y $switch_height
}

# port pins at the bottom edge
foreach net $ports {
    set sx [extend $spines $net 0.0 $pin_bottom 0.0]
    pin $net m3 [expr {$sx - 0.15}] $pin_bottom [expr {$sx + 0.15}] [expr {$pin_bottom + 0.5}]
}

# DIVIDER ARRAY
# Cc and Cg are 32 units each in a checkerboard, so both share one centroid and the same
# number of edge units. Every top plate is on s. A Cc unit takes its bottom plate down to a
# plate track at its lower edge, a Cg unit to a vss track at its upper edge.
set array_x 0.0
set array_y [expr {$switch_height + 4.0}]
set plate_tracks {}
set ground_tracks {}
for {set row 0} {$row < $array_size} {incr row} {
    set cy [expr {$array_y + $unit_half + $row * $unit_pitch}]
    lappend plate_tracks [expr {$cy - $edge_via}]
    lappend ground_tracks [expr {$cy + $edge_via}]
    for {set column 0} {$column < $array_size} {incr column} {
        set cx [expr {$array_x + $unit_half + $column * $unit_pitch}]
        set id [expr {($row + $column) % 2 ? "XCg" : "XCc"}]_${row}_$column
        box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
        magic::gencell sg13g2::cap_cmim $id w $unit_size l $unit_size
        select cell $id
        move to [grid [expr {$cx - $unit_half}]]um [grid [expr {$cy - $unit_half}]]um
        set via_y [expr {($row + $column) % 2 ? $cy + $edge_via : $cy - $edge_via}]
        cut via4 $cx $via_y
        rect m4 [expr {$cx - 0.25}] [expr {$via_y - 0.25}] [expr {$cx + 0.25}] [expr {$via_y + 0.25}]
    }
}
set array_right [expr {$array_x + $array_size * $unit_pitch - ($unit_pitch - 2 * $unit_half)}]
set array_top [expr {$array_y + $array_size * $unit_pitch}]

# bottom plate tracks to the plate and vss spines
foreach {net tracks} [list plate $plate_tracks vss $ground_tracks] {
    set sx [spine $net]
    foreach ty $tracks {
        rect m4 [expr {$sx - 0.15}] [expr {$ty - 0.15}] [expr {$array_right - $unit_half}] [expr {$ty + 0.15}]
        via3 $sx $ty
    }
    extend $spines $net 0.0 0.0 [expr {[tcl::mathfunc::max {*}$tracks] + 0.15}]
}

# top plates joined on TopMetal1
set strap_inset [expr {$unit_half - 1.0}]
for {set row 0} {$row < $array_size} {incr row} {
    set cy [expr {$array_y + $unit_half + $row * $unit_pitch}]
    for {set column 0} {$column < $array_size} {incr column} {
        set cx [expr {$array_x + $unit_half + $column * $unit_pitch}]
        if {$column < $array_size - 1} {
            rect m6 [expr {$cx + $strap_inset}] [expr {$cy - 1.0}] \
                [expr {$cx + $unit_pitch - $strap_inset}] [expr {$cy + 1.0}]
        }
        if {$row < $array_size - 1} {
            rect m6 [expr {$cx - 1.0}] [expr {$cy + $strap_inset}] \
                [expr {$cx + 1.0}] [expr {$cy + $unit_pitch - $strap_inset}]
        }
    }
}

# s from its spine up to the corner unit
set sx [spine s]
set sy [expr {$array_y + $unit_half}]
extend $spines s 0.0 $switch_height [expr {$sy + 0.15}]
via3 $sx $sy
cut via4 $sx $sy
rect m4 [expr {$sx - 0.25}] [expr {$sy - 0.25}] [expr {$sx + 0.25}] [expr {$sy + 0.25}]
rect m5 [expr {$sx - 1.0}] [expr {$sy - 1.0}] [expr {$sx + 1.0}] [expr {$sy + 1.0}]
rect via5 [expr {$sx - 0.32}] [expr {$sy - 0.32}] [expr {$sx + 0.32}] [expr {$sy + 0.32}]
rect m6 [expr {$sx - 1.0}] [expr {$sy - 1.0}] [expr {$array_x + $unit_half}] [expr {$sy + 1.0}]

select top cell
puts "sampler size [box values]"
gds write $output
quit -noprompt
