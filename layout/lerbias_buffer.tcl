namespace eval lerbias_buffer {}

# HELPERS

proc lerbias_buffer::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc lerbias_buffer::via1 {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via1_draw
}

proc lerbias_buffer::via2 {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via2_draw
}

proc lerbias_buffer::via3 {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via3_draw
}

# Via1 on a finger's contact column, inside the track band y1..y2
proc lerbias_buffer::colvia {xcenter y1 y2} {
    via1 [expr {$xcenter - 0.13}] [expr {$y1 + 0.05}] [expr {$xcenter + 0.13}] [expr {$y2 - 0.05}]
}

# Via2 where a horizontal metal2 track meets a vertical metal3 strap
proc lerbias_buffer::strapvia {strap y1 y2} {
    lassign $strap x1 x2
    via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
}

# Tap strip: p+ (VSS) or n+ (VDD) diffusion with contacts up to metal1,
# or up to li only where metal1 has to cross it
proc lerbias_buffer::tap {type x1 y1 x2 y2 {top metal1}} {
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
    if {$top eq "li"} {
        return
    }
    rect mcon [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect metal1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc lerbias_buffer::ring {type x1 y1 x2 y2 width} {
    tap $type $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $type $x1 [expr {$y2 - $width}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + $width}] $y2
    tap $type [expr {$x2 - $width}] $y1 $x2 $y2
}

# Device from the kit generator with its bounding box at (x, y)
proc lerbias_buffer::device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

proc lerbias_buffer::label_port {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

proc lerbias_buffer::draw {} {
    load lerbias_buffer

    # OUTLINE
    set width 87.5
    set height 84.5

    # Vertical metal3 straps
    set strap_en    {9.0 9.8}
    set strap_enb   {10.6 11.4}
    set strap_ibias {12.2 13.0}
    set strap_tail  {13.8 14.6}
    set strap_first {15.4 16.2}
    set strap_out   {83.5 84.7}
    set strap_fold  {85.5 86.3}

    # SUPPLY RAILS AND SUBSTRATE TAPS
    rect metal2 0 0 $width 3.0
    rect metal2 0 81.5 $width $height
    tap p 1.0 0.8 86.5 1.8
    rect via1 1.2 1.12 86.3 1.48

    # Taps on both sides of the mirror bank and the ring around the input pair
    tap p 19.5 0.8 20.3 64.2
    tap p 81.7 0.8 82.5 64.2
    tap p 19.5 15.0 82.5 15.8
    tap p 19.5 63.4 82.5 64.2

    # N-well and its ring around every PMOS device, strapped to the VDD rail
    rect nwell 1.0 66.1 82.9 82.8
    ring n 1.4 66.5 82.5 82.4 0.8
    rect via1 1.6 81.82 82.3 82.18

    # BIAS MIRROR BANK
    # Units of four fingers share their sources, in the order MS MS MT MT MB MS,
    # with one dummy finger at each end.
    set bank_x 21.1
    set pitch 2.29
    device XMBANK sky130_fd_pr__nfet_01v8 $bank_x 3.37 w 10 l 2 nf 26 guard 0 topc 1 botc 0
    set units {out out tail tail ibias out}
    set tracks {out {4.6 5.4} tail {7.6 8.4} ibias {10.6 11.4}}
    for {set col 0} {$col <= 26} {incr col} {
        set xc [expr {$bank_x + 0.145 + $col * $pitch}]
        if {$col % 2 == 1 || $col == 0 || $col == 26} {
            rect metal1 [expr {$xc - 0.115}] 1.5 [expr {$xc + 0.115}] 3.6
        } else {
            set net [lindex $units [expr {($col - 2) / 4}]]
            colvia $xc {*}[dict get $tracks $net]
        }
    }
    rect metal1 [expr {$bank_x + 0.31 + $pitch}] 13.66 [expr {$bank_x + 2.27 + 24 * $pitch}] 14.16
    rect metal1 $bank_x 13.3 [expr {$bank_x + 1.2}] 13.89
    rect metal1 [expr {$bank_x + 25 * $pitch + 1.1}] 13.3 [expr {$bank_x + 26 * $pitch + 0.26}] 13.89
    rect metal2 12.2 13.66 [expr {$bank_x + 2.27 + 24 * $pitch}] 14.16
    for {set finger 2} {$finger < 24} {incr finger 4} {
        set xc [expr {$bank_x + 1.29 + $finger * $pitch}]
        via1 [expr {$xc - 0.4}] 13.78 [expr {$xc + 0.4}] 14.04
    }
    rect metal2 5.9 4.6 [lindex $strap_out 1] 5.4
    rect metal2 [lindex $strap_tail 0] 7.6 [expr {$bank_x + 0.3 + 16 * $pitch}] 8.4
    rect metal2 4.5 10.6 [expr {$bank_x + 0.3 + 20 * $pitch}] 11.4

    # ENABLE LOGIC, NMOS SIDE
    device XMI1 sky130_fd_pr__nfet_01v8 2.9 8.37 w 1 l 0.5 nf 1 guard 0 topc 1 botc 0
    device XMN sky130_fd_pr__nfet_01v8 4.6 10.37 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
    device XMD sky130_fd_pr__nfet_01v8 6.0 4.37 w 1 l 0.5 nf 1 guard 0 topc 1 botc 0
    foreach {x ytop} {3.835 8.6 5.185 10.6 6.935 4.6} {
        rect metal1 [expr {$x - 0.115}] 1.5 [expr {$x + 0.115}] $ytop
    }
    # XMI1: drain to enb, gate to en
    colvia 3.045 8.6 9.4
    rect metal2 2.9 8.6 [lindex $strap_enb 1] 9.4
    rect metal1 3.21 9.66 3.67 10.35
    via1 3.31 9.9 3.57 10.3
    rect metal2 3.2 9.85 [lindex $strap_en 1] 10.35
    # XMN: drain to ibias, gate to enb
    colvia 4.745 10.6 11.4
    rect metal1 4.82 11.66 5.11 12.65
    via1 4.835 12.22 5.095 12.58
    rect metal2 4.7 12.15 [lindex $strap_enb 1] 12.65
    # XMD: drain to out, gate to enb
    colvia 6.145 4.6 5.4
    rect metal1 6.31 5.66 6.77 6.8
    via1 6.41 6.37 6.67 6.73
    rect metal2 6.3 6.3 [lindex $strap_enb 1] 6.8

    # INPUT PAIR
    # Cross-coupled quad: XMP1 (A) and XMP2 (B) as rows A|B over B|A, five
    # fingers per quarter, with a dummy finger at each row end.
    set pair_x 25.1
    set pitch 4.29
    device XMPLO sky130_fd_pr__nfet_01v8_lvt $pair_x 26.87 w 10 l 4 nf 12 guard 0 topc 1 botc 0
    device XMPHI sky130_fd_pr__nfet_01v8_lvt $pair_x 41.56 w 10 l 4 nf 12 guard 0 topc 0 botc 1
    # Drain nets left and right of the middle, per row
    set rows {
        {first fold {tail 28.0 29.0 fold 30.5 31.5 first 33.0 34.0}}
        {fold first {first 45.0 46.0 fold 47.5 48.5 tail 50.0 51.0}}
    }
    foreach row $rows {
        lassign $row left right bands
        foreach {net y1 y2} $bands {
            dict set band $net [list $y1 $y2]
        }
        for {set col 0} {$col <= 12} {incr col} {
            set xc [expr {$pair_x + 0.145 + $col * $pitch}]
            if {$col % 2 == 0 && $col > 0 && $col < 12} {
                set net tail
            } elseif {$col <= 5} {
                set net $left
            } else {
                set net $right
            }
            colvia $xc {*}[dict get $band $net]
        }
        lassign [dict get $band tail] y1 y2
        rect metal2 [lindex $strap_tail 0] $y1 [expr {$pair_x + 52.0}] $y2
        lassign [dict get $band first] y1 y2
        rect metal2 [lindex $strap_first 0] $y1 [expr {$pair_x + 52.0}] $y2
        lassign [dict get $band fold] y1 y2
        rect metal2 [expr {$pair_x - 0.2}] $y1 [lindex $strap_fold 1] $y2
    }

    # Gate strips face each other across the gap, where the inp and inn buses run
    # Each end dummy has its gate on its outer diffusion, so it is shorted out
    # entirely and LVS drops it.
    foreach {ylo yhi ytie1 ytie2} {37.16 37.66 36.7 37.39 41.34 41.84 41.61 42.3} {
        rect metal1 [expr {$pair_x + 0.31 + $pitch}] $ylo [expr {$pair_x + 4.27 + 5 * $pitch}] $yhi
        rect metal1 [expr {$pair_x + 0.31 + 6 * $pitch}] $ylo [expr {$pair_x + 4.27 + 10 * $pitch}] $yhi
        rect metal1 [expr {$pair_x + 0.03}] $ytie1 [expr {$pair_x + 1.2}] $ytie2
        rect metal1 [expr {$pair_x + 11 * $pitch + 3.3}] $ytie1 [expr {$pair_x + 12 * $pitch + 0.26}] $ytie2
    }
    # Substrate taps between the rows, for latch-up distance
    tap p 19.5 39.2 82.5 39.8 li

    set inp_bus {38.4 39.1}
    set inn_bus {39.9 40.6}
    rect metal2 0 [lindex $inp_bus 0] [expr {$pair_x + 36.0}] [lindex $inp_bus 1]
    rect metal2 [expr {$pair_x + 10.0}] [lindex $inn_bus 0] $width [lindex $inn_bus 1]
    # finger, stub bottom, stub top, bus
    foreach {finger ylo yhi bus} [list \
            3 [lindex $inn_bus 0] 41.5 $inn_bus \
            7 [lindex $inp_bus 0] 41.5 $inp_bus \
            3 37.5 [lindex $inp_bus 1] $inp_bus \
            9 37.5 [lindex $inn_bus 1] $inn_bus] {
        set xc [expr {$pair_x + 2.29 + $finger * $pitch}]
        rect metal1 [expr {$xc - 0.25}] $ylo [expr {$xc + 0.25}] $yhi
        via1 [expr {$xc - 0.13}] [expr {[lindex $bus 0] + 0.1}] [expr {$xc + 0.13}] [expr {[lindex $bus 1] - 0.1}]
    }

    # NULLING RESISTOR
    device XRZ sky130_fd_pr__res_high_po_0p69 17.2 17.0 w 1 l 40 wmax 1 guard 0
    via1 17.45 17.75 17.95 18.25
    rect metal2 [lindex $strap_first 0] 17.6 18.1 18.4
    via1 17.45 59.4 17.95 59.8
    rect metal2 17.3 59.3 18.1 60.9
    via2 17.5 60.3 17.9 60.7
    rect metal3 17.3 60.2 18.1 61.5
    via3 17.5 60.9 17.9 61.3

    # MILLER CAPACITOR
    # Two stacked MIM squares above the VDD rail, clear of every device. The zero node is
    # the middle metal4, out is the metal3 below and the metal5 above.
    set cc_y 87.5
    set cc_top [expr {$cc_y + 25.0}]
    rect metal4 17.2 60.8 42.0 61.8
    rect metal4 41.0 60.8 42.0 [expr {$cc_y - 0.1}]
    rect metal3 29.3 [expr {$cc_y - 0.2}] 84.7 [expr {$cc_top + 0.2}]
    rect metal4 29.36 [expr {$cc_y - 0.14}] 81.14 [expr {$cc_top + 0.14}]
    rect metal5 29.5 $cc_y 84.5 $cc_top
    foreach x {29.5 56.0} {
        lerbias_filter::stacked_mim $x $cc_y
    }
    rect metal4 82.5 [expr {$cc_y + 0.5}] 84.5 [expr {$cc_top - 0.5}]
    via3 82.7 [expr {$cc_y + 1.0}] 84.3 [expr {$cc_top - 1.0}]
    box 82.7um [expr {$cc_y + 1.0}]um 84.3um [expr {$cc_top - 1.0}]um
    sky130::via4_draw

    # PMOS ROW
    # XMO on the left and the matched loads on the right: XML1 and XML2 as
    # ABBA two-finger units, each row with end dummies tied off.
    set pitch 2.29
    set mo_x 21.0
    set ml_x 56.0
    device XMOROW sky130_fd_pr__pfet_01v8_lvt $mo_x 70.0 w 10 l 2 nf 14 guard 0 topc 0 botc 1
    device XMLROW sky130_fd_pr__pfet_01v8_lvt $ml_x 70.0 w 10 l 2 nf 10 guard 0 topc 0 botc 1
    set band {first {71.0 72.0} out {73.0 74.0} vdd_out {75.0 76.0} fold {77.0 78.0} VDD {79.0 80.0}}
    for {set col 0} {$col <= 14} {incr col} {
        set net [expr {$col % 2 == 0 && $col > 0 && $col < 14 ? "out" : "vdd_out"}]
        colvia [expr {$mo_x + 0.325 + $col * $pitch}] {*}[dict get $band $net]
    }
    set load_drains {2 fold 4 first 6 first 8 fold}
    for {set col 0} {$col <= 10} {incr col} {
        set net VDD
        if {[dict exists $load_drains $col]} {
            set net [dict get $load_drains $col]
        }
        colvia [expr {$ml_x + 0.325 + $col * $pitch}] {*}[dict get $band $net]
    }
    foreach {x nf} [list $mo_x 14 $ml_x 10] {
        rect metal1 [expr {$x + 0.49 + $pitch}] 69.8 [expr {$x + 2.45 + ($nf - 2) * $pitch}] 70.295
        rect metal1 [expr {$x + 0.21}] 70.065 [expr {$x + 1.4}] 70.6
        rect metal1 [expr {$x + 1.3 + ($nf - 1) * $pitch}] 70.065 [expr {$x + 0.44 + $nf * $pitch}] 70.6
        for {set finger 2} {$finger < $nf - 1} {incr finger 2} {
            set xc [expr {$x + 1.47 + $finger * $pitch}]
            via1 [expr {$xc - 0.4}] 69.92 [expr {$xc + 0.4}] 70.18
        }
    }
    rect metal2 [lindex $strap_first 0] 69.8 [expr {$mo_x + 2.45 + 12 * $pitch}] 70.295
    rect metal2 [expr {$ml_x + 0.49 + $pitch}] 69.8 [lindex $strap_fold 1] 70.295
    rect metal2 5.0 71.0 [expr {$ml_x + 0.6 + 6 * $pitch}] 72.0
    rect metal2 [expr {$mo_x + 2.4}] 73.0 $width 74.0
    rect metal2 6.7 75.0 [expr {$mo_x + 0.6 + 14 * $pitch}] 76.0
    rect metal2 [expr {$ml_x + 0.2 + 2 * $pitch}] 77.0 [lindex $strap_fold 1] 78.0
    rect metal2 [expr {$ml_x + 0.1}] 79.0 82.5 80.0
    via1 81.97 79.1 82.23 79.9

    # ENABLE LOGIC, PMOS SIDE
    device XMI2 sky130_fd_pr__pfet_01v8 2.9 76.0 w 2 l 0.5 nf 1 guard 0 topc 0 botc 1
    device XMC sky130_fd_pr__pfet_01v8 4.9 70.5 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    device XMH sky130_fd_pr__pfet_01v8 6.6 71.0 w 8 l 0.5 nf 1 guard 0 topc 0 botc 1
    foreach {x ybottom} {4.015 78.4 5.665 71.9 7.715 79.4} {
        rect metal1 [expr {$x - 0.115}] $ybottom [expr {$x + 0.115}] 82.0
    }
    # XMI2: drain to enb, gate to en
    colvia 3.225 77.1 77.9
    rect metal2 3.0 77.1 [lindex $strap_enb 1] 77.9
    rect metal1 3.44 73.25 3.8 76.295
    via1 3.49 73.32 3.75 73.68
    rect metal2 3.35 73.25 [lindex $strap_en 1] 73.75
    # XMC: drain to first, gate to en
    colvia 5.225 71.0 72.0
    rect metal1 5.3 68.8 5.59 70.795
    via1 5.315 68.87 5.575 69.23
    rect metal2 5.2 68.8 [lindex $strap_en 1] 69.3
    # XMH: drain to vdd_out, gate to enb
    colvia 6.925 75.0 76.0
    rect metal1 7.14 67.95 7.5 71.295
    via1 7.19 68.02 7.45 68.38
    rect metal2 7.1 67.95 [lindex $strap_enb 1] 68.45

    # STRAPS
    set straps [list \
        $strap_en    0.0  74.0 {3.3 4.1  9.85 10.35  68.8 69.3  73.25 73.75} \
        $strap_enb   6.2  78.0 {6.3 6.8  8.6 9.4  12.15 12.65  67.95 68.45  77.1 77.9} \
        $strap_ibias 0.0  14.3 {3.3 4.1  10.6 11.4  13.66 14.16} \
        $strap_tail  7.5  51.2 {7.6 8.4  28.0 29.0  50.0 51.0} \
        $strap_first 17.5 72.1 {17.6 18.4  33.0 34.0  45.0 46.0  69.8 70.295  71.0 72.0} \
        $strap_out   4.5  $cc_y {4.6 5.4  73.0 74.0} \
        $strap_fold  30.4 78.1 {30.5 31.5  47.5 48.5  69.8 70.295  77.0 78.0}]
    foreach {strap y1 y2 taps} $straps {
        rect metal3 [lindex $strap 0] $y1 [lindex $strap 1] $y2
        foreach {ty1 ty2} $taps {
            strapvia $strap $ty1 $ty2
        }
    }
    rect metal2 [expr {[lindex $strap_en 0] - 0.1}] 3.3 [expr {[lindex $strap_en 1] + 0.1}] 4.1
    rect metal2 [expr {[lindex $strap_ibias 0] - 0.1}] 3.3 [expr {[lindex $strap_ibias 1] + 0.1}] 4.1

    # PORTS
    label_port VDD metal2 0 81.5 $width $height 1
    label_port VSS metal2 0 0 $width 3.0 2
    label_port en metal2 8.9 3.3 9.9 4.1 3
    label_port ibias metal2 12.1 3.3 13.1 4.1 4
    label_port inp metal2 0 [lindex $inp_bus 0] 1.0 [lindex $inp_bus 1] 5
    label_port inn metal2 [expr {$width - 1.0}] [lindex $inn_bus 0] $width [lindex $inn_bus 1] 6
    label_port out metal2 [expr {$width - 1.0}] 73.0 $width 74.0 7
    select clear
}

proc lerbias_buffer_draw {} {
    lerbias_buffer::draw
}
