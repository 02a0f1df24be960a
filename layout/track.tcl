# Tracking network: Rp and Mc beside the GATE trunk, the Cc array on its right

source [file join [file dirname [info script]] draw.tcl]

namespace eval track {
    # sizes, as in xschem/track.sch
    variable Mc_W 20
    variable Mc_L 0.5
    variable Mc_units 3
    variable Rp_W 0.35
    variable Rp_L 150
    variable Rp_units 5

    # Cc: MIM1 plate Cc_W x Cc_L, MIM2 plate Cc_W x Cc2_L on the same
    # footprint, Cc_units of them in Cc_rows rows
    variable Cc_W 30
    variable Cc_L 30
    variable Cc2_L 28.35
    variable Cc_units 215
    variable Cc_rows 10
    variable Cc_space 1.0

    # MIM1 contact strip: clearance to the MIM2 plate (cap2m.8) and inset
    # from the MIM1 plate's edge
    variable strip_clear 0.8
    variable strip_inset 0.1

    # MIM2 contact inset in its plate, and the plate margins: met3 around
    # MIM1 and met4 around MIM2, with the met4 kept inside the met3. The
    # rules ask 0.14 for both margins (capm.3, cap2m.3).
    variable contact_inset 0.5
    variable margin3 0.5
    variable margin4 0.3

    # wiring, um
    variable bus 4.0
    variable trunk 4.0
    variable wire 1.5
    variable landing 3.0
    variable gap 3.0
    variable cells build/cells
}

# Geometry

proc track::union {a b} {
    if {$a eq ""} {
        return $b
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc track::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc track::height {r} {
    return [expr {[lindex $r 3] - [lindex $r 1]}]
}

proc track::middle {r} {
    return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
}

proc track::shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Devices

# A generated device, placed with the lower-left corner of its bounding box at
# (x, y). Its cell is written under build/ so that its shapes can be read back.
proc track::place {device name x y parameters} {
    variable cells
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    set cell [instance list celldef $name]
    file mkdir $cells
    cellname filepath $cell $cells
    writeall force $cell
    set placed [dict create name $name cell $cell shapes [read_shapes $cell] dx 0 dy 0]
    return [put $placed $x $y]
}

proc track::put {device x y} {
    lassign [dict get $device shapes bbox] x1 y1
    select cell [dict get $device name]
    move to [draw::snap $x]um [draw::snap $y]um
    select clear
    dict set device dx [expr {[draw::snap $x] - $x1}]
    dict set device dy [expr {[draw::snap $y] - $y1}]
    return $device
}

proc track::bbox {device} {
    return [shift [dict get $device shapes bbox] [dict get $device dx] [dict get $device dy]]
}

# Every rectangle of a written cell, in um by layer, and their bounding box
proc track::read_shapes {cell} {
    variable cells
    set file [open $cells/$cell.mag]
    set lines [split [read $file] "\n"]
    close $file
    set scale 0.01
    set shapes [dict create]
    set layer ""
    set box ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line - a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line - layer]} {
            continue
        } elseif {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line - x1 y1 x2 y2]} {
            set r [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
            dict lappend shapes $layer $r
            set box [union $box $r]
        }
    }
    dict set shapes bbox $box
    return $shapes
}

# The connected pieces of one metal of a placed device, as bounding boxes,
# left to right. Contacts count as the metal that they carry.
proc track::pieces {device metal} {
    set layers [dict get {
        m1 {metal1 viali via1}
    } $metal]
    set pieces {}
    foreach layer $layers {
        if {[dict exists $device shapes $layer]} {
            lappend pieces {*}[dict get $device shapes $layer]
        }
    }
    set count 0
    while {$count != [llength $pieces]} {
        set count [llength $pieces]
        set merged {}
        foreach r $pieces {
            set rest {}
            foreach m $merged {
                if {[touch $m $r]} {
                    set r [union $m $r]
                } else {
                    lappend rest $m
                }
            }
            set merged [linsert $rest end $r]
        }
        set pieces $merged
    }
    set placed [lmap r $pieces {shift $r [dict get $device dx] [dict get $device dy]}]
    return [lsort -real -index 0 $placed]
}

# The block

# One stacked Cc unit with its MIM1 plate's lower-left corner at (x, y): the
# MIM1 top plate under the MIM2 footprint, and its contact strip above it
proc track::unit {x y} {
    variable Cc_W
    variable Cc_L
    variable Cc2_L
    variable strip_clear
    variable strip_inset
    variable contact_inset
    draw::rect mimcap $x $y [expr {$x + $Cc_W}] [expr {$y + $Cc_L}]
    draw::rect mimcc [expr {$x + 0.3}] [expr {$y + $Cc2_L + $strip_clear}] \
        [expr {$x + $Cc_W - 0.3}] [expr {$y + $Cc_L - $strip_inset}]
    draw::rect mimcap2 $x $y [expr {$x + $Cc_W}] [expr {$y + $Cc2_L}]
    draw::rect mim2cc [expr {$x + $contact_inset}] [expr {$y + $contact_inset}] \
        [expr {$x + $Cc_W - $contact_inset}] [expr {$y + $Cc2_L - $contact_inset}]
}

