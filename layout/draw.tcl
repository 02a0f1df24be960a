# Snapped boxes, rectangles and vias for the block scripts

namespace eval draw {}

# 5 nm manufacturing grid
proc draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw::box_at {x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap value $corners {format %.3fum [snap $value]}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

# A via of level 1 (met1 to met2) to 4 (met4 to met5) with its cut over the
# rectangle, both metals grown around it for their enclosure
proc draw::via {level x1 y1 x2 y2} {
    set grow [expr {$level == 4 ? 0.32 : 0.1}]
    foreach metal [list m$level m[expr {$level + 1}]] {
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

# The same with a square cut of the given side, centred on (x, y)
proc draw::via_at {level x y side} {
    set half [expr {$side / 2.0}]
    via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias over one rectangle from met$from up to met$to
proc draw::stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# A via1 or via2 from the kit's own procedure, centred on (x, y), small
# enough for the met2 tracks of the device rows. Below its minimum size the
# kit's procedure only warns and draws nothing, so the size is fixed here.
proc draw::small_via {level x y} {
    set half [dict get {1 0.15 2 0.16} $level]
    box_at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}
