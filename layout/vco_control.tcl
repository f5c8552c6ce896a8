source [file join $::env(ALSIZE_ROOT) layout lib draw.tcl]

# DEVICE SIZES
# w is the whole width of a device in um, split evenly over its nf fingers
set sizes [sizes_of sizes vco_control]
set resistor [dict get [sizes_of resistors vco_control] xr]   ;# res_high_po_0p35 in equal series segments

port_order {vin vref vbias vbn vdd vss}

# FLOOR PLAN
# Rows from the top: pfets, the vbias row, the capacitors and the input pair.
# The mirror sits on the vss rail. The resistor column sets the height, and the
# slack lies between the mirror and the input pair, where only o1 and d1 cross it.
set rail 0.6                    ;# height of the vdd and vss rails
set gap 0.6                     ;# between neighbouring diffusions in a row
set well_margin 0.6             ;# of the pfet n-well below its diffusions
set column_offset 0.45          ;# x column on metal2, beyond the pfet row
set resistor_offset 0.5         ;# resistor poly beyond the x column
set edge_x -0.35                ;# vss tie from the vss track down to the rail

# DEVICES
# Width per finger, length and finger count
proc finger {name} {
    global sizes
    set size [dict get $sizes $name]
    set fingers [dict get $size nf]
    return [list [grid [expr {double([dict get $size w]) / $fingers}]] [dict get $size l] $fingers]
}

proc half {name} {
    lassign [finger $name] width length fingers
    return [half_width $length $fingers]
}

proc width_of {name} {
    return [lindex [finger $name] 0]
}

# Centres of devices placed diffusion to diffusion from the left edge
proc row {left names} {
    global gap
    set centres {}
    foreach name $names {
        dict set centres $name [grid [expr {$left + [half $name]}]]
        set left [expr {$left + 2 * [half $name] + $gap}]
    }
    return $centres
}

