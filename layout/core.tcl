# ventrack core: bias, error amplifier and tracking network side by side, joined
# by a channel of met2 tracks over the first two. Run from the project's root;
# writes build/core.gds.

set here [file dirname [info script]]
foreach script {draw ea bias track} {
    source [file join $here $script.tcl]
}

namespace eval core {
    variable ports {vin vref fb gate vss}
    variable inner {nbias pbias}
    # Track order, from the blocks up. GATE follows FB with the amplifier's
    # gain, so a coupling between their tracks closes a loop around the
    # amplifier that costs phase margin at light load; VSS runs between them.
    variable tracks {vin vref fb vss gate nbias pbias}
    variable gap 6.0
    variable wire 1.0
    variable pitch 2.5
    variable cut 0.6
}

proc core::metal {layer} {
    return [dict get {met2 metal2 met3 metal3 metal2 metal2 metal3 metal3 m2 metal2 m3 metal3} $layer]
}

# A met3 riser at x from y1 to a channel track at y2, with its via2
proc core::rise {x y1 y2} {
    variable wire
    variable cut
    draw::rect metal3 [expr {$x - $wire / 2.0}] $y1 [expr {$x + $wire / 2.0}] [expr {$y2 + $wire / 2.0}]
    draw::via_at 2 $x $y2 $cut
}

proc core::draw {} {
    variable ports
    variable inner
    variable tracks
    variable gap
    variable wire
    variable pitch
    variable cut

    cellname create core
    load core

    # Blocks along the bottom. The tracking network leaves room on its left
    # for the two wires that come down to its landings.
    set bias [draw_bias 0 0]
    set ea [draw_ea [draw::snap [expr {[lindex [dict get $bias bbox] 2] + $gap}]] 0]
    set ea_right [lindex [dict get $ea bbox] 2]
    set track [draw_track [draw::snap [expr {$ea_right + 2 * $gap}]] 0]
    set base [expr {max([lindex [dict get $ea bbox] 3], [lindex [dict get $bias bbox] 3]) + $gap}]

    # one channel track a net
    if {[lsort $tracks] ne [lsort [list {*}$ports {*}$inner]]} {
        error "core: the track order does not hold each port and inner net once"
    }
    set heights [dict create]
    set y $base
    foreach net $tracks {
        dict set heights $net $y
        set y [expr {$y + $pitch}]
    }

    # Each landing on a top edge rises on met3 to its net's track, which runs
    # on met2
    set left 0
    set spans [dict create]
    foreach block [list $bias $ea] {
        dict for {net landing} $block {
            if {$net eq "bbox"} {
                continue
            }
            lassign $landing layer x1 y1 x2 y2
            if {abs($y2 - [lindex [dict get $block bbox] 3]) > 0.01} {
                error "core: the $net landing at $landing is not on its block's top edge"
            }
            set x [expr {($x1 + $x2) / 2.0}]
            if {[metal $layer] eq "metal2"} {
                draw::via_at 2 $x [expr {($y1 + $y2) / 2.0}] $cut
            }
            rise $x [expr {($y1 + $y2) / 2.0}] [dict get $heights $net]
            dict lappend spans $net $x
        }
    }

    # vin and gate come down beside the tracking network to its landings on
    # its left edge
    set x [expr {$ea_right + $gap / 2.0}]
    foreach net {vin gate} {
        lassign [dict get $track $net] layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rise $x $y [dict get $heights $net]
        draw::via_at 2 $x $y $cut
        draw::rect metal2 $x [expr {$y - $wire / 2.0}] [expr {($x1 + $x2) / 2.0}] [expr {$y + $wire / 2.0}]
        if {[metal $layer] eq "metal3"} {
            draw::via_at 2 [expr {($x1 + $x2) / 2.0}] $y $cut
        }
        dict lappend spans $net $x
        set x [expr {$x + $gap / 2.0}]
    }

    foreach net $ports {
        dict lappend spans $net $left
    }
    dict for {net xs} $spans {
        set y [dict get $heights $net]
        draw::rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - $wire / 2.0}] \
            [tcl::mathfunc::max {*}$xs] [expr {$y + $wire / 2.0}]
    }

    # ports at the left edge, in the schematic's order
    set index 1
    foreach net $ports {
        set y [dict get $heights $net]
        draw::rect metal2 $left [expr {$y - $wire / 2.0}] [expr {$left + 2}] [expr {$y + $wire / 2.0}]
        label $net c metal2
        port make $index
        incr index
    }
    foreach net $inner {
        set y [dict get $heights $net]
        set x [tcl::mathfunc::min {*}[dict get $spans $net]]
        draw::rect metal2 $x [expr {$y - $wire / 2.0}] [expr {$x + 1}] [expr {$y + $wire / 2.0}]
        label $net c metal2
    }
    return $heights
}

# alone, the script writes the block; layout/ventrack.tcl sources it to place the core
if {![info exists ::macro]} {
    core::draw
    select top cell
    file mkdir build
    gds write build/core.gds
    quit -noprompt
}
