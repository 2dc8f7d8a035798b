source layout/geometry.tcl

# SIZES
# Devices of design/lshift_up.sch as build/xschem/lshift_up.spice gives them: w and l in um, ng fingers.
sizes {
    MN0 sg13_lv_nmos 0.5 0.13 1
    MP0 sg13_lv_pmos 1   0.13 1
    MN1 sg13_hv_nmos 10  0.45 2
    MN2 sg13_hv_nmos 10  0.45 2
    MP1 sg13_hv_pmos 0.5 2    1
    MP2 sg13_hv_pmos 0.5 2    1
    MN3 sg13_hv_nmos 2   0.45 1
    MP3 sg13_hv_pmos 6   0.45 1
    MN4 sg13_hv_nmos 2   0.45 1
    MP4 sg13_hv_pmos 6   0.45 1
}

begin lshift_up

# UNITS
# A device cut into count units, each with its channel-side edge on edge, so that a row of
# different widths shares its channel tracks. The generator's contacts on a narrow strip stop
# short of the stubs' ends, so Metal2 is run from each strip's middle to that end.
# With lifted set, the cell's gate has no via: on a 0.5 um thin-oxide device the generator's
# gate via lands 0.12 um from the strips' Metal2 (M2.b), so it is drawn 0.3 um further out.
proc device_units {name count xs edge side nets gates channels {lifted 0}} {
    set w [expr {[size $name w] / double($count)}]
    set l [size $name l]
    set y [expr {$edge + $side * $w / 2.0}]
    set strip [expr {$l / 2.0 + 0.19}]
    if {$lifted} {
        set cell [generated [size $name model] w $w l $l nf 1 topc [expr {$side > 0}] botc [expr {$side < 0}] viagate 0]
    } else {
        set cell [mos_cell [size $name model] $w $l 1 $side]
    }
    set n 0
    foreach x $xs {
        unit_row $cell ${name}_${n}_ $w $l $y $side [list [list $x {*}$nets]] $gates $channels
        foreach end {-1 1} {
            vwire m2 [expr {$x + $end * $strip}] $y [expr {$y - $side * ($w / 2.0 - 0.1)}] 0.2
        }
        if {$lifted} {
            set pad [pad_y $y $w $side]
            rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$pad + $side * 0.45}]
            via 1 $x [expr {$pad + $side * 0.3}] 0
        }
        incr n
    }
}

# ROWS
# nMOS along the bottom with their gate contacts up, pMOS along the top with theirs down. Gate
# tracks lie in the gap between the two, drain and source tracks beyond the devices.
set bottom_edge 5.2
set top_edge 17.8
set gates {}
foreach net {pd_b pd_lv x1 x2} k {0 1 2 3} {
    dict set gates $net [list gate_$net [expr {$bottom_edge + 5.8 + 0.8 * $k}]]
}
set lower {}
set upper {}
foreach net {x1 x2 pd_hv_b pd_hv avss} k {0 1 2 3 4} {
    dict set lower $net [list low_$net [expr {$bottom_edge - 0.9 - 0.8 * $k}]]
}
foreach net {x1 x2 pd_hv_b pd_hv avdd} k {0 1 2 3 4} {
    dict set upper $net [list high_$net [expr {$top_edge + 0.9 + 0.8 * $k}]]
}

# INPUT INVERTER
# Thin oxide on dvdd, in rings of its own at the left. Its channel tracks take the places of
# x1 and x2 on its own side of the gap.
set x_lv 2.5
set lv_lower [dict create pd_lv [list lv_low_pd_lv [lindex [dict get $lower x1] 1]] \
    dvss [list lv_dvss [lindex [dict get $lower x2] 1]]]
set lv_upper [dict create pd_lv [list lv_high_pd_lv [lindex [dict get $upper x1] 1]] \
    dvdd [list lv_dvdd [lindex [dict get $upper x2] 1]]]
device_units MN0 1 $x_lv $bottom_edge 1 {pd_lv pd_b dvss} $gates $lv_lower 1
device_units MP0 1 $x_lv $top_edge -1 {pd_lv pd_b dvdd} $gates $lv_upper
set lv_left [expr {$x_lv - 2.0}]
set lv_right [expr {$x_lv + 2.0}]
ring $lv_left [expr {$bottom_edge - 2.8}] $lv_right [expr {$bottom_edge + 2.1}] p thin
ring $lv_left [expr {$top_edge - 2.6}] $lv_right [expr {$top_edge + 2.8}] n thin
set x [expr {$lv_left + 0.25}]
reach lv_dvss $x
stack 1 3 $x $height(lv_dvss)
reach lv_dvdd $x
stack 1 3 $x $height(lv_dvdd)

