source [file join $::env(ALSIZE_ROOT) layout lib draw.tcl]

# DEVICE SIZES
# w is the whole width of a device in um, split evenly over its nf fingers
set sizes [sizes_of sizes vco_replica_bias]

# res_xhigh_po_0p35 strings, l as a whole and drawn in equal segments:
# xd is the divider of xd1 to xd10, xrb the bias resistor
set strings [sizes_of resistors vco_replica_bias]

port_order {vbp vbn_int vbn_prop vref vbias vdd vss}

# FLOOR PLAN
set rail 0.6                    ;# height of the vdd and vss rails
set bar 0.3                     ;# height of the vbn_int and vbn_prop bars
set space 0.15                  ;# metal spacing used throughout
set gap 0.6                     ;# between neighbouring diffusions in a row
set edge 0.3                    ;# from the cell's sides to the outer diffusions
set implant 0.5                 ;# from a resistor's poly to the edge of its implant, with margin
set column_gap 0.5              ;# from the resistor implant to the device column
set tap_clear 0.305             ;# from a gate bar to the middle of a tap row
set via_half 0.13               ;# half the height of a via1 landing on a tap row
set channel 1.0                 ;# least height of the vlow channel between xri and xcn
set well_space 1.27             ;# between the n-wells of the capacitors and of the pfets
set well_reach 0.5              ;# the generator's n-well beyond a pfet's diffusion
set cap_tap 0.74                ;# mos_cap's tap and n-well beyond its far gate bar
set lower_offset 0.52           ;# buses of the lower pfets from their centre, clear of middle landings
set string_names {vss dv9 dv8 dv7 dv6 dv5 dv4 vlow vref dv1 vdd}  ;# divider nodes from vss up

# Rows of the device column, bottom up, each listed left to right
set rows {
    bias  {xm5 xms xmb}
    pair  {xm1 xm2}
    load  {xm9 xm10}
    stage {xm6}
    tails {tails xf1 xf2}
    lower {xrd xrl xpre xm7 xm8}
    upper {xm3 xm4 xmr}
}

# DEVICES
# Width per finger, length and finger count; the tails are xrt1 and xrt2 in one diffusion
proc dims {name} {
    global sizes
    if {$name eq "tails"} {
        lassign [dims xrt1] width length fingers
        return [list $width $length [expr {2 * $fingers}]]
    }
    dict with sizes $name {
        return [list [grid [expr {double($w) / $nf}]] $l $nf]
    }
}

proc half_of {name} {
    lassign [dims $name] width length fingers
    return [half_width $length $fingers]
}

proc finger_of {name} {
    return [lindex [dims $name] 0]
}

proc length_of {name} {
    return [lindex [dims $name] 1]
}

# Contact strips of a device of one finger: source (left) and drain (right)
proc ends {name x} {
    return [strips $x [length_of $name] 1]
}

# Centre y of a device whose gate pads at side sit on y
proc pad_base {kind name y side} {
    return [grid [expr {$y - $side * ([finger_of $name] / 2.0 + [dict get $draw::pad_offset $kind])}]]
}

proc check_sizes {} {
    global sizes strings string_names rows
    set names {xmb xms xmr xrd xrl xri xrt1 xrt2 xm1 xm2 xm5 xm3 xm4 xm9 xm10 xm6 xm8 xm7 xpre xf1 xf2 xc xcn}
    foreach name $names {
        if {![dict exists $sizes $name]} {
            error "no size for $name"
        }
    }
    foreach {first second} {xm1 xm2 xm3 xm4 xm9 xm10 xrt1 xrt2 xf1 xf2} {
        if {[dims $first] ne [dims $second]} {
            error "$first and $second are a matched pair and need the same w, l and nf"
        }
    }
    foreach name {xri xrt1 xrl} {
        if {[dict get $sizes $name nf] % 2 != 0} {
            error "$name needs an even nf"
        }
    }
    if {[dict get $sizes xm7 nf] % 2 != 0 && [dict get $sizes xm7 nf] != 1} {
        error "xm7 needs one finger or an even nf"
    }
    foreach name $names {
        if {$name ni {xri xrt1 xrt2 xrl xm7} && [dict get $sizes $name nf] != 1} {
            error "$name is drawn as one finger"
        }
    }

    # Joined gate bars need equal finger widths: xpre's with xrl's (vbp), xm8's
    # with xm7's (pd), and the upper row's (vp)
    foreach {row reference} {xpre xrl xm8 xm7 {xm4 xmr} xm3} {
        foreach name $row {
            if {[finger_of $name] != [finger_of $reference]} {
                error "$name needs the finger width of $reference, [finger_of $reference] um"
            }
        }
    }

    # The lower pfets of fingers too narrow for via1 at their buses take it in
    # the middle of each strip; the kit draws no pfet narrower than 0.42 um
    foreach name [dict get $rows lower] {
        if {[finger_of $name] < 0.42 - 0.001} {
            error "$name has fingers of [finger_of $name] um, narrower than the kit's least pfet of 0.42 um"
        }
    }
    if {[dict get $strings xd segments] != [llength $string_names] - 1} {
        error "the divider is drawn as [expr {[llength $string_names] - 1}] segments"
    }
}

