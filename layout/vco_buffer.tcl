source [file join $::env(ALSIZE_ROOT) layout lib draw.tcl]

# DEVICE SIZES
# w is the whole width of a device in um, split evenly over its nf fingers. draw
# reads them from cells/vco_buffer.spice, so that a schematic that does not read
# ends the run with exit code 1.
set sizes {}

port_order {inp inn out vbn_int vbn_prop vdd vss}

# FLOOR PLAN
# Rows from the bottom: the tails with xbn, then the nfets (the mirror, the input
# pair, xrc and xon) under two metal2 tracks for b and c, then the pfet band. In
# the band the loads take two rows that share one row of gate pads on vp, xsc
# and xbp sit beside them on the same pads, and xop is at the right end above
# xon. Nets cross the rows on metal3 columns.
set rail 0.6                    ;# height of the vdd and vss rails
set bar 0.3                     ;# height of a metal1 gate bar
set space 0.15                  ;# metal spacing used throughout
set gap 0.4                     ;# between neighbouring diffusions in a row
set tail_offset 0.55            ;# vss and cs buses from the tails' centre, vp on it
set track_pitch 0.55            ;# metal2 tracks above the nfets
set track_clear 0.51            ;# lowest track from the nfets' centre, clear of the via1 landings there
set column_half 0.15            ;# metal3 columns are 0.3 um wide
set column_pitch 0.65           ;# least pitch of neighbouring metal3 columns
set bus_clear 0.54              ;# least pitch of the ends of two metal2 buses on one line
set poly_pad_half 0.165         ;# poly of a gate pad beyond its centre

set columns {}
set devices {xbn xbp xt1 xt2 xm1 xm2 xl1 xl2 xn1 xn2 xrc xsc xon xop}

# DEVICES
proc size {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

proc finger_width {name} {
    return [grid [expr {double([size $name w]) / [size $name nf]}]]
}

proc half_of {name} {
    return [half_width [size $name l] [size $name nf]]
}

# Least finger width for via1 landings at offset from the centre that clear the gate pads
proc least_width {kind offset} {
    global space
    return [expr {2 * ($offset + 0.13 + $space - [dict get $draw::pad_offset $kind] + $draw::pad_half)}]
}

proc check_sizes {} {
    global sizes devices tail_offset
    foreach name $devices {
        if {![dict exists $sizes $name]} {
            error "no size for $name"
        }
    }
    foreach name [dict keys $sizes] {
        if {$name ni $devices} {
            error "$name is in the schematic but not in the floor plan"
        }
    }
    foreach {first second} {xm1 xm2 xl1 xl2 xt1 xt2 xn1 xn2} {
        foreach key {w l nf} {
            if {[size $first $key] != [size $second $key]} {
                error "$first and $second are a matched pair and need the same $key"
            }
        }
    }

    # Shared diffusions and gate pads
    if {[size xt1 nf] % 2 != 0} {
        error "xt1 needs an even nf for the A B B A order"
    }
    if {[size xbn nf] != 2} {
        error "xbn is drawn as one finger at each end of the tails"
    }
    if {[finger_width xbn] != [finger_width xt1] || [size xbn l] != [size xt1 l]} {
        error "xbn shares the tails' diffusion and needs their finger width and l"
    }
    if {[size xl1 nf] % 2 != 0} {
        error "xl1 needs an even nf, half of it in each load row"
    }
    foreach key {w l nf} {
        if {[size xsc $key] != [size xbp $key]} {
            error "xsc and xbp share their gate pads and need the same $key"
        }
    }
    foreach name {xm1 xn1 xrc xon xop} {
        if {[size $name nf] != 1} {
            error "$name is drawn as one finger"
        }
    }
    if {[size xon l] != [size xop l]} {
        error "xon and xop are drawn in one column and need the same l"
    }

    # Via1 landings on the buses of each row
    foreach {name kind offset} [list xt1 nfet $tail_offset xl1 pfet $draw::bus_offset \
            xsc pfet $draw::bus_offset] {
        set least [least_width $kind $offset]
        if {[finger_width $name] < $least - 0.001} {
            error "$name has fingers of [finger_width $name] um, narrower than the $least um that its buses need"
        }
    }
}

# POINTS
proc x_at {point} {
    return [lindex $point 0]
}

proc y_at {point} {
    return [lindex $point 1]
}

# Metal3 column at x from y1 to y2, kept in a list for check_columns
proc column {x y1 y2} {
    global column_half columns
    set low [expr {min($y1, $y2) - $column_half}]
    set high [expr {max($y1, $y2) + $column_half}]
    rect metal3 [expr {$x - $column_half}] $low [expr {$x + $column_half}] $high
    lappend columns [list $x $low $high]
}

# Columns that run side by side must keep their pitch, via landings included
proc check_columns {} {
    global columns column_pitch
    for {set i 0} {$i < [llength $columns]} {incr i} {
        lassign [lindex $columns $i] x1 low1 high1
        foreach other [lrange $columns [expr {$i + 1}] end] {
            lassign $other x2 low2 high2
            if {abs($x2 - $x1) < $column_pitch - 0.001 && $low1 < $high2 + 0.3 && $low2 < $high1 + 0.3} {
                error "the metal3 columns at $x1 and $x2 um are closer than $column_pitch um"
            }
        }
    }
}

# Metal1 from a gate point straight up or down to a metal2 track at y
proc stub {point y} {
    lassign $point x from
    rect metal1 [expr {$x - 0.15}] [expr {min($from, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($from, $y) + 0.15}]
    via via1 $x $y
}

# Metal2 from a via1 on a contact strip at x y straight up or down to y2
proc riser {x y y2} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $y2)}] [expr {$x + 0.15}] [expr {max($y, $y2)}]
}

