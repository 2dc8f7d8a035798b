# Geometry shared by the layout scripts. Each script sets its device table with sizes,
# opens its cell with begin, draws it, and writes it with finish.

# SIZES
# A table of name, model, w and l in um, and ng fingers, as the block's netlist gives them.
proc sizes {table} {
    global size
    set size [dict create]
    foreach {name model w l ng} $table {
        dict set size $name [dict create model $model w $w l $l ng $ng]
    }
}

proc size {name key} {
    return [dict get $::size $name $key]
}

# CELL
# Cells are written afresh in the block's own folder under build/layout, since Magic would
# read old ones of the same name. The GDS goes to build/layout/CELL.gds.
proc begin {cell} {
    global top extblock verticals
    set top $cell
    set extblock {}
    set verticals {}
    set out build/layout/$cell
    file delete -force $out build/layout/$cell.gds
    file mkdir $out
    cd $out
    drc off
    snap internal
    load $cell -silent
}

# GEOMETRY HELPERS
# Every coordinate is in um and is rounded to the 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# One cut between metal level and level + 1, with square pads on both metals.
proc via {level x y {pad 0.4}} {
    if {$level == 5} {
        rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    if {$pad > 0} {
        set half [expr {$pad / 2.0}]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect m[expr {$level + 1}] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x y} {
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# Generated cells, one for each set of parameters.
proc generated {device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$device {*}$args]
        load $::top
    }
    return $made($key)
}

# MOS GEOMETRY
# With a gate contact on one side only, the generator centres the cell on its drawing,
# so the channel sits 0.095 um off the cell's origin, away from the contact.
set contact_shift 0.095

proc mos_cell {model w l nf side} {
    return [generated $model w $w l $l nf $nf topc [expr {$side > 0}] botc [expr {$side < 0}]]
}

proc place_mos {cell name x y side} {
    place $cell $name $x [expr {$y + $side * $::contact_shift}]
}

proc strip_x {x nf l k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc finger_x {x nf l j} {
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

# Centre line of the gate contact pads, on the contact side.
proc pad_y {y w side} {
    return [expr {$y + $side * ($w / 2.0 + 0.22)}]
}

# TRACKS
# A track is an M3 line that the stubs of a row reach. Its span grows with each stub.
proc reach {track x} {
    global span
    if {![info exists span($track)]} {
        set span($track) [list $x $x]
    }
    lassign $span($track) low high
    set span($track) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc draw_tracks {} {
    global span height
    foreach track [array names span] {
        lassign $span($track) low high
        hwire m3 [expr {$low - 0.3}] [expr {$high + 0.3}] $height($track) 0.24
    }
}

# A stub runs on M2 from y1 to a via on the track at y2, and 0.15 um past it.
proc stub {track x y1 y2} {
    set past [expr {$y2 > $y1 ? $y2 + 0.15 : $y2 - 0.15}]
    vwire m2 $x $y1 $past 0.2
    via 2 $x $y2 0
    set ::height($track) $y2
    reach $track $x
}

# GUARD RINGS
# Thick-oxide diffusion by default; thin rings go round the devices outside the
# thick-oxide marker.
proc ring {x1 y1 x2 y2 kind {oxide thick}} {
    set prefix [expr {$oxide eq "thin" ? "" : "hv"}]
    if {$kind eq "p"} {
        set diffusion ${prefix}psd
        set contact ${prefix}psc
    } else {
        set diffusion ${prefix}nsd
        set contact ${prefix}nsc
        rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    }
    foreach layer [list $diffusion m1] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + 0.5}]
        rect $layer $x1 [expr {$y2 - 0.5}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + 0.5}] $y2
        rect $layer [expr {$x2 - 0.5}] $y1 $x2 $y2
    }
    rect $contact [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y1 + 0.33}]
    rect $contact [expr {$x1 + 0.17}] [expr {$y2 - 0.33}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect $contact [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x1 + 0.33}] [expr {$y2 - 0.17}]
    rect $contact [expr {$x2 - 0.33}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

# An M2 jog at x from a lower track up to a higher one, as for a diode's gate and drain.
proc join_tracks {x low_track low high_track high} {
    vwire m2 $x [expr {$low - 0.15}] [expr {$high + 0.15}] 0.2
    via 2 $x $low 0
    via 2 $x $high 0
    reach $low_track $x
    reach $high_track $x
}

# The end dummies of a resistor row: both pads of each run out to the ring on Metal2.
# left and right are the inner ends of the two runs.
proc tie_dummies {x1 x2 yc pad_y left right} {
    foreach side {1 -1} {
        set y [expr {$yc + $side * $pad_y}]
        hwire m2 [expr {$x1 + 0.05}] $left $y 0.37
        via 1 [expr {$x1 + 0.25}] $y
        hwire m2 $right [expr {$x2 - 0.05}] $y 0.37
        via 1 [expr {$x2 - 0.25}] $y
    }
}

# UNIT ROWS
# Each entry is x, then drain, gate and source nets, or x and "dummy". Gate stubs run to
# the tracks on the contact side, drain and source stubs to the tracks on the other side.
# gates and channels map a net to its track name and y.
proc unit_row {cell name w l y side entries gates channels} {
    set strip [expr {$l / 2.0 + 0.19}]
    set inner [expr {$y - $side * ($w / 2.0 - 0.1)}]
    set n 0
    foreach entry $entries {
        lassign $entry x drain gate source
        place_mos $cell $name$n $x $y $side
        incr n
        if {$drain eq "dummy"} {
            rect m1 [expr {$x - $strip - 0.15}] [expr {$y - $side * $w / 2.0}] \
                [expr {$x + $strip + 0.15}] [expr {$y + $side * ($w / 2.0 + 0.4)}]
            continue
        }
        lassign [dict get $gates $gate] track track_y
        stub $track $x [pad_y $y $w $side] $track_y
        lassign [dict get $channels $drain] track track_y
        stub $track [expr {$x - $strip}] $inner $track_y
        lassign [dict get $channels $source] track track_y
        stub $track [expr {$x + $strip}] $inner $track_y
    }
}

# FINGERED DEVICES
# Drains are the even strips and sources the odd ones. M3 buses lie across the device:
# gate over the contact pads, then source, then drain, which keeps the drain's coupling
# to the gate small.
proc fingered {cell name x y w l nf side} {
    global bus
    place_mos $cell $name $x $y $side
    set drain_y [expr {$y - $side * 0.25 * $w}]
    set source_y [expr {$y + $side * 0.25 * $w}]
    set left [expr {[strip_x $x $nf $l 0] - 0.3}]
    set right [expr {[strip_x $x $nf $l $nf] + 0.3}]
    hwire m3 $left $right $drain_y [expr {0.3 * $w}]
    hwire m3 $left $right $source_y [expr {0.3 * $w}]
    for {set k 0} {$k <= $nf} {incr k} {
        via 2 [strip_x $x $nf $l $k] [expr {$k % 2 ? $source_y : $drain_y}] 0
    }
    set half [expr {$l / 2.0 - 0.11}]
    set gate_y [pad_y $y $w $side]
    set gate_left [expr {[finger_x $x $nf $l 0] - $half}]
    set gate_right [expr {[finger_x $x $nf $l [expr {$nf - 1}]] + $half}]
    hwire m3 $gate_left $gate_right $gate_y 0.29
    for {set j 0} {$j < $nf} {incr j} {
        via 2 [finger_x $x $nf $l $j] $gate_y 0
    }
    set bus($name,drain) [list $left $right $drain_y]
    set bus($name,source) [list $left $right $source_y]
    set bus($name,gate) [list $gate_left $gate_right $gate_y]
}

# Finger width, fingers in each drawn section, and sections (at least the number asked for).
proc fingers {name sections} {
    set ng [size $name ng]
    while {$ng % $sections} {
        incr sections
    }
    return [list [expr {[size $name w] / double($ng)}] [expr {$ng / $sections}] $sections]
}

# Matched devices are drawn as equal units, an even number of them, so that rows can
# hold each device in common centroid.
proc unit_split {name} {
    set ng [size $name ng]
    set count [expr {$ng % 2 ? 2 * $ng : $ng}]
    return [list [expr {[size $name w] / double($count)}] $count]
}


# A guard ring round a row of devices, with the devices' source rail run
# out to the ring on metal 3 and stacked down to it.
proc enclose {x0 x_last length y0 w kind device} {
    global bus
    set x2 [expr {$x_last + $length / 2.0 + 2.0}]
    set y1 [expr {$y0 - $w / 2.0 - 1.9}]
    set y2 [expr {$y0 + $w / 2.0 + 2.4}]
    ring $x0 $y1 $x2 $y2 $kind
    lassign $bus($device,source) left - source_y
    hwire m3 [expr {$x0 + 0.05}] $left $source_y [expr {0.3 * $w}]
    stack 1 3 [expr {$x0 + 0.25}] $source_y
    return [list $x0 $y1 $x2 $y2]
}

# MARKER CELLS
# Magic leaves some kit layers out of the GDS that it writes: EXTBlock (111/0) over rppd, and
# DigiSub (60/0), on which the kit's KLayout LVS splits the substrate. The script writes a GDS
# cell of boxes on such a layer, and Magic reads it back as a read-only cell, which it then
# streams out unchanged.
proc gds_record {type data} {
    if {[string length $data] % 2} {
        append data "\0"
    }
    return [binary format SH4 [expr {[string length $data] + 4}] $type]$data
}

proc marker_cell {name layer boxes} {
    global top
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $stamp]
    append data [gds_record 0206 $name]
    append data [gds_record 0305 [binary format H16H16 3e4189374bc6a7ef 3944b82fa09b5a53]]
    append data [gds_record 0502 $stamp]
    append data [gds_record 0606 ${top}_$name]
    foreach box $boxes {
        lassign [lmap value $box {expr {round($value * 200) * 5}}] x1 y1 x2 y2
        append data [gds_record 0800 ""]
        append data [gds_record 0D02 [binary format S $layer]]
        append data [gds_record 0E02 [binary format S 0]]
        append data [gds_record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [gds_record 1100 ""]
    }
    append data [gds_record 0700 ""]
    append data [gds_record 0400 ""]
    set file [open ${top}_$name.gds wb]
    puts -nonewline $file $data
    close $file
    gds readonly true
    gds read ${top}_$name.gds
    load $top
    place ${top}_$name $name 0 0
}

# The thin devices' own substrate: Magic's digisub, with DigiSub over the same box.
proc digital_substrate {x1 y1 x2 y2} {
    rect digisub $x1 $y1 $x2 $y2
    marker_cell digisub 60 [list [list $x1 $y1 $x2 $y2]]
}

# ROUTING
# Between blocks, verticals run on Metal4 and horizontals on Metal3 outside the blocks.
# Every Metal4 vertical is checked against the others, since block sizes move them.
proc vertical {x y1 y2} {
    global verticals
    set low [expr {min($y1, $y2) - 0.2}]
    set high [expr {max($y1, $y2) + 0.2}]
    foreach {other bottom top} $verticals {
        if {abs($x - $other) < 1.0 && $low < $top && $bottom < $high} {
            error "Metal4 verticals at x = $x and $other overlap"
        }
    }
    lappend verticals $x $low $high
    vwire m4 $x $y1 $y2 0.4
}

# The first place at or right of x, in steps, where a vertical from y1 to y2 fits.
proc free_x {x y1 y2} {
    global verticals
    set low [expr {min($y1, $y2) - 0.2}]
    set high [expr {max($y1, $y2) + 0.2}]
    for {set tries 0} {$tries < 40} {incr tries} {
        set clear 1
        foreach {other bottom top} $verticals {
            if {abs($x - $other) < 1.0 && $low < $top && $bottom < $high} {
                set clear 0
            }
        }
        if {$clear} {
            return $x
        }
        set x [expr {$x + 1.2}]
    }
    error "no room for a Metal4 vertical near x = $x"
}

proc riser {x y1 y2} {
    vertical $x $y1 $y2
    via 3 $x $y1
    via 3 $x $y2
}

# OUTPUT
# The EXTBlock boxes that the script gathered in extblock go in as a read-only subcell.
proc finish {} {
    global top extblock
    if {[llength $extblock]} {
        marker_cell extblock 111 $extblock
    }
    select top cell
    writeall force
    gds write ../$top.gds
}