# POINTS
proc x_at {point} {
    return [lindex $point 0]
}

proc y_at {point} {
    return [lindex $point 1]
}

proc moved {point x} {
    return [lreplace $point 0 0 $x]
}

# Metal1 from the gate pad at side of a device of one finger to its drain strip
proc tie_pad {kind name x y side} {
    tie_gate $kind $x $y [finger_of $name] $side [lindex [ends $name $x] end]
}

# Tap row of kind p across the device column, joined on metal1 to the vss spine
proc tap_line {left spine y} {
    tap p $left [expr {$y - 0.17}] [expr {$spine - 0.5}] [expr {$y + 0.17}]
    rect metal1 [expr {$left + 0.34}] [expr {$y - 0.115}] $spine [expr {$y + 0.115}]
}

# CELL
proc draw {} {
    global strings string_names rows rail bar space gap edge implant column_gap
    global tap_clear via_half channel well_space well_reach cap_tap lower_offset
    check_sizes
    load vco_replica_bias

    # RESISTOR COLUMN
    # The divider on the left, the bias string one segment pitch to its right
    set divider_l [dict get $strings xd l]
    set divider_n [dict get $strings xd segments]
    set bias_l [dict get $strings xrb l]
    set bias_n [dict get $strings xrb segments]
    lassign [resistor_half $divider_l $divider_n] divider_half divider_height
    lassign [resistor_half $bias_l $bias_n] bias_half bias_height
    set height [expr {max($divider_height, $bias_height)}]
    set x_divider [grid [expr {$implant + $divider_half}]]
    set x_bias [grid [expr {$x_divider + ($divider_n + $bias_n) / 2.0 * $draw::segment_pitch}]]
    set y_string [grid [expr {$rail + $space + $height}]]
    set left [grid [expr {$x_bias + $bias_half + $implant + $column_gap}]]

    # DEVICE COLUMN
    # Rows placed from the left; the widest sets the cell's width
    set right_edge $left
    foreach {row names} $rows {
        set x_next $left
        foreach name $names {
            set x($name) [grid [expr {$x_next + [half_of $name]}]]
            set x_next [expr {$x_next + 2 * [half_of $name] + $gap}]
        }
        set row_end($row) [expr {$x_next - $gap}]
        set right_edge [expr {max($right_edge, $row_end($row))}]
    }
    set pfet_edge [grid [expr {max($row_end(upper), $row_end(lower)) + $edge}]]

    # The capacitors' n-well reaches 0.18 um beyond their diffusions
    foreach name {xc xcn} {
        set x($name) [grid [expr {$left + 0.18 + [half_of $name]}]]
        set right_edge [expr {max($right_edge, $x($name) + [half_of $name] + 0.18)}]
    }

    # The spine clears the o1 via on the drain of xm10
    set spine [grid [expr {$right_edge + 0.47}]]
    set right [grid [expr {$spine + 0.3}]]
    foreach name {xmb xms xmr xrd xrl xri xm1 xm2 xm5 xm3 xm4 xm9 xm10 xm6 xm8 xm7 xpre xf1 xf2 xc xcn} {
        lassign [dims $name] width($name) length($name) fingers($name)
    }
    lassign [dims tails] width(tails) length(tails) fingers(tails)

    # Columns of the vertical nets, from the drains they start or end on
    set d1_x [lindex [ends xm3 $x(xm3)] end]
    set o1_x [lindex [ends xm4 $x(xm4)] end]
    set vp_x [lindex [ends xms $x(xms)] end]
    set pd_x [lindex [ends xm6 $x(xm6)] end]
    set vbp_x [grid [expr {$vp_x + 1.2}]]                 ;# over xf1
    set vlow_x [grid [expr {($o1_x + $pd_x) / 2.0}]]

    # xri's drain (rn) and gate (vdd) columns fall between those of d1 and o1
    set x(xri) [grid [expr {($d1_x + $o1_x - 0.9) / 2.0}]]
    set rn_x $x(xri)
    set vdd_x [grid [expr {$rn_x + 0.9}]]
    set columns [lsort -real [list $d1_x $rn_x $vdd_x $o1_x $vlow_x $pd_x $vp_x $vbp_x]]
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        if {$b - $a < 0.7 - 0.001} {
            error "the metal3 columns at $a and $b um are closer than 0.7 um"
        }
    }
    set ta_x [lindex [ends xm5 $x(xm5)] end]
    if {$ta_x < [lindex [ends xm1 $x(xm1)] 0] || $ta_x > [lindex [ends xm2 $x(xm2)] 0]} {
        error "the drain of xm5 does not fall under the sources of xm1 and xm2"
    }

    # ROWS, BOTTOM UP
    # Bias row with its vbias pads on one line above the vss rail
    set vbias_pad [expr {$rail + $space + 0.25}]
    set bias_top 0
    foreach name {xm5 xms xmb} {
        set y($name) [pad_base nfet $name $vbias_pad -1]
        set bias_top [expr {max($bias_top, $y($name) + [bar_reach nfet $width($name)])}]
    }

    # Input pair, load mirror and output stage with a tap row on each side of the mirror
    set y_pair [grid [expr {$bias_top + $space + [bar_reach nfet $width(xm1)]}]]
    set tap_low [grid [expr {$y_pair + [bar_reach nfet $width(xm1)] + $tap_clear}]]
    set y_load [grid [expr {$tap_low + $via_half + $space + [bar_reach nfet $width(xm9)]}]]
    set y_stage [grid [expr {$y_load + [bar_reach nfet $width(xm9)] + $space + [bar_reach nfet $width(xm6)]}]]
    set tap_high [grid [expr {$y_stage + [bar_reach nfet $width(xm6)] + $tap_clear}]]

    # Replica tails with xf1 and xf2 between the vbn_int and vbn_prop bars, xri above
    set tail_reach [expr {max([reach nfet $width(tails)], [reach nfet $width(xf1)])}]
    set int_bar [grid [expr {$tap_high + $via_half + $space}]]
    set y_tails [grid [expr {$int_bar + $bar + $space + $tail_reach}]]
    set prop_bar [grid [expr {$y_tails + $tail_reach + $space}]]
    set y_input [grid [expr {$prop_bar + $bar + $space + [bar_reach nfet $width(xri)]}]]
    set input_top [expr {$y_input + [bar_reach nfet $width(xri)]}]

    # Pfets from the vdd rail down; the resistors set the height unless the column is taller
    set upper_reach [bar_reach pfet $width(xm3)]
    set lower_width [tcl::mathfunc::max {*}[lmap name [dict get $rows lower] {set width($name)}]]
    set lower_reach [bar_reach pfet $lower_width]
    set xc_reach [bar_reach pfet $width(xc)]
    set xcn_reach [bar_reach pfet $width(xcn)]
    set caps [expr {2 * ($cap_tap + $xc_reach + $xcn_reach) + $space}]
    set stack [expr {$input_top + $channel + $caps + $well_space + $well_reach + $lower_width / 2.0 \
        + $lower_reach + $space + 2 * $upper_reach + $space + $rail}]
    set top [grid [expr {max($y_string + $height + $space + $rail, $stack)}]]
    set y_upper [grid [expr {$top - $rail - $space - $upper_reach}]]
    set y_lower [grid [expr {$y_upper - $upper_reach - $space - $lower_reach}]]
    set well_bottom [expr {$y_lower - $lower_width / 2.0 - $well_reach}]

    # Capacitors in one n-well on rn, one well spacing below the pfets: xc with its tap
    # above, xcn with its tap below
    set y_xc [grid [expr {$well_bottom - $well_space - $cap_tap - $xc_reach}]]
    set y_xcn [grid [expr {$y_xc - $xc_reach - $space - $xcn_reach}]]
    set y_vlow [grid [expr {$input_top + $channel / 2.0}]]

    # RAILS, TAPS AND WELLS
    pin vss metal1 0 0 $right $rail ground
    tap p [expr {$left - $edge}] 0.12 [expr {$right - $edge}] 0.48
    pin vdd metal1 0 [expr {$top - $rail}] $right $top power
    tap n $left [expr {$top - 0.48}] [expr {$pfet_edge - $edge}] [expr {$top - 0.2}]
    rect nwell [expr {$left - $edge}] $well_bottom $pfet_edge $top

    # The vss spine runs up the right side to both upper tap rows
    rect metal1 [expr {$spine - 0.15}] 0 [expr {$spine + 0.15}] [expr {$tap_high + 0.115}]
    tap_line [expr {$left - $edge}] $spine $tap_low
    tap_line [expr {$left - $edge}] $spine $tap_high

    # RESISTORS
    set nodes [divider xhigh xd $x_divider $y_string $divider_l $string_names]
    set bias_nodes [resistor xhigh xrb $x_bias $y_string $bias_l $bias_n]

    # Both vdd ends at the bottom, joined and taken up to the rail on metal3
    set vdd_low [lindex $nodes end]
    set bias_low [lindex $bias_nodes 0]
    rect metal1 [x_at $vdd_low] [expr {[y_at $vdd_low] - 0.2}] [x_at $bias_low] [expr {[y_at $vdd_low] + 0.2}]
    set x_vdd [expr {([x_at $vdd_low] + [x_at $bias_low]) / 2.0}]
    strap metal3 [moved $vdd_low $x_vdd] [list $x_vdd [expr {$top - $rail / 2.0}] metal1]
    set vss_low [lindex $nodes 0]
    rect metal1 [expr {[x_at $vss_low] - 0.2}] [expr {$rail / 2.0}] [expr {[x_at $vss_low] + 0.2}] [y_at $vss_low]

    # BIAS ROW
    # xm5 (ta), xms (vp) and xmb (vbias diode) on the vbias bar, sources down to the rail
    foreach name {xm5 xms xmb} {
        set device($name) [transistor nfet $name $x($name) $y($name) $width($name) $length($name) 1 1]
        set source [dict get $device($name) source]
        strap metal2 $source [list [x_at $source] [expr {$rail / 2.0}] metal1]
    }
    strap metal2 [dict get $device(xmb) drain] [dict get $device(xmb) gate]
    pin vbias metal1 [expr {[x_at [lindex $bias_nodes end]] - 0.2}] [expr {$vbias_pad - 0.25}] \
        [expr {$x(xmb) + $length(xmb) / 2.0}] [expr {$vbias_pad + $draw::pad_half}]

    # INPUT PAIR
    # xm1 (rn) and xm2 (vlow) on ta, fed from the drain of xm5 below
    foreach name {xm1 xm2} {
        set device($name) [transistor nfet $name $x($name) $y_pair $width($name) $length($name) 1 1]
    }
    set ta [dict get $device(xm1) source]
    bus [y_at $ta] [list [x_at $ta] [x_at [dict get $device(xm2) source]]] {}
    strap metal2 [dict get $device(xm5) drain] [list $ta_x [y_at $ta] metal2]

    # LOAD MIRROR
    # xm9 (d1 diode) and xm10 (o1), gates joined on the bottom bars, sources down to the tap row
    foreach name {xm9 xm10} {
        set device($name) [narrow_transistor nfet $name $x($name) $y_load $width($name) $length($name) -1]
        set source [dict get $device($name) source]
        strap metal2 $source [list [x_at $source] $tap_low metal1]
    }
    bar_bridge nfet $x(xm9) $x(xm10) $y_load $width(xm9) -1
    strap metal2 [dict get $device(xm9) drain] [dict get $device(xm9) gate]
    set d1_bar [dict get $device(xm9) gate]
    set drain [dict get $device(xm1) drain]
    strap metal2 $drain [moved $d1_bar [x_at $drain]]

    # OUTPUT STAGE
    # xm6 (o1 to pd), its bottom bar drawn on to the drain of xm10 as the o1 line
    set device(xm6) [transistor nfet xm6 $x(xm6) $y_stage $width(xm6) $length(xm6) 1 -1]
    set source [dict get $device(xm6) source]
    strap metal2 $source [list [x_at $source] $tap_high metal1]
    set o1_drain [dict get $device(xm10) drain]
    set o1_line [expr {$y_stage - [bar_reach nfet $width(xm6)] + 0.18}]
    rect metal1 $x(xm6) [expr {$y_stage - [bar_reach nfet $width(xm6)]}] \
        [expr {[x_at $o1_drain] + 0.18}] [expr {[pad_y nfet $y_stage $width(xm6) -1] + $draw::pad_half}]
    set drain [dict get $device(xm2) drain]
    strap metal2 $drain [list [x_at $o1_drain] $o1_line metal1]
    drop [x_at $o1_drain] [y_at $o1_drain] metal1 metal2

    # REPLICA TAILS
    # xrt1 (vbn_int) and xrt2 (vbn_prop) in one diffusion, with xf1 and xf2 on the same bars
    device nfet tails $x(tails) $y_tails $width(tails) $length(tails) $fingers(tails)
    set order [abba $fingers(tails)]
    set gate_xs [gates $x(tails) $length(tails) $fingers(tails)]
    lassign [split_strips [strips $x(tails) $length(tails) $fingers(tails)]] outer_a outer_b rt_strips
    foreach name {xf1 xf2} {
        device nfet $name $x($name) $y_tails $width($name) $length($name) 1
    }
    lassign [ends xf1 $x(xf1)] xf1_source xf1_drain
    lassign [ends xf2 $x(xf2)] xf2_source xf2_drain

    # Sources on vss down to the tap row, drains on rt and on vbp
    set vss_y [expr {$y_tails - $draw::bus_offset}]
    set rt_y [expr {$y_tails + $draw::bus_offset}]
    if {$vbp_x - [tcl::mathfunc::max {*}$rt_strips] < 0.4 + $space - 0.001} {
        error "the vbp column at $vbp_x um falls on the rt bus of the tails"
    }
    bus $vss_y {} [concat $outer_a $outer_b $xf1_source $xf2_source]
    bus $rt_y {} $rt_strips
    bus $rt_y [list $vbp_x] [list $xf1_drain $xf2_drain]
    foreach x_tap [list [lindex $outer_a 0] $xf2_source] {
        strap metal2 [list $x_tap $vss_y metal2] [list $x_tap $tap_high metal1]
    }

    # A fingers and xf1 down to vbn_int, B fingers and xf2 up to vbn_prop
    set bar_left [expr {$x(tails) - [half_of tails]}]
    set bar_right [expr {$x(xf2) + [half_of xf2]}]
    pin vbn_int metal1 $bar_left $int_bar $bar_right [expr {$int_bar + $bar}]
    join_pads [pick $gate_xs $order a] $length(tails) [pad_y nfet $y_tails $width(tails) -1] \
        [expr {$int_bar + $bar}]
    join_pads [list $x(xf1)] $length(xf1) [pad_y nfet $y_tails $width(xf1) -1] [expr {$int_bar + $bar}]
    pin vbn_prop metal1 $bar_left $prop_bar $bar_right [expr {$prop_bar + $bar}]
    join_pads [pick $gate_xs $order b] $length(tails) [pad_y nfet $y_tails $width(tails) 1] $prop_bar
    join_pads [list $x(xf2)] $length(xf2) [pad_y nfet $y_tails $width(xf2) 1] $prop_bar

    # REPLICA INPUT
    # xri (gate on vdd) over the tails, sources down to rt
    set device(xri) [transistor nfet xri $x(xri) $y_input $width(xri) $length(xri) $fingers(xri) 1]
    set rt_x [lindex [strips $x(xri) $length(xri) $fingers(xri)] end]
    strap metal2 [list $rt_x $rt_y metal2] [list $rt_x [y_at [dict get $device(xri) source]] metal2]

    # CAPACITORS
    set device(xcn) [mos_cap pfet xcn $x(xcn) $y_xcn $width(xcn) $length(xcn) 1 1]
    set device(xc) [mos_cap pfet xc $x(xc) $y_xc $width(xc) $length(xc) 1 -1]
    rect nwell [expr {$x(xcn) - [half_of xcn] - 0.18}] [expr {$y_xcn + $width(xcn) / 2.0}] \
        [expr {$x(xcn) + [half_of xcn] + 0.18}] [expr {$y_xc - $width(xc) / 2.0}]

    # LOWER PFETS
    # xrd and xrl (rn), xpre (vbp), xm7 and xm8 (pd), sources on one bus to the rail.
    # The buses lie lower_offset from the row's centre, so that xrd, and xrl and
    # xpre where their fingers are narrow, take via1 in the middle of their strips.
    set vdd_bus [expr {$y_lower + $lower_offset}]
    set drain_bus [expr {$y_lower - $lower_offset}]
    set vdd_taps {}
    foreach name [dict get $rows lower] {
        set device($name) [transistor pfet $name $x($name) $y_lower $width($name) $length($name) $fingers($name) -1 \
            $lower_offset]
        lappend vdd_taps [x_at [dict get $device($name) source]]
    }
    bus $vdd_bus $vdd_taps {}
    foreach name {xrd xpre xm8} {
        tie_pad pfet $name $x($name) $y_lower -1
    }
    bar_bridge pfet $x(xrl) $x(xpre) $y_lower $width(xrl) -1
    bar_bridge pfet $x(xm7) $x(xm8) $y_lower $width(xm7) -1
    set rn_ends [list [lindex [ends xrd $x(xrd)] end] $rn_x $x(xrl)]
    set vbp_ends [list [lindex [ends xpre $x(xpre)] end] [x_at [dict get $device(xm7) drain]] $vbp_x]
    if {[tcl::mathfunc::min {*}$vbp_ends] - [tcl::mathfunc::max {*}$rn_ends] < 0.4 + $space - 0.001} {
        error "the rn bus of xrd and xrl reaches the vbp bus of xpre and xm7 on the drain line of the lower pfets"
    }
    bus $drain_bus $rn_ends {}
    set vbp_top [list $vbp_x $drain_bus metal2]
    bus $drain_bus $vbp_ends {}
    pin_at vbp $vbp_top

    # UPPER PFETS
    # xm3 (d1), xm4 (o1) and xmr (vp diode), gates joined below, sources up to the rail
    foreach name [dict get $rows upper] {
        set device($name) [transistor pfet $name $x($name) $y_upper $width($name) $length($name) 1 -1]
        set source [dict get $device($name) source]
        strap metal2 $source [list [x_at $source] [expr {$top - $rail / 2.0}] metal1]
    }
    bar_bridge pfet $x(xm3) [expr {$vp_x + 0.2}] $y_upper $width(xm3) -1
    tie_pad pfet xmr $x(xmr) $y_upper -1
    strap metal2 [list [x_at [dict get $device(xrd) source]] $vdd_bus metal2] [dict get $device(xm3) source]

    # VERTICAL NETS
    # vp from the drain of xms to the joined gates of the upper pfets
    set vp_bar [list $vp_x [y_at [dict get $device(xm3) gate]] metal1]
    strap metal3 [dict get $device(xms) drain] $vp_bar

    # pd from the drain of xm6 up to the height of the bottom bar of xm7, and
    # across to it on metal2 where the column does not fall on the bar
    set pd_gate [dict get $device(xm7) gate]
    set pd_turn [list $pd_x [y_at $pd_gate] metal2]
    strap metal3 [dict get $device(xm6) drain] $pd_turn
    strap metal2 $pd_turn $pd_gate

    # d1 from the joined bars of xm9 and xm10 to the drain of xm3
    strap metal3 [moved $d1_bar $d1_x] [dict get $device(xm3) drain]

    # o1 from the o1 line to the gate of xc and the drain of xm4
    set o1_low [list $o1_x $o1_line metal1]
    strap metal3 $o1_low [dict get $device(xm4) drain]
    drop $o1_x [y_at [dict get $device(xc) gate]] metal1 metal3

    # rn from the gate of xm1 to the drain of xri, both plates and the drain bus of xrd and xrl
    set rn_gate [moved [dict get $device(xm1) gate] $rn_x]
    strap metal3 $rn_gate [list $rn_x $drain_bus metal2]
    foreach point [list [dict get $device(xri) drain] [dict get $device(xcn) plate] [dict get $device(xc) plate]] {
        drop $rn_x [y_at $point] metal2 metal3
    }

    # vdd on the gate of xri, from the source bus of the lower pfets
    strap metal3 [moved [dict get $device(xri) gate] $vdd_x] [list $vdd_x $vdd_bus metal2]

    # vbp from the drains of xf1 and xf2 to the lower pfets, and across to the gate of xcn
    strap metal3 [list $vbp_x $rt_y metal2] $vbp_top
    strap metal1 [dict get $device(xcn) gate] [list $vbp_x [y_at [dict get $device(xcn) gate]] metal3]

    # vlow from the divider tap through the channel over xri to the gate of xm2
    set tap [lindex $nodes [lsearch -exact $string_names vlow]]
    strap metal3 $tap [list [x_at $tap] $y_vlow metal2]
    strap metal2 [list [x_at $tap] $y_vlow metal2] [list $vlow_x $y_vlow metal3]
    strap metal3 [list $vlow_x $y_vlow metal3] [moved [dict get $device(xm2) gate] $vlow_x]

    write_cell vco_replica_bias
}

run_cell vco_replica_bias
