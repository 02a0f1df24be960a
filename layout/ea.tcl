# Error amplifier layout: stage 1, stage 2 and the GATE slew assist

source [file join [file dirname [info script]] rows.tcl]

# Device sizes, as in xschem/ea.sch (W and L in um)
namespace eval ea {
    # input pair, a cross-quad of four units each
    variable M1_W 60
    variable M1_L 2
    variable M2_W 60
    variable M2_L 2
    # stage 1 mirror, interdigitated, M3_units fingers each over M3_rows rows
    variable M3_W 20
    variable M3_L 4
    variable M4_W 20
    variable M4_L 4
    variable M3_units 4
    variable M3_rows 1
    # tail, M5_units units of the nbias mirror, interdigitated in two halves over M5_rows rows
    variable M5_W 20
    variable M5_L 16
    variable M5_nf 4
    variable M5_units 4
    variable M5_rows 8
    # stage 1 load and its replica bias
    variable Rl_W 0.35
    variable Rl_L 416
    variable Rl_units 20
    variable M8_W 1.66
    variable M8_L 1
    variable M9_W 16
    variable M9_L 16
    variable M9_nf 4
    # stage 2
    variable M6_W 5.3
    variable M6_L 1
    variable M6_nf 2
    variable M7_W 56
    variable M7_L 16
    variable M7_nf 14
    # slew assist; M11 is drawn as M11_W / M10_W fingers of M10's width
    variable M10_W 5
    variable M10_L 2
    variable M11_W 15
    variable M11_L 2
    variable M12_W 20
    variable M12_L 16
    variable M12_nf 4
    variable M13_W 12
    variable M13_L 16
    variable M13_nf 3
    variable M15_W 10
    variable M15_L 1
    variable M15_count 4
    # the pbias fingers of M7 (a), M9 (b) and M13 (c), common-centroid
    variable pbias_array {aaa bab aca aca aca bab aaa}
}

