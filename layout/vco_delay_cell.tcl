source [file join $::env(ALSIZE_ROOT) layout lib draw.tcl]

# DEVICE SIZES
# w is the whole width of a device in um, split evenly over its nf fingers
set sizes [sizes_of sizes vco_delay_cell]

port_order {inp inn outp outn vbp vbn_int vbn_prop vdd vss}

# FLOOR PLAN
set rail 0.6                    ;# height of the vdd and vss rails
set bar 0.3                     ;# height of a metal1 gate bar
set space 0.15                  ;# metal spacing used throughout
set outn_x -0.45                ;# output trunks on metal3
set outp_x 0.45
set bus_offset {tails 0.35 pair 0.6}  ;# outer metal2 buses from a row's centre
set diode_gap 0.3               ;# between the diffusions of xd1 and xd2
set load_drop 0.52              ;# from the vbp loads' centre down to their outn bus, and again to the diodes' buses
set least_pfet 0.42             ;# the kit's narrowest pfet finger

# DEVICES
proc size {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

proc finger_width {name} {
    return [grid [expr {double([size $name w]) / [size $name nf]}]]
}

# Distance from the axis to the outer strips of the vbp loads
proc load_reach {} {
    return [expr {[size xb1 nf] * [pitch [size xb1 l]]}]
}

proc check_sizes {} {
    global sizes bus_offset space outp_x least_pfet
    foreach name {xm1 xm2 xd1 xd2 xb1 xb2 xt1 xt2 xc1 xc2} {
        if {![dict exists $sizes $name]} {
            error "no size for $name"
        }
    }
    foreach {first second} {xm1 xm2 xb1 xb2 xt1 xt2} {
        foreach key {w l nf} {
            if {[size $first $key] != [size $second $key]} {
                error "$first and $second share a diffusion and need the same $key"
            }
        }
        if {[size $first nf] % 2 != 0} {
            error "$first needs an even nf for the A B B A order"
        }
    }
    foreach name {xd1 xd2} {
        if {[size $name nf] != 1} {
            error "$name is drawn as one finger"
        }
    }
    if {[size xb1 nf] != 2} {
        error "xb1 and xb2 are drawn as two fingers each, xb1 xb2 xb2 xb1, with outp on the middle strip; nf = [size xb1 nf] does not fit"
    }

    # The via1 landings of the outer buses of the tails and the pair must clear the gate pads
    foreach {name kind row} {xt1 nfet tails xm1 nfet pair} {
        set least [expr {2 * ([dict get $bus_offset $row] + 0.13 + $space - [dict get $draw::pad_offset $kind] + $draw::pad_half)}]
        if {[finger_width $name] < $least - 0.001} {
            error "$name has fingers of [finger_width $name] um, narrower than the $least um that its row's buses need"
        }
    }

    # The loads land one via1 in the middle of each contact strip, which clears
    # the gate pads at any finger that the kit draws
    foreach name {xb1 xd1 xd2} {
        if {[finger_width $name] < $least_pfet - 0.001} {
            error "$name has fingers of [finger_width $name] um, narrower than the kit's least pfet of $least_pfet um"
        }
    }

    # The outp landing on the middle strip of the vbp loads reaches across to the
    # outp trunk, and must clear the via1 of the vdd strips beside it
    set least [grid [expr {$outp_x + 0.2 + $space + 0.13 - $draw::contact_pitch}]]
    if {[size xb1 l] < $least - 0.001} {
        error "xb1 has l = [size xb1 l] um, shorter than the $least um that the outp landing between its vdd strips needs"
    }
}

# CELL
proc draw {} {
    global rail bar space outn_x outp_x bus_offset diode_gap load_drop
    set pad_half $draw::pad_half
    check_sizes
    load vco_delay_cell

    set wc [expr {max([finger_width xc1], [finger_width xc2])}]
    set wt [finger_width xt1]
    set wm [finger_width xm1]
    set wb [finger_width xb1]
    set wd [expr {max([finger_width xd1], [finger_width xd2])}]
    set lc1 [size xc1 l]
    set lc2 [size xc2 l]
    set lt [size xt1 l]
    set lm [size xm1 l]
    set lb [size xb1 l]
    set ld1 [size xd1 l]
    set ld2 [size xd2 l]
    set tail_fingers [expr {2 * [size xt1 nf]}]
    set pair_fingers [expr {2 * [size xm1 nf]}]
    set load_fingers [expr {2 * [size xb1 nf]}]

    # ROWS, BOTTOM UP
    # A gate bar lies one space beyond the pads it does not join
    set yc [grid [expr {$rail + 0.35 + [reach nfet $wc]}]]
    set cap_pad [grid [pad_y nfet $yc $wc 1]]
    set int_bar [grid [expr {$cap_pad + 0.08 + 0.13 + $space}]]
    set yt [grid [expr {$int_bar + $bar + $space + [reach nfet $wt]}]]
    set prop_bar [grid [expr {$yt + [reach nfet $wt] + $space}]]
    set inp_bar [grid [expr {$prop_bar + $bar + $space}]]
    set ym [grid [expr {$inp_bar + $bar + $space + [reach nfet $wm]}]]
    set inn_bar [grid [expr {$ym + [reach nfet $wm] + $space}]]
    set pair_outn [expr {$ym + [dict get $bus_offset pair]}]

    # The vbp loads over the inn bar, with the metal2 of their outputs two drops
    # below their centre and clear of the outn bus of the pair
    set yl [grid [expr {max($inn_bar + $bar + $space + [reach pfet $wb], \
        $pair_outn + 0.19 + 0.14 + 0.19 + 2 * $load_drop)}]]
    set vbp_bar [grid [expr {$yl + [reach pfet $wb] + $space}]]
    set yd [grid [expr {$vbp_bar + $bar + $space + [reach pfet $wd]}]]
    set top [grid [expr {$yd + [reach pfet $wd] + 0.3 + $rail}]]

    set tail_sources [expr {$yt - [dict get $bus_offset tails]}]
    set tail_drains [expr {$yt + [dict get $bus_offset tails]}]
    set pair_outp $ym
    set pair_tail [expr {$ym - [dict get $bus_offset pair]}]
    set load_outn [expr {$yl - $load_drop}]
    set diode_out [expr {$yl - 2 * $load_drop}]
    set rail_via [expr {$top - $rail / 2.0}]

    # COLUMNS
    # The diodes' drains, outermost, come down past the vbp loads clear of the outn bus of xb1
    set xc [grid [expr {max([half_width $lc1 [size xc1 nf]], [half_width $lc2 [size xc2 nf]]) + 0.3}]]
    set ld [expr {max($ld1, $ld2)}]
    set xd [grid [expr {max([half_width $ld 1] + $diode_gap / 2.0, \
        [load_reach] + 0.2 + 0.14 + 0.15 - [pitch [expr {min($ld1, $ld2)}]] / 2.0)}]]
    set edge [expr {max([half_width $lt $tail_fingers], $xc + [half_width $lc1 [size xc1 nf]], \
        $xc + [half_width $lc2 [size xc2 nf]], $xd + [half_width $ld 1])}]
    set stub [grid [expr {$edge + 0.6}]]
    set half [grid [expr {$stub + 0.5}]]
    set pair_strips [strips 0 $lm $pair_fingers]
    set tail_x [grid [expr {max(-([lindex $pair_strips 0] + [lindex $pair_strips 1]) / 2.0, $outp_x + 0.7)}]]

    # RAILS AND TAPS
    pin vss metal1 -$half 0 $half $rail ground
    tap_row p $half 0.12 0.48
    pin vdd metal1 -$half [expr {$top - $rail}] $half $top power
    tap_row n $half [expr {$top - 0.48}] [expr {$top - 0.2}]
    rect nwell -$half [expr {$yl - [reach pfet $wb] - 0.2}] $half $top

    # LOAD CAPACITORS
    # Gate on the output, source, drain and body on vss; xc1 left, xc2 right
    device nfet xc1 -$xc $yc [finger_width xc1] $lc1 [size xc1 nf]
    device nfet xc2 $xc $yc [finger_width xc2] $lc2 [size xc2 nf]
    bus $yc [list -$stub $stub] [concat [strips -$xc $lc1 [size xc1 nf]] [strips $xc $lc2 [size xc2 nf]]]

    # Via stacks for the output trunks sit 0.08 um outward on the gate pads, clear of the contact strips
    set pad1 [pad_y nfet $yc [finger_width xc1] 1]
    set pad2 [pad_y nfet $yc [finger_width xc2] 1]
    set left [expr {[lindex [gates -$xc $lc1 [size xc1 nf]] 0] - $lc1 / 2.0 + 0.02}]
    set right [expr {[lindex [gates $xc $lc2 [size xc2 nf]] end] + $lc2 / 2.0 - 0.02}]
    rect metal1 $left [expr {$pad1 - $pad_half}] [expr {$outn_x + 0.18}] [expr {$pad1 + $pad_half}]
    rect metal1 [expr {$outp_x - 0.18}] [expr {$pad2 - $pad_half}] $right [expr {$pad2 + $pad_half}]
    via_stack $outn_x [expr {$pad1 + 0.08}]
    via_stack $outp_x [expr {$pad2 + 0.08}]

    # TAILS
    # xt1 (vbn_int) and xt2 (vbn_prop) in one diffusion, sources on vss
    device nfet tails 0 $yt $wt $lt $tail_fingers
    set order [abba $tail_fingers]
    set xs [gates 0 $lt $tail_fingers]
    lassign [split_strips [strips 0 $lt $tail_fingers]] sources_a sources_b drains
    bus $tail_sources [list -$stub $stub] [concat $sources_a $sources_b]
    bus $tail_drains [list -$tail_x $tail_x] $drains
    foreach x [list -$stub $stub] {
        rect metal2 [expr {$x - 0.15}] [expr {$rail / 2.0}] [expr {$x + 0.15}] $tail_sources
        via via1 $x [expr {$rail / 2.0}]
    }

    pin vbn_int metal1 -$half $int_bar $half [expr {$int_bar + $bar}]
    join_pads [pick $xs $order a] $lt [pad_y nfet $yt $wt -1] [expr {$int_bar + $bar}]
    pin vbn_prop metal1 -$half $prop_bar $half [expr {$prop_bar + $bar}]
    join_pads [pick $xs $order b] $lt [pad_y nfet $yt $wt 1] $prop_bar

    # INPUT PAIR
    # xm1 (inp) and xm2 (inn) share the tail strips
    device nfet pair 0 $ym $wm $lm $pair_fingers
    set order [abba $pair_fingers]
    set xs [gates 0 $lm $pair_fingers]
    lassign [split_strips $pair_strips] drains_a drains_b commons
    bus $pair_outn [list $outn_x] $drains_a
    bus $pair_outp [list $outp_x] $drains_b
    bus $pair_tail [list -$tail_x $tail_x] $commons
    via via2 $outn_x $pair_outn
    via via2 $outp_x $pair_outp

    # Tail trunks on metal3
    foreach x [list -$tail_x $tail_x] {
        via via2 $x $tail_drains
        via via2 $x $pair_tail
        rect metal3 [expr {$x - 0.2}] $tail_drains [expr {$x + 0.2}] $pair_tail
    }

    set left [expr {[lindex $xs 0] - $lm / 2.0}]
    set right [expr {[lindex $xs end] + $lm / 2.0}]
    pin inp metal1 $left $inp_bar $right [expr {$inp_bar + $bar}]
    join_pads [pick $xs $order a] $lm [pad_y nfet $ym $wm -1] [expr {$inp_bar + $bar}]
    pin inn metal1 $left $inn_bar $right [expr {$inn_bar + $bar}]
    join_pads [pick $xs $order b] $lm [pad_y nfet $ym $wm 1] $inn_bar

    # VBP LOADS
    # xb1 and xb2 in one diffusion, gates xb1 xb2 xb2 xb1, with a via1 in the
    # middle of each strip: vdd up to the rail, outn down to its bus, outp
    # across to its trunk
    device pfet loads 0 $yl $wb $lb $load_fingers
    set xs [gates 0 $lb $load_fingers]
    lassign [split_strips [strips 0 $lb $load_fingers]] drains_a drains_b sources
    bus $load_outn [concat $outn_x $drains_a] {}
    foreach x $drains_a {
        via via1 $x $yl
        rect metal2 [expr {$x - 0.15}] $load_outn [expr {$x + 0.15}] $yl
    }
    bus $yl [list $outp_x] $drains_b
    via via2 $outn_x $load_outn
    via via2 $outp_x $yl

    pin vbp metal1 -$half $vbp_bar $half [expr {$vbp_bar + $bar}]
    set pad [pad_y pfet $yl $wb 1]
    rect metal1 [expr {[lindex $xs 0] - $lb / 2.0 + 0.02}] [expr {$pad - $pad_half}] \
        [expr {[lindex $xs end] + $lb / 2.0 - 0.02}] $vbp_bar

    # DIODE LOADS
    # xd1 left and xd2 right of the axis above the vbp bar, sources inward, each
    # joining its bottom gate pad to its outer drain strip
    device pfet xd1 -$xd $yd [finger_width xd1] $ld1 1
    device pfet xd2 $xd $yd [finger_width xd2] $ld2 1
    lassign [strips -$xd $ld1 1] drain1 source1
    lassign [strips $xd $ld2 1] source2 drain2
    tie_gate pfet -$xd $yd [finger_width xd1] -1 $drain1
    tie_gate pfet $xd $yd [finger_width xd2] -1 $drain2

    # Each drain down past the vbp loads to a bus across to its trunk
    foreach x [list $drain1 $drain2] trunk [list $outn_x $outp_x] {
        via via1 $x $yd
        rect metal2 [expr {$x - 0.15}] $diode_out [expr {$x + 0.15}] $yd
        bus $diode_out [list $x $trunk] {}
        via via2 $trunk $diode_out
    }

    # VDD
    # Every source strip of the loads straight up to the rail on metal2
    set vdd_strips [list $source1 $yd $source2 $yd]
    foreach x $sources {
        lappend vdd_strips $x $yl
    }
    foreach {x y} $vdd_strips {
        via via1 $x $y
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $rail_via
        via via1 $x $rail_via
    }

    # OUTPUT TRUNKS
    pin outn metal3 [expr {$outn_x - 0.2}] [expr {$pad1 + 0.08}] [expr {$outn_x + 0.2}] $load_outn
    pin outp metal3 [expr {$outp_x - 0.2}] [expr {$pad2 + 0.08}] [expr {$outp_x + 0.2}] $yl

    write_cell vco_delay_cell
}

run_cell vco_delay_cell
