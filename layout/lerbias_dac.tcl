namespace eval lerbias_dac {
    # STRING
    variable pitch 3.33          ;# unit pitch, 2.85 um strip plus 0.48 um space
    variable string_x 0.3        ;# lower-left of the string's pwell, 8.95 um wide
    variable string_y 19.6
    variable units 64

    # REPLICA
    variable replica_y 11.7

    # TREE
    variable column_x 9.5
    variable column_width 8.6
    variable levels 6
    variable ring_low 6.4
    variable inverter_n_y 8.0
    variable inverter_p_y 240.6

    variable height 250.5
}

proc lerbias_dac::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc lerbias_dac::rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Metal1 overlap runs along x (h) or along y (v), to suit the pad under the via.
proc lerbias_dac::via1 {x y {along h}} {
    if {$along eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lerbias_dac::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc lerbias_dac::stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc lerbias_dac::hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc lerbias_dac::vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc lerbias_dac::mcon_strip {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::mcon_draw
}

# Generated devices are centred on their bounding box, so the centre places them.
proc lerbias_dac::device {name model x y rotated args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    if {$rotated} {
        rotate 90
    }
    lassign [select bbox] x1 y1 x2 y2
    set width [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
}

proc lerbias_dac::label_port {name index x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name FreeSans 0.5 0 0 0 c metal2
    port make $index
}

# Row centre of string unit r, counted from the bottom dummy.
proc lerbias_dac::row_y {r} {
    variable string_y
    variable pitch
    return [expr {$string_y + 2.255 + $r * $pitch}]
}

# Node y of a tree output, where level 0 means the string taps.
proc lerbias_dac::node_y {level index} {
    variable pitch
    set span [expr {1 << $level}]
    return [expr {[row_y 2] - 0.9 + ($index * $span + ($span - 1) / 2.0) * $pitch}]
}

proc lerbias_dac::column_origin {level} {
    variable column_x
    variable column_width
    return [expr {$column_x + ($level - 1) * $column_width}]
}

proc lerbias_dac_draw {} {
    namespace eval lerbias_dac {
        load lerbias_dac
        set string_center [expr {$string_x + 4.475}]
        set pad_left [expr {$string_center - 2.56}]
        set pad_right [expr {$string_center + 2.56}]
        set width [expr {[column_origin $levels] + 8.4}]
        set ring_high [expr {$height - $ring_low}]

        # STRING
        # One generator array of 68 strips, turned so that the strips run in x.
        # Rows 0, 1, 66 and 67 are the dummies, row k + 2 is unit k.
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 XRSTRING \
            w 2.85 l 3.13 nx [expr {$units + 4}] guard 1
        select cell XRSTRING
        rotate 90
        move to ${string_x}um ${string_y}um
        lassign [select bbox] - - - string_top
        set string_top [magic::i2u $string_top]
        select clear

        # Every unit: right head down to t[k], wire left and down to the left head below.
        for {set k 0} {$k < $units} {incr k} {
            set y [expr {[row_y [expr {$k + 2}]] - 0.9}]
            via1 $pad_right $y
            hwire metal2 [expr {$pad_left - 0.15}] [expr {$pad_right + 0.18}] $y
            if {$k > 0} {
                set below [expr {[row_y [expr {$k + 1}]] + 0.9}]
                via1 $pad_left $below
            } else {
                set below [expr {$replica_y + 5.28}]
            }
            vwire metal2 $pad_left [expr {$below - 0.13}] [expr {$y + 0.15}]
        }

        # idac into the top unit's left head
        set y [expr {[row_y [expr {$units + 1}]] + 0.9}]
        via1 $pad_left $y
        vwire metal2 $pad_left [expr {$y - 0.13}] [expr {$height - 3.5}]
        vwire metal2 $pad_left [expr {$height - 3.5}] $height 0.6

        # dummy pairs shorted onto the VSS strap
        foreach {first last} [list 0 1 [expr {$units + 2}] [expr {$units + 3}]] {
            rect metal1 0.3 [expr {[row_y $first] - 1.405}] \
                [expr {$string_center + 3.585}] [expr {[row_y $last] + 1.405}]
        }

        # left VSS strap over the string and replica rings
        rect metal1 0.3 0.3 0.8 [expr {[row_y [expr {$units + 3}]] + 1.405}]
        mcon_strip 0.48 [expr {$string_y + 0.5}] 0.65 [expr {$string_top - 0.5}]
        mcon_strip 0.48 [expr {$replica_y - 7.3}] 0.65 [expr {$replica_y + 7.3}]

        # REPLICA
        # Fingers run in x after the turn, pad k sits at y = replica_y + 5.76 - 0.48 k.
        # Even pads are sources, odd pads drains, and drains reach both gate bars.
        set replica_x [expr {$pad_left + 2.275}]
        device XMREP sky130_fd_pr__nfet_01v8 $replica_x $replica_y 1 \
            w 4 l 0.15 nf 24 guard 0
        device XMREPD_0 sky130_fd_pr__nfet_01v8 $replica_x [expr {$replica_y - 6.57}] 1 \
            w 4 l 0.15 nf 1 guard 0
        device XMREPD_1 sky130_fd_pr__nfet_01v8 $replica_x [expr {$replica_y + 6.57}] 1 \
            w 4 l 0.15 nf 1 guard 0
        box [grid [expr {$string_x + 0.265}]]um [grid [expr {$replica_y - 7.6}]]um \
            [grid [expr {$string_x + 8.685}]]um [grid [expr {$replica_y + 7.6}]]um
        sky130::subconn_guard_draw

        foreach side {-1 1} {
            set x [expr {$replica_x + $side * 2.275}]
            rect metal1 [expr {$x - 0.115}] [expr {$replica_y - 5.665}] \
                [expr {$x + 0.115}] [expr {$replica_y + 5.665}]
        }
        for {set pad 0} {$pad <= 24} {incr pad} {
            set y [expr {$replica_y + 5.76 - 0.48 * $pad}]
            if {$pad % 2} {
                hwire metal2 [expr {$replica_x - 2.43}] [expr {$replica_x + 2.43}] $y 0.26
                via1 [expr {$replica_x - 2.275}] $y v
                via1 [expr {$replica_x - 1.0}] $y
                via1 [expr {$replica_x + 2.275}] $y v
            } else {
                stack [expr {$replica_x + 1.0}] $y
            }
        }
        vwire metal3 [expr {$replica_x + 1.0}] 1.0 [expr {$replica_y + 5.96}] 0.5
        via2 [expr {$replica_x + 1.0}] 1.5
        foreach y [list [expr {$replica_y - 6.57}] [expr {$replica_y + 6.57}]] {
            rect metal1 0.3 [expr {$y - 0.365}] [expr {$replica_x + 2.44}] [expr {$y + 0.365}]
        }

        # TREE
        # One column per level: n switches, output bar, p switches in their well.
        # Even inputs sit on the lower row, odd inputs on the upper row of each pair.
        for {set level 1} {$level <= $levels} {incr level} {
            set bit [expr {$level - 1}]
            set origin [column_origin $level]
            set bus_code_n_left [expr {$origin + 0.4}]
            set bus_code_left [expr {$origin + 1.2}]
            set xn [expr {$origin + 2.8}]
            set xp [expr {$origin + 5.4}]
            set bus_code_right [expr {$origin + 7.0}]
            set bus_code_n_right [expr {$origin + 7.8}]
            set bar [expr {$xn + 1.25}]
            if {$level == 1} {
                set source_x $pad_right
            } else {
                set source_x [expr {$bar - $column_width}]
            }

            foreach x [list $bus_code_n_left $bus_code_left $bus_code_right $bus_code_n_right] {
                vwire metal3 $x 3.5 [expr {$height - 3.5}] 0.4
            }
            rect metal3 [expr {$bus_code_left - 0.2}] 5.2 [expr {$bus_code_right + 0.2}] 5.6
            hwire metal2 [expr {$bus_code_n_left - 0.19}] [expr {$bus_code_n_right + 0.19}] 4.6
            via2 $bus_code_n_left 4.6
            via2 $bus_code_n_right 4.6

            box [grid [expr {$xn - 1.0}]]um [grid $ring_low]um [grid [expr {$xn + 1.0}]]um [grid $ring_high]um
            sky130::subconn_guard_draw
            mcon_strip [expr {$xn - 0.9}] [expr {$ring_low - 0.085}] [expr {$xn + 0.9}] [expr {$ring_low + 0.085}]
            rect metal1 [expr {$xn - 0.5}] 0.3 [expr {$xn + 0.5}] [expr {$ring_low + 0.1}]

            box [grid [expr {$xp - 1.0}]]um [grid $ring_low]um [grid [expr {$xp + 1.0}]]um [grid $ring_high]um
            sky130::nwell_draw
            mcon_strip [expr {$xp - 0.9}] [expr {$ring_high - 0.085}] [expr {$xp + 0.9}] [expr {$ring_high + 0.085}]
            rect metal1 [expr {$xp - 0.5}] [expr {$ring_high - 0.1}] [expr {$xp + 0.5}] [expr {$height - 0.3}]

            # bit inverter, n half at the bottom and p half at the top of the column
            set y $inverter_n_y
            device XMINVN_$bit sky130_fd_pr__nfet_01v8 $xn $y 0 w 0.42 l 0.5 nf 1 guard 0
            rect metal1 [expr {$bus_code_left - 0.18}] [expr {$y + 0.37}] [expr {$xn + 0.23}] [expr {$y + 0.6}]
            stack $bus_code_left [expr {$y + 0.485}]
            via1 [expr {$xn + 0.395}] $y v
            hwire metal2 [expr {$bus_code_n_left - 0.19}] [expr {$xn + 0.575}] $y
            via2 $bus_code_n_left $y
            rect metal1 [expr {$xn - 1.085}] [expr {$y - 0.21}] [expr {$xn - 0.28}] [expr {$y + 0.1}]
            rect metal1 [expr {$xn - 1.085}] [expr {$ring_low - 0.1}] [expr {$xn - 0.8}] [expr {$y + 0.1}]

            set y $inverter_p_y
            device XMINVP_$bit sky130_fd_pr__pfet_01v8 $xp $y 0 w 0.84 l 0.5 nf 1 guard 0
            rect metal1 [expr {$xp - 0.23}] [expr {$y + 0.625}] [expr {$bus_code_right + 0.18}] [expr {$y + 0.855}]
            stack $bus_code_right [expr {$y + 0.74}]
            via1 [expr {$xp + 0.395}] $y v
            hwire metal2 [expr {$xp + 0.215}] [expr {$bus_code_n_right + 0.19}] $y
            via2 $bus_code_n_right $y
            rect metal1 [expr {$xp - 1.085}] [expr {$y - 0.1}] [expr {$xp - 0.28}] [expr {$y + 0.3}]
            rect metal1 [expr {$xp - 1.085}] [expr {$y - 0.1}] [expr {$xp - 0.8}] [expr {$ring_high + 0.1}]

            # antenna diode on the code line, which is long metal3 with no driver in the cell
            set x [expr {$origin + 4.6}]
            device XDANT_$bit sky130_fd_pr__diode_pw2nd_05v5 $x 3.9 0 w 0.45 l 0.45
            vwire metal1 $x 3.7 5.55 0.34
            via1 $x 5.4
            via2 $x 5.4

            # switch pairs
            for {set pair 0} {$pair < ($units >> $level)} {incr pair} {
                set ya [node_y $bit [expr {2 * $pair}]]
                set yb [node_y $bit [expr {2 * $pair + 1}]]
                set ym [node_y $level $pair]
                set name ${level}_$pair
                device XMNE$name sky130_fd_pr__nfet_01v8_lvt $xn $ya 0 w 0.84 l 0.15 nf 1 guard 0
                device XMNO$name sky130_fd_pr__nfet_01v8_lvt $xn $yb 0 w 0.84 l 0.15 nf 1 guard 0
                device XMPE$name sky130_fd_pr__pfet_01v8_lvt $xp $ya 0 w 1.5 l 0.35 nf 1 guard 0
                device XMPO$name sky130_fd_pr__pfet_01v8_lvt $xp $yb 0 w 1.5 l 0.35 nf 1 guard 0

                foreach y [list $ya $yb] {
                    hwire metal2 $source_x [expr {$xp + 0.5}] $y
                    via1 [expr {$xn - 0.22}] $y v
                    via1 [expr {$xp + 0.32}] $y v
                }
                rect metal1 [expr {$xn + 0.335}] [expr {$ya - 0.42}] [expr {$xp - 0.435}] [expr {$yb + 0.42}]
                via1 $bar $ym

                # gates: n even on code_n, n odd on code, p the other way round
                rect metal1 [expr {$bus_code_n_left - 0.18}] [expr {$ya + 0.58}] [expr {$xn + 0.145}] [expr {$ya + 0.81}]
                stack $bus_code_n_left [expr {$ya + 0.695}]
                rect metal1 [expr {$bus_code_left - 0.18}] [expr {$yb - 0.81}] [expr {$xn + 0.145}] [expr {$yb - 0.58}]
                stack $bus_code_left [expr {$yb - 0.695}]
                rect metal1 [expr {$xp - 0.155}] [expr {$ya + 0.955}] [expr {$bus_code_right + 0.18}] [expr {$ya + 1.185}]
                stack $bus_code_right [expr {$ya + 1.07}]
                rect metal1 [expr {$xp - 0.155}] [expr {$yb - 1.185}] [expr {$bus_code_n_right + 0.18}] [expr {$yb - 0.955}]
                stack $bus_code_n_right [expr {$yb - 1.07}]

                # the unused gate contacts are under the metal1 minimum area
                rect metal1 [expr {$xn - 0.145}] [expr {$ya - 0.88}] [expr {$xn + 0.145}] [expr {$ya - 0.58}]
                rect metal1 [expr {$xn - 0.145}] [expr {$yb + 0.58}] [expr {$xn + 0.145}] [expr {$yb + 0.88}]
                rect metal1 [expr {$xp - 0.155}] [expr {$ya - 1.255}] [expr {$xp + 0.155}] [expr {$ya - 0.955}]
                rect metal1 [expr {$xp - 0.155}] [expr {$yb + 0.955}] [expr {$xp + 0.155}] [expr {$yb + 1.255}]
            }

            # code pin up from the bottom edge
            rect metal2 [expr {$bus_code_left - 0.3}] 0 [expr {$bus_code_left + 0.3}] 3.9
            via2 $bus_code_left 3.7
        }

        set tap_y [node_y $levels 0]
        hwire metal2 [expr {[column_origin $levels] + 4.05}] $width $tap_y
        hwire metal2 [expr {$width - 1.0}] $width $tap_y 0.6

        # RAILS
        # The code pins and idac pass through gaps in the metal2 rails,
        # and a metal1 strip under each rail joins its pieces.
        set gaps {}
        for {set level 1} {$level <= $levels} {incr level} {
            lappend gaps [expr {[column_origin $level] + 1.2}]
        }
        set start 0.0
        foreach gap [concat $gaps [list [expr {$width + 0.7}]]] {
            set stop [expr {min($gap - 0.7, $width)}]
            rect metal2 $start 0 $stop 3.0
            rect via1 [expr {$start + 0.3}] 0.6 [expr {$stop - 0.3}] 2.4
            set start [expr {$gap + 0.7}]
        }
        rect metal1 0.1 0.3 [expr {$width - 0.1}] 2.7

        rect metal2 0 [expr {$height - 3.0}] [expr {$pad_left - 0.7}] $height
        rect metal2 [expr {$pad_left + 0.7}] [expr {$height - 3.0}] $width $height
        rect via1 0.3 [expr {$height - 2.4}] [expr {$pad_left - 1.0}] [expr {$height - 0.6}]
        rect via1 [expr {$pad_left + 1.0}] [expr {$height - 2.4}] [expr {$width - 0.3}] [expr {$height - 0.6}]
        rect metal1 0.1 [expr {$height - 2.7}] [expr {$width - 0.1}] [expr {$height - 0.3}]

        # PORTS
        label_port VDD 1 [expr {$pad_left + 0.7}] [expr {$height - 0.5}] $width $height
        label_port VSS 2 0 0 [expr {[lindex $gaps 0] - 0.7}] 0.5
        label_port idac 3 [expr {$pad_left - 0.3}] [expr {$height - 0.5}] [expr {$pad_left + 0.3}] $height
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            set x [lindex $gaps $bit]
            label_port "code\[$bit\]" [expr {9 - $bit}] [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.5
        }
        label_port tap 10 [expr {$width - 0.5}] [expr {$tap_y - 0.3}] $width [expr {$tap_y + 0.3}]

        select clear
    }
}
