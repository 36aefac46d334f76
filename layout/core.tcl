set output build/layout/core.gds
units microns
drc off
source layout/draw.tcl

# GEOMETRY
set unit_size 8.445
set unit_pitch 12.7 ;# 3 um between bottom plates leaves 4.6 um between top plates

# PUMP DRIVER
load ludex_driver
set driver_rows {
    {
        {XM1 sg13_lv_nmos {w 0.5 l 0.13 nf 1} {drive_bar drive vss vss}}
        {XM2 sg13_lv_pmos {w 1 l 0.13 nf 1} {drive_bar drive vdd vdd}}
    }
    {
        {XM3 sg13_hv_nmos {w 1 l 0.45 nf 2} {shift_bar drive vss vss}}
        {XM4 sg13_hv_nmos {w 1 l 0.45 nf 2} {shift drive_bar vss vss}}
        {XM7 sg13_hv_nmos {w 0.5 l 0.45 nf 1} {gate_p shift vss vss}}
        {XM20 sg13_hv_nmos {w 1 l 0.45 nf 1} {bottom shift_bar vpl vss}}
    }
    {
        {XM5 sg13_hv_pmos {w 0.5 l 0.8 nf 1} {shift_bar shift vph vph}}
        {XM6 sg13_hv_pmos {w 0.5 l 0.8 nf 1} {shift shift_bar vph vph}}
        {XM8 sg13_hv_pmos {w 2 l 0.4 nf 1} {gate_p shift vph vph}}
        {XM19 sg13_hv_pmos {w 1.5 l 0.4 nf 2} {bottom gate_p vph vph}}
    }
}
set driver [draw_block $driver_rows {drive bottom vph vpl vdd vss}]
lassign $driver driver_box driver_height driver_spines
lassign $driver_box driver_left driver_bottom driver_right
set driver_width [expr {$driver_right - $driver_left}]

