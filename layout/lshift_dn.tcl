source layout/geometry.tcl

# SIZES
# Devices of design/lshift_dn.sch as build/xschem/lshift_dn.spice gives them: w and l in um, ng fingers.
sizes {
    MP1 sg13_hv_pmos 2   0.45 1
    MN1 sg13_hv_nmos 1   0.45 1
    CX  cap_cmim     2.6 2.6  1
    MP2 sg13_lv_pmos 2   0.13 1
    MN2 sg13_lv_nmos 1   0.13 1
}

begin lshift_dn

# The generator's contacts on a thin-oxide strip stop short of the stubs' ends, so Metal2
# is run from the strip's middle to the end away from the gate contact.
proc strips {x y w l side} {
    set strip [expr {$l / 2.0 + 0.19}]
    foreach end {-1 1} {
        vwire m2 [expr {$x + $end * $strip}] $y [expr {$y - $side * ($w / 2.0 - 0.1)}] 0.2
    }
}

# INVERTER
# The nMOS in its ring below, gate contact up; the pMOS in its well above, gate contact down.
# Both gate stubs meet on one track in the gap between the rings, and each drain and source
# runs out to a track on the far side of its device. Sources are stacked down to the ring on
# the side given.
proc inverter {name nmos pmos x y_n y_p gap input output low high thin side} {
    global rows
    set oxide [expr {$thin ? "thin" : "thick"}]
    set gate [dict create $input [list ${name}_$input $gap]]
    set x1 [expr {$x - 2.0}]
    set x2 [expr {$x + 2.0}]
    set stack_x [expr {$side < 0 ? $x1 + 0.25 : $x2 - 0.25}]

    set w [size $nmos w]
    set l [size $nmos l]
    set channel [dict create $output [list ${name}_${output}_low [expr {$y_n - $w / 2.0 - 0.9}]] \
        $low [list ${name}_$low [expr {$y_n - $w / 2.0 - 1.7}]]]
    unit_row [mos_cell [size $nmos model] $w $l 1 1] ${name}_n $w $l $y_n 1 \
        [list [list $x $output $input $low]] $gate $channel
    strips $x $y_n $w $l 1
    set bottom [expr {$y_n - $w / 2.0 - 2.8}]
    ring $x1 $bottom $x2 [expr {$y_n + $w / 2.0 + 1.6}] p $oxide
    reach ${name}_$low $stack_x
    stack 1 3 $stack_x [lindex [dict get $channel $low] 1]

    set w [size $pmos w]
    set l [size $pmos l]
    set channel [dict create $output [list ${name}_${output}_high [expr {$y_p + $w / 2.0 + 0.9}]] \
        $high [list ${name}_$high [expr {$y_p + $w / 2.0 + 1.7}]]]
    unit_row [mos_cell [size $pmos model] $w $l 1 -1] ${name}_p $w $l $y_p -1 \
        [list [list $x $output $input $high]] $gate $channel
    strips $x $y_p $w $l -1
    set top [expr {$y_p + $w / 2.0 + 2.8}]
    ring $x1 [expr {$y_p - $w / 2.0 - 1.6}] $x2 $top n $oxide
    reach ${name}_$high $stack_x
    stack 1 3 $stack_x [lindex [dict get $channel $high] 1]

    set rows($name) [list $x1 $bottom $x2 $top]
}

# FLOORPLAN
# The thick-oxide inverter on the left, the thin-oxide one 7 um to its right, clear of the
# thick-oxide marker. Rows and the gate gap are shared by both inverters.
set y_n 3.4
set gap 6.2
set y_p 9.6
set x_hv 2.5
set x_lv 9.5
inverter hv MN1 MP1 $x_hv $y_n $y_p $gap in_hv x dvss dvdd 0 -1
inverter lv MN2 MP2 $x_lv $y_n $y_p $gap x out dvss dvdd 1 1
lassign $rows(hv) left bottom
lassign $rows(lv) - - lv_right upper

# The source tracks of the two inverters join, since their rings and wells are apart
reach hv_dvss $x_lv
reach hv_dvdd $x_lv

# x: the thick-oxide drains rise between the inverters, past the thin-oxide gate track
set x_riser [expr {($x_hv + $x_lv) / 2.0}]
riser $x_riser $height(hv_x_low) $height(hv_x_high)
via 3 $x_riser $gap
foreach track {hv_x_low hv_x_high lv_x} {
    reach $track $x_riser
}

# out: the thin-oxide drains rise on the right
set x_out [expr {$lv_right + 0.5}]
riser $x_out $height(lv_out_low) $height(lv_out_high)
reach lv_out_low $x_out
reach lv_out_high $x_out

# CX
# Over the thin-oxide inverter. The top plate reaches x through TopMetal1 and a stack on the x
# riser, the bottom plate dvss through Metal5 and a Metal4 drop to the source track below.
set w [size CX w]
set cap_x [expr {$x_riser + 2.9}]
place [generated cap_cmim w $w l [size CX l]] CX $cap_x $gap
stack 4 6 $x_riser $gap
rect m6 $x_riser [expr {$gap - 0.82}] [expr {$cap_x - $w / 2.0 + 0.5}] [expr {$gap + 0.82}]
set tap [expr {$gap - $w / 2.0 - 1.6}]
rect m5 [expr {$cap_x - 0.5}] [expr {$tap - 0.31}] [expr {$cap_x + 0.5}] [expr {$gap - $w / 2.0 - 0.2}]
via 4 $cap_x $tap
vertical $cap_x $height(lv_dvss) $tap
via 3 $cap_x $height(lv_dvss)
reach lv_dvss $cap_x
set right [expr {$x_out + 1.0}]

# SUBSTRATE
# The whole cell is dvss's substrate. digisub keeps it apart from avss's where the core places
# the cell, since both grounds tap the one p-substrate.
set upper [expr {$upper + 1.0}]
set bottom [expr {$bottom - 1.0}]
digital_substrate [expr {$left - 0.5}] $bottom [expr {$right + 0.5}] $upper

# avdd and avss only pass through, on Metal2 rails along the top and bottom edges.
hwire m2 [expr {$left - 0.5}] [expr {$right + 0.5}] [expr {$upper - 0.4}] 0.6
hwire m2 [expr {$left - 0.5}] [expr {$right + 0.5}] [expr {$bottom + 0.4}] 0.6

# PINS
reach hv_in_hv [expr {$left - 0.5}]
reach lv_out_low [expr {$right + 0.5}]
draw_tracks
pin in_hv m3 [expr {$left - 0.4}] $gap
pin out m3 [expr {$right + 0.4}] $height(lv_out_low)
pin avdd m2 [expr {$left - 0.4}] [expr {$upper - 0.4}]
pin avss m2 [expr {$left - 0.4}] [expr {$bottom + 0.4}]
lassign $rows(hv) x1 y1
pin dvss m1 [expr {$x1 + 0.25}] [expr {$y1 + 1.0}]
lassign $rows(lv) x1 - - y2
pin dvdd m1 [expr {$x1 + 0.25}] [expr {$y2 - 1.0}]

finish
quit -noprompt
