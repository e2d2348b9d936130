namespace eval lerbias_core {
    variable track_pitch 0.72   ;# metal2 tracks, 0.32 um wide
    variable spine_pitch 0.7    ;# metal3 columns, 0.34 um wide
    variable gap 1.0            ;# between device bounding boxes in a row
    variable row_gap 0.35
    variable row_x 3.0
    variable defs {}            ;# one generated cell per device kind
    variable vias {}            ;# band net -> x of every via on that track
    variable track_y {}         ;# band net -> y
    variable rows {}

    # Each row lists its devices as {name kind w l nf columns gates}: columns are the
    # diffusion nets from left to right, gates the net of each finger. A row of kind p, n or
    # pn has its gate tracks above and its source and drain tracks over the tallest fingers,
    # where the shorter devices' columns reach down to them. The entry ring puts a tap across
    # the row. Rows are listed from the bottom.

    # BETA MULTIPLIER PAIR AND R_S
    # Every device of the pair is two fingers. MN1 sits between the two halves of MN2, each
    # half with a dummy finger at its outer end and MN1 with one on each side, and a tap
    # closes the ring at each end. Every dummy has all its terminals on one net. R_s lies
    # along the foot of the row, its middle strip between two dummy strips.
    lappend rows N1 n {
        ring
        {XMN2L nfet_01v8 20 4 9 {source source d2 source d2 source d2 source d2 source} {source nbias nbias nbias nbias nbias nbias nbias nbias}}
        {XMN1 nfet_01v8 20 4 4 {VSS VSS nbias VSS VSS} {VSS nbias nbias VSS}}
        {XMN2R nfet_01v8 20 4 9 {source d2 source d2 source d2 source d2 source source} {nbias nbias nbias nbias nbias nbias nbias nbias source}}
        ring
        {XMNC2 nfet_01v8 10 2 2 {d2 pbias d2} {ncas ncas}}
        {XRS res_high_po_1p41 1.41 34.2 3 {source VSS} {}}
        {XMS nfet_01v8 5 4 1 {tail vcas} {nbias}}
        {XMSA nfet_01v8 5 4 2 {tail_a vcas_a tail_a} {nbias nbias}}
        {XMENA nfet_01v8 1 0.5 2 {VSS tail_a VSS} {en_a en_a}}
        {XMSB nfet_01v8 5 4 2 {tail_b vcas_b tail_b} {nbias nbias}}
        {XMENB nfet_01v8 1 0.5 2 {VSS tail_b VSS} {en_b en_b}}
        {XMSC nfet_01v8 5 4 2 {tail_c vcas_c tail_c} {nbias nbias}}
        {XMENC nfet_01v8 1 0.5 2 {VSS tail_c VSS} {en_c en_c}}
    }

    # PMOS CASCODES, WITH THE SMALL PMOS AT THE ROWS' ENDS
    # Fingers of 20 um keep every point of the diffusion within reach of the well taps.
    # The last cascode shares its row with the logic, the switches and the long NMOS stack,
    # whose columns reach down to the tracks over the cascode.
    lappend rows P7 pn {
        {XMCBC pfet_01v8_lvt 20 8 10 {xb_c cb_c xb_c cb_c xb_c cb_c xb_c cb_c xb_c cb_c xb_c} {vcas_c vcas_c vcas_c vcas_c vcas_c vcas_c vcas_c vcas_c vcas_c vcas_c}}
        {XMSPBC pfet_01v8_lvt 4 0.35 1 {cb_c ibias_c} {en_c_n}}
        split
        {XMSL nfet_01v8 0.42 8 8 {sense sl1 sl2 sl3 sl4 sl5 sl6 sl7 VSS} {en en en en en en en en}}
        {XMEN nfet_01v8 1 0.5 1 {VSS tail} {en}}
        {XMNOR nfet_01v8 0.42 0.5 3 {enb VSS enb VSS} {en_a en_b en_c}}
        {XMNE nfet_01v8 0.42 0.5 1 {VSS en} {enb}}
        {XMCN nfet_01v8 1 0.5 1 {VSS nbias} {enb}}
        {XMCNC nfet_01v8 0.42 0.5 1 {VSS ncas} {enb}}
        {XMNN nfet_01v8 1 8 1 {VSS ncas} {ncas}}
        {XMNK nfet_01v8 0.42 0.5 2 {kick VSS kick_n} {sense kick}}
        {XMINJV nfet_01v8 1 0.5 1 {VSS vcas} {kick}}
        {XMINC nfet_01v8 0.42 0.5 1 {VSS en_c_n} {en_c}}
        {XMSNDC nfet_01v8 2 0.5 1 {cd_c idac_c} {en_c}}
        {XMSNBC nfet_01v8 2 0.5 1 {cb_c ibias_c} {en_c}}
        {XMPDC nfet_01v8 0.42 0.5 2 {cd_c VSS cb_c} {en_c_n en_c_n}}
    }
    lappend rows C4 p {
        {XMCBA pfet_01v8_lvt 20 8 10 {xb_a cb_a xb_a cb_a xb_a cb_a xb_a cb_a xb_a cb_a xb_a} {vcas_a vcas_a vcas_a vcas_a vcas_a vcas_a vcas_a vcas_a vcas_a vcas_a}}
        {XMCBB pfet_01v8_lvt 20 8 10 {xb_b cb_b xb_b cb_b xb_b cb_b xb_b cb_b xb_b cb_b xb_b} {vcas_b vcas_b vcas_b vcas_b vcas_b vcas_b vcas_b vcas_b vcas_b vcas_b}}
        {XMSPBA pfet_01v8_lvt 4 0.35 1 {cb_a ibias_a} {en_a_n}}
        {XMSPBB pfet_01v8_lvt 4 0.35 1 {cb_b ibias_b} {en_b_n}}
    }
    foreach {name source drain gate channel} {
        XMCDC xd_c cd_c vcas_c c  XMCDB xd_b cd_b vcas_b b  XMCDA xd_a cd_a vcas_a a
        XMC2 x2 pbias vcas {}  XMC1 x1 nbias vcas {}} {
        set columns $source
        for {set k 0} {$k < 10} {incr k} {
            lappend columns $drain $source
        }
        set devices [list [list $name pfet_01v8_lvt 20 8 20 $columns [lrepeat 20 $gate]]]
        if {$channel ne ""} {
            lappend devices \
                [list XMSPD$channel pfet_01v8_lvt 4 0.35 1 [list cd_$channel idac_$channel] [list en_${channel}_n]] \
                [list XMB$channel pfet_01v8_lvt 1 6 2 [list VDD vcas_$channel VDD] [list vcas_$channel vcas_$channel]] \
                [list XMOFF$channel pfet_01v8 0.42 8 1 [list VDD vcas_$channel] [list en_$channel]] \
                [list XMIP$channel pfet_01v8 1 0.5 1 [list VDD en_${channel}_n] [list en_$channel]]
        } elseif {$name eq "XMC1"} {
            lappend devices \
                {XMNORP pfet_01v8 1 0.5 3 {VDD nor_mid nor_low enb} {en_a en_b en_c}} \
                {XMPE pfet_01v8 1 0.5 1 {VDD en} {enb}}
        }
        # The output switches of channels A and B sit at the ends of the reference's cascode
        # rows, which leaves the last cascode row room for the start-up's long NMOS stack.
        set type p
        if {$name eq "XMC2"} {
            set type pn
            lappend devices split {XMINA nfet_01v8 0.42 0.5 1 {VSS en_a_n} {en_a}} {XMSNDA nfet_01v8 2 0.5 1 {cd_a idac_a} {en_a}} {XMSNBA nfet_01v8 2 0.5 1 {cb_a ibias_a} {en_a}} {XMPDA nfet_01v8 0.42 0.5 2 {cd_a VSS cb_a} {en_a_n en_a_n}}
        } elseif {$name eq "XMC1"} {
            set type pn
            lappend devices split {XMINB nfet_01v8 0.42 0.5 1 {VSS en_b_n} {en_b}} {XMSNDB nfet_01v8 2 0.5 1 {cd_b idac_b} {en_b}} {XMSNBB nfet_01v8 2 0.5 1 {cb_b ibias_b} {en_b}} {XMPDB nfet_01v8 0.42 0.5 2 {cd_b VSS cb_b} {en_b_n en_b_n}}
        }
        lappend rows R$name $type $devices
    }

    # MIRROR UNITS
    # MP2 and the four outputs of the same unit in two rows of two-finger units, each
    # device once in each row at mirrored places, with a dummy finger at each row end. MPN
    # and MSP follow in the second row, then the cascode bias and the start-up's PMOS.
    set gates [concat VDD [lrepeat 10 pbias] VDD]
    lappend rows P2 p [list \
        [list XMROW2 pfet_01v8_lvt 12.25 9.8 12 {VDD VDD x2 VDD xd_c VDD x1 VDD xd_b VDD xd_a VDD VDD} $gates] \
        {XMPS pfet_01v8_lvt 12.25 9.8 3 {ncas VDD sense_source VDD} {pbias pbias pbias}} \
        {XMSC pfet_01v8_lvt 10 1 1 {sense_source sense} {vcas}} \
        {XMB pfet_01v8_lvt 1 6 1 {VDD vcas} {vcas}} \
        {XMCPV pfet_01v8 1 0.5 2 {pbias VDD vcas} {en en}} \
        {XMSU pfet_01v8 0.42 0.5 1 {VDD sense} {en}} \
        {XMPK pfet_01v8 0.42 0.5 2 {kick VDD kick_n} {sense kick}} \
        {XMINJ pfet_01v8 0.42 1 2 {nbias VDD ncas} {kick_n kick_n}}]
    lappend rows P1 p [list \
        [list XMROW1 pfet_01v8_lvt 12.25 9.8 12 {VDD VDD xd_a VDD xd_b VDD x1 VDD xd_c VDD x2 VDD VDD} $gates] \
        {XMUB pfet_01v8_lvt 10 8 8 {VDD VDD xb_a VDD xb_b VDD xb_c VDD VDD} {VDD pbias pbias pbias pbias pbias pbias VDD}}]

    # Nets that leave the cell, in port order, and the inner nets that benches read
    variable ports {VDD VSS en_a en_b en_c idac_a ibias_a idac_b ibias_b idac_c ibias_c}
    variable probed {pbias nbias vcas ncas source kick_n}
}