# DISCRIMINATOR
# The electron comparator, the output NAND and the polarity and trim inverters. The input pair
# and the trim DAC are split into unit devices and interleaved. LVS merges the parallel units
# back into the schematic's devices. The nets that the hole comparator shares are ports, whose
# spines stop at their highest channel. The second stage and the NAND sit at the left ends of
# the top two rows, next to the spines, which keeps stage2 short: its wiring sets the delay.
load ludex_discriminator
set unit_dac {w 1.5 l 2 nf 1}
set unit_cascode {w 0.5 l 2 nf 1}
set unit_pair {w 2 l 2 nf 1}
set shared {pre vthr trim0 trim1 trim2 trim0_n trim1_n trim2_n holes holes_n bn stage2_hb}
set discriminator_rows [list \
    {
        {XMtail sg13_lv_nmos {w 2 l 2 nf 18} {tail bn_e vss vss}}
    } {
        {XMbias sg13_lv_nmos {w 2 l 2 nf 9} {bn_e bn_e vss vss}}
        {XMsteer sg13_lv_nmos {w 1 l 0.3 nf 1} {bn holes_n bn_e vss}}
        {XMpark sg13_lv_nmos {w 0.3 l 0.3 nf 1 guard 0} {bn_e holes vss vss}}
        {XMinv0_n sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0} {trim0_n trim0 vss vss}}
        {XMinv1_n sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0} {trim1_n trim1 vss vss}}
        {XMinv2_n sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0} {trim2_n trim2 vss vss}}
        {XMpol_n sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0} {holes_n holes vss vss}}
    } [list \
        [list XMpre_a sg13_lv_nmos $unit_pair {mirror pre tail vss}] \
        [list XMthr_a sg13_lv_nmos $unit_pair {stage1 vthr tail vss}] \
        [list XMpre_b sg13_lv_nmos $unit_pair {mirror pre tail vss}] \
        [list XMthr_b sg13_lv_nmos $unit_pair {stage1 vthr tail vss}] \
        [list XMpre_c sg13_lv_nmos $unit_pair {mirror pre tail vss}] \
        [list XMthr_c sg13_lv_nmos $unit_pair {stage1 vthr tail vss}] \
    ] [list \
        [list XMdac2_a sg13_lv_nmos $unit_dac {unit2 bn_e vss vss}] \
        [list XMdac1_a sg13_lv_nmos $unit_dac {unit1 bn_e vss vss}] \
        [list XMdac2_b sg13_lv_nmos $unit_dac {unit2 bn_e vss vss}] \
        [list XMdac0 sg13_lv_nmos $unit_dac {unit0 bn_e vss vss}] \
        [list XMfixed sg13_lv_nmos $unit_dac {unit_fixed bn_e vss vss}] \
        [list XMdac2_c sg13_lv_nmos $unit_dac {unit2 bn_e vss vss}] \
        [list XMdac1_b sg13_lv_nmos $unit_dac {unit1 bn_e vss vss}] \
        [list XMdac2_d sg13_lv_nmos $unit_dac {unit2 bn_e vss vss}] \
    ] [list \
        [list XMcascode2_a sg13_lv_nmos $unit_cascode {bit2 vthr unit2 vss}] \
        [list XMcascode1_a sg13_lv_nmos $unit_cascode {bit1 vthr unit1 vss}] \
        [list XMcascode2_b sg13_lv_nmos $unit_cascode {bit2 vthr unit2 vss}] \
        [list XMcascode0 sg13_lv_nmos $unit_cascode {bit0 vthr unit0 vss}] \
        [list XMcascode_fixed sg13_lv_nmos $unit_cascode {mirror vthr unit_fixed vss}] \
        [list XMcascode2_c sg13_lv_nmos $unit_cascode {bit2 vthr unit2 vss}] \
        [list XMcascode1_b sg13_lv_nmos $unit_cascode {bit1 vthr unit1 vss}] \
        [list XMcascode2_d sg13_lv_nmos $unit_cascode {bit2 vthr unit2 vss}] \
    ] {
        {XMsink sg13_lv_nmos {w 1.2 l 2 nf 2} {stage2 bn_e vss vss}}
        {XMnand_n sg13_lv_nmos {w 0.5 l 0.13 nf 1} {comp stage2 nand vss}}
        {XMnand_nh sg13_lv_nmos {w 0.5 l 0.13 nf 1} {nand stage2_hb vss vss}}
        {XMset0 sg13_lv_nmos {w 0.5 l 0.3 nf 1} {stage1 trim0 bit0 vss}}
        {XMclear0 sg13_lv_nmos {w 0.5 l 0.3 nf 1} {mirror trim0_n bit0 vss}}
        {XMset1 sg13_lv_nmos {w 0.5 l 0.3 nf 1} {stage1 trim1 bit1 vss}}
        {XMclear1 sg13_lv_nmos {w 0.5 l 0.3 nf 1} {mirror trim1_n bit1 vss}}
        {XMset2 sg13_lv_nmos {w 0.5 l 0.3 nf 1} {stage1 trim2 bit2 vss}}
        {XMclear2 sg13_lv_nmos {w 0.5 l 0.3 nf 1} {mirror trim2_n bit2 vss}}
    } {
        {XMgain sg13_lv_pmos {w 0.75 l 0.5 nf 1} {stage2 stage1 vdd vdd}}
        {XMpark2 sg13_lv_pmos {w 0.5 l 0.13 nf 1} {stage2 holes_n vdd vdd}}
        {XMnand_p sg13_lv_pmos {w 1 l 0.13 nf 1} {comp stage2 vdd vdd}}
        {XMnand_ph sg13_lv_pmos {w 1 l 0.13 nf 1} {comp stage2_hb vdd vdd}}
        {XMdiode sg13_lv_pmos {w 3 l 1 nf 4} {mirror mirror vdd vdd}}
        {XMload sg13_lv_pmos {w 3 l 1 nf 4} {stage1 mirror vdd vdd}}
        {XMinv0_p sg13_lv_pmos {w 0.5 l 0.13 nf 1} {trim0_n trim0 vdd vdd}}
        {XMinv1_p sg13_lv_pmos {w 0.5 l 0.13 nf 1} {trim1_n trim1 vdd vdd}}
        {XMinv2_p sg13_lv_pmos {w 0.5 l 0.13 nf 1} {trim2_n trim2 vdd vdd}}
        {XMpol_p sg13_lv_pmos {w 0.5 l 0.13 nf 1} {holes_n holes vdd vdd}}
    }]
