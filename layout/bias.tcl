# Bias layout: beta multiplier on res_high_po with its start-up

source [file join [file dirname [info script]] rows.tcl]

# Device sizes, as in xschem/bias.sch (W and L in um)
namespace eval bias {
    # PMOS mirror, interdigitated, Mp_units fingers each over Mp_rows rows
    variable Mp1_W 10
    variable Mp1_L 2
    variable Mp2_W 10
    variable Mp2_L 2
    variable Mp_units 2
    variable Mp_rows 1
    # NMOS pair, K = Mn2_W / Mn1_W units of Mn1's size around Mn1, in one row
    # or in a square of three rows
    variable Mn1_W 10
    variable Mn1_L 2
    variable Mn2_W 80
    variable Mn2_L 2
    variable Mn_rows 1
    # Rs is drawn 1.41 wide, the narrowest res_high_po width above 1, with the
    # same squares as the schematic's W = 1, L = 60
    variable Rs_W 1.41
    variable Rs_L 84.6
    variable Rs_units 6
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

    set x0 [rows::snap $x0]
    set y0 [rows::snap $y0]

    set ratio [expr {round(double($Mn2_W) / $Mn1_W)}]
    if {$Mp1_W != $Mp2_W || $Mp1_L != $Mp2_L || $Mn1_L != $Mn2_L} {
        error "draw_bias: mirror sizes do not fit the arrangement"
    }

    # Rows, bottom up

    set resistor [dict create kind resistor model [rows::poly_resistor $Rs_W] name Rs w $Rs_W \
        l [expr {double($Rs_L) / $Rs_units}] units $Rs_units ends {vss rs} \
        rail vss side right prefix bias_]

    # Mn1 in the middle, Mn2's units around it
    set units [expr {($ratio + 1) / $Mn_rows}]
    if {$units * $Mn_rows != $ratio + 1 || $units % 2 == 0} {
        error "draw_bias: $ratio + 1 units do not make $Mn_rows rows around Mn1"
    }
    set pair {}
    for {set k 0} {$k < $Mn_rows} {incr k} {
        set count [expr {$k == $Mn_rows / 2 ? ($units - 1) / 2 : $units}]
        set strips [list rs]
        for {set n 0} {$n < $count} {incr n} {
            lappend strips [expr {$n % 2 ? "rs" : "pbias"}]
        }
        set left [dict create name Mn2_${k}_left w $Mn1_W l $Mn2_L strips $strips gates [lrepeat $count nbias]]
        if {$k != $Mn_rows / 2} {
            lappend pair [list $left]
            continue
        }
        set right [dict create name Mn2_${k}_right w $Mn1_W l $Mn2_L strips [lreverse $strips] \
            gates [lrepeat $count nbias]]
        set middle [dict create name Mn1 w $Mn1_W l $Mn1_L strips {nbias vss} gates {nbias}]
        lappend pair [list $left $middle $right]
    }
    set pair [lmap segments $pair {
        dict create kind nfet rail vss dummies 1 side right prefix bias_ segments $segments
    }]

    set start [list \
        [dict create name Ms2 w $Ms2_W l $Ms2_L strips {vss su} gates {nbias}] \
        [dict create name Ms3 w $Ms3_W l $Ms3_L strips {vss pbias} gates {su}]]

    set mirror [dict create kind pfet rail vin dummies 1 side right prefix bias_ \
        name Mp1Mp2 w [expr {double($Mp1_W) / $Mp_units}] l $Mp1_L]
    set mirror [rows::mirror $mirror pbias nbias vin pbias $Mp_units $Mp_rows]

    set trickle [dict create name Ms1 w $Ms1_W l $Ms1_L strips {vin su} gates {vss}]

    set specs [list $resistor {*}$pair \
        [dict create kind nfet rail vss dummies 1 side right prefix bias_ segments $start] \
        {*}$mirror \
        [dict create kind pfet rail vin dummies 0 side right prefix bias_ segments [list $trickle]]]

    # Placement and channel

    set channel_x [expr {$x0 + 1.0 + [tcl::mathfunc::max {*}[lmap spec $specs {rows::width $spec}]] + 0.5}]
    set placed [rows::column $specs [expr {$channel_x - 0.5}] [expr {$y0 + 1.0}]]
    set rows_top [lindex [rows::extent $placed] 3]
    set trunks [rows::channel $channel_x {su rs pbias nbias vin vss} {} {}]
    set spans [dict create]
    rows::reach $placed $trunks left spans

    # Ports along the top edge, over the rows

    set ports {vin nbias pbias vss}
    set pad_xs {}
    for {set k 0} {$k < [llength $ports]} {incr k} {
        lappend pad_xs [expr {$x0 + 1.0 + $k * $rows::pad_pitch}]
    }
    set landing [rows::ports $ports $trunks $pad_xs [expr {$rows_top + 1.0}] spans]
    rows::trunks $spans

    rows::label_trunk xbias_su [dict get $trunks left su] $spans

    set right_edge [expr {[dict get $trunks end] + 1.0}]
    set top [dict get $landing top]
    dict unset landing top
    return [dict merge [dict create bbox [list $x0 $y0 [rows::snap $right_edge] [rows::snap $top]]] $landing]
}
