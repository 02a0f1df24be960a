# Bias layout: beta multiplier on res_high_po with its start-up

source [file join [file dirname [info script]] rows.tcl]

# Device sizes, as in xschem/bias.sch (W and L in um)
namespace eval bias {
    # PMOS mirror, interdigitated, Mp_units fingers each over Mp_rows rows
    variable Mp1_W 40
    variable Mp1_L 16
    variable Mp2_W 40
    variable Mp2_L 16
    variable Mp_units 10
    variable Mp_rows 2
    # NMOS pair, fingers of Mn1 (a) in the middle column of Mn2's (b)
    variable Mn1_W 20
    variable Mn1_L 16
    variable Mn1_nf 4
    variable Mn2_W 160
    variable Mn2_L 16
    variable Mn2_nf 32
    variable Mn_array {bbbbabbbb bbbbabbbb bbbbabbbb bbbbabbbb}
    # Rs in a few long units, since every unit adds its contact heads
    variable Rs_W 1.41
    variable Rs_L 124
    variable Rs_units 4
    # start-up
    variable Ms1_W 0.5
    variable Ms1_L 20
    variable Ms2_W 10
    variable Ms2_L 1
    variable Ms3_W 2
    variable Ms3_L 2
}

proc draw_bias {x0 y0} {
    foreach size [info vars ::bias::*] {
        upvar #0 $size [namespace tail $size]
    }

    set x0 [draw::snap $x0]
    set y0 [draw::snap $y0]

    if {$Mp1_W != $Mp2_W || $Mp1_L != $Mp2_L || $Mn1_L != $Mn2_L
        || double($Mn1_W) / $Mn1_nf != double($Mn2_W) / $Mn2_nf} {
        error "draw_bias: mirror sizes do not fit the arrangement"
    }
    set counts [rows::tally $Mn_array]
    if {[dict get $counts a] != $Mn1_nf || [dict get $counts b] != $Mn2_nf} {
        error "draw_bias: the pair array does not hold $Mn1_nf and $Mn2_nf fingers"
    }

    # Mirrors, left of the channel

    set devices [dict create \
        a [dict create name Mn1 w [expr {double($Mn1_W) / $Mn1_nf}] l $Mn1_L source vss drain nbias gate nbias] \
        b [dict create name Mn2 w [expr {double($Mn2_W) / $Mn2_nf}] l $Mn2_L source rs drain pbias gate nbias]]
    set pair [rows::array $devices $Mn_array \
        [dict create kind nfet rail vss dummies 1 side right prefix bias_]]

    set mirror [dict create kind pfet rail vin dummies 1 side right prefix bias_ \
        name Mp1Mp2 w [expr {double($Mp1_W) / $Mp_units}] l $Mp1_L]
    set mirror [rows::mirror $mirror pbias nbias vin pbias $Mp_units $Mp_rows]

    # Rs and the start-up, right of the channel

    set resistor [dict create kind resistor model [rows::poly_resistor $Rs_W] name Rs w $Rs_W \
        l [expr {double($Rs_L) / $Rs_units}] units $Rs_units ends {rs vss} \
        rail vss side left prefix bias_]

    set start [list \
        [dict create name Ms2 w $Ms2_W l $Ms2_L strips {vss su} gates {nbias}] \
        [dict create name Ms3 w $Ms3_W l $Ms3_L strips {vss pbias} gates {su}]]

    set trickle [dict create name Ms1 w $Ms1_W l $Ms1_L strips {vin su} gates {vss}]

    set left [list {*}$pair {*}$mirror]
    set right [list $resistor \
        [dict create kind nfet rail vss dummies 1 side left prefix bias_ segments $start] \
        [dict create kind pfet rail vin dummies 0 side left prefix bias_ segments [list $trickle]]]

    # Placement and channel

    set left_width [tcl::mathfunc::max {*}[lmap spec $left {rows::width $spec}]]
    set channel_x [expr {$x0 + 1.0 + $left_width + 0.5}]
    set left_rows [rows::column $left [expr {$channel_x - 0.5}] [expr {$y0 + 1.0}]]
    set trunks [rows::channel $channel_x {nbias pbias vin vss} {rs} {su pbias nbias vin vss}]
    set channel_end [dict get $trunks end]
    set right_rows [rows::column $right [expr {$channel_end + 0.5}] [expr {$y0 + 1.0}]]

    set spans [dict create]
    rows::reach $left_rows $trunks left spans
    rows::reach $right_rows $trunks right spans

    # Ports along the top edge, over the left rows

    set ports {vin nbias pbias vss}
    set pad_xs {}
    for {set k 0} {$k < [llength $ports]} {incr k} {
        lappend pad_xs [expr {$x0 + 1.0 + $k * $rows::pad_pitch}]
    }
    set band [expr {max([lindex [rows::extent $left_rows] 3], [lindex [rows::extent $right_rows] 3]) + 1.0}]
    set landing [rows::ports $ports $trunks $pad_xs $band spans]
    rows::trunks $spans

    rows::label_trunk xbias_su [dict get $trunks right su] $spans

    set right_edge [expr {[lindex [rows::extent $right_rows] 2] + 1.0}]
    set top [dict get $landing top]
    dict unset landing top
    return [dict merge [dict create bbox [list $x0 $y0 [draw::snap $right_edge] [draw::snap $top]]] $landing]
}