set discriminator [draw_block $discriminator_rows [concat $shared {comp vdd vss}] {ports_up 0}]
lassign $discriminator disc_box disc_height disc_spines
lassign $disc_box disc_left disc_bottom disc_right

# HOLE COMPARATOR
# The PMOS image of the electron comparator with its bias fold, drawn beside it. The pair and the
# trim DAC are interleaved units as in the electron comparator, and the second stage sits at the
# left ends of the bottom two rows.
load ludex_holes
set unit_dac_h {w 0.9 l 2 nf 1}
set unit_cascode_h {w 0.9 l 1 nf 1}
set unit_pair_h {w 2 l 1 nf 2}
set switch_h {w 0.5 l 0.3 nf 1}
set holes_rows [list \
    {
        {XMsource_h sg13_lv_pmos {w 1 l 2 nf 1} {stage2_h pbias vdd vdd}}
        {XMinv_h_p sg13_lv_pmos {w 0.5 l 0.13 nf 1} {stage2_hb stage2_h vdd vdd}}
        {XMpark_p sg13_lv_pmos {w 0.5 l 0.3 nf 1} {pbias holes vdd vdd}}
        {XMpbias sg13_lv_pmos {w 2 l 2 nf 3} {pbias pbias vdd vdd}}
        {XMtail_h sg13_lv_pmos {w 2 l 2 nf 12} {tail_h pbias vdd vdd}}
    } {
        {XMgain_h sg13_lv_nmos {w 0.3 l 0.6 nf 1 guard 0} {stage2_h stage1_h vss vss}}
        {XMpark2_h sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0} {stage2_h holes_n vss vss}}
        {XMinv_h_n sg13_lv_nmos {w 1 l 0.13 nf 1} {stage2_hb stage2_h vss vss}}
        {XMload_h sg13_lv_nmos {w 2 l 2 nf 4} {stage1_h mirror_h vss vss}}
        {XMdiode_h sg13_lv_nmos {w 2 l 2 nf 4} {mirror_h mirror_h vss vss}}
        {XMbias_h sg13_lv_nmos {w 2 l 2 nf 2} {bn_h bn_h vss vss}}
        {XMfold sg13_lv_nmos {w 2 l 2 nf 1} {pbias bn_h vss vss}}
        {XMsteer_h sg13_lv_nmos {w 1 l 0.3 nf 1} {bn holes bn_h vss}}
        {XMpark_h sg13_lv_nmos {w 0.3 l 0.3 nf 1 guard 0} {bn_h holes_n vss vss}}
    } [list \
        [list XMpre_h_a sg13_lv_pmos $unit_pair_h {mirror_h pre tail_h vdd}] \
        [list XMthr_h_a sg13_lv_pmos $unit_pair_h {stage1_h vthr tail_h vdd}] \
        [list XMpre_h_b sg13_lv_pmos $unit_pair_h {mirror_h pre tail_h vdd}] \
        [list XMthr_h_b sg13_lv_pmos $unit_pair_h {stage1_h vthr tail_h vdd}] \
        [list XMpre_h_c sg13_lv_pmos $unit_pair_h {mirror_h pre tail_h vdd}] \
        [list XMthr_h_c sg13_lv_pmos $unit_pair_h {stage1_h vthr tail_h vdd}] \
    ] [list \
        [list XMdac_h2_a sg13_lv_pmos $unit_dac_h {unit_h2 pbias vdd vdd}] \
        [list XMdac_h1_a sg13_lv_pmos $unit_dac_h {unit_h1 pbias vdd vdd}] \
        [list XMdac_h2_b sg13_lv_pmos $unit_dac_h {unit_h2 pbias vdd vdd}] \
        [list XMdac_h0 sg13_lv_pmos $unit_dac_h {unit_h0 pbias vdd vdd}] \
        [list XMdac_h2_c sg13_lv_pmos $unit_dac_h {unit_h2 pbias vdd vdd}] \
        [list XMdac_h1_b sg13_lv_pmos $unit_dac_h {unit_h1 pbias vdd vdd}] \
        [list XMdac_h2_d sg13_lv_pmos $unit_dac_h {unit_h2 pbias vdd vdd}] \
    ] [list \
        [list XMcascode_h2_a sg13_lv_pmos $unit_cascode_h {bit_h2 vthr unit_h2 vdd}] \
        [list XMcascode_h1_a sg13_lv_pmos $unit_cascode_h {bit_h1 vthr unit_h1 vdd}] \
        [list XMcascode_h2_b sg13_lv_pmos $unit_cascode_h {bit_h2 vthr unit_h2 vdd}] \
        [list XMcascode_h0 sg13_lv_pmos $unit_cascode_h {bit_h0 vthr unit_h0 vdd}] \
        [list XMcascode_h2_c sg13_lv_pmos $unit_cascode_h {bit_h2 vthr unit_h2 vdd}] \
        [list XMcascode_h1_b sg13_lv_pmos $unit_cascode_h {bit_h1 vthr unit_h1 vdd}] \
        [list XMcascode_h2_d sg13_lv_pmos $unit_cascode_h {bit_h2 vthr unit_h2 vdd}] \
    ] [list \
        [list XMset_h0 sg13_lv_pmos $switch_h {stage1_h trim0_n bit_h0 vdd}] \
        [list XMclear_h0 sg13_lv_pmos $switch_h {mirror_h trim0 bit_h0 vdd}] \
        [list XMset_h1 sg13_lv_pmos $switch_h {stage1_h trim1_n bit_h1 vdd}] \
        [list XMclear_h1 sg13_lv_pmos $switch_h {mirror_h trim1 bit_h1 vdd}] \
        [list XMset_h2 sg13_lv_pmos $switch_h {stage1_h trim2_n bit_h2 vdd}] \
        [list XMclear_h2 sg13_lv_pmos $switch_h {mirror_h trim2 bit_h2 vdd}] \
    ]]