proc draw_track {x0 y0} {
    namespace upvar track Mc_W Mc_W Mc_L Mc_L Mc_units Mc_units Rp_W Rp_W Rp_L Rp_L \
        Rp_units Rp_units Cc_W Cc_W Cc_L Cc_L Cc2_L Cc2_L Cc_units Cc_units Cc_rows Cc_rows \
        Cc_space Cc_space strip_clear strip_clear strip_inset strip_inset \
        contact_inset contact_inset margin3 margin3 margin4 margin4 \
        bus bus trunk trunk wire wire landing landing gap gap

    # MIM1 contact strip above the MIM2 plate. One row of via3 cuts fits a
    # strip of 0.72 um wherever it falls on the cut grid.
    set strip [expr {$Cc_L - $strip_inset - $Cc2_L - $strip_clear}]
    if {$strip < 0.72} {
        error "draw_track: the MIM1 contact strip is $strip um, under 0.72"
    }
    set rows $Cc_rows
    set columns [expr {($Cc_units + $rows - 1) / $rows}]

    # Rp in series units, an odd count so that its vin end is at the top and
    # its x end at the bottom
    set rp [track::place sky130_fd_pr__res_high_po_0p35 track_rp \
        [expr {$x0 + $landing + $gap}] [expr {$y0 + $bus + $gap}] \
        [list w $Rp_W l [expr {double($Rp_L) / $Rp_units}] nx $Rp_units guard 0]]
    lassign [track::bbox $rp] rx1 ry1 rx2 ry2

    # Mc as fingers of one diffusion, whose inner source/drains are the series
    # nodes, tops level with Rp. Metal on the guard ring's left side ties the
    # well to vin.
    set mc [track::place sky130_fd_pr__pfet_g5v0d10v5 track_mc [expr {$rx2 + $gap}] $ry1 \
        [list w $Mc_W l $Mc_L nf $Mc_units guard 1 botc 0 viagl 100]]
    set mc [track::put $mc [expr {$rx2 + $gap}] [expr {$ry2 - [track::height [track::bbox $mc]]}]]
    lassign [track::bbox $mc] mx1 my1 mx2 my2

    set strips {}
    set fingers {}
    foreach piece [track::pieces $mc m1] {
        if {[track::height $piece] > $Mc_W + 0.5} {
            set guard $piece
        } elseif {[track::height $piece] > $Mc_W - 0.5} {
            lappend strips $piece
        } else {
            lappend fingers $piece
        }
    }
    set ends {}
    foreach {low high} [track::pieces $rp m1] {
        if {[lindex $low 1] > [lindex $high 1]} {
            lassign [list $high $low] low high
        }
        lappend ends [list $low $high]
    }

    set vin_y [expr {max($my2, $ry2) + $gap}]
    set gate_y [expr {$vin_y + $wire + $gap}]
    set trunk_x [expr {$mx2 + $gap}]

    # Rp units joined at alternate ends
    for {set i 0} {$i < [llength $ends] - 1} {incr i} {
        set side [expr {$i % 2}]
        lassign [lindex $ends $i $side] jx1 jy1
        lassign [lindex $ends [expr {$i + 1}] $side] - - kx2 ky2
        draw::rect m1 $jx1 $jy1 $kx2 $ky2
    }

    # vin: top of Rp, Mc source and well tie, out to the landing on the left
    set top [lindex $ends 0 1]
    set tx [track::middle $top]
    draw::via 1 [expr {$tx - 0.15}] [expr {[lindex $top 1] + 0.2}] [expr {$tx + 0.15}] [expr {[lindex $top 3] - 0.2}]
    draw::rect m2 [expr {$tx - 0.25}] [lindex $top 1] [expr {$tx + 0.25}] [expr {$vin_y + $wire}]
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    set gx1 [lindex $guard 0]
    draw::rect m1 $gx1 $sy1 $sx2 $sy2
    draw::via 1 [expr {$gx1 + 0.1}] [expr {$sy1 + 0.1}] [expr {$sx2 - 0.1}] [expr {$sy2 - 0.1}]
    draw::rect m2 $gx1 $sy1 $sx2 [expr {$vin_y + $wire}]
    draw::rect m2 $x0 $vin_y $sx2 [expr {$vin_y + $wire}]
    set vin_landing [list $x0 [expr {$vin_y + $wire - $landing}] [expr {$x0 + $landing}] [expr {$vin_y + $wire}]]
    draw::rect m2 {*}$vin_landing

    # GATE: finger contacts joined over the top, up to the GATE wire, and on
    # met4 into the middle plate of the array
    lassign [lindex $fingers 0] fx1 fy1
    lassign [lindex $fingers end] - - fx2 fy2
    draw::rect m1 $fx1 $fy1 $fx2 $fy2
    set fx [expr {($fx1 + $fx2) / 2.0}]
    draw::rect m1 [expr {$fx - 0.3}] $fy1 [expr {$fx + 0.3}] [expr {$gate_y + $wire}]
    draw::stack 1 3 [expr {$fx - 0.2}] [expr {$gate_y + 0.2}] [expr {$fx + 0.2}] [expr {$gate_y + $wire - 0.2}]
    draw::rect m3 $x0 $gate_y [expr {$trunk_x + $trunk}] [expr {$gate_y + $wire}]
    draw::stack 3 4 [expr {$trunk_x + 0.3}] [expr {$gate_y + 0.2}] [expr {$trunk_x + $trunk - 0.3}] [expr {$gate_y + $wire - 0.2}]
    set gate_landing [list $x0 $gate_y [expr {$x0 + $landing}] [expr {$gate_y + $landing}]]
    draw::rect m3 {*}$gate_landing

    # x: bottom of Rp and Mc drain, down to the met3 bus under the array
    set bottom [lindex $ends end 0]
    set bx [track::middle $bottom]
    draw::via 1 [expr {$bx - 0.15}] [expr {[lindex $bottom 1] + 0.2}] [expr {$bx + 0.15}] [expr {[lindex $bottom 3] - 0.2}]
    draw::rect m2 [expr {$bx - 0.25}] [expr {$y0 + 0.5}] [expr {$bx + 0.25}] [lindex $bottom 3]
    draw::stack 2 3 [expr {$bx - 0.2}] [expr {$y0 + 0.6}] [expr {$bx + 0.2}] [expr {$y0 + $bus - 0.6}]
    lassign [lindex $strips end] dx1 dy1 dx2 dy2
    draw::via 1 [expr {$dx1 + 0.1}] [expr {$dy1 + 0.1}] [expr {$dx1 + 0.5}] [expr {$dy2 - 0.1}]
    draw::rect m2 $dx1 [expr {$y0 + 0.5}] [expr {$dx1 + 0.6}] $dy2
    draw::stack 2 3 [expr {$dx1 + 0.05}] [expr {$y0 + 0.6}] [expr {$dx1 + 0.55}] [expr {$y0 + $bus - 0.6}]

    # Cc array, filled column by column from the bottom left
    set array_x [expr {$trunk_x + $trunk + $gap}]
    set array_y [expr {$y0 + $bus + $gap}]
    set pitch_x [expr {$Cc_W + $Cc_space}]
    set pitch_y [expr {$Cc_L + $Cc_space}]
    draw::rect m3 [expr {$bx - 0.4}] $y0 $array_x [expr {$y0 + $bus}]
    draw::rect m4 $trunk_x $gate_y [expr {$array_x - $margin4}] [expr {$gate_y + $wire}]

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_x + $column * $pitch_x}]
        set count [expr {min($rows, $Cc_units - $column * $rows)}]
        set column_top [expr {$array_y + $count * $pitch_y - $Cc_space}]
        set last [expr {$column == $columns - 1}]

        # Plates: x on met3 from the bus up, GATE on met4 inside it so that
        # the substrate never sees GATE. Both run on to the next column.
        # A short last column's met3 reaches the foot of the row above it,
        # to cover the corner that its top unit makes with its neighbour's.
        set edge [expr {$last ? $x + $Cc_W + $margin3 : $x + $pitch_x - $margin3}]
        set plate_top [expr {$column_top + $margin3 + ($count < $rows ? $Cc_space : 0)}]
        draw::rect m3 [expr {$x - $margin3}] $y0 $edge $plate_top
        set edge [expr {$last ? $x + $Cc_W + $margin4 : $x + $pitch_x - $margin4}]
        draw::rect m4 [expr {$x - $margin4}] [expr {$array_y - $margin4}] $edge [expr {$column_top + $margin4}]

        # MIM2 top plates joined on met5 down to the bus, and through to met3.
        # The strap overlaps the MIM2 contacts by 0.12 um and no more, so that
        # the columns keep met5's 1.6 um spacing.
        set strap [expr {$contact_inset - 0.12}]
        draw::rect m5 [expr {$x + $strap}] [expr {$y0 + 0.5}] [expr {$x + $Cc_W - $strap}] \
            [expr {$column_top - $Cc_L + $Cc2_L - $strap}]
        draw::stack 3 5 [expr {$x + 3.0}] [expr {$y0 + 0.8}] [expr {$x + $Cc_W - 3.0}] [expr {$y0 + $bus - 0.8}]

        for {set row 0} {$row < $count} {incr row} {
            track::unit $x [expr {$array_y + $row * $pitch_y}]
        }
    }
    set right [expr {$array_x + ($columns - 1) * $pitch_x + $Cc_W + $margin3}]
    set top [expr {$array_y + $rows * $pitch_y - $Cc_space + $margin3}]

    # Cc outer plates, for the benches that probe them
    draw::box_at [expr {$array_x - 2.0}] [expr {$y0 + 1.0}] [expr {$array_x - 1.0}] [expr {$y0 + $bus - 1.0}]
    label xtrack_x c metal3

    return [dict create \
        bbox [lmap v [list $x0 $y0 $right $top] {draw::snap $v}] \
        vin [list met2 {*}[lmap v $vin_landing {draw::snap $v}]] \
        gate [list met3 {*}[lmap v $gate_landing {draw::snap $v}]]]
}