# Range in x of a metal2 bus over xs
proc span {xs} {
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}

proc inside {x range} {
    global bus_clear
    lassign $range low high
    return [expr {$x > $low - $bus_clear + 0.2 && $x < $high + $bus_clear - 0.2}]
}

# Strips of a device from the left, even ones on sources and odd ones on drains
proc even_strips {xs} {
    set picked {}
    for {set i 0} {$i < [llength $xs]} {incr i 2} {
        lappend picked [lindex $xs $i]
    }
    return $picked
}

proc odd_strips {xs} {
    set picked {}
    for {set i 1} {$i < [llength $xs]} {incr i 2} {
        lappend picked [lindex $xs $i]
    }
    return $picked
}

# CELL
proc draw {} {
    global sizes rail bar space gap tail_offset track_pitch track_clear bus_clear poly_pad_half
    set pad_half $draw::pad_half
    set pad_pfet [dict get $draw::pad_offset pfet]
    set bus_offset $draw::bus_offset
    set sizes [spice_sizes vco_buffer]
    check_sizes
    load vco_buffer

    set wt [finger_width xt1]
    set lt [size xt1 l]
    set tail_fingers [expr {2 * [size xt1 nf] + 2}]
    set wm [finger_width xm1]
    set lm [size xm1 l]
    set wn [finger_width xn1]
    set ln [size xn1 l]
    set wl [finger_width xl1]
    set ll [size xl1 l]
    set load_fingers [size xl1 nf]      ;# in each load row, half of xl1 and half of xl2
    set ws [finger_width xsc]
    set ls [size xsc l]
    set source_fingers [size xsc nf]
    set wr [finger_width xrc]
    set lr [size xrc l]
    set won [finger_width xon]
    set wop [finger_width xop]
    set li [size xon l]

    # COLUMNS
    # The band fills the cell from the left: loads, xsc and xbp, the inverter.
    # The nfets follow from the left: mirror, pair, and xrc next to xon.
    set mirror_half [half_width $ln 2]
    set pair_half [half_width $lm 2]
    set loads_half [half_width $ll $load_fingers]
    set source_half [half_width $ls $source_fingers]
    set xrc_half [half_of xrc]
    set inverter_half [half_of xon]
    set band_length [expr {2 * ($loads_half + $source_half + $inverter_half + $gap)}]
    set lower_length [expr {2 * ($mirror_half + $pair_half + $xrc_half + $inverter_half) + 3 * $gap}]
    set edge [expr {max([half_width $lt $tail_fingers], $band_length / 2.0, $lower_length / 2.0)}]
    set half [grid [expr {$edge + 0.3}]]

    set loads_x [grid [expr {$loads_half - $edge}]]
    set source_x [grid [expr {$loads_x + $loads_half + $gap + $source_half}]]
    set inverter_x [grid [expr {$edge - $inverter_half}]]
    set mirror_x [grid [expr {$mirror_half - $edge}]]
    set pair_x [grid [expr {$mirror_x + $mirror_half + $gap + $pair_half}]]
    set xrc_x [grid [expr {$inverter_x - $inverter_half - $gap - $xrc_half}]]

    lassign [strips $pair_x $lm 2] a_x cs_x b_x
    lassign [strips $mirror_x $ln 2] mirror_b mirror_vss mirror_a
    lassign [gates $mirror_x $ln 2] xn2_x xn1_x
    lassign [strips $xrc_x $lr 1] xrc_vss xrc_c
    lassign [strips $inverter_x $li 1] out_x rail_x
    set source_strips [strips $source_x $ls $source_fingers]
    set source_gates [gates $source_x $ls $source_fingers]
    set vp_x [lindex $source_gates end]

    # Load strips: vdd every other strip from the middle, a to its left, b to its right
    set load_strips [strips $loads_x $ll $load_fingers]
    set middle [expr {$load_fingers / 2}]
    set vdd_strips {}
    set a_strips {}
    set b_strips {}
    for {set i 0} {$i <= $load_fingers} {incr i} {
        set x [lindex $load_strips $i]
        if {abs($i - $middle) % 2 == 0} {
            lappend vdd_strips $x
        } elseif {$i < $middle} {
            lappend a_strips $x
        } else {
            lappend b_strips $x
        }
    }
    set a_span [span [concat $a_strips $a_x]]
    set b_span [span [concat $b_strips $b_x]]
    if {[lindex $b_span 0] - [lindex $a_span 1] < $bus_clear - 0.4 - 0.001} {
        error "the load buses of a and b overlap, because the pair is not under the middle of the loads"
    }

    # vdd strips that a metal2 link can pass between the rows, clear of the a and b buses
    set link_strips {}
    foreach x $vdd_strips {
        if {![inside $x $a_span] && ![inside $x $b_span]} {
            lappend link_strips $x
        }
    }
    if {[llength $link_strips] == 0} {
        error "no vdd strip of the loads is clear of the a and b buses"
    }

    # ROWS, BOTTOM UP
    set int_bar [expr {$rail + $space}]
    set y_tails [grid [expr {$int_bar + $bar + $space + [reach nfet $wt]}]]
    set prop_bar [grid [expr {$y_tails + [reach nfet $wt] + $space}]]

    set lower_reach [reach nfet $wm]
    set lower_width $wm
    foreach name {xn1 xrc xon} {
        set lower_reach [expr {max($lower_reach, [bar_reach nfet [finger_width $name]])}]
        set lower_width [expr {max($lower_width, [finger_width $name])}]
    }
    set y_lower [grid [expr {$prop_bar + $bar + $space + $lower_reach}]]

    # b on the gate point of xrc unless that is too low, c one pitch above
    set xrc_gate_y [expr {[pad_y nfet $y_lower $wr 1] + 0.1}]
    set b_track [grid [expr {max($xrc_gate_y, $y_lower + $track_clear)}]]
    set c_track [expr {$b_track + $track_pitch}]
    if {$xrc_c - 0.15 < [lindex [span [list $xrc_x $b_x]] 1] + 0.14 - 0.001} {
        error "xrc is too short for the c riser at its drain to pass the end of the b track"
    }
    set well_bottom [grid [expr {$y_lower + $lower_width / 2.0 + 0.34}]]

    # The band's centre line is the shared row of gate pads. Its lowest metal1
    # must clear the nfets' gate bars, its lowest gate pads those of the nfets,
    # its lowest diffusion the n-well's edge, and the drain buses of the lower
    # load row the c track.
    set load_pitch [expr {$wl / 2.0 + $pad_pfet}]
    set source_pitch [expr {$ws / 2.0 + $pad_pfet}]
    set band_reach [expr {max(2 * $load_pitch + $pad_half, 2 * $source_pitch + $pad_half, [bar_reach pfet $wop])}]
    set band_pads [expr {max(2 * $load_pitch, 2 * $source_pitch, $wop / 2.0 + $pad_pfet) + $poly_pad_half}]
    set lower_pads [expr {[pad_y nfet $y_lower $lower_width 1] + $poly_pad_half}]
    set band_diffusion [expr {max(2 * $load_pitch - $pad_pfet, 2 * $source_pitch - $pad_pfet, $wop / 2.0)}]
    set y_band [grid [expr {max($y_lower + $lower_reach + $space + $band_reach, \
        $lower_pads + 0.21 + $band_pads, \
        $well_bottom + 0.18 + $band_diffusion, \
        $c_track + 0.19 + 0.14 + 0.19 + $bus_offset + $load_pitch, \
        $c_track + 0.19 + 0.14 + 0.19 + $bus_offset + $source_pitch)}]]
    set y_loads_low [expr {$y_band - $load_pitch}]
    set y_loads_high [expr {$y_band + $load_pitch}]
    set y_sources_low [expr {$y_band - $source_pitch}]
    set y_sources_high [expr {$y_band + $source_pitch}]
    set top [grid [expr {$y_band + $band_reach + $space + $rail}]]

    # RAILS, TAPS AND WELLS
    pin vss metal1 -$half 0 $half $rail ground
    tap_row p $half 0.12 0.48
    pin vdd metal1 -$half [expr {$top - $rail}] $half $top power
    tap_row n $half [expr {$top - 0.48}] [expr {$top - 0.2}]
    rect nwell -$half $well_bottom $half $top

    # TAILS
    # xbn at both ends, xt1 (vbn_int) and xt2 (vbn_prop) A B B A between them.
    # Strips from the left: vp, then vss and cs in turn, and vp at the right end.
    device nfet tails 0 $y_tails $wt $lt $tail_fingers
    set xs [gates 0 $lt $tail_fingers]
    set order [concat b [abba [expr {$tail_fingers - 2}]] b]
    set tail_strips [strips 0 $lt $tail_fingers]
    set vp_strips [list [lindex $tail_strips 0] [lindex $tail_strips end]]
    set vss_strips {}
    set cs_strips {}
    for {set i 1} {$i < $tail_fingers} {incr i} {
        if {$i % 2} {
            lappend vss_strips [lindex $tail_strips $i]
        } else {
            lappend cs_strips [lindex $tail_strips $i]
        }
    }
    set vss_bus [expr {$y_tails - $tail_offset}]
    set cs_bus [expr {$y_tails + $tail_offset}]
    bus $y_tails [list $vp_x] $vp_strips
    bus $cs_bus [list $cs_x] $cs_strips
    if {$rail_x - 0.15 < [lindex [span [concat $vp_strips $vp_x]] 1] + 0.14 - 0.001} {
        error "the vss riser of xon at $rail_x um meets the tails' vp bus"
    }

    pin vbn_int metal1 -$half $int_bar $half [expr {$int_bar + $bar}]
    join_pads [pick $xs $order a] $lt [pad_y nfet $y_tails $wt -1] [expr {$int_bar + $bar}]
    pin vbn_prop metal1 -$half $prop_bar $half [expr {$prop_bar + $bar}]
    join_pads [pick $xs $order b] $lt [pad_y nfet $y_tails $wt 1] $prop_bar

    # INPUT PAIR
    # xm1 (inp) left and xm2 (inn) right of the shared cs strip; a and b rise
    # from the outer strips on metal3 to the loads
    device nfet pair $pair_x $y_lower $wm $lm 2
    lassign [gates $pair_x $lm 2] xm1_x xm2_x
    set pad [pad_y nfet $y_lower $wm -1]
    pin inp metal1 [expr {$xm1_x - $lm / 2.0 - 0.03}] [expr {$pad - $pad_half}] \
        [expr {$xm1_x + $lm / 2.0 + 0.03}] [expr {$pad + $pad_half}]
    pin inn metal1 [expr {$xm2_x - $lm / 2.0 - 0.03}] [expr {$pad - $pad_half}] \
        [expr {$xm2_x + $lm / 2.0 + 0.03}] [expr {$pad + $pad_half}]
    strap metal2 [list $cs_x $cs_bus metal2] [list $cs_x $y_lower metal1]
    foreach x [list $a_x $b_x] {
        drop $x $y_lower metal1 metal3
    }

    # MIRROR
    # xn2 left and xn1 right of the shared vss strip, both gates on a. The drain
    # of xn1 meets the a strip of xm1 on metal1 across the gap between them.
    device nfet mirror $mirror_x $y_lower $wn $ln 2
    gate_bars nfet $mirror_x $y_lower $wn $ln 2 1
    tie_gate nfet $xn1_x $y_lower $wn 1 $mirror_a
    rect metal1 $mirror_a [expr {$y_lower - 0.15}] $a_x [expr {$y_lower + 0.15}]

    # RESTORER AND OUTPUT NFET
    set device(xrc) [narrow_transistor nfet xrc $xrc_x $y_lower $wr $lr 1]
    set device(xon) [narrow_transistor nfet xon $inverter_x $y_lower $won $li 1]

    # vss down to the tails' vss bus on metal3, and from xon straight to the rail on metal2
    set vss_columns [list $mirror_vss $xrc_vss]
    foreach x $vss_columns {
        drop $x $y_lower metal1 metal3
        via via2 $x $vss_bus
        column $x $y_lower $vss_bus
    }
    bus $vss_bus $vss_columns $vss_strips
    foreach x $vss_strips {
        rect metal2 [expr {$x - 0.15}] [expr {$rail / 2.0}] [expr {$x + 0.15}] $vss_bus
        via via1 $x [expr {$rail / 2.0}]
    }
    riser $rail_x $y_lower [expr {$rail / 2.0}]
    via via1 $rail_x [expr {$rail / 2.0}]

    # TRACKS
    # b: drains of xm2 and xn2, gate of xrc
    set xrc_gate [dict get $device(xrc) gate]
    if {$b_track > [y_at $xrc_gate] + 0.001} {
        stub $xrc_gate $b_track
    } else {
        via via1 [x_at $xrc_gate] $b_track
    }
    riser $mirror_b $y_lower $b_track
    rect metal2 [expr {$b_x - 0.15}] $y_lower [expr {$b_x + 0.15}] $b_track
    bus $b_track [list $mirror_b $b_x [x_at $xrc_gate]] {}

    # c: drains of xrc and xsc, gates of xon and xop
    riser $xrc_c $y_lower $c_track
    via via1 $inverter_x $c_track
    bus $c_track [list $xrc_c $inverter_x [lindex $source_strips 1]] {}

    # LOADS
    # xl1 left and xl2 right in both rows, mirrored about the vdd strip in the
    # middle. Drains on buses below the centre of each row, vdd above it.
    device pfet loads_low $loads_x $y_loads_low $wl $ll $load_fingers
    device pfet loads_high $loads_x $y_loads_high $wl $ll $load_fingers
    foreach y [list $y_loads_low $y_loads_high] {
        set drain_bus [expr {$y - $bus_offset}]
        bus $drain_bus [list $a_x] $a_strips
        bus $drain_bus [list $b_x] $b_strips
        bus [expr {$y + $bus_offset}] {} $vdd_strips
        foreach x [list $a_x $b_x] {
            via via2 $x $drain_bus
        }
    }
    foreach x [list $a_x $b_x] {
        column $x $y_lower [expr {$y_loads_high - $bus_offset}]
    }
    foreach x $link_strips {
        rect metal2 [expr {$x - 0.15}] [expr {$y_loads_low + $bus_offset}] [expr {$x + 0.15}] [expr {$y_loads_high + $bus_offset}]
    }
    foreach x $vdd_strips {
        rect metal2 [expr {$x - 0.15}] [expr {$y_loads_high + $bus_offset}] [expr {$x + 0.15}] [expr {$top - $rail / 2.0}]
        via via1 $x [expr {$top - $rail / 2.0}]
    }

    # XSC AND XBP
    # xsc below and xbp above the shared gate pads, drains towards them. The
    # drain of xsc drops to the c track; the drain of xbp joins the pads at the
    # last gate, where vp comes up from the tails.
    device pfet xsc $source_x $y_sources_low $ws $ls $source_fingers
    device pfet xbp $source_x $y_sources_high $ws $ls $source_fingers
    set source_vdd [even_strips $source_strips]
    set source_drains [odd_strips $source_strips]
    foreach y [list $y_sources_low $y_sources_high] {
        bus [expr {$y - $bus_offset}] {} $source_drains
        bus [expr {$y + $bus_offset}] {} $source_vdd
    }
    set xsc_drain [lindex $source_drains 0]
    rect metal2 [expr {$xsc_drain - 0.15}] $c_track [expr {$xsc_drain + 0.15}] [expr {$y_sources_low - $bus_offset}]
    set first [lindex $source_vdd 0]
    rect metal2 [expr {$first - 0.15}] [expr {$y_sources_low + $bus_offset}] [expr {$first + 0.15}] [expr {$y_sources_high + $bus_offset}]
    foreach x $source_vdd {
        rect metal2 [expr {$x - 0.15}] [expr {$y_sources_high + $bus_offset}] [expr {$x + 0.15}] [expr {$top - $rail / 2.0}]
        via via1 $x [expr {$top - $rail / 2.0}]
    }
    strap metal2 [list [lindex $source_drains end] [expr {$y_sources_high - $bus_offset}] metal2] [list $vp_x $y_band metal2]
    via via1 $vp_x $y_band

    # Shared gate pads of the loads, xsc and xbp, all on vp
    set first_gate [lindex [gates $loads_x $ll $load_fingers] 0]
    rect metal1 [expr {$first_gate - $ll / 2.0 - 0.03}] [expr {$y_band - $pad_half}] \
        [expr {$vp_x + $ls / 2.0 + 0.03}] [expr {$y_band + $pad_half}]

    # vp from the ends of the tails
    via via2 $vp_x $y_tails
    via via2 $vp_x $y_band
    column $vp_x $y_tails $y_band

    # OUTPUT PFET
    # xop above xon, their drains on the out column. The gate column is as wide
    # as the via1 landing of the c track, which would otherwise leave a notch
    # against the top bar of xon.
    set device(xop) [narrow_transistor pfet xop $inverter_x $y_band $wop $li -1]
    set low [dict get $device(xon) gate]
    set high [dict get $device(xop) gate]
    rect metal1 [expr {$inverter_x - 0.18}] [y_at $low] [expr {$inverter_x + 0.18}] [y_at $high]
    drop $out_x $y_band metal1 metal3
    column $out_x $y_lower $y_band
    pin out metal3 [expr {$out_x - 0.15}] [expr {$y_lower + 0.3}] [expr {$out_x + 0.15}] [expr {$y_band - 0.3}]
    drop $out_x $y_lower metal1 metal3
    riser $rail_x $y_band [expr {$top - $rail / 2.0}]
    via via1 $rail_x [expr {$top - $rail / 2.0}]

    check_columns
    write_cell vco_buffer
}

run_cell vco_buffer