set holes [draw_block $holes_rows [concat $shared {vdd vss}] {ports_up 0}]
lassign $holes holes_box holes_height holes_spines
lassign $holes_box holes_left holes_bottom holes_right

# CORE
load core
set pin_bottom -17.0 ;# under the supply buses and the tracks of the nets that the comparators share
set buses {vss -2.0 vdd -3.0 vph -4.0 vpl -5.0}

# drivers in a row, origin of each at its own x
set driver_origin {}
for {set k 0} {$k < 7} {incr k} {
    set origin [expr {$k * ($driver_width + 1.0) - $driver_left}]
    place ludex_driver driver$k [expr {$origin + $driver_left}] $driver_bottom
    lappend driver_origin $origin
}
set pump_right [expr {7 * ($driver_width + 1.0)}]

# discriminator to the right, then the hole comparator
set disc_origin [expr {$pump_right + 4.0 - $disc_left}]
place ludex_discriminator discriminator [expr {$disc_origin + $disc_left}] $disc_bottom
set holes_origin [expr {$disc_origin + $disc_right + 2.0 - $holes_left}]
place ludex_holes holes [expr {$holes_origin + $holes_left}] $holes_bottom
set core_right [expr {$holes_origin + $holes_right + 2.0}]

# supply buses under the blocks
set bus_x0 -6.0
foreach {net by} $buses {
    set xs {}
    for {set k 0} {$k < 7} {incr k} {
        set sx [extend $driver_spines $net [lindex $driver_origin $k] $by 0.0]
        via3 $sx $by
        lappend xs $sx
    }
    if {$net in {vdd vss}} {
        foreach {spines origin} [list $disc_spines $disc_origin $holes_spines $holes_origin] {
            set sx [extend $spines $net $origin $by 0.0]
            via3 $sx $by
            lappend xs $sx
        }
    }
    rect m4 $bus_x0 [expr {$by - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$by + 0.25}]
    pin $net m4 $bus_x0 [expr {$by - 0.25}] [expr {$bus_x0 + 1.0}] [expr {$by + 0.25}]
}

