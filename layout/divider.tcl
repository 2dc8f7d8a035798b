source layout/geometry.tcl

# SIZES
# Devices of design/divider.sch as build/xschem/divider.spice gives them: w and l in um.
sizes {
    R1  rppd 1 77.25 1
    R2  rppd 1 77.25 1
    R3  rppd 1 77.25 1
    R4  rppd 1 77.25 1
    R5  rppd 1 77.25 1
    R6  rppd 1 77.25 1
    R7  rppd 1 77.25 1
    R8  rppd 1 77.25 1
    R9  rppd 1 77.25 1
    R10 rppd 1 77.25 1
    R11 rppd 1 77.25 1
    R12 rppd 1 77.25 1
    R13 rppd 1 77.25 1
    R14 rppd 1 77.25 1
    R15 rppd 1 77.25 1
    R16 rppd 1 77.25 1
}

begin divider

# UNIT ROW
# Units from left to right with the nets of their top and bottom ends. The v1 half, the
# v2 half and the two bridge halves each have their centroid in the middle of the row, and
# the right half is the left half mirrored with v1 and v2 exchanged. Every chain keeps its
# even nodes (v1, v1d, vref, v2, v2d, vcd and the bridge midpoints) on top.
set row {
    R1  v1   v1_m
    R11 b1_b b1_c
    R7  v2d  v2_r
    R16 v2d  b2_c
    R6  v2d  v2_m
    R15 b2_b b2_c
    R4  vref v1_r
    R12 vcd  b1_c
    R13 vcd  b2_a
    R8  vref v2_r
    R10 b1_b b1_a
    R2  v1d  v1_m
    R9  v1d  b1_a
    R3  v1d  v1_r
    R14 b2_b b2_a
    R5  v2   v2_m
}

# Track of each net in its channel, counted from the row out. v1d, v2d and vcd share the
# innermost track, so that the two outputs of the divider get mirror-image wiring. v1 and v2
# have one end each and need no track.
set tracks {
    top    {v2d 0 vcd 0 v1d 0 vref 1 b1_b 2 b2_b 3}
    bottom {v1_m 0 b1_c 1 b2_a 1 v2_r 2 b1_a 2 b2_c 3 v1_r 3 v2_m 4}
}

# Ports leave upwards across the ring, each from the column of one of its ends. vcd leaves
# from the gap in the middle of the row.
set exits {v1 0 v2d 3 vref 6 v1d 12 v2 15}
set middle_exit vcd

proc column {position} {
    return [expr {$::row_left + ($position + 2) * $::row_pitch}]
}

proc draw_row {x0 y0} {
    global row tracks exits middle_exit divider extblock
    set units [lmap {name top bottom} $row {set name}]
    if {[lsort -dictionary $units] ne [lsort -dictionary [dict keys $::size]]} {
        error "the row must hold every unit of the divider once"
    }
    set w [size R1 w]
    set l [size R1 l]
    foreach name $units {
        if {[size $name w] != $w || [size $name l] != $l} {
            error "the divider needs equal units"
        }
    }
    set count [llength $units]
    set pitch [expr {$w + 1.0}]
    set cell [generated rppd w $w l $l bar 0 guard 0]
    set pad_half [expr {$w / 2.0 - 0.07}]
    set pad_y [expr {$l / 2.0 + 0.24}]
    set half_height [expr {$l / 2.0 + 0.425}]

    foreach {side table} $tracks {
        set depth($side) [tcl::mathfunc::max {*}[dict values $table]]
    }
    set yc [expr {$y0 + 0.5 + 1.0 + 0.8 * ($depth(bottom) + 1) + $half_height}]
    set ::row_left [expr {$x0 + 3.0}]
    set ::row_pitch $pitch

    # Units, and two dummies at each end
    for {set position -2} {$position < $count + 2} {incr position} {
        place $cell R_$position [column $position] $yc
    }
    set first [expr {[column -2] - $w / 2.0 - 0.2}]
    set last [expr {[column [expr {$count + 1}]] + $w / 2.0 + 0.2}]
    lappend extblock [list $first [expr {$yc - $l / 2.0 - 0.61}] $last [expr {$yc + $l / 2.0 + 0.61}]]

    # Channels
    set track_y(top) [expr {$yc + $half_height + 0.8}]
    set track_y(bottom) [expr {$yc - $half_height - 0.8}]
    set outward(top) 1
    set outward(bottom) -1
    set position 0
    foreach {name top bottom} $row {
        foreach side {top bottom} net [list $top $bottom] {
            dict lappend ends($side) $net $position
        }
        incr position
    }
    foreach side {top bottom} {
        set taken {}
        dict for {net positions} $ends($side) {
            if {[llength $positions] < 2} {
                continue
            }
            set track [dict get $tracks $side $net]
            set y [expr {$track_y($side) + $outward($side) * 0.8 * $track}]
            foreach position $positions {
                stub divider_${side}_$net [column $position] [expr {$yc + $outward($side) * $pad_y}] $y
            }
            set interval [list [tcl::mathfunc::min {*}$positions] [tcl::mathfunc::max {*}$positions]]
            foreach used [dict get [dict merge [dict create $track {}] $taken] $track] {
                if {[lindex $interval 0] <= [lindex $used 1] && [lindex $used 0] <= [lindex $interval 1]} {
                    error "nets overlap on track $track of the $side channel"
                }
            }
            dict lappend taken $track $interval
            set track_of($net) $y
        }
    }

    # Ring, and the dummies tied to it
    set x1 $x0
    set x2 [expr {[column [expr {$count + 1}]] + 3.0}]
    set y1 $y0
    set y2 [expr {$track_y(top) + 0.8 * $depth(top) + 1.0 + 0.5}]
    ring $x1 $y1 $x2 $y2 p
    tie_dummies $x1 $x2 $yc $pad_y [expr {[column -1] + $pad_half}] [expr {[column $count] - $pad_half}]

    # Exits
    set above [expr {$y2 + 1.0}]
    foreach {net position} $exits {
        set x [column $position]
        vwire m2 $x [expr {$yc + $pad_y}] $above 0.2
        set divider(exit,$net) $x
    }
    set x [expr {([column 0] + [column [expr {$count - 1}]]) / 2.0}]
    set y $track_of($middle_exit)
    vwire m2 $x [expr {$y - 0.15}] $above 0.2
    via 2 $x $y 0
    reach divider_top_$middle_exit $x
    set divider(exit,$middle_exit) $x

    set divider(box) [list $x1 $y1 $x2 $y2]
    set divider(above) $above
}

draw_row 0 0
draw_tracks

# PINS
foreach net {v1 v2 vref v1d v2d vcd} {
    pin $net m2 $divider(exit,$net) [expr {$divider(above) - 0.3}]
}
lassign $divider(box) x1 y1
pin avss m1 [expr {$x1 + 2.0}] [expr {$y1 + 0.25}]

finish
quit -noprompt