# HELPERS

proc lerbias_core::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc lerbias_core::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lerbias_core::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The kit's generator is run once per device kind; every copy is then placed by its origin.
proc lerbias_core::kind {model w l nf} {
    variable defs
    set key [list $model $w $l $nf]
    if {![dict exists $defs $key]} {
        box 0um 0um 0um 0um
        if {[string match res_* $model]} {
            magic::gencell sky130::sky130_fd_pr__$model XGEN w $w l $l nx $nf guard 0
        } else {
            magic::gencell sky130::sky130_fd_pr__$model XGEN w $w l $l nf $nf \
                guard 0 topc 1 botc 0
        }
        dict set defs $key [instance list celldef XGEN]
        select cell XGEN
        delete
    }
    return [dict get $defs $key]
}

# Geometry of a device relative to its origin: half width, diffusion top and bottom, the
# top of its gate contacts, and its finger pitch. R_s lies on its side, so its half width
# and height are its length and width.
proc lerbias_core::shape {model w l nf} {
    if {[string match res_* $model]} {
        set half [expr {$l / 2.0 + 2.28}]
        set high [expr {($nf * 1.89 - 0.08) / 2.0}]
        return [list $half $high [expr {-$high}] $high 1.89]
    }
    set pitch [expr {$l + 0.29}]
    if {[string match pfet* $model]} {
        set top [expr {$w / 2.0 - 0.18}]
        set pad [expr {$top + 0.435}]
        set half [expr {$nf * $pitch / 2.0 + 0.325}]
    } else {
        set top [expr {$w / 2.0 - 0.155}]
        set pad [expr {$top + 0.39}]
        set half [expr {$nf * $pitch / 2.0 + 0.27}]
    }
    return [list $half $top [expr {$top - $w}] $pad $pitch]
}