# signal pins at the bottom edge
for {set k 0} {$k < 7} {incr k} {
    set sx [extend $driver_spines drive [lindex $driver_origin $k] $pin_bottom 0.0]
    pin p$k m3 [expr {$sx - 0.15}] $pin_bottom [expr {$sx + 0.15}] [expr {$pin_bottom + 0.5}]
}
foreach net {pre vthr trim0 trim1 trim2 holes comp bn} {
    set sx [extend $disc_spines $net $disc_origin $pin_bottom 0.0]
    pin $net m3 [expr {$sx - 0.15}] $pin_bottom [expr {$sx + 0.15}] [expr {$pin_bottom + 0.5}]
}

# nets shared by the two comparators, one Metal4 track each under the supply buses
set track_y -6.0
foreach net $shared {
    set xs {}
    foreach {spines origin} [list $disc_spines $disc_origin $holes_spines $holes_origin] {
        set sx [extend $spines $net $origin $track_y 0.0]
        via3 $sx $track_y
        lappend xs $sx
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track_y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track_y + 0.15}]
    set track_y [expr {$track_y - $track_pitch}]
}

# PUMP ARRAY
# Rows 1 and 2 of columns 1 to 7 hold the quanta, every other unit is a dummy. Quantum k has
# its units at (2, k + 1) and (1, 7 - k), symmetric about the array centre.
set channel_y [expr {$driver_height + 1.5}]
set array_y [expr {$channel_y + 7 * $track_pitch + 1.5 + 4.845}]
set array_x [expr {($pump_right - 8 * $unit_pitch) / 2.0}]
set half 4.845
set bottom_links {}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 9} {incr column} {
        set cx [expr {$array_x + $column * $unit_pitch}]
        set cy [expr {$array_y + $row * $unit_pitch}]
        set id unit_${row}_$column
        box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
        magic::gencell sg13g2::cap_cmim $id w $unit_size l $unit_size
        select cell $id
        move to [grid [expr {$cx - $half}]]um [grid [expr {$cy - $half}]]um
        set active [expr {$row in {1 2} && $column >= 1 && $column <= 7}]
        if {!$active} continue
        if {$row == 2} {
            set quantum [expr {$column - 1}]
            set lx [expr {$cx - 2.0}]
        } else {
            set quantum [expr {7 - $column}]
            set lx [expr {$cx + 2.0}]
        }
        lappend bottom_links $quantum $lx [expr {$cy - 4.45}]
    }
}

# top plates on TopMetal1
set gap_mid [expr {$unit_pitch / 2.0}]
for {set row 1} {$row <= 2} {incr row} {
    set cy [expr {$array_y + $row * $unit_pitch}]
    for {set column 1} {$column < 7} {incr column} {
        set cx [expr {$array_x + $column * $unit_pitch}]
        rect m6 [expr {$cx + 3.0}] [expr {$cy - 1.0}] [expr {$cx + $unit_pitch - 3.0}] [expr {$cy + 1.0}]
    }
}
for {set column 1} {$column <= 7} {incr column} {
    set cx [expr {$array_x + $column * $unit_pitch}]
    set cy [expr {$array_y + $unit_pitch}]
    rect m6 [expr {$cx - 1.0}] [expr {$cy + 3.0}] [expr {$cx + 1.0}] [expr {$cy + $unit_pitch - 3.0}]
}
set in_x [expr {$array_x + 4 * $unit_pitch}]
set in_y [expr {$array_y + 2 * $unit_pitch}]
pin in m6 [expr {$in_x - 1.0}] [expr {$in_y - 1.0}] [expr {$in_x + 1.0}] [expr {$in_y + 1.0}]

