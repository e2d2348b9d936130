set layout_dir [file dirname [file normalize [info script]]]
foreach block {dac buffer filter bypass} {
    source [file join $layout_dir lerbias_$block.tcl]
}

namespace eval lerbias_channel {
    variable gap 10.0    ;# between blocks: room for two metal3 jogs, and well spacing
    variable origin      ;# lower-left corner of each placed block
    variable size        ;# width and height of each block
    variable ports       ;# each block's port boxes in its own coordinates
}

# HELPERS

proc lerbias_channel::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc lerbias_channel::via2 {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via2_draw
}

# Size and ports of a block, read right after it is drawn: findlabel only searches the
# cell that was last edited, and a cell loaded again is not searched.
proc lerbias_channel::survey {cell names} {
    variable size
    variable ports
    set saved [units]
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set size $cell [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    foreach name $names {
        box -1um -1um -1um -1um
        findlabel $name
        set found [box values]
        if {$found eq {-1 -1 -1 -1}} {
            error "$cell has no port $name"
        }
        dict set ports $cell $name $found
    }
    units $saved
}

# A block's port in the channel's coordinates
proc lerbias_channel::pin {cell name} {
    variable origin
    variable ports
    lassign [dict get $ports $cell $name] x1 y1 x2 y2
    lassign [dict get $origin $cell] dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc lerbias_channel::place {cell x y} {
    variable origin
    dict set origin $cell [list $x $y]
    load lerbias_channel
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

# Horizontal metal2 from a port's edge to a metal3 column at x, then the column from
# the port's height to y_to. The via sits on the metal2 track.
proc lerbias_channel::jog {port x y_to} {
    lassign $port x1 y1 x2 y2
    set column 0.8
    set y_mid [expr {($y1 + $y2) / 2.0}]
    if {$x > $x2} {
        rect metal2 $x1 $y1 [expr {$x + $column}] $y2
    } else {
        rect metal2 $x $y1 $x2 $y2
    }
    rect metal3 $x [expr {min($y_mid, $y_to) - 0.4}] [expr {$x + $column}] [expr {max($y_mid, $y_to) + 0.4}]
    via2 $x [expr {$y_mid - 0.2}] [expr {$x + $column}] [expr {$y_mid + 0.2}]
}

proc lerbias_channel::label_port {name layer port} {
    lassign $port x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# BLOCKS
lerbias_dac_draw
lerbias_channel::survey lerbias_dac {VDD VSS idac tap code[5] code[4] code[3] code[2] code[1] code[0]}
lerbias_buffer_draw
lerbias_channel::survey lerbias_buffer {VDD VSS en ibias inp inn out}
lerbias_filter_draw
lerbias_channel::survey lerbias_filter {VSS in gate}
lerbias_bypass_draw
lerbias_channel::survey lerbias_bypass {VDD VSS fast in gate}

namespace eval lerbias_channel {
    lassign [dict get $size lerbias_dac] dac_width dac_height
    lassign [dict get $size lerbias_buffer] buffer_width buffer_height
    lassign [dict get $size lerbias_filter] filter_width filter_height
    lassign [dict get $size lerbias_bypass] bypass_width bypass_height
    set buffer_x [expr {$dac_width + $gap}]
    # The filter cell shares the buffer's origin: its capacitors sit above the buffer and
    # R_f to its right.
    set filter_x $buffer_x
    set width [expr {$filter_x + $filter_width}]
    set height [expr {max($dac_height, $buffer_height, $filter_height)}]

    # The bypass sits above C_f, left of the metal4 stub that takes the gate down to the
    # plates, so that its resistor ends next to the gate and its switch and inverter stay
    # far from R_f.
    set plate_top [expr {[lindex $lerbias_filter::rows end] + $lerbias_filter::unit}]
    set stub_x [expr {$filter_x + $lerbias_filter::stub_x}]
    set bypass_x [expr {$stub_x - 1.0 - $bypass_width}]
    set bypass_y [expr {$plate_top + 0.7}]

    load lerbias_channel
    place lerbias_dac 0 0
    place lerbias_buffer $buffer_x 0
    place lerbias_filter $filter_x 0
    place lerbias_bypass $bypass_x $bypass_y
    load lerbias_channel

    # VSS
    # The blocks' bottom rails are joined across the gap. The DAC's rail is broken around
    # its code pins, so nothing is drawn over it.
    rect metal2 $dac_width 0 $buffer_x 3.0
    label_port VSS metal2 [list [expr {$dac_width + 1}] 0 [expr {$buffer_x - 1}] 3.0]

    # VDD
    # The DAC's and the buffer's top rails (3 um of metal2 each) meet on a metal3 column in
    # the first gap. No VDD reaches the filter.
    set dac_vdd [expr {[lindex [pin lerbias_dac VDD] 3] - 3.0}]
    set buffer_vdd [expr {[lindex [pin lerbias_buffer VDD] 3] - 3.0}]
    set column [expr {$dac_width + $gap - 3.0}]
    rect metal2 $dac_width $dac_vdd [expr {$column + 2.0}] [expr {$dac_vdd + 3.0}]
    rect metal2 $column $buffer_vdd $buffer_x [expr {$buffer_vdd + 3.0}]
    rect metal3 $column $buffer_vdd [expr {$column + 2.0}] [expr {$dac_vdd + 3.0}]
    via2 $column [expr {$buffer_vdd + 0.2}] [expr {$column + 2.0}] [expr {$buffer_vdd + 2.8}]
    via2 $column [expr {$dac_vdd + 0.2}] [expr {$column + 2.0}] [expr {$dac_vdd + 2.8}]
    label_port VDD metal2 [list [expr {$dac_width + 0.5}] $dac_vdd [expr {$dac_width + 2.0}] [expr {$dac_vdd + 3.0}]]

    # TAP
    set inp [pin lerbias_buffer inp]
    jog [pin lerbias_dac tap] [expr {$dac_width + 2.0}] [expr {([lindex $inp 1] + [lindex $inp 3]) / 2.0}]
    jog $inp [expr {$dac_width + 2.0}] [expr {([lindex $inp 1] + [lindex $inp 3]) / 2.0}]
    label tap c metal3

    # OUT
    # The follower's feedback (inn) and the filter's input meet the output on one column.
    set column [expr {$buffer_x + $buffer_width + 3.0}]
    set filter_in [pin lerbias_filter in]
    set out [pin lerbias_buffer out]
    set out_mid [expr {([lindex $out 1] + [lindex $out 3]) / 2.0}]
    jog $out $column $out_mid
    jog [pin lerbias_buffer inn] $column $out_mid
    jog $filter_in $column $out_mid
    label out c metal3

    # BYPASS
    # in from the top of the output column, over the bypass
    set in [pin lerbias_bypass in]
    set in_top [expr {$height - 0.2}]
    rect metal3 $column $out_mid [expr {$column + 0.8}] $in_top
    rect metal3 [lindex $in 0] [expr {[lindex $in 3] - 0.2}] [expr {$column + 0.8}] $in_top

    # gate to the stub, on metal4
    lassign [pin lerbias_bypass gate] x1 y1 x2 y2
    rect metal4 $x1 $y1 [expr {$stub_x + 1.0}] $y2

    # VSS from the C_f plate below
    lassign [pin lerbias_bypass VSS] x1 y1 x2 y2
    rect metal3 [expr {$x1 + 12.0}] [expr {$plate_top + 0.1}] [expr {$x2 - 3.0}] $y2
    via2 [expr {$x1 + 12.2}] [expr {$y1 + 0.1}] [expr {$x2 - 3.2}] [expr {$y2 - 0.1}]

    # VDD up from the DAC's rail in the first gap
    lassign [pin lerbias_bypass VDD] x1 y1 x2 y2
    set vdd_x [expr {$dac_width + $gap - 2.0}]
    rect metal2 $vdd_x [expr {$dac_vdd + 3.0}] [expr {$vdd_x + 1.0}] $y2
    rect metal2 $vdd_x $y1 $x2 $y2

    # fast from the bottom edge, beside en, up the first gap and over the VDD column
    lassign [pin lerbias_bypass fast] x1 y1 x2 y2
    set fast_x [expr {$dac_width + 5.0}]
    set fast_pin [expr {[lindex [pin lerbias_buffer en] 0] - 1.8}]
    set fast_mid [expr {($y1 + $y2) / 2.0}]
    set fast_over [expr {$dac_vdd + 4.0}]
    rect metal3 $fast_x 0 [expr {$fast_pin + 0.8}] 0.8
    rect metal3 $fast_x 0 [expr {$fast_x + 0.8}] [expr {$fast_over + 0.6}]
    rect metal3 $fast_x $fast_over [expr {$x1 - 0.3}] [expr {$fast_over + 0.6}]
    rect metal3 [expr {$x1 - 0.7}] [expr {$fast_mid - 0.3}] [expr {$x1 - 0.3}] [expr {$fast_over + 0.6}]
    rect metal3 [expr {$x1 - 0.7}] [expr {$fast_mid - 0.3}] [expr {$x1 + 0.7}] [expr {$fast_mid + 0.3}]
    via2 [expr {$x1 + 0.2}] [expr {$fast_mid - 0.2}] [expr {$x1 + 0.6}] [expr {$fast_mid + 0.2}]

    # PORTS
    label_port gate metal4 [pin lerbias_filter gate]
    label_port idac metal2 [pin lerbias_dac idac]
    foreach name {en ibias} {
        lassign [pin lerbias_buffer $name] x1 y1 x2 y2
        label_port $name metal3 [list $x1 0 $x2 1.0]
    }
    label_port fast metal3 [list $fast_pin 0 [expr {$fast_pin + 0.8}] 1.0]
    for {set bit 0} {$bit < 6} {incr bit} {
        label_port code\[$bit\] metal2 [pin lerbias_dac code\[$bit\]]
    }

    load lerbias_channel
    puts [format "channel area %.0f um2 (%.1f x %.1f um)" [expr {$width * $height}] $width $height]
}

gds write lerbias_channel.gds
quit -noprompt