proc lerbias_core::uniq {items} {
    set out {}
    foreach item $items {
        if {$item ni $out} {
            lappend out $item
        }
    }
    return $out
}

proc lerbias_core::want {band net x} {
    variable vias
    dict lappend vias [list $band $net] $x
}

# Source and drain nets of each row, and gate nets; the supply comes first. A net on one
# diffusion column alone (inside a series stack) needs no track.
proc lerbias_core::bands {} {
    variable rows
    variable bare
    set bands {}
    set uses {}
    foreach {name type devices} $rows {
        foreach device $devices {
            foreach net [concat [lindex $device 5] [lindex $device 6]] {
                dict incr uses $net
            }
        }
    }
    set bare [dict keys [dict filter $uses value 1]]
    foreach {name type devices} $rows {
        set gate_nets {}
        set sd_nets [dict get {p VDD n VSS pn {VDD VSS}} $type]
        foreach device $devices {
            if {$device in {ring split}} {
                continue
            }
            lassign $device - model w l nf columns gates
            foreach net $columns {
                if {$net ni $bare} {
                    lappend sd_nets $net
                }
            }
            lappend gate_nets {*}$gates
        }
        dict set bands $name.g [uniq $gate_nets]
        dict set bands $name.s [uniq $sd_nets]
    }
    return $bands
}

