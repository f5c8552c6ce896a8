source [file join $::env(ALSIZE_ROOT) layout lib draw.tcl]

# DEVICE SIZES
# w is the whole width of a device in um, split evenly over its nf fingers. draw
# reads them from cells/vco_buffer.spice, so that a schematic that does not read
# ends the run with exit code 1.
set sizes {}

port_order {inp inn out vbn_int vbn_prop vdd vss}

# FLOOR PLAN
# Rows from the bottom: the tails with xbn, the input pair with the output
# nfets, a channel of three metal2 tracks, the output pfets, the cascodes with
# xbp, and the loads. Nets cross the rows on metal3 columns.
set rail 0.6                    ;# height of the vdd and vss rails
set bar 0.3                     ;# height of a metal1 gate bar
set space 0.15                  ;# metal spacing used throughout
set gap 0.4                     ;# between neighbouring diffusions in a row
set tail_offset 0.55            ;# vss and cs buses from the tails' centre, vp on it
set track_pitch 0.55            ;# metal2 tracks of the channel
set column_half 0.15            ;# metal3 columns are 0.3 um wide
set column_pitch 0.65           ;# least pitch of neighbouring metal3 columns
set pad_clear 0.55              ;# between the gate pad centres of the cascodes and the loads

set columns {}
set devices {xbn xbp xt1 xt2 xm1 xm2 xl1 xl2 xsu xcu xsd xcd xnd xno xi1n xi1p xi2n xi2p}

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
    foreach {first second} {xm1 xm2 xl1 xl2 xt1 xt2} {
        foreach key {w l nf} {
            if {[size $first $key] != [size $second $key]} {
                error "$first and $second are a matched pair and need the same $key"
            }
        }
    }

    # Shared diffusions
    if {[size xt1 nf] % 2 != 0} {
        error "xt1 needs an even nf for the A B B A order"
    }
    if {[size xbn nf] != 2} {
        error "xbn is drawn as one finger at each end of the tails"
    }
    if {[finger_width xbn] != [finger_width xt1] || [size xbn l] != [size xt1 l]} {
        error "xbn shares the tails' diffusion and needs their finger width and l"
    }
    if {[finger_width xbp] != [finger_width xcd]} {
        error "xbp and xcd share gate bars and need the same finger width"
    }
    foreach name {xm1 xsu xsd xnd xno xi1n xi1p xi2n xi2p} {
        if {[size $name nf] != 1} {
            error "$name is drawn as one finger"
        }
    }
    foreach {first second} {xi1n xi1p xi2n xi2p} {
        if {[size $first l] != [size $second l]} {
            error "$first and $second are drawn in one column and need the same l"
        }
    }

    # Via1 landings on the buses of each row
    foreach {name kind offset} [list xt1 nfet $tail_offset xl1 pfet $draw::bus_offset \
            xcu pfet $draw::bus_offset xcd pfet $draw::bus_offset xbp pfet $draw::bus_offset \
            xsu pfet $draw::bus_offset xsd pfet $draw::bus_offset] {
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

# Device of one finger: its gate bars, and the points of its gate at side and
# of its left and right strips at its centre on metal1
proc single {kind name x y side} {
    set width [finger_width $name]
    set length [size $name l]
    set device [narrow_transistor $kind $name $x $y $width $length $side]
    return [dict create gate [dict get $device gate] left [dict get $device source] right [dict get $device drain]]
}

proc strip_x {device which} {
    return [x_at [dict get $device $which]]
}

# Centres of devices placed diffusion to diffusion from the left edge
proc row {left names} {
    global gap
    set centres {}
    foreach name $names {
        dict set centres $name [grid [expr {$left + [half_of $name]}]]
        set left [expr {$left + 2 * [half_of $name] + $gap}]
    }
    return $centres
}

proc row_length {names} {
    global gap
    set length [expr {-$gap}]
    foreach name $names {
        set length [expr {$length + 2 * [half_of $name] + $gap}]
    }
    return $length
}

# CELL
proc draw {} {
    global sizes rail bar space gap tail_offset track_pitch column_pitch pad_clear
    set pad_half $draw::pad_half
    set sizes [spice_sizes vco_buffer]
    check_sizes
    load vco_buffer

    set wt [finger_width xt1]
    set lt [size xt1 l]
    set tail_fingers [expr {2 * [size xt1 nf] + 2}]
    set wm [finger_width xm1]
    set lm [size xm1 l]
    set wl [finger_width xl1]
    set ll [size xl1 l]
    set load_fingers [expr {2 * [size xl1 nf]}]

    # COLUMNS
    # Output pfets left to right, the nfets of the inverters under theirs
    set output_names {xi2p xi1p xsu xcu xsd}
    set output [row [expr {-[row_length $output_names] / 2.0}] $output_names]
    set cascode_names {xbp xcd}
    set cascode [row [expr {-[row_length $cascode_names] / 2.0}] $cascode_names]
    set lower [dict create xi2n [dict get $output xi2p] xi1n [dict get $output xi1p]]
    set lower [dict merge $lower [row [expr {[dict get $lower xi1n] + [half_of xi1n] + $gap}] {xno xnd}]]
    set pair_half [half_width $lm 2]
    if {[dict get $lower xnd] + [half_of xnd] + $gap > -$pair_half + 0.001} {
        error "the output nfets reach the input pair"
    }
    set edge [expr {max([half_width $lt $tail_fingers], [half_width $ll $load_fingers], \
        [row_length $output_names] / 2.0, [row_length $cascode_names] / 2.0)}]
    set half [grid [expr {$edge + 0.3}]]

    set pair_strips [strips 0 $lm 2]
    set a_x [lindex $pair_strips 0]
    set b_x [lindex $pair_strips end]
    set vp_x [grid [expr {$b_x + $column_pitch + 0.5}]]   ;# clear of the b column and the pair
    set o_x 0.0                                           ;# between the a and b columns

    # ROWS, BOTTOM UP
    set int_bar [expr {$rail + $space}]
    set y_tails [grid [expr {$int_bar + $bar + $space + [reach nfet $wt]}]]
    set prop_bar [grid [expr {$y_tails + [reach nfet $wt] + $space}]]

    set lower_reach [reach nfet $wm]
    foreach name [dict keys $lower] {
        set lower_reach [expr {max($lower_reach, [bar_reach nfet [finger_width $name]])}]
    }
    set y_lower [grid [expr {$prop_bar + $bar + $space + $lower_reach}]]

    # Channel tracks: dn and ob, then o, then a and b on the gate points of xsu and xsd
    set low_track [grid [expr {$y_lower + $lower_reach + 0.1}]]
    set middle_track [expr {$low_track + $track_pitch}]
    set high_track [expr {$middle_track + $track_pitch}]

    set output_reach 0
    set output_width 0
    foreach name [dict keys $output] {
        set output_reach [expr {max($output_reach, [bar_reach pfet [finger_width $name]])}]
        set output_width [expr {max($output_width, [finger_width $name])}]
    }
    set switch_width [expr {max([finger_width xsu], [finger_width xsd])}]
    set y_output [grid [expr {$high_track + $switch_width / 2.0 + [dict get $draw::pad_offset pfet] + 0.1}]]
    set cascode_width [expr {max([finger_width xbp], [finger_width xcd])}]
    set y_cascode [grid [expr {$y_output + $output_reach + $space + [bar_reach pfet $cascode_width]}]]
    set y_loads [grid [expr {[pad_y pfet $y_cascode $cascode_width 1] + $pad_clear + $wl / 2.0 \
        + [dict get $draw::pad_offset pfet]}]]
    set top [grid [expr {[pad_y pfet $y_loads $wl 1] + $pad_half + $space + $rail}]]

    # The n-well starts 0.34 um above the nfet diffusions, and must hold the output pfets
    set lower_width $wm
    foreach name [dict keys $lower] {
        set lower_width [expr {max($lower_width, [finger_width $name])}]
    }
    set well_bottom [grid [expr {$y_lower + $lower_width / 2.0 + 0.34}]]
    if {$well_bottom > $y_output - $output_width / 2.0 - 0.18} {
        error "the n-well does not fit between the pair and the output pfets"
    }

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
    bus $y_tails {} $vp_strips
    bus $cs_bus [list $o_x] $cs_strips

    pin vbn_int metal1 -$half $int_bar $half [expr {$int_bar + $bar}]
    join_pads [pick $xs $order a] $lt [pad_y nfet $y_tails $wt -1] [expr {$int_bar + $bar}]
    pin vbn_prop metal1 -$half $prop_bar $half [expr {$prop_bar + $bar}]
    join_pads [pick $xs $order b] $lt [pad_y nfet $y_tails $wt 1] $prop_bar

    # INPUT PAIR
    # xm1 (inp) left and xm2 (inn) right of the shared cs strip; a and b rise
    # from the outer strips on metal3 to the loads
    device nfet pair 0 $y_lower $wm $lm 2
    lassign [gates 0 $lm 2] xm1_x xm2_x
    set pad [pad_y nfet $y_lower $wm -1]
    pin inp metal1 [expr {$xm1_x - $lm / 2.0 - 0.03}] [expr {$pad - $pad_half}] \
        [expr {$xm1_x + $lm / 2.0 + 0.03}] [expr {$pad + $pad_half}]
    pin inn metal1 [expr {$xm2_x - $lm / 2.0 - 0.03}] [expr {$pad - $pad_half}] \
        [expr {$xm2_x + $lm / 2.0 + 0.03}] [expr {$pad + $pad_half}]
    strap metal2 [list $o_x $cs_bus metal2] [list $o_x $y_lower metal1]
    foreach x [list $a_x $b_x] {
        drop $x $y_lower metal1 metal3
    }

    # OUTPUT NFETS
    # Inverters out and ob on the left, then xno (o) and the diode xnd (dn).
    # Neighbouring sources share one vss column down to the tails' vss bus.
    set device(xi2n) [single nfet xi2n [dict get $lower xi2n] $y_lower 1]
    set device(xi1n) [single nfet xi1n [dict get $lower xi1n] $y_lower 1]
    set device(xno) [single nfet xno [dict get $lower xno] $y_lower 1]
    set device(xnd) [single nfet xnd [dict get $lower xnd] $y_lower 1]
    set vss_columns {}
    foreach {first second} {xi2n xi1n xno xnd} {
        set left [strip_x $device($first) right]
        set right [strip_x $device($second) left]
        bus $y_lower {} [list $left $right]
        set x [grid [expr {($left + $right) / 2.0}]]
        via via2 $x $y_lower
        via via2 $x $vss_bus
        column $x $y_lower $vss_bus
        lappend vss_columns $x
    }
    bus $vss_bus $vss_columns $vss_strips
    foreach x $vss_strips {
        rect metal2 [expr {$x - 0.15}] [expr {$rail / 2.0}] [expr {$x + 0.15}] $vss_bus
        via via1 $x [expr {$rail / 2.0}]
    }

    # OUTPUT PFETS
    set device(xi2p) [single pfet xi2p [dict get $output xi2p] $y_output -1]
    set device(xi1p) [single pfet xi1p [dict get $output xi1p] $y_output -1]
    set device(xsu) [single pfet xsu [dict get $output xsu] $y_output -1]
    set device(xsd) [single pfet xsd [dict get $output xsd] $y_output -1]
    set xcu_x [dict get $output xcu]
    set device(xcu) [transistor pfet xcu $xcu_x $y_output [finger_width xcu] [size xcu l] [size xcu nf] 1]
    set u_bus [expr {$y_output - $draw::bus_offset}]
    set o_bus [expr {$y_output + $draw::bus_offset}]

    # u joins the drain of xsu to the sources of xcu
    bus $u_bus [list [x_at [dict get $device(xcu) source]]] [list [strip_x $device(xsu) right]]

    # Inverter columns: gates on metal1, drains on metal3
    foreach {nfet pfet} {xi2n xi2p xi1n xi1p} {
        set low [dict get $device($nfet) gate]
        set high [dict get $device($pfet) gate]
        rect metal1 [expr {[x_at $low] - 0.15}] [y_at $low] [expr {[x_at $low] + 0.15}] [y_at $high]
    }
    set out_x [strip_x $device(xi2n) left]
    set ob_x [strip_x $device(xi1n) right]
    foreach x [list $out_x $ob_x] {
        drop $x $y_lower metal1 metal3
        drop $x $y_output metal1 metal3
        column $x $y_lower $y_output
    }
    pin out metal3 [expr {$out_x - 0.15}] [expr {$y_lower + 0.3}] [expr {$out_x + 0.15}] [expr {$y_output - 0.3}]

    # vdd columns up to the loads' vdd bus: the inverters' sources joined, xsu, xsd
    set left [strip_x $device(xi2p) right]
    set right [strip_x $device(xi1p) left]
    bus $y_output {} [list $left $right]
    set vdd_columns [list [grid [expr {($left + $right) / 2.0}]] [strip_x $device(xsu) left] [strip_x $device(xsd) left]]
    via via2 [lindex $vdd_columns 0] $y_output
    foreach name {xsu xsd} {
        drop [strip_x $device($name) left] $y_output metal1 metal3
    }

    # CHANNEL
    # dn: gates of xno and xnd, drain of xnd, and the drains of xcd from above
    set xcd_strips [strips [dict get $cascode xcd] [size xcd l] [size xcd nf]]
    set dn_x [lindex $xcd_strips [expr {[size xcd nf] % 2 ? "end" : "end-1"}]]
    set xnd_drain [strip_x $device(xnd) right]
    foreach name {xno xnd} {
        stub [dict get $device($name) gate] $low_track
    }
    bus $low_track [list [x_at [dict get $device(xno) gate]] $dn_x] {}
    via via1 $xnd_drain $y_lower
    rect metal2 [expr {$xnd_drain - 0.15}] $y_lower [expr {$xnd_drain + 0.15}] $low_track
    via via2 $dn_x $low_track

    # o: drain of xno, gates of the first inverter, and the drains of xcu from above
    set xno_drain [strip_x $device(xno) left]
    set xi1_gate [x_at [dict get $device(xi1n) gate]]
    bus $middle_track [list $xi1_gate $o_x] {}
    via via1 $xi1_gate $middle_track
    drop $xno_drain $y_lower metal1 metal3
    via via2 $xno_drain $middle_track
    column $xno_drain $y_lower $middle_track
    bus $o_bus [list $o_x] {}
    via via2 $o_x $middle_track
    via via2 $o_x $o_bus
    column $o_x $middle_track $o_bus

    # a and b: gates of xsu and xsd on the columns from the pair
    foreach {name x} [list xsu $a_x xsd $b_x] {
        set gate [dict get $device($name) gate]
        stub $gate $high_track
        bus $high_track [list [x_at $gate] $x] {}
        via via2 $x $high_track
    }
    set xi2_gate [x_at [dict get $device(xi2n) gate]]
    bus $low_track [list $xi2_gate $ob_x] {}
    via via1 $xi2_gate $low_track
    via via2 $ob_x $low_track

    # CASCODES
    # xbp (vp diode) and xcd (dn over d), sources below, drains and gate points above
    set device(xbp) [transistor pfet xbp [dict get $cascode xbp] $y_cascode [finger_width xbp] \
        [size xbp l] [size xbp nf] 1]
    set device(xcd) [transistor pfet xcd [dict get $cascode xcd] $y_cascode [finger_width xcd] \
        [size xcd l] [size xcd nf] 1]
    set xbp_right [expr {[lindex [gates [dict get $cascode xbp] [size xbp l] [size xbp nf]] end] + [size xbp l] / 2.0}]
    set xcd_left [expr {[lindex [gates [dict get $cascode xcd] [size xcd l] [size xcd nf]] 0] - [size xcd l] / 2.0}]
    foreach side {-1 1} {
        bar_bridge pfet $xbp_right $xcd_left $y_cascode $cascode_width $side
    }
    strap metal2 [dict get $device(xbp) drain] [dict get $device(xbp) gate]
    set source_bus [expr {$y_cascode - $draw::bus_offset}]
    set drain_bus [expr {$y_cascode + $draw::bus_offset}]
    bus $source_bus [list [lindex $vdd_columns 0] [lindex $vdd_columns 1]] {}
    bus $drain_bus [list $dn_x] {}

    # d from the drain of xsd up to the sources of xcd
    set xsd_drain [strip_x $device(xsd) right]
    bus $source_bus [list [x_at [dict get $device(xcd) source]] $xsd_drain] {}
    via via1 $xsd_drain $y_output
    rect metal2 [expr {$xsd_drain - 0.15}] $y_output [expr {$xsd_drain + 0.15}] $source_bus

    # dn down to the channel
    via via2 $dn_x $drain_bus
    column $dn_x $low_track $drain_bus

    # vp from the ends of the tails to the gates of xcu and the cascodes
    foreach {name x} [list xcu $xcu_x xcd [dict get $cascode xcd]] {
        set xs [gates $x [size $name l] [size $name nf]]
        if {$vp_x < [lindex $xs 0] - [size $name l] / 2.0 || $vp_x > [lindex $xs end] + [size $name l] / 2.0} {
            error "the vp column at $vp_x um misses the gate bars of $name"
        }
    }
    set xcu_bar [list $vp_x [y_at [dict get $device(xcu) gate]] metal1]
    set cascode_bar [list $vp_x [expr {[pad_y pfet $y_cascode $cascode_width -1] - 0.1}] metal1]
    via via2 $vp_x $y_tails
    drop $vp_x [y_at $xcu_bar] metal1 metal3
    drop $vp_x [y_at $cascode_bar] metal1 metal3
    column $vp_x $y_tails [y_at $cascode_bar]

    # LOADS
    # xl1 left and xl2 right, mirrored about the shared vdd strip in the middle
    device pfet loads 0 $y_loads $wl $ll $load_fingers
    set load_strips [strips 0 $ll $load_fingers]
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
    set vdd_bus [expr {$y_loads + $draw::bus_offset}]
    set a_bus [expr {$y_loads - $draw::bus_offset}]
    bus $vdd_bus $vdd_columns $vdd_strips
    bus $a_bus [list $a_x] $a_strips
    bus $a_bus [list $b_x] $b_strips
    foreach x $vdd_strips {
        rect metal2 [expr {$x - 0.15}] $vdd_bus [expr {$x + 0.15}] [expr {$top - $rail / 2.0}]
        via via1 $x [expr {$top - $rail / 2.0}]
    }
    foreach x $vdd_columns {
        via via2 $x $vdd_bus
        column $x $y_output $vdd_bus
    }
    via via2 [lindex $vdd_columns 1] $source_bus
    foreach x [list $a_x $b_x] {
        via via2 $x $a_bus
        column $x $y_lower $a_bus
    }

    # Load gates down to the cascodes' top bars, all on vp
    set bar_top [expr {$y_cascode + [bar_reach pfet $cascode_width]}]
    join_pads [gates 0 $ll $load_fingers] $ll [pad_y pfet $y_loads $wl -1] $bar_top

    check_columns
    write_cell vco_buffer
}

run_cell vco_buffer
