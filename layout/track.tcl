# Tracking network: Rp and Mc beside the GATE trunk, the Cc array on its right

source [file join [file dirname [info script]] draw.tcl]

namespace eval track {
    # sizes, as in xschem/track.sch
    variable Mc_W 20
    variable Mc_L 0.5
    variable Mc_units 4
    variable Rp_W 0.35
    variable Rp_L 200
    variable Rp_units 5
    variable Cc_W 30
    variable Cc_L 30
    variable Cc_units 300
    variable Cc_columns 20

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

proc track::width {r} {
    return [expr {[lindex $r 2] - [lindex $r 0]}]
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
        m4 {metal4 via3 mimcapcontact via4}
        m5 {metal5 via4 mimcap2contact}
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

proc draw_track {x0 y0} {
    namespace upvar track Mc_W Mc_W Mc_L Mc_L Mc_units Mc_units Rp_W Rp_W Rp_L Rp_L \
        Rp_units Rp_units Cc_W Cc_W Cc_L Cc_L Cc_units Cc_units Cc_columns Cc_columns \
        bus bus trunk trunk wire wire landing landing gap gap

    set columns $Cc_columns
    set rows [expr {$Cc_units / $columns}]
    if {$rows * $columns != $Cc_units} {
        error "draw_track: $Cc_units units of Cc do not fill $columns columns"
    }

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

    # GATE: finger contacts joined over the top, up to the GATE wire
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

    # x: bottom of Rp and Mc drain, down to the bus under the array
    set bottom [lindex $ends end 0]
    set bx [track::middle $bottom]
    draw::via 1 [expr {$bx - 0.15}] [expr {[lindex $bottom 1] + 0.2}] [expr {$bx + 0.15}] [expr {[lindex $bottom 3] - 0.2}]
    draw::rect m2 [expr {$bx - 0.25}] [expr {$y0 + 0.5}] [expr {$bx + 0.25}] [lindex $bottom 3]
    draw::stack 2 4 [expr {$bx - 0.2}] [expr {$y0 + 0.6}] [expr {$bx + 0.2}] [expr {$y0 + $bus - 0.6}]
    lassign [lindex $strips end] dx1 dy1 dx2 dy2
    draw::via 1 [expr {$dx1 + 0.1}] [expr {$dy1 + 0.1}] [expr {$dx1 + 0.5}] [expr {$dy2 - 0.1}]
    draw::rect m2 $dx1 [expr {$y0 + 0.5}] [expr {$dx1 + 0.6}] $dy2
    draw::stack 2 4 [expr {$dx1 + 0.05}] [expr {$y0 + 0.6}] [expr {$dx1 + 0.55}] [expr {$y0 + $bus - 0.6}]

    # Cc unit, drawn once to learn its met5 plate (GATE) and its bottom plate
    # pickup strip (x), then repeated at the generator's own 1.2 um spacing.
    # The units are met4-met5 MIMs, since a met4 bottom plate has a third less
    # capacitance to the substrate than a met3 one.
    set array_x [expr {$trunk_x + $trunk + $gap}]
    set array_y [expr {$y0 + $bus + $gap}]
    set unit [track::place sky130_fd_pr__cap_mim_m3_2 track_cc_0 $array_x $array_y \
        [list w $Cc_W l $Cc_L nx 1 ny 1]]
    foreach piece [track::pieces $unit m5] {
        if {[track::width $piece] > $Cc_W / 2.0} {
            set plate [track::shift $piece -$array_x -$array_y]
        } else {
            set contact [track::shift $piece -$array_x -$array_y]
        }
    }
    lassign [track::bbox $unit] ux1 uy1 ux2 uy2
    set pitch_x [expr {$ux2 - $ux1 + 1.2}]
    set pitch_y [expr {$uy2 - $uy1 + 1.2}]
    set array_top [expr {$array_y + $rows * $pitch_y - 1.2}]
    set gate_bus [expr {$array_top + $gap}]
    set right [expr {$array_x + $columns * $pitch_x - 1.2}]

    # buses and the GATE trunk, drawn first so that the via4 cuts stay
    draw::rect m4 [expr {$bx - 0.4}] $y0 $right [expr {$y0 + $bus}]
    draw::rect m4 $trunk_x $gate_y [expr {$trunk_x + $trunk}] [expr {$gate_bus + $bus}]
    draw::rect m4 $trunk_x $gate_bus $right [expr {$gate_bus + $bus}]

    set n 0
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_x + $column * $pitch_x}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$array_y + $row * $pitch_y}]
            if {$n > 0} {
                draw::box_at $x $y $x $y
                getcell [dict get $unit cell]
                identify track_cc_$n
                select cell track_cc_$n
                move to [draw::snap $x]um [draw::snap $y]um
            }
            incr n
        }
        # top plates joined on met5 up to the GATE bus, pickups down to the x bus
        set plate_x [expr {$x + [track::middle $plate]}]
        draw::rect m5 [expr {$plate_x - 2.5}] [expr {$array_y + [lindex $plate 1]}] \
            [expr {$plate_x + 2.5}] [expr {$gate_bus + $bus}]
        draw::via 4 [expr {$plate_x - 1.8}] [expr {$gate_bus + 0.6}] [expr {$plate_x + 1.8}] [expr {$gate_bus + $bus - 0.6}]
        set contact_x [expr {$x + [track::middle $contact]}]
        draw::rect m5 [expr {$x + [lindex $contact 0]}] $y0 \
            [expr {$x + [lindex $contact 2]}] [expr {$array_y + ($rows - 1) * $pitch_y + [lindex $contact 3]}]
        draw::via 4 [expr {$contact_x - 0.6}] [expr {$y0 + 0.6}] [expr {$contact_x + 0.6}] [expr {$y0 + $bus - 0.6}]
    }
    select clear

    # Cc bottom plate, for the benches that probe it
    draw::box_at $array_x $y0 [expr {$array_x + 1}] [expr {$y0 + $bus}]
    label xtrack_x c metal4

    return [dict create \
        bbox [lmap v [list $x0 $y0 $right [expr {$gate_bus + $bus}]] {draw::snap $v}] \
        vin [list met2 {*}[lmap v $vin_landing {draw::snap $v}]] \
        gate [list met3 {*}[lmap v $gate_landing {draw::snap $v}]]]
}
