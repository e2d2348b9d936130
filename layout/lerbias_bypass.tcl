namespace eval lerbias_bypass {
    variable width 43.7
    variable height 10.0

    # rows of the metal2 tracks across the switch
    variable in_y 3.4
    variable mid_y 4.6
    variable fast_y 2.025       ;# metal1 strip from the diode to MSN's gates
    variable fast_n_y 8.73
}

# HELPERS

proc lerbias_bypass::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Via1 centred at (x, y), its metal1 pad long in x (h) or in y (v)
proc lerbias_bypass::via1 {x y {along h}} {
    if {$along eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lerbias_bypass::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc lerbias_bypass::hwire {layer x1 x2 y {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc lerbias_bypass::vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc lerbias_bypass::tap {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect metal1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Device from the kit generator with its bounding box's lower-left corner at (x, y)
proc lerbias_bypass::device {name model x y rotated args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    if {$rotated} {
        rotate 90
    }
    move to ${x}um ${y}um
    select clear
}

proc lerbias_bypass::label_port {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

proc lerbias_bypass_draw {} {
    namespace eval lerbias_bypass {
        load lerbias_bypass

        # DEVICES
        # Lower-left corners. Both inverter gates are contacted at the height of the fast
        # strip, MINVN's on its top and MINVP's on its bottom. MSN's two gates are contacted
        # at opposite ends, as the kit draws a 0.15 um pair.
        set diode_x 0.2
        set diode_y 1.1
        set inverter_n_x 2.5
        set inverter_n_y 1.2
        set inverter_p_x 4.0
        set inverter_p_y 1.845
        set switch_p_x 5.8
        set switch_p_y 2.1
        set switch_n_x 8.8
        set switch_n_y 1.9
        set resistor_x 11.2
        set resistor_y [expr {$mid_y - 0.5}]

        device DANT sky130_fd_pr__diode_pw2nd_05v5 $diode_x $diode_y 0 w 0.45 l 0.45
        device MINVN sky130_fd_pr__nfet_01v8 $inverter_n_x $inverter_n_y 0 \
            w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
        device MINVP sky130_fd_pr__pfet_01v8 $inverter_p_x $inverter_p_y 0 \
            w 0.84 l 0.5 nf 1 guard 0 topc 0 botc 1
        device MSP sky130_fd_pr__pfet_01v8_lvt $switch_p_x $switch_p_y 0 \
            w 6 l 0.35 nf 2 guard 0 topc 1 botc 0
        device MSN sky130_fd_pr__nfet_01v8_lvt $switch_n_x $switch_n_y 0 \
            w 3 l 0.15 nf 2 guard 0 topc 1 botc 0
        device RB sky130_fd_pr__res_high_po_0p69 $resistor_x $resistor_y 1 \
            w 1 l 28 wmax 1 guard 0

        # WELL AND TAPS
        # One n-well holds MINVP and MSP, tapped along its top edge.
        set well_right [expr {$switch_p_x + 1.93}]
        rect nwell $inverter_p_x $inverter_p_y $well_right [expr {$height - 0.02}]
        tap n [expr {$inverter_p_x + 0.2}] 9.05 [expr {$well_right - 0.18}] 9.8
        tap p 0.3 0.25 [expr {$width - 0.3}] 0.95
        rect metal2 0 0.2 $width 1.0
        rect via1 0.5 0.47 [expr {$width - 0.5}] 0.73

        # FAST
        # One metal1 strip joins the diode, both inverter gates and MSN's two gates, which
        # a loop on MSN's right side brings together.
        set fast_left [expr {$diode_x + 0.69}]
        set loop_x [expr {$switch_n_x + 1.65}]
        rect metal1 $fast_left [expr {$fast_y - 0.115}] [expr {$loop_x + 0.15}] [expr {$fast_y + 0.115}]
        rect metal1 [expr {$loop_x - 0.15}] [expr {$fast_y - 0.115}] [expr {$loop_x + 0.15}] [expr {$switch_n_y + 3.83}]
        rect metal1 [expr {$switch_n_x + 0.72}] [expr {$switch_n_y + 3.6}] [expr {$loop_x + 0.15}] [expr {$switch_n_y + 3.83}]
        via1 [expr {$diode_x + 0.915}] $fast_y
        rect metal2 0 [expr {$fast_y - 0.13}] [expr {$diode_x + 1.1}] [expr {$fast_y + 0.13}]

        # FAST_N
        # The inverter's drains on metal2, up the well's left side to MSP's gates.
        set drain_n_x [expr {$inverter_n_x + 0.935}]
        set drain_p_x [expr {$inverter_p_x + 1.115}]
        via1 $drain_n_x [expr {$inverter_n_y + 0.34}] v
        via1 $drain_p_x [expr {$inverter_p_y + 0.92}] v
        hwire metal2 [expr {$drain_n_x - 0.18}] [expr {$drain_p_x + 0.15}] [expr {$inverter_n_y + 0.34}] 0.3
        vwire metal2 $drain_p_x [expr {$inverter_n_y + 0.19}] [expr {$fast_n_y + 0.13}]
        rect metal1 [expr {$switch_p_x + 0.49}] [expr {$switch_p_y + 6.515}] \
            [expr {$switch_p_x + 1.44}] [expr {$switch_p_y + 6.745}]
        via1 [expr {$switch_p_x + 0.965}] $fast_n_y
        hwire metal2 [expr {$drain_p_x - 0.15}] [expr {$switch_p_x + 1.145}] $fast_n_y 0.26

        # SUPPLIES
        # MINVN's source down to the substrate tap, MINVP's up to the well tap.
        rect metal1 [expr {$inverter_n_x + 0.03}] 0.37 [expr {$inverter_n_x + 0.26}] [expr {$inverter_n_y + 0.55}]
        rect metal1 [expr {$inverter_p_x + 0.21}] [expr {$inverter_p_y + 1.34}] \
            [expr {$inverter_p_x + 0.44}] 9.3
        via1 [expr {$inverter_p_x + 0.6}] 9.4
        rect metal2 0 9.2 [expr {$inverter_p_x + 0.78}] 9.6

        # SWITCH
        # Outer columns of both devices on in, middle columns on mid.
        foreach {x net} [list \
                [expr {$switch_p_x + 0.325}] in [expr {$switch_p_x + 0.965}] mid \
                [expr {$switch_p_x + 1.605}] in [expr {$switch_n_x + 0.145}] in \
                [expr {$switch_n_x + 0.625}] mid [expr {$switch_n_x + 1.105}] in] {
            via1 $x [set ${net}_y] v
        }
        hwire metal2 [expr {$switch_p_x + 0.145}] [expr {$switch_n_x + 1.285}] $in_y
        hwire metal2 [expr {$switch_p_x + 0.785}] [expr {$resistor_x + 1.2}] $mid_y
        set riser_x [expr {($well_right + $switch_n_x) / 2.0}]
        via2 $riser_x $in_y
        vwire metal3 $riser_x [expr {$in_y - 0.2}] $height 0.4

        # RB
        via1 [expr {$resistor_x + 1.0}] $mid_y
        set gate_x [expr {$resistor_x + 31.1}]
        via1 $gate_x $mid_y
        via2 $gate_x $mid_y
        rect metal3 [expr {$gate_x - 0.3}] [expr {$mid_y - 0.3}] [expr {$gate_x + 0.3}] [expr {$mid_y + 0.3}]
        box [format %.3fum [expr {$gate_x - 0.2}]] [format %.3fum [expr {$mid_y - 0.2}]] \
            [format %.3fum [expr {$gate_x + 0.2}]] [format %.3fum [expr {$mid_y + 0.2}]]
        sky130::via3_draw
        rect metal4 [expr {$gate_x - 0.4}] [expr {$mid_y - 0.5}] $width [expr {$mid_y + 0.5}]

        # PORTS
        label_port VDD metal2 0 9.2 0.5 9.6 1
        label_port VSS metal2 0 0.2 $width 1.0 2
        label_port fast metal2 0 [expr {$fast_y - 0.13}] 0.5 [expr {$fast_y + 0.13}] 3
        label_port in metal3 [expr {$riser_x - 0.2}] [expr {$height - 0.4}] [expr {$riser_x + 0.2}] $height 4
        label_port gate metal4 [expr {$width - 0.5}] [expr {$mid_y - 0.5}] $width [expr {$mid_y + 0.5}] 5
        select clear
    }
}