# Outer contact strips of a device at x
proc ends {name x} {
    lassign [finger $name] width length fingers
    set xs [strips $x $length $fingers]
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc x_of {point} {
    return [lindex $point 0]
}

proc y_of {point} {
    return [lindex $point 1]
}

proc check_sizes {} {
    global sizes
    foreach name {xms xmr xmp xmc xmn xpd xfs xm1 xm2 xm5 xm3 xm4 xm9 xm10 xm6 xm8 xm7 xc xcn} {
        if {![dict exists $sizes $name]} {
            error "no size for $name"
        }
    }
    foreach {first second} {xm1 xm2 xm3 xm4 xm9 xm10} {
        if {[finger $first] ne [finger $second]} {
            error "$first and $second are a matched pair and need the same w, l and nf"
        }
    }
    foreach name {xms xmr xmc xpd xfs xm1 xm2 xm5 xm3 xm4 xm9 xm10 xm6 xm8 xm7 xc xcn} {
        if {[dict get $sizes $name nf] != 1} {
            error "$name is drawn as one finger"
        }
    }
    foreach name {xmp xmn} {
        if {[dict get $sizes $name nf] % 2 != 0} {
            error "$name needs an even nf, with its drains in the middle"
        }
    }
}

# Bridge between the bottom gate bars of neighbouring devices a and b, left to
# right in centres, in a row whose diffusions start at base
proc join_bars {kind centres a b base} {
    set width [width_of $a]
    bar_bridge $kind [expr {[lindex [ends $a [dict get $centres $a]] end] - 0.2}] \
        [expr {[lindex [ends $b [dict get $centres $b]] 0] + 0.2}] [expr {$base + $width / 2.0}] $width -1
}

# Transistor of a row whose diffusions start at base
proc bottom_aligned {kind name centres base side} {
    lassign [finger $name] width length fingers
    return [transistor $kind $name [dict get $centres $name] [expr {$base + $width / 2.0}] \
        $width $length $fingers $side]
}

# Metal2 straight up or down from a point to y
proc riser {point y} {
    strap metal2 $point [list [x_of $point] $y metal2]
}

# CELL
proc draw {} {
    global rail well_margin column_offset resistor_offset edge_x resistor
    check_sizes
    load vco_control

    # COLUMNS
    set upper [row 0 {xm4 xm3 xmr xm8 xm7 xpd xmc xmp}]
    set right [expr {[dict get $upper xmp] + [half xmp]}]
    set middle [row 0 {xms xm5 xfs xmn}]
    set caps [row 0 {xm6}]
    set cap_left [expr {[dict get $caps xm6] + [half xm6] + 0.34 + 0.18}]
    set caps [dict merge $caps [row $cap_left {xc xcn}]]
    set well_right [expr {[dict get $caps xcn] + [half xcn] + 0.18}]
    set pair [row 0 {xm2 xm1}]
    set mirror [row 0 {xm10 xm9}]
    foreach {centres name} [list $middle xmn $caps xcn $pair xm1] {
        if {[dict get $centres $name] + [half $name] > $right + 0.18} {
            error "the row of $name is wider than the pfet row"
        }
    }

    # o1 and d1 run down on metal3 at the left strips of xm2 and xm1
    set o1_x [lindex [ends xm2 [dict get $pair xm2]] 0]
    set d1_x [lindex [ends xm1 [dict get $pair xm1]] 0]
    set pd_x [lindex [ends xm6 [dict get $caps xm6]] end]
    set ta_x [lindex [ends xm5 [dict get $middle xm5]] end]
    set vp_x [lindex [ends xms [dict get $middle xms]] end]
    set xcn_pg_x [expr {[lindex [ends xmp [dict get $upper xmp]] 0] - 0.3}]
    if {abs($vp_x - [dict get $upper xm3]) > [lindex [finger xm3] 1] / 2.0 - 0.2} {
        error "the drain of xms does not fall under the gate bar of xm3"
    }

    set column_x [grid [expr {$right + $column_offset}]]
    lassign [resistor_half [dict get $resistor l] [dict get $resistor segments]] resistor_width resistor_height
    set resistor_x [grid [expr {$column_x + 0.15 + $resistor_offset + $resistor_width}]]
    set left -0.6
    set edge [grid [expr {$resistor_x + $resistor_width + 0.4}]]

    # ROWS, TOP DOWN
    set top [grid [expr {2 * ($resistor_height + 0.15 + $rail)}]]
    set upper_width 0
    foreach name [dict keys $upper] {
        set upper_width [expr {max($upper_width, [width_of $name])}]
    }
    set upper_base [grid [expr {$top - $rail - 0.15 - 0.57 - $upper_width}]]
    set y_channel [grid [expr {$upper_base - $well_margin - 0.4}]]

    set middle_width 0
    foreach name [dict keys $middle] {
        set middle_width [expr {max($middle_width, [width_of $name])}]
    }
    set middle_base [grid [expr {min($upper_base - $well_margin - 0.34 - $middle_width, \
        $upper_base - 0.57 - 0.15 - [bar_reach nfet $middle_width] - $middle_width / 2.0)}]]
    set y_vss [grid [expr {$middle_base - 0.525 - 0.15 - 0.13}]]

    # A p-tap row under the vss track; the taller capacitor sets the well below it
    set wc [expr {max([width_of xc], [width_of xcn])}]
    set rise [expr {$wc / 2.0 + [bar_reach pfet $wc]}]
    set cap_base [grid [expr {$y_vss - 0.18 - 0.2 - $rise - 0.74}]]
    set w1 [width_of xm1]
    set y_pair [grid [expr {$cap_base - 0.57 - 0.15 - [bar_reach nfet $w1]}]]
    set y_ta [grid [expr {$y_pair + 0.55}]]
    set y_mirror [grid [expr {$rail + 0.15 + [bar_reach nfet [width_of xm9]]}]]
    if {$y_pair - $y_mirror < [bar_reach nfet $w1] + 0.15 + [bar_reach nfet [width_of xm9]]} {
        error "the rows do not fit beside the resistor"
    }

    # RAILS, TAPS AND WELLS
    pin vss metal1 $left 0 $edge $rail ground
    tap p [expr {$left + 0.3}] 0.12 [expr {$right + 0.3}] 0.48
    pin vdd metal1 $left [expr {$top - $rail}] $edge $top power
    tap n [expr {$left + 0.3}] [expr {$top - 0.48}] [expr {$right + 0.3}] [expr {$top - 0.2}]
    rect nwell $left [expr {$upper_base - $well_margin}] [expr {$right + 0.6}] $top

    # PFET ROW
    # Bottoms aligned so that the bars of the vp, pd and pg gates join straight;
    # sources up to the rail, drains down
    foreach name [dict keys $upper] {
        set device($name) [bottom_aligned pfet $name $upper $upper_base -1]
        set source [dict get $device($name) source]
        strap metal2 $source [list [x_of $source] [expr {$top - $rail / 2.0}] metal1]
    }
    foreach {a b} {xm4 xm3 xm3 xmr xm8 xm7 xpd xmc xmc xmp} {
        join_bars pfet $upper $a $b $upper_base
    }
    foreach name {xmr xm8 xpd} {
        strap metal2 [dict get $device($name) drain] [dict get $device($name) gate]
    }

    # vbias row
    set vss_xs {}
    foreach name [dict keys $middle] {
        set device($name) [bottom_aligned nfet $name $middle $middle_base 1]
        riser [dict get $device($name) source] $y_vss
        lappend vss_xs [x_of [dict get $device($name) source]]
    }
    tap p [expr {$left + 0.3}] [expr {$y_vss - 0.18}] [expr {$right + 0.3}] [expr {$y_vss + 0.18}]
    foreach {a b} {xms xm5 xm5 xfs} {
        join_bars nfet $middle $a $b $middle_base
    }
    set x [expr {([lindex [ends xms [dict get $middle xms]] end] + [lindex [ends xm5 [dict get $middle xm5]] 0]) / 2.0}]
    pin_at vbias [list $x [expr {$middle_base - 0.345}] metal1]
    strap metal2 [dict get $device(xmn) drain] [dict get $device(xmn) gate]

    # vp, pd, pg and vbn between the two rows
    set bar_y [y_of [dict get $device(xm3) gate]]
    strap metal2 [list $vp_x $bar_y metal1] [dict get $device(xms) drain]
    riser [dict get $device(xm8) drain] $y_channel
    riser [dict get $device(xm7) drain] $y_channel
    riser [dict get $device(xpd) gate] $y_channel
    riser [dict get $device(xfs) drain] $y_channel
    riser [dict get $device(xmc) drain] $y_channel
    riser [dict get $device(xmn) gate] $y_channel
    bus $y_channel [list $pd_x [x_of [dict get $device(xm8) drain]]] {}
    bus $y_channel [lmap name {xm7 xfs} {x_of [dict get $device($name) drain]}] {}
    bus $y_channel [list [x_of [dict get $device(xfs) drain]] [x_of [dict get $device(xpd) gate]]] {}
    bus $y_channel [list [x_of [dict get $device(xmn) drain]] [x_of [dict get $device(xmc) drain]]] {}
    pin_at vbn [list [x_of [dict get $device(xmn) drain]] $y_channel metal2]

    # CAPACITOR ROW
    # xc (o1) and xcn (pg) share one well on x; xm6 beside them, sources up to the vss track
    set device(xm6) [bottom_aligned nfet xm6 $caps $cap_base -1]
    riser [dict get $device(xm6) source] $y_vss
    foreach name {xc xcn} {
        lassign [finger $name] width length
        set cap($name) [mos_cap pfet $name [dict get $caps $name] [expr {$cap_base + $width / 2.0}] $width $length 1 -1]
    }
    rect nwell [expr {$cap_left - 0.18}] [expr {$cap_base - 0.5}] $well_right [expr {$cap_base + $rise + 0.74}]

    # o1 joins the bottom bars of xm6 and xc
    bar_bridge nfet [expr {$pd_x - 0.2}] [expr {[dict get $caps xc] - [lindex [finger xc] 1] / 2.0}] \
        [expr {$cap_base + [width_of xm6] / 2.0}] [width_of xm6] -1
    bus $y_vss [list $edge_x] $vss_xs
    strap metal2 [list $edge_x $y_vss metal2] [list $edge_x [expr {$rail / 2.0}] metal1]
    strap metal3 [list $pd_x $y_channel metal2] [dict get $device(xm6) drain]

    # pg reaches xcn on metal3 at its top bar, from the bridge between xmc and xmp
    set width [width_of xcn]
    set y [expr {[pad_y pfet [expr {$cap_base + $width / 2.0}] $width 1] + 0.1}]
    strap metal3 [list $xcn_pg_x $bar_y metal1] [list $xcn_pg_x $y metal1]

    # INPUT PAIR AND MIRROR
    # narrow_transistor calls the left strip the source; here the left strips
    # are the drains, and the right strips are ta in the pair and vss in the mirror
    foreach name {xm2 xm1} {
        lassign [finger $name] width length
        set device($name) [narrow_transistor nfet $name [dict get $pair $name] $y_pair $width $length -1]
        riser [dict get $device($name) drain] $y_ta
    }
    strap metal3 [dict get $device(xm5) drain] [list $ta_x $y_ta metal2]
    bus $y_ta [list $ta_x [x_of [dict get $device(xm1) drain]]] {}
    pin_at vref [dict get $device(xm2) gate]

    foreach name {xm10 xm9} {
        lassign [finger $name] width length
        set device($name) [narrow_transistor nfet $name [dict get $mirror $name] $y_mirror $width $length 1]
        strap metal2 [dict get $device($name) drain] [list [x_of [dict get $device($name) drain]] [expr {$rail / 2.0}] metal1]
    }
    bar_bridge nfet [expr {[lindex [ends xm10 [dict get $mirror xm10]] end] - 0.2}] \
        [expr {[lindex [ends xm9 [dict get $mirror xm9]] 0] + 0.2}] $y_mirror [width_of xm9] 1
    strap metal2 [dict get $device(xm9) source] [dict get $device(xm9) gate]

    # O1 AND D1 COLUMNS
    # Each jogs on metal3 along the drain bus of its pfet, then runs down the left strips
    strap metal3 [dict get $device(xm4) drain] [list $o1_x $y_mirror metal1]
    drop $o1_x $y_pair metal1 metal3
    drop $o1_x [y_of [dict get $device(xm6) gate]] metal1 metal3
    strap metal3 [dict get $device(xm3) drain] [list $d1_x $y_mirror metal2]
    strap metal2 [list $d1_x $y_mirror metal2] [dict get $device(xm9) source]
    drop $d1_x $y_pair metal1 metal3

    # X COLUMN
    set nodes [resistor high xr $resistor_x [expr {$top / 2.0}] [dict get $resistor l] [dict get $resistor segments]]
    set points [list [lindex $nodes 0] [dict get $device(xmp) drain] [dict get $cap(xc) plate] \
        [dict get $cap(xcn) plate] [dict get $device(xm1) gate]]
    set ys {}
    foreach point $points {
        strap metal2 $point [list $column_x [y_of $point] metal2]
        lappend ys [y_of $point]
    }
    rect metal2 [expr {$column_x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$column_x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    pin_at vin [lindex $nodes end]

    write_cell vco_control
}

run_cell vco_control
