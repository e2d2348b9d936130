proc lerbias_filter_draw {} {
    load lerbias_filter
    set rect {{x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    }}

    set width 112.0
    set height 258.0

    # R_F STRIPS
    # 18 strips of res_high_po 0.35 x 250 at a pitch of 0.83 um in one guard ring.
    # Strips 1 to 16 are XRF[15] down to XRF[0], strips 0 and 17 are dummies.
    apply $rect 1.0 1.9 1.0 1.9
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RF w 0.35 l 250 nx 18 \
        guard 1 viagb 100
    set strip0 1.74     ;# centre of strip 0
    set pitch 0.83
    set bottom_head {2.495 4.6}
    set top_head {254.49 256.595}

    # serpentine joins on metal1
    for {set s 1} {$s < 16} {incr s} {
        if {$s % 2} {set head $top_head} else {set head $bottom_head}
        set x [expr {$strip0 + $pitch * $s}]
        apply $rect [expr {$x - 0.125}] [lindex $head 0] [expr {$x + $pitch + 0.125}] [lindex $head 1]
        paint metal1
    }

    # dummies tied to the guard ring on li
    foreach head [list $bottom_head $top_head] {
        apply $rect 0.915 [expr {[lindex $head 0] - 0.03}] 1.915 [expr {[lindex $head 1] + 0.025}]
        paint locali
        apply $rect 15.675 [expr {[lindex $head 0] - 0.03}] 16.675 [expr {[lindex $head 1] + 0.025}]
        paint locali
    }

    # VSS RAIL
    apply $rect 0 0 $width 3.0
    paint metal2
    label VSS c metal2
    port make

    # guard ring to the rail
    apply $rect 1.1 1.4 16.5 2.015
    paint metal1
    apply $rect 1.3 1.5 16.3 1.76
    sky130::via1_draw

    # IN AND GATE WIRES
    set x_in [expr {$strip0 + $pitch}]
    set x_gate [expr {$strip0 + $pitch * 16}]
    apply $rect 0 3.3 [expr {$x_in + 0.2}] 3.9
    paint metal2
    apply $rect [expr {$x_in - 0.13}] 3.47 [expr {$x_in + 0.13}] 3.73
    sky130::via1_draw
    apply $rect 0 3.3 0.6 3.9
    label in c metal2
    port make

    apply $rect [expr {$x_gate - 0.2}] 3.3 $width 3.9
    paint metal2
    apply $rect [expr {$x_gate - 0.13}] 3.47 [expr {$x_gate + 0.13}] 3.73
    sky130::via1_draw
    apply $rect [expr {$width - 0.6}] 3.3 $width 3.9
    label gate c metal2
    port make

    # C_F ARRAY
    # 4 columns by 8 rows of 25 x 25 um units. The rows are spread over the
    # strip length, so the VSS bottom plate shields all of R_f.
    set col_pitch 27.5
    set row_pitch 32.2
    set unit 0
    for {set row 0} {$row < 8} {incr row} {
        for {set col 0} {$col < 4} {incr col} {
            set x [expr {0.5 + $col_pitch * $col}]
            set y [expr {5.8 + $row_pitch * $row}]
            apply $rect $x $y $x $y
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CF$unit w 25 l 25 \
                nx 1 ny 1
            incr unit
        }
    }

    # bottom plate sheet on metal3, cut away under each MIM
    apply $rect 0 0 $width $height
    paint metal3
    for {set row 0} {$row < 8} {incr row} {
        for {set col 0} {$col < 4} {incr col} {
            set x [expr {0.7 + $col_pitch * $col}]
            set y [expr {6.0 + $row_pitch * $row}]
            apply $rect $x $y [expr {$x + 25}] [expr {$y + 25}]
            erase metal3
        }
    }
    apply $rect 18.0 0.8 105.0 2.2
    sky130::via2_draw

    # top plates to gate on metal4
    set top_y [expr {6.0 + 12.5 + $row_pitch * 7}]
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {13.2 + $col_pitch * $col}]
        apply $rect [expr {$x - 0.3}] 4.2 [expr {$x + 0.3}] $top_y
        paint metal4
    }
    apply $rect 12.9 4.2 $width 5.0
    paint metal4

    # gate stack at the right edge, in a notch of the sheet
    apply $rect 109.8 2.6 $width 5.75
    erase metal3
    apply $rect 110.3 3.1 $width 5.25
    paint metal3
    apply $rect 110.8 3.41 111.4 3.69
    sky130::via2_draw
    apply $rect 110.8 4.3 111.4 4.9
    sky130::via3_draw

    apply $rect 0 0 0 0
}