# A tap strip in li, with contacts along it
proc lerbias_core::tap {type x1 y1 x2 y2} {
    rect [expr {$type eq "p" ? "nsd" : "psd"}] $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect [expr {$type eq "p" ? "nsc" : "psc"}] [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

# R_s on its side: the middle strip's left head to its track by a metal2 jog past the
# dummy's head, every other head to VSS. The lower dummy head takes the tap below.
proc lerbias_core::resistor {x y l nets row tap_y} {
    variable track_y
    lassign $nets left right
    set inner [expr {$l / 2.0 - 0.055}]
    set outer [expr {$l / 2.0 + 2.05}]
    set head_x [expr {$x - ($inner + $outer) / 2.0}]
    set source_y [dict get $track_y [list $row.s $left]]
    set vss_y [dict get $track_y [list $row.s $right]]

    set jog_x [expr {$x - $outer - 1.0}]
    via1 [expr {$x - $outer + 0.4}] $y
    rect metal2 [expr {$jog_x - 0.19}] [expr {$y - 0.13}] [expr {$x - $outer + 0.59}] [expr {$y + 0.13}]
    via1 $jog_x $y
    rect metal1 [expr {$jog_x - 0.115}] [expr {$y - 0.19}] [expr {$jog_x + 0.115}] [expr {$source_y + 0.25}]
    via1 $jog_x $source_y
    want $row.s $left $jog_x

    rect metal1 [expr {$head_x - 0.115}] [expr {$y + 2.4}] [expr {$head_x + 0.115}] [expr {$vss_y + 0.25}]
    via1 $head_x $vss_y
    want $row.s $right $head_x

    rect metal1 [expr {$head_x - 0.115}] [expr {$tap_y + 0.1}] [expr {$head_x + 0.115}] [expr {$y - 2.4}]
    rect mcon [expr {$head_x - 0.085}] [expr {$tap_y + 0.165}] [expr {$head_x + 0.085}] [expr {$tap_y + 0.335}]

    set bar_x [expr {$x + ($inner + $outer) / 2.0}]
    rect metal1 [expr {$bar_x - 0.4}] [expr {$y - 2.5}] [expr {$bar_x + 0.4}] [expr {$y + 2.5}]
    rect metal1 [expr {$bar_x - 0.115}] [expr {$y + 2.4}] [expr {$bar_x + 0.115}] [expr {$vss_y + 0.25}]
    via1 $bar_x $vss_y
    want $row.s $right $bar_x
}

proc lerbias_core::draw {} {
    variable rows
    variable gap
    variable row_gap
    variable row_x
    variable track_pitch
    variable spine_pitch
    variable vias
    variable track_y
    variable ports
    variable probed
    variable bare

    load lerbias_core
    set bands [bands]
    set right 0
    set cursor 1.0
    foreach {name type devices} $rows {
        set sd_nets [dict get $bands $name.s]
        set gate_nets [dict get $bands $name.g]

        set tallest 0
        foreach device $devices {
            if {$device in {ring split}} {
                continue
            }
            lassign $device - model w l nf
            lassign [shape $model $w $l $nf] half top bottom
            set tallest [expr {max($tallest, $top - $bottom)}]
        }

        # SOURCE AND DRAIN TRACKS
        set tap_y [expr {$cursor + 0.2}]
        set diff_bottom [expr {$tap_y + 0.5 + 0.45}]
        set diff_top [expr {$diff_bottom + $tallest}]
        set y [expr {$diff_top - 0.6}]
        foreach net $sd_nets {
            dict set track_y [list $name.s $net] $y
            set y [expr {$y - $track_pitch}]
        }
        if {$y + $track_pitch < $diff_bottom + 0.3} {
            error "row $name: [llength $sd_nets] tracks do not fit over its fingers"
        }
        set pad_top [expr {$diff_top + 0.435}]
        set upper_y [expr {$pad_top + 0.35}]

        # DEVICES
        # Tops are aligned, so every gate contact sits at one height.
        # A row of kind pn holds PMOS, then split, then NMOS, each part with its own taps.
        set x $row_x
        set stubs {}
        set sections [list [list [string index $type 0] $row_x]]
        foreach device $devices {
            if {$device eq "ring"} {
                tap $type $x $tap_y [expr {$x + 0.5}] [expr {$upper_y + 0.5}]
                set x [expr {$x + 0.5 + $gap}]
                continue
            }
            if {$device eq "split"} {
                lset sections 0 [list {*}[lindex $sections 0] [expr {$x - $gap}]]
                set x [expr {$x - $gap + 3.5}]
                lappend sections [list n $x]
                continue
            }
            lassign $device device_name model w l nf columns gates
            lassign [shape $model $w $l $nf] half top bottom pad pitch
            if {[string match res_* $model]} {
                set x [expr {$x + 1.5}]
                set origin_x [expr {$x + $half}]
                set origin_y [expr {$diff_bottom + $top}]
                select cell [getcell [kind $model $w $l $nf] 90 child 0 0 parent ${origin_x}um ${origin_y}um]
                identify $device_name
                select clear
                resistor $origin_x $origin_y $l $columns $name $tap_y
                set x [expr {$origin_x + $half + $gap}]
                continue
            }
            set origin_x [expr {$x + $half}]
            set origin_y [expr {$diff_top - $top}]
            select cell [getcell [kind $model $w $l $nf] child 0 0 parent ${origin_x}um ${origin_y}um]
            identify $device_name
            select clear
            set x [expr {$origin_x + $half + $gap}]

            set low [expr {$origin_y + $bottom}]
            for {set k 0} {$k <= $nf} {incr k} {
                set cx [expr {$origin_x + ($k - $nf / 2.0) * $pitch}]
                set net [lindex $columns $k]
                if {$net in $bare} {
                    continue
                }
                set ty [dict get $track_y [list $name.s $net]]
                if {$ty < $low + 0.25} {
                    rect metal1 [expr {$cx - 0.115}] [expr {$ty - 0.25}] [expr {$cx + 0.115}] [expr {$low + 0.1}]
                }
                via1 $cx $ty
                want $name.s $net $cx
            }
            for {set k 0} {$k < $nf} {incr k} {
                set cx [expr {$origin_x + ($k - ($nf - 1) / 2.0) * $pitch}]
                lappend stubs [list $cx [expr {$origin_y + $pad}] [lindex $gates $k]]
            }
        }
        set row_right [expr {$x - $gap}]
        set right [expr {max($right, $row_right)}]

        # GATE TRACKS, OVER THE UPPER TAP
        set y [expr {$pad_top + 0.45 - $track_pitch}]
        foreach net $gate_nets {
            set y [expr {$y + $track_pitch}]
            dict set track_y [list $name.g $net] $y
        }
        foreach stub $stubs {
            lassign $stub cx pad_y net
            set ty [dict get $track_y [list $name.g $net]]
            rect metal1 [expr {$cx - 0.115}] [expr {$pad_y - 0.1}] [expr {$cx + 0.115}] [expr {$ty + 0.25}]
            via1 $cx $ty
            want $name.g $net $cx
        }
        set row_top [expr {$y + 0.45}]

        # TAPS
        # A strip below the diffusion and one above the gate contacts, in li alone under the
        # columns and stubs. A column at their left ends joins both to the supply track.
        if {[llength [lindex $sections end]] == 2} {
            lset sections end [list {*}[lindex $sections end] $row_right]
        }
        foreach section $sections {
            lassign $section part left section_right
            set supply [dict get {p VDD n VSS} $part]
            set tap_x [expr {$left - 1.0}]
            foreach y [list $tap_y $upper_y] {
                tap $part [expr {$tap_x - 0.4}] $y $section_right [expr {$y + 0.5}]
                rect mcon [expr {$tap_x - 0.085}] [expr {$y + 0.165}] [expr {$tap_x + 0.085}] [expr {$y + 0.335}]
            }
            set ty [dict get $track_y [list $name.s $supply]]
            rect metal1 [expr {$tap_x - 0.115}] [expr {min($ty, $tap_y) - 0.25}] [expr {$tap_x + 0.115}] [expr {$upper_y + 0.5}]
            via1 $tap_x $ty
            want $name.s $supply $tap_x
            if {$part eq "p"} {
                rect nwell [expr {$tap_x - 0.8}] [expr {$tap_y - 0.4}] [expr {$section_right + 0.4}] [expr {max($upper_y + 0.9, $row_top + $row_gap)}]
            }
        }

        set cursor [expr {$row_top + $row_gap}]
    }
    set top [expr {$cursor + 0.3}]
    set width [expr {$right + 1.0}]

    # SPINE
    # Every net that reaches more than one band of tracks gets a metal3 column over the rows,
    # as near the middle of its vias as a free place allows, and each of its tracks runs to it.
    set reach {}
    dict for {key xs} $vias {
        lassign $key band net
        dict lappend reach $net {*}$xs
        dict incr count $net
    }
    foreach net [concat $ports $probed] {
        dict set count $net 99
    }
    set spine_x {}
    set taken {}
    dict for {net n} $count {
        if {$n < 2} {
            continue
        }
        set xs [lsort -real [dict get $reach $net]]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set slot [expr {round(($middle - $row_x) / $spine_pitch)}]
        set last [expr {int(($width - $row_x - 1.0) / $spine_pitch)}]
        for {set step 0} {1} {incr step} {
            set free {}
            foreach candidate [list [expr {$slot - $step}] [expr {$slot + $step}]] {
                if {$candidate >= 0 && $candidate <= $last && $candidate ni $taken} {
                    lappend free $candidate
                }
            }
            if {$free ne ""} {
                break
            }
        }
        set slot [lindex $free 0]
        lappend taken $slot
        dict set spine_x $net [expr {$row_x + 0.5 + $slot * $spine_pitch}]
    }

    # TRACKS
    set spine_low {}
    set spine_high {}
    dict for {key xs} $vias {
        lassign $key band net
        set y [dict get $track_y $key]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set x1 [expr {min($x1, $sx)}]
            set x2 [expr {max($x2, $sx)}]
            via2 $sx $y
            if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {
                dict set spine_low $net $y
            }
            if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {
                dict set spine_high $net $y
            }
        }
        rect metal2 [expr {$x1 - 0.25}] [expr {$y - 0.16}] [expr {$x2 + 0.25}] [expr {$y + 0.16}]
    }
    dict for {net sx} $spine_x {
        set low [expr {[dict get $spine_low $net] - 0.3}]
        if {$net in $ports} {
            set low 0
        }
        rect metal3 [expr {$sx - 0.17}] $low [expr {$sx + 0.17}] [expr {[dict get $spine_high $net] + 0.3}]
    }

    # PORTS AND PROBED NETS
    # Ports at the foot of their columns on the cell's lower edge, probed nets where their
    # column starts.
    set index 1
    foreach net $ports {
        set sx [dict get $spine_x $net]
        box values [expr {$sx - 0.17}]um 0um [expr {$sx + 0.17}]um 0.6um
        label $net FreeSans 0.3 0 0 0 c metal3
        port make $index
        incr index
    }
    foreach net $probed {
        set sx [dict get $spine_x $net]
        set low [dict get $spine_low $net]
        box values [expr {$sx - 0.17}]um [expr {$low - 0.3}]um [expr {$sx + 0.17}]um [expr {$low + 0.3}]um
        label $net FreeSans 0.3 0 0 0 c metal3
    }

    puts [format "core area %.0f um2 (%.1f x %.1f um)" [expr {$width * $top}] $width $top]
}

lerbias_core::draw
select top cell
gds write lerbias_core.gds
quit -noprompt
