# Device rows, tracks and trunks for the ea and bias blocks

source [file join [file dirname [info script]] draw.tcl]

namespace eval rows {
    variable track_width 0.4
    variable track_pitch 0.9
    variable trunk_width 0.5
    variable trunk_pitch 1.0
    variable tap_height 0.6
    variable segment_gap 0.5
    variable pad_size 2.0
    variable pad_pitch 3.0
}

# Geometry

# Horizontal met2 track at y from x1 to x2
proc rows::track {y x1 x2} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    draw::rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

# Generated kit cell for these parameters; the definition is drawn once and
# placed as often as needed. Units are kept, since the generators change them.
proc rows::make {device args} {
    set saved [units]
    units internal
    set name [magic::gencell_makecell sky130::$device {*}$args]
    units {*}$saved
    return $name
}

# Bounding box of the cell, or of one paint type in it, in its own microns
proc rows::measure {cell {layer ""}} {
    set saved [units]
    units internal
    pushstack $cell
    select top cell
    if {$layer ne ""} {
        select area $layer
    }
    set found [select bbox]
    select clear
    popstack
    units {*}$saved
    return [lmap value $found {magic::i2u $value}]
}

# Place the cell so that its own point (0, 0) lands on (x, y)
proc rows::place {cell instance x y} {
    lassign [measure $cell] x1 y1
    draw::box_at [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    getcell $cell
    identify $instance
    select clear
}

proc rows::moved {bbox x y} {
    lassign $bbox x1 y1 x2 y2
    return [list [draw::snap [expr {$x1 + $x}]] [draw::snap [expr {$y1 + $y}]] [draw::snap [expr {$x2 + $x}]] [draw::snap [expr {$y2 + $y}]]]
}

# Devices

# Generated g5v0d10v5 transistor of nf fingers, gate contacts on top only
proc rows::transistor_cell {kind w l nf} {
    return [make sky130_fd_pr__${kind}_g5v0d10v5 w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
}

proc rows::diffusion {kind} {
    return [expr {$kind eq "nfet" ? "mvndiff" : "mvpdiff"}]
}

# Place a transistor cell with its diffusion's lower-left corner at (x, y).
# Returns where its fingers and its source and drain columns are.
proc rows::transistor {cell instance kind l nf x y} {
    lassign [measure $cell [diffusion $kind]] d1 e1 d2 e2
    set dx [expr {$x - $d1}]
    set dy [expr {$y - $e1}]
    place $cell $instance $dx $dy
    set diff [moved [list $d1 $e1 $d2 $e2] $dx $dy]
    set contact [moved [measure $cell polycont] $dx $dy]

    lassign $diff x1 y1 x2 y2
    set space [expr {(($x2 - $x1) - $nf * $l) / ($nf + 1.0)}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [draw::snap [expr {$x1 + $space / 2.0 + $k * ($l + $space)}]]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        set left [expr {$x1 + $space + $k * ($l + $space)}]
        lappend fingers [list [draw::snap $left] [draw::snap [expr {$left + $l}]]]
    }
    set pad [list [expr {[lindex $contact 1] - 0.03}] [expr {[lindex $contact 3] + 0.03}]]
    return [dict create diff $diff columns $columns fingers $fingers pad $pad]
}

# Tap strip with contacts under li and met1; kind is psub or nwell
proc rows::tap {kind x1 y1 x2 y2} {
    if {$kind eq "psub"} {
        set diffusion mvpsd
        set contact mvpsc
    } else {
        set diffusion mvnsd
        set contact mvnsc
    }
    set ym [expr {($y1 + $y2) / 2.0}]
    draw::rect $diffusion $x1 $y1 $x2 $y2
    draw::rect $contact [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    draw::rect locali [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]
    draw::rect mcon [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    draw::rect metal1 [expr {$x1 + 0.14}] [expr {$ym - 0.145}] [expr {$x2 - 0.14}] [expr {$ym + 0.145}]
}

# Rows

# A row of transistors. spec holds kind (nfet or pfet), rail (the net of the
# bodies and dummies), dummies (0 or 1), side (where the channel is: left or
# right) and segments, each a dict of name, w, l, strips (the nets of the nf+1
# source and drain columns, left to right) and gates (the nets of the nf
# fingers). Segments sit side by side on separate diffusion.

# The segments with their dummies and cells, and the row's width
proc rows::mos_plan {spec} {
    variable segment_gap
    set kind [dict get $spec kind]
    set rail [dict get $spec rail]
    set segments [dict get $spec segments]
    if {[dict get $spec dummies]} {
        foreach end {first last} {
            set neighbour [lindex $segments [expr {$end eq "first" ? 0 : "end"}]]
            set dummy [dict create name [dict get $neighbour name]_dummy_$end w [dict get $neighbour w] \
                l [dict get $neighbour l] strips [list $rail $rail] gates dummy]
            if {$end eq "first"} {
                set segments [linsert $segments 0 $dummy]
            } else {
                lappend segments $dummy
            }
        }
    }
    set planned {}
    set width [expr {3.0 - $segment_gap}]
    foreach segment $segments {
        set nf [llength [dict get $segment gates]]
        set cell [transistor_cell $kind [dict get $segment w] [dict get $segment l] $nf]
        lassign [measure $cell [diffusion $kind]] x1 y1 x2 y2
        lappend planned [dict merge $segment [dict create cell $cell nf $nf]]
        set width [expr {$width + $x2 - $x1 + $segment_gap}]
    }
    return [list $planned $width]
}

# The row with its channel-side edge at edge and its bottom at y. Returns its
# box and its links: net, y, and the x nearest the channel where a track ends.
proc rows::mos_row {spec edge y} {
    variable track_pitch
    variable track_width
    variable tap_height
    variable segment_gap
    set kind [dict get $spec kind]
    set rail [dict get $spec rail]
    set side [dict get $spec side]
    set prefix [dict get $spec prefix]
    lassign [mos_plan $spec] segments width
    if {$side eq "right"} {
        set x [expr {$edge - $width}]
        set right $edge
    } else {
        set x $edge
        set right [expr {$edge + $width}]
    }

    # tracks: drains and sources below, gates above
    set low {}
    set high {}
    foreach segment $segments {
        foreach net [dict get $segment strips] {
            if {$net ne $rail && $net ni $low} {lappend low $net}
        }
        foreach net [dict get $segment gates] {
            if {$net ne "dummy" && $net ni $high} {lappend high $net}
        }
    }
    set tap_top [expr {$y + 0.5 + $tap_height}]
    set low_y {}
    for {set k 0} {$k < [llength $low]} {incr k} {
        lappend low_y [lindex $low $k] [expr {$tap_top + 0.6 + $track_width / 2.0 + $k * $track_pitch}]
    }
    set diff_y [expr {$tap_top + 0.6 + [llength $low] * $track_pitch + 0.3}]

    # devices
    set cursor [expr {$x + 1.5}]
    set placed {}
    foreach segment $segments {
        set device [transistor [dict get $segment cell] ${prefix}[dict get $segment name] $kind \
            [dict get $segment l] [dict get $segment nf] $cursor $diff_y]
        lappend placed [dict merge $segment $device]
        set cursor [expr {[lindex [dict get $device diff] 2] + $segment_gap}]
    }

    set pad_top $diff_y
    foreach device $placed {
        set pad_top [expr {max($pad_top, [lindex [dict get $device pad] 1])}]
    }
    set high_y {}
    for {set k 0} {$k < [llength $high]} {incr k} {
        lappend high_y [lindex $high $k] [expr {$pad_top + 0.6 + $track_width / 2.0 + $k * $track_pitch}]
    }
    set top [expr {$pad_top + 0.6 + [llength $high] * $track_pitch}]

    # rail taps, joined to the rail columns; a second one above the gate
    # tracks where the diffusion reaches too far from the first
    set well [expr {$kind eq "nfet" ? "psub" : "nwell"}]
    set tap_y [expr {$tap_top - $tap_height / 2.0}]
    set tap_via [expr {$side eq "right" ? $right - 0.8 : $x + 0.8}]
    set reach [dict create]
    set tapped [list $tap_y]
    set diff_top 0
    foreach device $placed {
        set diff_top [expr {max($diff_top, [lindex [dict get $device diff] 3])}]
    }
    if {$diff_top - $tap_top > 14.0} {
        lappend tapped [expr {$top + 0.3 + $tap_height / 2.0}]
        set top [expr {$top + 0.8 + $tap_height}]
    }
    foreach tap_y $tapped {
        tap $well [expr {$x + 0.5}] [expr {$tap_y - $tap_height / 2.0}] \
            [expr {$right - 0.5}] [expr {$tap_y + $tap_height / 2.0}]
        draw::small_via 1 $tap_via $tap_y
        dict lappend reach $rail [list $tap_y $tap_via]
    }
    set tap_y [lindex $tapped 0]

    foreach device $placed {
        lassign [dict get $device diff] x1 y1 x2 y2
        lassign [dict get $device pad] pad_low pad_high
        set columns [dict get $device columns]
        foreach net [dict get $device strips] column $columns {
            if {$net eq $rail} {
                draw::rect metal1 [expr {$column - 0.115}] $tap_y [expr {$column + 0.115}] [expr {$y1 + 0.1}]
            } else {
                set track [dict get $low_y $net]
                draw::rect metal1 [expr {$column - 0.115}] [expr {$track - 0.2}] [expr {$column + 0.115}] [expr {$y1 + 0.1}]
                draw::small_via 1 $column $track
                dict lappend reach $net [list $track $column]
            }
        }
        if {[dict get $device gates] eq "dummy"} {
            draw::rect metal1 [expr {[lindex $columns 0] - 0.115}] [expr {$y2 - 0.1}] \
                [expr {[lindex $columns 1] + 0.115}] $pad_high
            continue
        }
        set fingers [dict get $device fingers]
        set k 0
        foreach net [dict get $device gates] {
            lassign [lindex $fingers $k] g1 g2
            set center [expr {($g1 + $g2) / 2.0}]
            set track [dict get $high_y $net]
            draw::rect metal1 [expr {$center - 0.15}] $pad_low [expr {$center + 0.15}] [expr {$track + 0.2}]
            draw::small_via 1 $center $track
            dict lappend reach $net [list $track $center]
            incr k
        }
    }

    # tracks across the row
    set links {}
    dict for {net points} $reach {
        foreach track_y [lsort -unique -real [lmap point $points {lindex $point 0}]] {
            set xs {}
            foreach point $points {
                if {[lindex $point 0] == $track_y} {lappend xs [lindex $point 1]}
            }
            set xs [lsort -real $xs]
            if {$net eq $rail && $track_y in $tapped} {
                set near $tap_via
            } else {
                track $track_y [lindex $xs 0] [lindex $xs end]
                set near [expr {$side eq "right" ? [lindex $xs end] : [lindex $xs 0]}]
            }
            lappend links [list $net $track_y $near]
        }
    }

    if {$kind eq "pfet"} {
        draw::rect nwell $x $y $right $top
    }
    return [dict create box [list $x $y $right $top] links $links]
}

# The kit's generator for a res_high_po of width w: 0.35, 0.69, 1.41, 2.85
# or 5.73 um
proc rows::poly_resistor {w} {
    foreach width {0.35 0.69 1.41 2.85 5.73} {
        if {abs($w - $width) < 0.001} {
            return res_high_po_[string map {. p} [format %.2f $width]]
        }
    }
    error "res_high_po cannot be drawn $w um wide"
}

# A string of units series resistors in one generated array, with a dummy
# unit at each end shorted to the rail. units must be even, so that both ends
# of the string come out at the top: ends is the nets of the first and the
# last unit's top contact. Placed and returned as mos_row.
proc rows::resistor_cell {spec} {
    return [make sky130_fd_pr__[dict get $spec model] w [dict get $spec w] \
        l [dict get $spec l] nx [expr {[dict get $spec units] + 2}] m 1 guard 0]
}

proc rows::resistor_row {spec edge y} {
    variable track_pitch
    variable track_width
    variable tap_height
    set w [dict get $spec w]
    set units [dict get $spec units]
    set rail [dict get $spec rail]
    set side [dict get $spec side]
    lassign [dict get $spec ends] first_net last_net
    set cell [resistor_cell $spec]
    set width [width $spec]
    set x [expr {$side eq "right" ? $edge - $width : $edge}]
    set right [expr {$x + $width}]

    set tap_top [expr {$y + 0.5 + $tap_height}]
    set tap_y [expr {$tap_top - $tap_height / 2.0}]
    lassign [measure $cell xpolycontact] c1 d1 c2 d2
    lassign [measure $cell ppolyres] r1 b1 r2 b2
    set dx [expr {$x + 1.5 - $c1}]
    set dy [expr {$tap_top + 1.5 - $d1}]
    place $cell [dict get $spec prefix][dict get $spec name] $dx $dy
    lassign [moved [list $c1 $d1 $c2 $d2] $dx $dy] x1 y1 x2 y2
    lassign [moved [list $r1 $b1 $r2 $b2] $dx $dy] r1 b1 r2 b2
    set pitch [expr {($x2 - $x1 - $w) / ($units + 1.0)}]
    set centers {}
    for {set k 0} {$k < $units + 2} {incr k} {
        lappend centers [draw::snap [expr {$x1 + $w / 2.0 + $k * $pitch}]]
    }
    set low [expr {($y1 + $b1) / 2.0}]
    set high [expr {($b2 + $y2) / 2.0}]

    # series string: joined at the bottom, then at the top, in turn
    for {set k 1} {$k < $units} {incr k} {
        set here [lindex $centers $k]
        set next [lindex $centers [expr {$k + 1}]]
        set level [expr {$k % 2 ? $low : $high}]
        draw::rect metal1 [expr {$here - $w / 2.0}] [expr {$level - 0.3}] \
            [expr {$next + $w / 2.0}] [expr {$level + 0.3}]
    }

    # dummies, shorted and taken down to the tap
    foreach k [list 0 [expr {$units + 1}]] {
        set center [lindex $centers $k]
        draw::rect metal1 [expr {$center - 0.125}] $tap_y [expr {$center + 0.125}] $y2
    }
    tap psub [expr {$x + 0.5}] [expr {$tap_top - $tap_height}] [expr {$right - 0.5}] $tap_top
    set tap_via [expr {$side eq "right" ? $right - 0.8 : $x + 0.8}]
    draw::small_via 1 $tap_via $tap_y

    # ends of the string
    set links [list [list $rail $tap_y $tap_via]]
    set track_y [expr {$y2 + 0.6 + $track_width / 2.0}]
    foreach net [list $first_net $last_net] k [list 1 $units] {
        set center [lindex $centers $k]
        draw::rect metal1 [expr {$center - 0.125}] $high [expr {$center + 0.125}] [expr {$track_y + 0.2}]
        draw::small_via 1 $center $track_y
        track $track_y $center $center
        lappend links [list $net $track_y $center]
        set track_y [expr {$track_y + $track_pitch}]
    }
    set top [expr {$track_y - $track_pitch + 0.6}]
    return [dict create box [list $x $y $right $top] links $links]
}

# Width of a row, margins included
proc rows::width {spec} {
    if {[dict get $spec kind] eq "resistor"} {
        lassign [measure [resistor_cell $spec] xpolycontact] x1 y1 x2 y2
        return [expr {$x2 - $x1 + 3.0}]
    }
    return [lindex [mos_plan $spec] 1]
}

# Columns, channel and ports

# Interdigitated pair on one diffusion: units fingers of each device in the
# order ABBA ABBA..., sources shared. Returns the nets of the columns and the
# device of each finger.
proc rows::interdigitate {drain_a drain_b source units} {
    set order {}
    for {set k 0} {$k < $units} {incr k 2} {
        lappend order a b b a
    }
    set order [lrange $order 0 [expr {2 * $units - 1}]]
    set strips [list [expr {[lindex $order 0] eq "a" ? $drain_a : $drain_b}]]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set device [lindex $order $k]
        set drain [expr {$device eq "a" ? $drain_a : $drain_b}]
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return [list $strips $order]
}

# Mirror pair with one gate net, units fingers of each device spread over
# count rows, every other row with the two devices swapped so that the pair
# is common-centroid in both directions. Returns the row specs.
proc rows::mirror {spec drain_a drain_b source gate units count} {
    set each [expr {$units / $count}]
    if {$each * $count != $units} {
        error "rows::mirror: $units units do not fill $count rows"
    }
    set specs {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2} {
            lassign [interdigitate $drain_b $drain_a $source $each] strips order
        } else {
            lassign [interdigitate $drain_a $drain_b $source $each] strips order
        }
        set segment [dict create name [dict get $spec name]_$k w [dict get $spec w] \
            l [dict get $spec l] strips $strips gates [lrepeat [llength $order] $gate]]
        lappend specs [dict merge $spec [dict create segments [list $segment]]]
    }
    return $specs
}

# Segments of one row of a common-centroid array, from a pattern of device
# letters such as aabaa. devices maps each letter to a dict of name, w, l,
# source, drain and gate. Every run of one letter gets its own diffusion,
# sources first, mirrored right of the middle.
proc rows::pattern {devices pattern tag} {
    set letters [split $pattern ""]
    set count [llength $letters]
    set segments {}
    set start 0
    while {$start < $count} {
        set letter [lindex $letters $start]
        set end $start
        while {$end + 1 < $count && [lindex $letters [expr {$end + 1}]] eq $letter} {
            incr end
        }
        set device [dict get $devices $letter]
        set nf [expr {$end - $start + 1}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [dict get $device [expr {$k % 2 ? "drain" : "source"}]]
        }
        if {$start + $end > $count - 1} {
            set strips [lreverse $strips]
        }
        lappend segments [dict create name [dict get $device name]_${tag}_$start \
            w [dict get $device w] l [dict get $device l] strips $strips \
            gates [lrepeat $nf [dict get $device gate]]]
        set start [expr {$end + 1}]
    }
    return $segments
}

# One row spec for each pattern of an array, on the settings in row
proc rows::array {devices patterns row} {
    set specs {}
    set k 0
    foreach pattern $patterns {
        lappend specs [dict merge $row [dict create segments [pattern $devices $pattern $k]]]
        incr k
    }
    return $specs
}

# Fingers of each letter in an array's patterns
proc rows::tally {patterns} {
    set counts [dict create]
    foreach letter [split [join $patterns ""] ""] {
        dict incr counts $letter
    }
    return $counts
}

# Rows stacked upwards from y, their channel-side edges on edge; a gap is
# left where the well changes
proc rows::column {specs edge y} {
    set placed {}
    set cursor $y
    set previous ""
    foreach spec $specs {
        set well [expr {[dict get $spec kind] eq "pfet" ? "nwell" : "psub"}]
        if {$previous ne "" && $previous ne $well} {
            set cursor [expr {$cursor + 1.5}]
        }
        if {[dict get $spec kind] eq "resistor"} {
            set row [resistor_row $spec $edge $cursor]
        } else {
            set row [mos_row $spec $edge $cursor]
        }
        lappend placed $row
        set cursor [lindex [dict get $row box] 3]
        set previous $well
    }
    return $placed
}

proc rows::extent {placed} {
    set boxes [lmap row $placed {dict get $row box}]
    return [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
}

# Trunk positions from x: the left column's nets, one net that both columns
# share on a single trunk, then the right column's nets. Each row's met2
# tracks run sideways into the channel, from the left column rightwards and
# from the right column leftwards, so two tracks at one height never meet as
# long as every left trunk lies left of every right one. Nets needed on both
# sides get a trunk on each, joined by their port line above the rows.
proc rows::channel {x left shared right} {
    variable trunk_pitch
    set cursor [expr {$x + $trunk_pitch / 2.0}]
    set trunks [dict create left {} right {}]
    foreach net $left {
        dict set trunks left $net [draw::snap $cursor]
        set cursor [expr {$cursor + $trunk_pitch}]
    }
    foreach net $shared {
        dict set trunks left $net [draw::snap $cursor]
        dict set trunks right $net [draw::snap $cursor]
        set cursor [expr {$cursor + $trunk_pitch}]
    }
    foreach net $right {
        dict set trunks right $net [draw::snap $cursor]
        set cursor [expr {$cursor + $trunk_pitch}]
    }
    dict set trunks end [expr {$cursor - $trunk_pitch / 2.0}]
    return $trunks
}

# Tracks run on into the channel to their trunks. spans collects the heights
# each trunk must reach, keyed by its x.
proc rows::reach {placed trunks side spansName} {
    upvar $spansName spans
    foreach row $placed {
        foreach link [dict get $row links] {
            lassign $link net y near
            set x [dict get $trunks $side $net]
            track $y $near $x
            draw::small_via 2 $x $y
            dict lappend spans $x $y
        }
    }
}

proc rows::trunks {spans} {
    variable trunk_width
    set half [expr {$trunk_width / 2.0}]
    dict for {x ys} $spans {
        draw::rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
}

# Port pads along the top edge: one met2 line for each port above the rows,
# through every trunk of that net, up to a met3 pad. pad_xs gives each pad's
# left edge. Returns the landing rectangles and the top edge.
proc rows::ports {ports trunks pad_xs y spansName} {
    upvar $spansName spans
    variable track_pitch
    variable pad_size
    set top [expr {$y + [llength $ports] * $track_pitch + 2.5}]
    set landing [dict create top $top]
    foreach net $ports pad $pad_xs {
        set xs {}
        foreach side {left right} {
            if {[dict exists $trunks $side $net]} {
                lappend xs [dict get $trunks $side $net]
            }
        }
        set middle [expr {$pad + $pad_size / 2.0}]
        set all [lsort -real -unique [concat $xs [list $middle]]]
        track $y [lindex $all 0] [lindex $all end]
        foreach x [lsort -real -unique $xs] {
            draw::small_via 2 $x $y
            dict lappend spans $x $y
        }
        draw::small_via 2 $middle $y
        draw::rect metal3 $pad [expr {$y - 0.3}] [expr {$pad + $pad_size}] $top
        dict set landing $net [list met3 [draw::snap $pad] [draw::snap [expr {$top - $pad_size}]] \
            [draw::snap [expr {$pad + $pad_size}]] [draw::snap $top]]
        set y [expr {$y + $track_pitch}]
    }
    return $landing
}

# Plain label on a trunk, for a net that benches probe
proc rows::label_trunk {text x spans} {
    set ys [dict get $spans $x]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    draw::box_at [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $text c metal3
}
