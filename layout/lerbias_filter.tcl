namespace eval lerbias_filter {
    variable rf_x 94.0          ;# R_f column, right of the buffer and its output column
    variable height 258.0
    variable unit 25.0          ;# side of every capm and cap2m square
    variable columns {1.5 29.5 56.0}
    variable rows {87.5 115.5 142.0 168.5 195.0 221.5}
    variable stub_x 64.0        ;# metal4 from the gate line down to the C_f plate
}

proc lerbias_filter::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$layer ne ""} {
        paint $layer
    }
}

proc lerbias_filter::via {type x1 y1 x2 y2} {
    rect "" $x1 $y1 $x2 $y2
    sky130::${type}_draw
}

# One stacked MIM square: cap_mim_m3_1 (metal3 to metal4) under cap_mim_m3_2 (metal4 to
# metal5). The via3 field sits on the left and the via4 field on the right, so that no
# via4 lands on a via3 (cap2m.8). The plates themselves are drawn by the caller.
# The squares are painted rather than generated, because the kit generator puts a
# bottom-plate contact beside every square, which would land on the shared middle plate.
proc lerbias_filter::stacked_mim {x y} {
    variable unit
    rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    rect mimcap2 $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 10.0}] [expr {$y + $unit - 0.2}]
    rect mim2cc [expr {$x + 15.0}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
}

proc lerbias_filter_draw {} {
    namespace eval lerbias_filter {
        load lerbias_filter
        set width [expr {$rf_x + 17.5}]

        # R_F STRIPS
        # 18 strips of res_high_po 0.35 x 250 at a pitch of 0.83 um in one guard ring.
        # Strips 1 to 16 are XRF[15] down to XRF[0], strips 0 and 17 are dummies.
        rect "" [expr {$rf_x + 1.0}] 1.9 [expr {$rf_x + 1.0}] 1.9
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RF w 0.35 l 250 nx 18 \
            guard 1 viagb 100
        set strip0 [expr {$rf_x + 1.74}]
        set pitch 0.83
        set bottom_head {2.495 4.6}
        set top_head {254.49 256.595}

        # serpentine joins on metal1, so that both ends are at the top
        for {set s 1} {$s < 16} {incr s} {
            if {$s % 2} {set head $bottom_head} else {set head $top_head}
            set x [expr {$strip0 + $pitch * $s}]
            rect metal1 [expr {$x - 0.125}] [lindex $head 0] [expr {$x + $pitch + 0.125}] [lindex $head 1]
        }

        # dummies tied to the guard ring on li
        foreach head [list $bottom_head $top_head] {
            foreach left {0.915 15.675} {
                rect locali [expr {$rf_x + $left}] [expr {[lindex $head 0] - 0.03}] \
                    [expr {$rf_x + $left + 1.0}] [expr {[lindex $head 1] + 0.025}]
            }
        }

        # VSS RAIL
        # It runs under the buffer's own rail, so that the cell starts at the buffer's origin.
        rect metal2 0 0 $width 3.0
        label VSS c metal2
        port make

        # guard ring to the rail
        rect metal1 [expr {$rf_x + 1.1}] 1.4 [expr {$rf_x + 16.5}] 2.015
        via via1 [expr {$rf_x + 1.3}] 1.5 [expr {$rf_x + 16.3}] 1.76

        # IN AND GATE
        set x_in [expr {$strip0 + $pitch}]
        set x_gate [expr {$strip0 + $pitch * 16}]
        rect metal2 88.6 255.24 [expr {$x_in + 0.2}] 255.84
        via via1 [expr {$x_in - 0.13}] 255.41 [expr {$x_in + 0.13}] 255.67
        rect metal2 88.6 255.24 89.2 255.84
        label in c metal2
        port make

        via via1 [expr {$x_gate - 0.13}] 255.41 [expr {$x_gate + 0.13}] 255.67
        via via2 [expr {$x_gate - 0.2}] 255.34 [expr {$x_gate + 0.2}] 255.74
        via via3 [expr {$x_gate - 0.2}] 255.34 [expr {$x_gate + 0.2}] 255.74
        rect metal3 [expr {$x_gate - 0.3}] 255.24 [expr {$x_gate + 0.3}] 255.84
        rect metal4 $stub_x 254.9 [expr {$x_gate + 0.3}] 256.2
        rect metal4 $stub_x 246.0 [expr {$stub_x + 2.0}] 256.2
        rect metal4 100.0 254.9 101.0 256.2
        label gate c metal4
        port make

        # C_F ARRAY
        # 16 stacked squares of about 2.54 pF: one beside the Miller capacitor, which
        # takes the rest of the lowest row, and three in each row above. The gate is the
        # middle metal4, VSS the metal3 below and the metal5 above.
        set sites {}
        lappend sites [list [lindex $columns 0] [lindex $rows 0]]
        foreach y [lrange $rows 1 end] {
            foreach x $columns {
                lappend sites [list $x $y]
            }
        }
        set low [lindex $rows 0]
        set bottom [lindex $rows 1]
        set top [expr {[lindex $rows end] + $unit}]
        set left [lindex $columns 0]
        set right [expr {[lindex $columns end] + $unit}]

        # plates
        rect metal3 [expr {$left - 0.2}] [expr {$low - 0.2}] [expr {$left + $unit + 0.2}] [expr {$bottom - 0.2}]
        rect metal3 [expr {$left - 0.2}] [expr {$bottom - 0.2}] 87.0 [expr {$top + 0.2}]
        rect metal4 [expr {$left - 0.14}] [expr {$low - 0.14}] [expr {$left + $unit + 0.14}] [expr {$bottom - 0.14}]
        rect metal4 [expr {$left - 0.14}] [expr {$bottom - 0.14}] [expr {$right + 0.14}] [expr {$top + 0.14}]
        rect metal5 $left $low [expr {$left + $unit}] [expr {$bottom - 0.2}]
        rect metal5 $left [expr {$bottom - 0.2}] $width $height
        rect metal5 88.0 0 $width $height

        foreach site $sites {
            stacked_mim {*}$site
        }

        # VSS plates joined at the right edge of the array
        rect metal4 83.0 [expr {$bottom + 0.5}] 87.0 [expr {$top - 0.5}]
        via via3 83.3 [expr {$bottom + 1.0}] 86.7 [expr {$top - 1.0}]
        via via4 83.3 [expr {$bottom + 1.0}] 86.7 [expr {$top - 1.0}]

        # metal5 down to the rail, left of the guard ring
        via via2 88.5 0.5 91.5 2.5
        via via3 88.5 0.5 91.5 2.5
        via via4 88.5 0.5 91.5 2.5

        rect "" 0 0 0 0
    }
}
