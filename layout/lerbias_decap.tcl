namespace eval lerbias_decap {
    variable unit 26.5          ;# side of every capm and cap2m square
    variable pitch 29.5
    variable x0 1.5             ;# lower-left corner of the first square
    variable y0 5.0
    variable tab 2.0            ;# width of the metal4 port tabs
}

proc lerbias_decap::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$layer ne ""} {
        paint $layer
    }
}

proc lerbias_decap::via {type x1 y1 x2 y2} {
    rect "" $x1 $y1 $x2 $y2
    sky130::${type}_draw
}

# One stacked MIM square, as in lerbias_filter: the via3 field on the left and the via4
# field on the right, so that no via4 lands on a via3 (cap2m.8). Painted, because the kit
# generator's bottom-plate contact would land on the shared metal4 plate.
proc lerbias_decap::stacked_mim {x y} {
    variable unit
    rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    rect mimcap2 $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.4 * $unit}] [expr {$y + $unit - 0.2}]
    rect mim2cc [expr {$x + 0.6 * $unit}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
}

proc lerbias_decap::label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

namespace eval lerbias_decap {
    load lerbias_decap

    # SQUARES
    # Two rows of three: ibias takes the two left columns, idac the right one.
    set columns [list $x0 [expr {$x0 + $pitch}] [expr {$x0 + 2 * $pitch}]]
    set rows [list $y0 [expr {$y0 + $pitch}]]
    foreach x $columns {
        foreach y $rows {
            stacked_mim $x $y
        }
    }
    set top [expr {[lindex $rows end] + $unit}]
    set array_right [expr {[lindex $columns end] + $unit}]

    # LINE PLATES
    set ibias_right [expr {[lindex $columns 1] + $unit + 0.14}]
    set idac_left [expr {[lindex $columns 2] - 0.14}]
    rect metal4 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] $ibias_right [expr {$top + 0.14}]
    rect metal4 $idac_left [expr {$y0 - 0.14}] [expr {$array_right + 0.14}] [expr {$top + 0.14}]

    # VSS
    # metal3 under the whole array and a metal5 sheet over it, joined on a via3 and via4
    # column right of the idac plate.
    set joint [expr {$array_right + 1.5}]
    set width [expr {$joint + 5.0}]
    set height [expr {$top + 1.5}]
    rect metal3 [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$joint + 3.5}] [expr {$top + 0.5}]
    rect metal4 $joint $y0 [expr {$joint + 3.5}] $top
    via via3 [expr {$joint + 0.3}] [expr {$y0 + 0.5}] [expr {$joint + 3.2}] [expr {$top - 0.5}]
    via via4 [expr {$joint + 0.3}] [expr {$y0 + 0.5}] [expr {$joint + 3.2}] [expr {$top - 0.5}]
    label_port VSS metal5 0 [expr {$y0 - 1.0}] $width $height

    # PORTS
    # Each plate reaches the bottom edge on a metal4 tab, clear of the metal5 sheet.
    set ibias_x [expr {($x0 + $ibias_right) / 2}]
    set idac_x [expr {[lindex $columns 2] + 0.5 * $unit}]
    foreach {name x} [list ibias $ibias_x idac $idac_x] {
        rect metal4 [expr {$x - $tab / 2}] 0 [expr {$x + $tab / 2}] $y0
        label_port $name metal4 [expr {$x - $tab / 2}] 0 [expr {$x + $tab / 2}] 1.0
    }

    rect "" 0 0 0 0
    puts [format "decap area %.0f um2 (%.1f x %.1f um)" [expr {$width * $height}] $width $height]
}

gds write lerbias_decap.gds
quit -noprompt