proc draw_ea {x0 y0} {
    foreach size [info vars ::ea::*] {
        upvar #0 $size [namespace tail $size]
    }

    set x0 [draw::snap $x0]
    set y0 [draw::snap $y0]

    if {$M1_W != $M2_W || $M1_L != $M2_L || $M3_W != $M4_W || $M3_L != $M4_L || $M10_L != $M11_L} {
        error "draw_ea: matched devices differ in size"
    }
    if {$M5_units % 2} {
        error "draw_ea: the tail's units do not split into two halves"
    }

    # Stage 1 with M6, M8 and Rl, left of the channel. OUT1 never leaves this
    # column, and its trunk is the one next to the rows.

    # cross-quad: M1 (A) and M2 (B) as ABBA over BAAB
    set pair_w [expr {$M1_W / 4.0}]
    lassign [rows::interdigitate dio out1 tail 2] strips order
    set gates [lmap device $order {expr {$device eq "a" ? "vref" : "fb"}}]
    set quad_low [dict create name M1M2_low w $pair_w l $M1_L strips $strips gates $gates]
    lassign [rows::interdigitate out1 dio tail 2] strips order
    set gates [lmap device $order {expr {$device eq "a" ? "fb" : "vref"}}]
    set quad_high [dict create name M1M2_high w $pair_w l $M1_L strips $strips gates $gates]

    set tail [dict create kind nfet rail vss dummies 1 side right prefix ea_ \
        name M5 w [expr {double($M5_W) / $M5_nf}] l $M5_L]
    set tail [rows::mirror $tail tail tail vss nbias [expr {$M5_units * $M5_nf / 2}] $M5_rows]

    set mirror [dict create kind pfet rail vin dummies 1 side right prefix ea_ \
        name M3M4 w [expr {double($M3_W) / $M3_units}] l $M3_L]
    set mirror [rows::mirror $mirror dio out1 vin dio $M3_units $M3_rows]

    set load [dict create kind resistor model [rows::poly_resistor $Rl_W] name Rl w $Rl_W \
        l [expr {double($Rl_L) / $Rl_units}] units $Rl_units ends {vr out1} \
        rail vss side right prefix ea_]

    set m6_strips [list vss]
    for {set k 0} {$k < $M6_nf} {incr k} {
        lappend m6_strips [expr {$k % 2 ? "vss" : "gate"}]
    }
    set m6 [dict create name M6 w [expr {double($M6_W) / $M6_nf}] l $M6_L \
        strips $m6_strips gates [lrepeat $M6_nf out1]]
    set m8 [dict create name M8 w $M8_W l $M8_L strips {vr vss} gates {vr}]

    set left [list $load \
        [dict create kind nfet rail vss dummies 1 side right prefix ea_ segments [list $m8 $m6]] \
        {*}$mirror \
        [dict create kind nfet rail vss dummies 1 side right prefix ea_ segments [list $quad_high]] \
        [dict create kind nfet rail vss dummies 1 side right prefix ea_ segments [list $quad_low]] \
        {*}$tail]

    # M7, M9 and the assist, right of the channel

    set m11_units [expr {round(double($M11_W) / $M10_W)}]
    if {abs($m11_units * $M10_W - $M11_W) > 1e-6} {
        error "draw_ea: M11 is not a whole number of M10 fingers"
    }
    set pair_strips {ua ut}
    for {set k 0} {$k < $m11_units} {incr k} {
        lappend pair_strips [expr {$k % 2 ? "ut" : "vin"}]
    }
    set m10m11 [dict create name M10M11 w $M10_W l $M10_L strips $pair_strips \
        gates [concat fb [lrepeat $m11_units vref]]]
    set m12_strips [list vss]
    for {set k 0} {$k < $M12_nf} {incr k} {
        lappend m12_strips [expr {$k % 2 ? "vss" : "ut"}]
    }
    set m12 [dict create name M12 w [expr {double($M12_W) / $M12_nf}] l $M12_L \
        strips $m12_strips gates [lrepeat $M12_nf nbias]]

    set counts [rows::tally $pbias_array]
    foreach letter {a b c} nf [list $M7_nf $M9_nf $M13_nf] {
        if {![dict exists $counts $letter] || [dict get $counts $letter] != $nf} {
            error "draw_ea: the pbias array does not hold $nf fingers of $letter"
        }
    }
    set devices [dict create \
        a [dict create name M7 w [expr {double($M7_W) / $M7_nf}] l $M7_L source vin drain gate gate pbias] \
        b [dict create name M9 w [expr {double($M9_W) / $M9_nf}] l $M9_L source vin drain vr gate pbias] \
        c [dict create name M13 w [expr {double($M13_W) / $M13_nf}] l $M13_L source vin drain ua gate pbias]]
    set pbias_rows [rows::array $devices $pbias_array \
        [dict create kind pfet rail vin dummies 1 side left prefix ea_]]

    set m15_strips [list gate]
    for {set k 0} {$k < $M15_count} {incr k} {
        lappend m15_strips [expr {$k % 2 ? "gate" : "vin"}]
    }
    set m15 [dict create name M15 w $M15_W l $M15_L strips $m15_strips \
        gates [lrepeat $M15_count ua]]

    set right [list \
        [dict create kind nfet rail vss dummies 1 side left prefix ea_ segments [list $m10m11 $m12]] \
        [dict create kind pfet rail vin dummies 1 side left prefix ea_ segments [list $m15]] \
        {*}$pbias_rows]

    # Placement and channel

    set left_width [tcl::mathfunc::max {*}[lmap spec $left {rows::width $spec}]]
    set channel_x [expr {$x0 + 1.0 + $left_width + 0.5}]
    set left_rows [rows::column $left [expr {$channel_x - 0.5}] [expr {$y0 + 1.0}]]

    # The unnamed slot beside out1 draws no trunk. It keeps the tail trunk's
    # sidewall capacitance off OUT1 (1 fF of its 92).
    set trunks [rows::channel $channel_x \
        {out1 {} tail dio vref fb nbias vin vss gate} {vr} {vss gate ua ut pbias nbias vref fb vin}]
    set channel_end [dict get $trunks end]
    set right_rows [rows::column $right [expr {$channel_end + 0.5}] [expr {$y0 + 1.0}]]

    set spans [dict create]
    rows::reach $left_rows $trunks left spans
    rows::reach $right_rows $trunks right spans

    # Ports along the top edge, with VSS between the FB and GATE tracks of
    # the band, as in the core's channel

    set ports {vin vref fb vss gate nbias pbias}
    set right_edge [lindex [rows::extent $right_rows] 2]
    set pad_xs {}
    set x [expr {$x0 + 1.0}]
    while {[llength $pad_xs] < [llength $ports]} {
        if {$x + $rows::pad_size > $channel_x - 0.5 && $x < $channel_end + 0.5} {
            set x [expr {$channel_end + 0.5}]
        }
        lappend pad_xs $x
        set x [expr {$x + $rows::pad_pitch}]
    }
    set band [expr {max([lindex [rows::extent $left_rows] 3], [lindex [rows::extent $right_rows] 3]) + 1.0}]
    set landing [rows::ports $ports $trunks $pad_xs $band spans]
    rows::trunks $spans

    rows::label_trunk xea_out1 [dict get $trunks left out1] $spans
    rows::label_trunk xea_ua [dict get $trunks right ua] $spans

    set right_edge [expr {max($right_edge, [lindex $pad_xs end] + $rows::pad_size) + 1.0}]
    set top [dict get $landing top]
    dict unset landing top
    return [dict merge [dict create bbox [list $x0 $y0 [draw::snap $right_edge] [draw::snap $top]]] $landing]
}