# dummy ring, both plates on vss
set ring {}
for {set column 0} {$column < 9} {incr column} {lappend ring [list 0 $column]}
for {set row 1} {$row < 4} {incr row} {lappend ring [list $row 8]}
for {set column 7} {$column >= 0} {incr column -1} {lappend ring [list 3 $column]}
for {set row 2} {$row >= 1} {incr row -1} {lappend ring [list $row 0]}
set previous [lindex $ring end]
foreach cell $ring {
    lassign $previous r0 c0
    lassign $cell r1 c1
    set x0 [expr {$array_x + $c0 * $unit_pitch}]
    set y0 [expr {$array_y + $r0 * $unit_pitch}]
    set x1 [expr {$array_x + $c1 * $unit_pitch}]
    set y1 [expr {$array_y + $r1 * $unit_pitch}]
    set mx [expr {($x0 + $x1) / 2.0}]
    set my [expr {($y0 + $y1) / 2.0}]
    if {$r0 == $r1} {
        rect m5 [expr {min($x0, $x1) + 4.0}] [expr {$my - 1.0}] [expr {max($x0, $x1) - 4.0}] [expr {$my + 1.0}]
        rect m6 [expr {min($x0, $x1) + 3.0}] [expr {$my - 1.0}] [expr {max($x0, $x1) - 3.0}] [expr {$my + 1.0}]
    } else {
        rect m5 [expr {$mx - 1.0}] [expr {min($y0, $y1) + 4.0}] [expr {$mx + 1.0}] [expr {max($y0, $y1) - 4.0}]
        rect m6 [expr {$mx - 1.0}] [expr {min($y0, $y1) + 3.0}] [expr {$mx + 1.0}] [expr {max($y0, $y1) - 3.0}]
    }
    rect via5 [expr {$mx - 0.32}] [expr {$my - 0.32}] [expr {$mx + 0.32}] [expr {$my + 0.32}]
    set previous $cell
}

# dummy ring to the vss bus, down the left side
set tie_x [expr {-4.0}]
set tie_y [expr {$array_y - 4.45}]
cut via4 $array_x $tie_y
rect m4 [expr {$tie_x - 0.25}] [expr {$tie_y - 0.25}] [expr {$array_x + 0.25}] [expr {$tie_y + 0.25}]
via3 $tie_x $tie_y
rect m3 [expr {$tie_x - 0.15}] -2.15 [expr {$tie_x + 0.15}] $tie_y
via3 $tie_x -2.0

# bottom plates to their drivers through a channel of one track per quantum
for {set k 0} {$k < 7} {incr k} {
    set track [expr {$channel_y + $k * $track_pitch}]
    set sx [extend $driver_spines bottom [lindex $driver_origin $k] $driver_height $track]
    via3 $sx $track
    set xs [list $sx]
    foreach {quantum lx ly} $bottom_links {
        if {$quantum != $k} continue
        cut via4 $lx $ly
        rect m4 [expr {$lx - 0.25}] [expr {$ly - 0.25}] [expr {$lx + 0.25}] [expr {$ly + 0.25}]
        cut via3 $lx $ly
        rect m3 [expr {$lx - 0.15}] $track [expr {$lx + 0.15}] [expr {$ly + 0.15}]
        via3 $lx $track
        lappend xs $lx
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track + 0.15}]
}

select top cell
puts "core size [box values]"
gds write $output
quit -noprompt