# SHIFTER AND OUTPUT INVERTERS
# Thick oxide on avdd, 3.5 um right of the thin-oxide rings, one unit a finger. MP1 and MP2
# stand between the two units of MN1 and of MN2, so that no two gate stubs of different nets
# share a column. Each output inverter has its nMOS and pMOS units in the same columns, on one
# gate net.
set hv_left [expr {$lv_right + 3.5}]
set first_slot [expr {$hv_left + 2.3}]
set pitch 2.05
proc slot {k} {
    return [expr {$::first_slot + $k * $::pitch}]
}
device_units MN1 2 [list [slot 0] [slot 1]] $bottom_edge 1 {x1 pd_b avss} $gates $lower
device_units MN2 2 [list [slot 2] [slot 3]] $bottom_edge 1 {x2 pd_lv avss} $gates $lower
device_units MN3 2 [list [slot 4] [slot 5]] $bottom_edge 1 {pd_hv_b x1 avss} $gates $lower
device_units MN4 2 [list [slot 6] [slot 7]] $bottom_edge 1 {pd_hv x2 avss} $gates $lower
device_units MP1 1 [slot 0.5] $top_edge -1 {x1 x2 avdd} $gates $upper
device_units MP2 1 [slot 2.5] $top_edge -1 {x2 x1 avdd} $gates $upper
device_units MP3 2 [list [slot 4] [slot 5]] $top_edge -1 {pd_hv_b x1 avdd} $gates $upper
device_units MP4 2 [list [slot 6] [slot 7]] $top_edge -1 {pd_hv x2 avdd} $gates $upper

set hv_right [expr {[slot 7] + 2.3}]
ring $hv_left [expr {$bottom_edge - 5.2}] $hv_right [expr {$bottom_edge + 6.6}] p
ring $hv_left [expr {$top_edge - 4.6}] $hv_right [expr {$top_edge + 5.2}] n
set x [expr {$hv_left + 0.25}]
reach low_avss $x
stack 1 3 $x $height(low_avss)
reach high_avdd $x
stack 1 3 $x $height(high_avdd)

# RISERS
# pd_lv in the gap between the two oxides, the latch nodes and outputs over the thick-oxide
# rows, between the columns of their own devices.
set x [expr {($lv_right + $hv_left) / 2.0}]
riser $x $height(lv_low_pd_lv) $height(lv_high_pd_lv)
via 3 $x $height(gate_pd_lv)
foreach track {lv_low_pd_lv lv_high_pd_lv gate_pd_lv} {
    reach $track $x
}
foreach net {x1 x2 pd_hv_b pd_hv} k {1.5 3.5 5.5 7.5} {
    set x [slot $k]
    riser $x $height(low_$net) $height(high_$net)
    reach low_$net $x
    reach high_$net $x
    if {[info exists height(gate_$net)]} {
        via 3 $x $height(gate_$net)
        reach gate_$net $x
    }
}
set right $hv_right

# SUBSTRATE
# avss and dvss both tap the one p-substrate. digisub over the thin-oxide rings gives dvss its
# own substrate node, split from avss's halfway across the gap.
set bottom [expr {$bottom_edge - 5.2}]
set upper_edge [expr {$top_edge + 5.2}]
digital_substrate [expr {$lv_left - 0.5}] $bottom [expr {($lv_right + $hv_left) / 2.0}] $upper_edge

# PINS
reach gate_pd_b [expr {$lv_left - 0.5}]
reach high_pd_hv_b $right
reach high_pd_hv $right
draw_tracks
pin pd_b m3 [expr {$lv_left - 0.5}] $height(gate_pd_b)
pin pd_hv_b m3 [expr {$right - 0.1}] $height(high_pd_hv_b)
pin pd_hv m3 [expr {$right - 0.1}] $height(high_pd_hv)
pin dvss m1 [expr {$lv_left + 0.25}] [expr {$bottom_edge - 2.0}]
pin dvdd m1 [expr {$lv_left + 0.25}] [expr {$top_edge + 2.0}]
pin avss m1 [expr {$hv_right - 0.25}] [expr {$bottom + 1.0}]
pin avdd m1 [expr {$hv_right - 0.25}] [expr {$upper_edge - 1.0}]

finish
quit -noprompt
