set output build/layout/bias.gds
units microns
drc off
source layout/draw.tcl

# DEVICES
# The PMOS master halves sit between their copies and the NMOS diode between its copies, with a
# dummy at each end of both rows.
load bias
set unit {w 2 l 2 nf 1}
set rows [list \
    [list \
        [list XMdummy_n0 sg13_lv_nmos $unit {vss vss vss vss}] \
        [list XMn1 sg13_lv_nmos $unit {bp_pre nref vss vss}] \
        [list XMn0 sg13_lv_nmos $unit {nref nref vss vss}] \
        [list XMn2 sg13_lv_nmos {w 2 l 16 nf 1} {bp_fol nref vss vss}] \
        [list XMdummy_n1 sg13_lv_nmos $unit {vss vss vss vss}] \
    ] [list \
        [list XMdummy_p0 sg13_lv_pmos $unit {vdd vdd vdd vdd}] \
        [list XMp1 sg13_lv_pmos $unit {bn_pre ibias vdd vdd}] \
        [list XMm1 sg13_lv_pmos $unit {ibias ibias vdd vdd}] \
        [list XMp2 sg13_lv_pmos $unit {bn_disc ibias vdd vdd}] \
        [list XMm2 sg13_lv_pmos $unit {ibias ibias vdd vdd}] \
        [list XMp3 sg13_lv_pmos $unit {nref ibias vdd vdd}] \
        [list XMdummy_p1 sg13_lv_pmos $unit {vdd vdd vdd vdd}] \
    ]]
set ports {ibias bn_pre bp_pre bn_disc bp_fol vdd vss}
lassign [draw_block $rows $ports] box height spines
lassign $box left bottom right top

# FILTER CAPACITOR
# Two 1.2 pF units beside the rows, bottom plates on ibias and top plates on vdd.
set cap_x [expr {$right + 4.0}]
set cap_y 2.0
box values [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
magic::gencell sg13g2::cap_cmim XCm w 28.3 l 28.3 nx 1 ny 2
select cell XCm
move to [grid $cap_x]um [grid $cap_y]um
lassign [select bbox] cap_left cap_bottom cap_right cap_top

# bottom plate to the ibias spine on a Metal4 strap under the cap. The Metal5 plate starts
# 0.2 um above the cell's box, so the via sits 0.6 um in, clear of the plate's edge (M5.c1)
# and below the MIM.
set strap_y [expr {$cap_bottom + 0.6}]
set ibias_x [dict get $spines ibias]
cut via4 [expr {$cap_left + 2.0}] $strap_y
via3 $ibias_x [expr {$height + 1.0}]
rect m3 [expr {$ibias_x - 0.15}] [expr {$height - 0.2}] [expr {$ibias_x + 0.15}] [expr {$height + 1.15}]
rect m4 [expr {$ibias_x - 0.15}] [expr {$height + 0.85}] [expr {$cap_left + 2.25}] [expr {$height + 1.15}]
rect m4 [expr {$cap_left + 1.75}] [expr {$strap_y - 0.25}] [expr {$cap_left + 2.25}] [expr {$height + 1.15}]

# top plates out to the right, down to Metal4 and along the top to the vdd spine
set tap_x [expr {$cap_right + 3.0}]
set tap_y [expr {($cap_bottom + $cap_top) / 2.0}]
set pitch [expr {($cap_top - $cap_bottom + 0.6) / 2.0}]
foreach k {0 1} {
    set cy [expr {$cap_bottom + ($k + 0.5) * $pitch - 0.3}]
    rect m6 [expr {$cap_right - 4.0}] [expr {$cy - 1.0}] [expr {$tap_x + 1.0}] [expr {$cy + 1.0}]
}
rect m6 [expr {$tap_x - 1.0}] [expr {$cap_bottom + 0.5 * $pitch - 1.3}] [expr {$tap_x + 1.0}] \
    [expr {$cap_bottom + 1.5 * $pitch + 0.7}]
rect m5 [expr {$tap_x - 1.0}] [expr {$tap_y - 1.0}] [expr {$tap_x + 1.0}] [expr {$tap_y + 1.0}]
rect via5 [expr {$tap_x - 0.32}] [expr {$tap_y - 0.32}] [expr {$tap_x + 0.32}] [expr {$tap_y + 0.32}]
cut via4 $tap_x $tap_y
set vdd_x [dict get $spines vdd]
set rail_y [expr {$cap_top + 2.0}]
rect m4 [expr {$tap_x - 0.25}] [expr {$tap_y - 0.25}] [expr {$tap_x + 0.25}] $rail_y
rect m4 [expr {$vdd_x - 0.15}] [expr {$rail_y - 0.25}] [expr {$tap_x + 0.25}] [expr {$rail_y + 0.25}]
rect m3 [expr {$vdd_x - 0.15}] [expr {$height - 0.2}] [expr {$vdd_x + 0.15}] [expr {$rail_y + 0.15}]
via3 $vdd_x $rail_y

# PINS
foreach net $ports {
    set sx [dict get $spines $net]
    pin $net m3 [expr {$sx - 0.15}] 0.0 [expr {$sx + 0.15}] 0.5
}

select top cell
puts "bias size [box values]"
gds write $output
quit -noprompt
