package provide alsize::size 0.1
package require alsize::kit
package require alsize::table
package require alsize::spec
package require alsize::fit
package require alsize::ring
package require alsize::res
package require alsize::netlist
package require alsize::deck
package require math::special

# alsize size: spec/pair.tcl and the tables to the sizes of the VCO's cells,
# its netlists and its own predictions (doc/architecture.md, section Sizing)
namespace eval alsize::size {
    variable iterations 40          ;# of the f0 loop, which settles in a few
    variable settled 1e-6           ;# relative change of the tail current
    variable resistor_step 0.05     ;# um, a converter resistor segment's length step
    variable unit_step 0.125        ;# um, width step of the pass gate's diode
    variable min_width 0.42         ;# um, the model bins' least width
    variable widest_load 40         ;# um, the vbp device search's end
    # Area of one transistor: (finger width + 0.5) by (nf (L + 0.5) + 0.5) um,
    # the diffusion with its contacts; of a resistor: its segments side by side
    # at the generator's 0.83 um pitch, each l / segments long with 2.05 um of
    # head at either end
    variable device_margin 0.5
    variable segment_pitch 0.83
    variable segment_heads 4.1
}

# HELPERS

proc alsize::size::grid_round {value step mode} {
    set count [expr {$value / double($step)}]
    switch -- $mode {
        up {set count [expr {ceil($count - 1e-9)}]}
        down {set count [expr {floor($count + 1e-9)}]}
        default {set count [expr {round($count)}]}
    }
    return [expr {$count * $step}]
}

# The highest vgs at which gm/ID is still TARGET or more at L: the strongest
# inversion that keeps the target. Below threshold gm/ID stays near its peak.
proc alsize::size::vgs_at_gm_id {table length target} {
    set xs [dict get $table vgs]
    set previous ""
    for {set i [expr {[llength $xs] - 1}]} {$i >= 0} {incr i -1} {
        set x [lindex $xs $i]
        set y [alsize::table::value $table gm_id $length $x]
        if {$y >= $target} {
            if {$previous eq ""} {
                return $x
            }
            lassign $previous x1 y1
            return [expr {$x + ($x1 - $x) * ($y - $target) / double($y - $y1)}]
        }
        set previous [list $x $y]
    }
    return -code error "gm/ID never reaches $target at L = $length um ([dict get $table path])"
}

# Width in um that carries CURRENT at gm/ID TARGET
proc alsize::size::width_at_gm_id {table length target current} {
    set vgs [vgs_at_gm_id $table $length $target]
    return [expr {$current / [alsize::table::value $table id_w $length $vgs]}]
}

# Gate voltage at which a device of W and L carries CURRENT
proc alsize::size::vgs_for {table w length current} {
    return [alsize::table::solve $table id_w $length [expr {$current / double($w)}]]
}

# Current of a device of W and L at VGS
proc alsize::size::current_at {table w length vgs} {
    return [expr {$w * [alsize::table::value $table id_w $length $vgs]}]
}

proc alsize::size::transistor {w l nf} {
    return [dict create w [format %.6g $w] l $l nf $nf]
}

# Ohm of a resistor of length l um from its fit line
proc alsize::size::ohm {fit device length} {
    set line [dict get $fit resistors $device]
    return [expr {[dict get $line ohm_ends] + [dict get $line ohm_per_um] * $length}]
}

# ngspice leaves out res_xhigh_po's temperature coefficient, so its value at
# TEMP is scaled by the card's formula (alsize:model:res_xhigh_po_tc)
proc alsize::size::card_factor {device temp} {
    if {$device ne "res_xhigh_po_0p35"} {
        return 1.0
    }
    set card [alsize::res::xhigh_po_card 0.35 50 2000]
    return [alsize::res::formula [dict get $card parts] 1.0 [expr {$temp - [dict get $card tnom]}]]
}

# THE DELAY CELL AT ONE TAIL CURRENT

# Widths of the delay cell in um for the tail current CURRENT (A), unrounded
# but for the vbp device, which is searched on the grid. COLD_RATIOS gives the
# tail current at each cold condition over CURRENT, HOT_RATIO that at the hot one.
proc alsize::size::cell_widths {spec tables current cold_ratios hot_ratio} {
    lassign [dict get $tables condition] nfet pfet
    set half [expr {$current / 2.0}]
    set pair [dict get $spec pair]
    set tail [dict get $spec tail]
    set widths [dict create \
        pair [width_at_gm_id $nfet [dict get $pair l] [dict get $pair gm_id] $half] \
        tail [width_at_gm_id $nfet [dict get $tail l] [dict get $tail gm_id] $half]]

    # The diode carries at most its share of the tail at the switched end, where
    # its VSG is the swing, at the hot condition with the highest control input
    lassign [dict get $spec hot] process vdd temp
    set hot_pfet [lindex [dict get $tables hot] 1]
    set level [expr {[dict get $spec swing] * $vdd}]
    set diode [dict get $spec diode]
    dict set widths diode [expr {[dict get $diode share] * $current * $hot_ratio \
        / [alsize::table::value $hot_pfet id_w [dict get $diode l] $level]}]

    variable min_width
    set drawn [expr {max($min_width, [grid_round [dict get $widths diode] [dict get $spec width_grid] down])}]
    dict set widths load [load_width $spec $tables $current $cold_ratios $drawn]
    return $widths
}

# The narrowest vbp device on the width grid whose vbp at every cold condition
# lies the load margin above the floor that the preset reaches there
proc alsize::size::load_width {spec tables current cold_ratios diode_width} {
    variable min_width
    variable widest_load
    set load [dict get $spec load]
    set grid [dict get $spec width_grid]
    set nf [dict get $load nf]
    set width [grid_round [expr {$min_width * $nf}] $grid up]
    set best ""
    while {$width <= $widest_load} {
        set size [dict create w $width l [dict get $load l] nf $nf]
        set least ""
        foreach condition [dict get $spec cold] pair_tables [dict get $tables cold] ratio $cold_ratios {
            set row [vbp_room $spec $condition [lindex $pair_tables 1] $size $diode_width [expr {$current * $ratio}]]
            if {$least eq "" || [dict get $row margin] < $least} {
                set least [dict get $row margin]
            }
        }
        if {$least >= [dict get $load margin]} {
            return $width
        }
        if {$best eq "" || $least > [lindex $best 1]} {
            set best [list $width $least]
        }
        set width [expr {$width + $grid}]
    }
    return -code error "no vbp device up to $widest_load um keeps vbp [dict get $load margin] V above the preset's floor at the cold conditions; the best, [lindex $best 0] um, keeps [format %.3f [lindex $best 1]] V"
}

# vbp that the vbp device LOAD needs at one cold condition, where it carries
# the tail less the diode's current at the low level, and the floor that the
# preset reaches there: one finger of the vbp device, diode-connected, carries
# all of the sinks' current once the amplifier's output stage is off. The
# sinks copy the tail, so they draw TAIL until vbp nears ground, where they
# leave saturation as 1 - exp(-VDS / UT) does in weak inversion.
proc alsize::size::vbp_room {spec condition pfet load diode_width tail} {
    lassign $condition process vdd temp
    set level [expr {[dict get $spec swing] * $vdd}]
    set diode_current [current_at $pfet $diode_width [dict get $spec diode l] $level]
    set needed_current [expr {$tail - $diode_current}]
    set floor [preset_floor $pfet $load $tail $vdd $temp]
    set top [tcl::mathfunc::max {*}[dict get $pfet vgs]]
    if {[current_at $pfet [dict get $load w] [dict get $load l] $top] < $needed_current} {
        # Not even a gate at ground carries the current
        return [dict create needed [expr {$vdd - $top}] floor $floor margin -1.0 room -1.0]
    }
    set vbp_needed [expr {$vdd - [vgs_for $pfet [dict get $load w] [dict get $load l] $needed_current]}]
    return [dict create needed $vbp_needed floor $floor margin [expr {$vbp_needed - $floor}] \
        room [load_room $pfet $load [expr {$vdd - $vbp_needed}] $level]]
}

# The floor is searched over the table's VSG range, which reaches VDD in the
# tables of alsize char, so it is never below ground
proc alsize::size::preset_floor {pfet load tail vdd temp} {
    set finger [expr {[dict get $load w] / double([dict get $load nf])}]
    set thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set range [dict get $pfet vgs]
    set low [expr {max(0.0, $vdd - [tcl::mathfunc::max {*}$range])}]
    set high [expr {$vdd - [tcl::mathfunc::min {*}$range]}]
    for {set i 0} {$i < 60} {incr i} {
        set vbp [expr {($low + $high) / 2}]
        set preset [current_at $pfet $finger [dict get $load l] [expr {$vdd - $vbp}]]
        set sink [expr {$tail * (1 - exp(-$vbp / $thermal))}]
        if {$preset > $sink} {
            set low $vbp
        } else {
            set high $vbp
        }
    }
    return [expr {($low + $high) / 2}]
}

# Sizes of the delay cell on the width grid
proc alsize::size::cell_sizes {spec widths} {
    variable min_width
    set grid [dict get $spec width_grid]
    set pair [dict get $spec pair]
    set tail [dict get $spec tail]
    set diode [dict get $spec diode]
    set load [dict get $spec load]
    set cap [dict get $spec cap]

    set w_pair [expr {max($min_width, [grid_round [dict get $widths pair] $grid nearest])}]
    set w_tail [expr {max($min_width, [grid_round [dict get $widths tail] $grid nearest])}]
    set w_diode [grid_round [dict get $widths diode] $grid down]
    if {$w_diode < $min_width} {
        return -code error "the diode load would need W = [format %.3f [dict get $widths diode]] um or less to keep its share of the tail at the hot condition, below the least width of $min_width um"
    }
    set w_load [expr {max($min_width, [grid_round [dict get $widths load] $grid up])}]

    set sizes [dict create]
    foreach {names w record} [list {xm1 xm2} $w_pair $pair {xd1 xd2} $w_diode $diode \
        {xb1 xb2} $w_load $load {xt1 xt2} $w_tail $tail] {
        foreach name $names {
            dict set sizes $name [transistor $w [dict get $record l] [dict get $record nf]]
        }
    }
    foreach name {xc1 xc2} {
        dict set sizes $name [transistor [dict get $cap w] [dict get $cap l] [dict get $cap nf]]
    }
    return $sizes
}

# THE TAIL CURRENT FROM THE FREQUENCY WINDOW

# Converter current at a condition with the control input CONTROL, over its
# value at the sizing condition with the middle control input
proc alsize::size::converter_ratio {spec fits fit condition control} {
    lassign [dict get $spec condition] process vdd temp
    lassign [dict get $spec controls] low middle high
    lassign $condition other_process other_vdd other_temp
    set device [dict get $spec converter_resistor device]
    set k [dict get $spec reference]
    set length 200
    set ratio_r [expr {([ohm [dict get $fits condition] $device $length] * [card_factor $device $temp]) \
        / ([ohm $fit $device $length] * [card_factor $device $other_temp])}]
    return [expr {($k * $other_vdd - $control) / ($k * $vdd - $middle) * $ratio_r}]
}

# At each cold condition with the lowest control input
proc alsize::size::cold_ratios {spec fits} {
    set low [lindex [dict get $spec controls] 0]
    set ratios {}
    foreach condition [dict get $spec cold] fit [dict get $fits cold] {
        lappend ratios [converter_ratio $spec $fits $fit $condition $low]
    }
    return $ratios
}

# At the hot condition with the highest control input, the least tail current there
proc alsize::size::hot_ratio {spec fits} {
    return [converter_ratio $spec $fits [dict get $fits hot] [dict get $spec hot] [lindex [dict get $spec controls] 2]]
}

# f0 with the wiring at each window corner for the sizes SIZES and the tail
# current CURRENT at the sizing condition, each corner's tail following its
# converter with the middle control input
proc alsize::size::window_frequencies {spec tables fits sizes current} {
    set middle [lindex [dict get $spec controls] 1]
    set stages [dict get $spec stages]
    set swing [dict get $spec swing]
    set rows {}
    foreach corner [dict get $spec window] pair_tables [dict get $tables window] fit [dict get $fits window] {
        lassign $corner process vdd temp passives
        lassign $pair_tables nfet pfet
        set tail [expr {$current * [converter_ratio $spec $fits $fit [lrange $corner 0 2] $middle]}]
        set cap [alsize::ring::node_cap $nfet $pfet $sizes $vdd $swing $tail [dict get $spec wire_ff]]
        set bare [alsize::ring::node_cap $nfet $pfet $sizes $vdd $swing $tail 0]
        set f [alsize::ring::frequency [dict get $fit eta] $stages $tail [expr {[dict get $cap total_ff] * 1e-15}] [expr {$swing * $vdd}]]
        set f_bare [alsize::ring::frequency [dict get $fit eta] $stages $tail [expr {[dict get $bare total_ff] * 1e-15}] [expr {$swing * $vdd}]]
        lappend rows [dict create corner $corner tail $tail eta [dict get $fit eta] c_ff [dict get $cap total_ff] \
            f_mhz [expr {$f / 1e6}] f_schematic_mhz [expr {$f_bare / 1e6}]]
    }
    return $rows
}

# The tail current at the sizing condition that sets the window corners'
# frequencies geometrically in the middle of the f0 row's limits less the
# window margin, for sizes that SIZING returns from a current
proc alsize::size::centre {spec tables fits current sizing} {
    variable iterations
    variable settled
    lassign [alsize::spec::frequency_window $spec] f_min f_max
    set margin [dict get $spec window_margin]
    set target [expr {sqrt($f_min * (1 + $margin) * $f_max * (1 - $margin))}]
    for {set i 0} {$i < $iterations} {incr i} {
        set rows [window_frequencies $spec $tables $fits [{*}$sizing $current] $current]
        set values [lmap row $rows {dict get $row f_mhz}]
        set middle [expr {sqrt([tcl::mathfunc::min {*}$values] * [tcl::mathfunc::max {*}$values])}]
        set next [expr {$current * $target / $middle}]
        if {abs($next - $current) <= $settled * $current} {
            return $next
        }
        set current $next
    }
    return -code error "the tail current did not settle in $iterations steps of the window loop"
}

# Every window corner keeps the margin to the f0 row's limits
proc alsize::size::check_window {spec rows} {
    lassign [alsize::spec::frequency_window $spec] f_min f_max
    set margin [dict get $spec window_margin]
    set low [expr {$f_min * (1 + $margin)}]
    set high [expr {$f_max * (1 - $margin)}]
    foreach row $rows {
        set f [dict get $row f_mhz]
        if {$f < $low - 1e-9 || $f > $high + 1e-9} {
            return -code error [format "f0 at %s is %.3f MHz, outside %.2f to %.2f MHz (the f0 row's limits less the window margin of %g); the window corners span %.2f times against the %.2f that the margin allows" \
                [join [dict get $row corner] _] $f $low $high $margin [window_span $rows] [expr {$high / $low}]]
        }
    }
}

proc alsize::size::window_span {rows} {
    set values [lmap row $rows {dict get $row f_mhz}]
    return [expr {double([tcl::mathfunc::max {*}$values]) / [tcl::mathfunc::min {*}$values]}]
}

# The tail current of the window for the unrounded widths, which follow the current
proc alsize::size::tail_current {spec tables fits} {
    set cold [cold_ratios $spec $fits]
    set hot [hot_ratio $spec $fits]
    set start [expr {[dict get $spec budget ring] * 1e-6 / [dict get $spec stages]}]
    return [centre $spec $tables $fits $start [list apply {{spec tables cold hot current} {
        alsize::size::unrounded_sizes $spec [alsize::size::cell_widths $spec $tables $current $cold $hot]
    }} $spec $tables $cold $hot]]
}

proc alsize::size::unrounded_sizes {spec widths} {
    set cap [dict get $spec cap]
    return [dict create \
        xm1 [dict create w [dict get $widths pair] l [dict get $spec pair l] nf [dict get $spec pair nf]] \
        xd1 [dict create w [dict get $widths diode] l [dict get $spec diode l] nf [dict get $spec diode nf]] \
        xb1 [dict create w [dict get $widths load] l [dict get $spec load l] nf [dict get $spec load nf]] \
        xc1 [dict create w [dict get $cap w] l [dict get $cap l] nf [dict get $cap nf]]]
}

# THE CONVERTER AND THE REPLICA BIAS

proc alsize::size::converter {spec tables fits cell current} {
    variable resistor_step
    variable unit_step
    variable min_width
    lassign [dict get $tables condition] nfet pfet
    lassign [dict get $spec condition] process vdd temp
    lassign [dict get $spec controls] low middle high
    set k [dict get $spec reference]
    set copy [dict get $spec copy]
    set ratio [dict get $spec pass_diode]
    foreach {name value} [list copy $copy pass_diode $ratio] {
        if {abs(1.0 / $value - round(1.0 / $value)) > 1e-9} {
            return -code error "$name $value is not one over a whole number"
        }
    }
    set gain [copy_gain $spec $tables $cell $current]
    set pass_current [expr {$current / 2.0 / $copy / $gain}]

    # Resistor
    set device [dict get $spec converter_resistor device]
    set segments [dict get $spec converter_resistor segments]
    set ohm_target [expr {($k * $vdd - $middle) / $pass_current}]
    set line [dict get $fits condition resistors $device]
    set length [expr {($ohm_target - [dict get $line ohm_ends]) / [dict get $line ohm_per_um]}]
    set length [grid_round $length [expr {$segments * $resistor_step}] nearest]

    # Pass device: its gate diode is the unit, on a step that keeps every
    # ratio on the 5 nm grid
    set pass [dict get $spec pass]
    set raw [width_at_gm_id $pfet [dict get $pass l] [dict get $pass gm_id] $pass_current]
    set unit [expr {max($min_width, [grid_round [expr {$raw * $ratio}] $unit_step nearest])}]
    set unit [grid_round $unit $unit_step up]
    set w_pass [expr {$unit / $ratio}]

    set sizes [dict merge [dict get $spec fixed vco_control] [dict create \
        xmp [transistor $w_pass [dict get $pass l] [dict get $pass nf]] \
        xmc [transistor [expr {$w_pass * $copy}] [dict get $pass l] 1] \
        xpd [transistor $unit [dict get $pass l] 1] \
        xmn [dict get $cell xt1] \
        xr [dict create l [format %.6g $length]]]]
    return [dict create sizes $sizes resistor [dict create l [format %.6g $length] segments $segments] \
        pass_current $pass_current copy_gain $gain ohm [ohm [dict get $fits condition] $device $length]]
}

# The copy and the tail half work at other drain voltages than the pass
# device and the NMOS diode they mirror. The copy's VSD is VDD - vbn against
# the pass device's (1 - k) VDD, and the tail half's VDS is the tail node, the
# balanced output level less the input device's VGS, against vbn. Each
# current is taken on the line through the tables' two saturated points.
proc alsize::size::copy_gain {spec tables cell current} {
    lassign [dict get $tables condition] nfet pfet
    lassign [dict get $spec condition] process vdd temp
    set half [expr {$current / 2.0}]
    set pass [dict get $spec pass]
    dict with cell {}
    set vbn [vgs_for $nfet [dict get $xt1 w] [dict get $xt1 l] $half]
    set level [expr {$vdd * (1 - [dict get $spec swing] / 2.0)}]
    set tail [expr {$level - [vgs_for $nfet [dict get $xm1 w] [dict get $xm1 l] $half]}]
    set vsg [vgs_at_gm_id $pfet [dict get $pass l] [dict get $pass gm_id]]
    set copy [at_vds $pfet [dict get $pass l] $vsg [expr {$vdd - $vbn}] $vdd]
    set passing [at_vds $pfet [dict get $pass l] $vsg [expr {(1 - [dict get $spec reference]) * $vdd}] $vdd]
    set tailing [at_vds $nfet [dict get $xt1 l] $vbn $tail $vdd]
    set diode [at_vds $nfet [dict get $xt1 l] $vbn $vbn $vdd]
    return [expr {$copy / $passing * $tailing / $diode}]
}

# id_w at VDS on the line through the tables' points at 0.2 VDD and VDD / 2
proc alsize::size::at_vds {table length vgs vds vdd} {
    set low [alsize::table::value $table id_w_low_vds $length $vgs]
    set high [alsize::table::value $table id_w $length $vgs]
    return [expr {$low + ($high - $low) * ($vds - 0.2 * $vdd) / (0.3 * $vdd)}]
}

proc alsize::size::replica {spec cell} {
    set divider [dict get $spec divider]
    set count [dict get $divider count]
    set swing [dict get $spec swing]
    set k [dict get $spec reference]
    # The template taps vref after 2 and the low level after 3 of its 10 resistors
    if {$count != 10 || abs((1 - $k) * $count - 2) > 1e-9 || abs($swing * $count - 3) > 1e-9} {
        return -code error "the replica bias's template taps vref and the low level after 2 and 3 of 10 divider resistors, which needs count 10, reference 0.8 and swing 0.3"
    }
    set sizes [dict get $spec fixed vco_replica_bias]
    foreach {copy original} {xrd xd1 xrl xb1 xri xm1 xrt1 xt1 xrt2 xt2} {
        dict set sizes $copy [dict get $cell $original]
    }
    set load [dict get $cell xb1]
    dict set sizes xpre [transistor [expr {[dict get $load w] / double([dict get $load nf])}] [dict get $load l] 1]
    foreach name {xf1 xf2} {
        dict set sizes $name [transistor [dict get $cell xt1 w] [dict get $cell xt1 l] 1]
    }
    for {set i 1} {$i <= $count} {incr i} {
        dict set sizes xd$i [dict create l [dict get $divider l]]
    }
    dict set sizes xrb [dict create l [dict get $spec bias_resistor l]]
    set resistors [dict create \
        xd [dict create l [format %g [expr {$count * [dict get $divider l]}]] segments $count] \
        xrb [dict create l [dict get $spec bias_resistor l] segments [dict get $spec bias_resistor segments]]]
    return [dict create sizes $sizes resistors $resistors]
}

# OPERATING POINT OF THE AMPLIFIERS

# Current of the bias branch: (VDD - VGS of xmb) through the bias resistor
proc alsize::size::bias_current {spec nfet fit vdd temp} {
    set bias [dict get $spec bias_resistor]
    set r [expr {[ohm $fit [dict get $bias device] [dict get $bias l]] * [card_factor [dict get $bias device] $temp]}]
    set xmb [dict get $spec fixed vco_replica_bias xmb]
    set current [expr {0.5 * $vdd / $r}]
    for {set i 0} {$i < 60} {incr i} {
        set vgs [vgs_for $nfet [dict get $xmb w] [dict get $xmb l] $current]
        set next [expr {($vdd - $vgs) / $r}]
        if {abs($next - $current) < 1e-6 * $current} {
            return [dict create current $next vgs $vgs ohm $r]
        }
        set current [expr {0.5 * ($current + $next)}]
    }
    return -code error "the bias branch's current did not settle in 60 steps"
}

# Currents, gm and gds of the folded first stage of one amplifier
proc alsize::size::first_stage {sizes nfet pfet bias} {
    set vgs_b [dict get $bias vgs]
    dict with sizes {}
    set i5 [current_at $nfet [dict get $xm5 w] [dict get $xm5 l] $vgs_b]
    set ims [current_at $nfet [dict get $xms w] [dict get $xms l] $vgs_b]
    set vsg_r [vgs_for $pfet [dict get $xmr w] [dict get $xmr l] $ims]
    set i4 [current_at $pfet [dict get $xm4 w] [dict get $xm4 l] $vsg_r]
    set i1 [expr {$i5 / 2.0}]
    set i10 [expr {$i4 - $i1}]
    if {$i10 <= 0} {
        return -code error "the folded stage's sources carry [format %.3g $i4] A, no more than the pair's [format %.3g $i1] A"
    }
    set vgs1 [vgs_for $nfet [dict get $xm1 w] [dict get $xm1 l] $i1]
    set vgs10 [vgs_for $nfet [dict get $xm10 w] [dict get $xm10 l] $i10]
    set gm1 [expr {$i1 * [alsize::table::value $nfet gm_id [dict get $xm1 l] $vgs1]}]
    set gm4 [expr {$i4 * [alsize::table::value $pfet gm_id [dict get $xm4 l] $vsg_r]}]
    set gm10 [expr {$i10 * [alsize::table::value $nfet gm_id [dict get $xm10 l] $vgs10]}]
    set gds [expr {$i1 * [alsize::table::value $nfet gds_id [dict get $xm2 l] $vgs1] \
        + $i4 * [alsize::table::value $pfet gds_id [dict get $xm4 l] $vsg_r] \
        + $i10 * [alsize::table::value $nfet gds_id [dict get $xm10 l] $vgs10]}]
    return [dict create i1 $i1 i4 $i4 i10 $i10 gm1 $gm1 gm4 $gm4 gm10 $gm10 gds $gds gain [expr {$gm1 / $gds}]]
}

# Gain of the replica-bias amplifier from its input device's gate to vbp:
# the folded stage into o1, then xm6's current mirrored by xm8, xm7 into the
# preset diode on vbp, which carries what the preset sinks leave. The gds of
# every device is the tables', at VDS = VDD / 2.
proc alsize::size::replica_gain {spec tables fits sizes current} {
    lassign [dict get $tables condition] nfet pfet
    lassign [dict get $spec condition] process vdd temp
    set bias [bias_current $spec $nfet [dict get $fits condition] $vdd $temp]
    set first [first_stage $sizes $nfet $pfet $bias]

    dict with sizes {}
    set swing [dict get $spec swing]
    set diode_current [current_at $pfet [dict get $xrd w] [dict get $xrd l] [expr {$swing * $vdd}]]
    set load_current [expr {$current - $diode_current}]
    set vsg [vgs_for $pfet [dict get $xrl w] [dict get $xrl l] $load_current]
    set preset [current_at $pfet [dict get $xpre w] [dict get $xpre l] $vsg]
    set sink [expr {$current * 2 * [dict get $xf1 w] / double([dict get $xrt1 w] + [dict get $xrt2 w])}]
    set i7 [expr {$sink - $preset}]
    if {$i7 <= 0} {
        return -code error "the preset diode needs [format %.3g $preset] A at the replica's vbp, more than the sinks' [format %.3g $sink] A"
    }
    set i6 [expr {$i7 * ([dict get $xm8 w] / double([dict get $xm8 l])) / ([dict get $xm7 w] / double([dict get $xm7 l]))}]
    set vgs6 [vgs_for $nfet [dict get $xm6 w] [dict get $xm6 l] $i6]
    set vsg8 [vgs_for $pfet [dict get $xm8 w] [dict get $xm8 l] $i6]
    set vgs_t [vgs_for $nfet [dict get $xrt1 w] [dict get $xrt1 l] [expr {$current / 2.0}]]
    set gm6 [expr {$i6 * [alsize::table::value $nfet gm_id [dict get $xm6 l] $vgs6]}]
    set gm8 [expr {$i6 * [alsize::table::value $pfet gm_id [dict get $xm8 l] $vsg8]}]
    set gm7 [expr {$i7 * [alsize::table::value $pfet gm_id [dict get $xm7 l] $vsg8]}]
    set gm_pre [expr {$preset * [alsize::table::value $pfet gm_id [dict get $xpre l] $vsg]}]
    # conductance on the mirror's diode node pd and on vbp, each device's gds
    # taken at VDS = VDD / 2 as the tables give it
    set g_pd [expr {$gm8 + $i6 * ([alsize::table::value $pfet gds_id [dict get $xm8 l] $vsg8] \
        + [alsize::table::value $nfet gds_id [dict get $xm6 l] $vgs6])}]
    set g_vbp [expr {$gm_pre + $preset * [alsize::table::value $pfet gds_id [dict get $xpre l] $vsg] \
        + $i7 * [alsize::table::value $pfet gds_id [dict get $xm7 l] $vsg8] \
        + $sink * [alsize::table::value $nfet gds_id [dict get $xf1 l] $vgs_t]}]
    set second [expr {$gm6 / $g_pd * $gm7 / $g_vbp}]
    set gain [expr {[dict get $first gain] * $second}]
    return [dict create gain_db [expr {20 * log10($gain)}] first [dict get $first gain] second $second \
        bias_ua [expr {[dict get $bias current] * 1e6}] pair_na [expr {[dict get $first i1] * 1e9}] \
        i6_na [expr {$i6 * 1e9}] preset_ua [expr {$preset * 1e6}] vbp_v [expr {$vdd - $vsg}]]
}

# OUTPUT FLOORS AT THE COLD CONDITIONS (review R2)

# At each cold condition, with the lowest control input: the gate voltage that
# the vbp device and the pass device need, against the floor of each
# amplifier's output, where the output stage is off and the output's diode
# takes all of its sink's current
proc alsize::size::floors {spec tables fits cell control ratios current} {
    set rows {}
    foreach condition [dict get $spec cold] pair_tables [dict get $tables cold] fit [dict get $fits cold] ratio $ratios {
        lassign $condition process vdd temp
        lassign $pair_tables nfet pfet
        set tail [expr {$current * $ratio}]
        set room [vbp_room $spec $condition $pfet [dict get $cell xb1] [dict get $cell xd1 w] $tail]

        set sizes [dict get $control sizes]
        set pass_current [expr {$tail / 2.0 / [dict get $spec copy]}]
        set xmp [dict get $sizes xmp]
        set xpd [dict get $sizes xpd]
        set xfs [dict get $sizes xfs]
        set bias [bias_current $spec $nfet $fit $vdd $temp]
        set sink [current_at $nfet [dict get $xfs w] [dict get $xfs l] [dict get $bias vgs]]
        set pg_needed [expr {$vdd - [vgs_for $pfet [dict get $xmp w] [dict get $xmp l] $pass_current]}]
        set pg_floor [expr {$vdd - [vgs_for $pfet [dict get $xpd w] [dict get $xpd l] $sink]}]
        lappend rows [dict create condition $condition load_room [dict get $room room] \
            vbp_needed [dict get $room needed] vbp_floor [dict get $room floor] vbp_margin [dict get $room margin] \
            pg_needed $pg_needed pg_floor $pg_floor pg_margin [expr {$pg_needed - $pg_floor}]]
    }
    return $rows
}

# The diode's current at the switched end over the tail current TAIL at the
# hot condition
proc alsize::size::diode_share {spec tables cell tail} {
    lassign [dict get $spec hot] process vdd temp
    set pfet [lindex [dict get $tables hot] 1]
    set level [expr {[dict get $spec swing] * $vdd}]
    return [expr {[current_at $pfet [dict get $cell xd1 w] [dict get $cell xd1 l] $level] / $tail}]
}

# VSD left to the vbp device above its VDSAT at the low level, where its VSD
# is the swing
proc alsize::size::load_room {pfet load vsg swing_volts} {
    return [expr {$swing_volts - [alsize::table::value $pfet vdsat [dict get $load l] $vsg]}]
}

# The least margin of one kind over the rows, with its condition
proc alsize::size::least {rows key} {
    set worst ""
    foreach row $rows {
        if {$worst eq "" || [dict get $row $key] < [dict get $worst $key]} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        return -code error "no rows to take the least $key of"
    }
    return [list [dict get $worst $key] [dict get $worst condition]]
}

# MATCHING

# Input-referred offset (V, one standard deviation) of an amplifier: its
# input pair, the folded stage's sources and its NMOS mirror, each pair's
# threshold difference referred to the input by its gm over the input's
proc alsize::size::offset {sizes first coefficients} {
    lassign $coefficients an ap
    set parts {}
    foreach {a b coefficient gm} [list xm1 xm2 $an [dict get $first gm1] xm3 xm4 $ap [dict get $first gm4] \
        xm9 xm10 $an [dict get $first gm10]] {
        set area_a [expr {[dict get $sizes $a w] * [dict get $sizes $a l]}]
        set area_b [expr {[dict get $sizes $b w] * [dict get $sizes $b l]}]
        set sigma [expr {$coefficient * sqrt(1.0 / $area_a + 1.0 / $area_b)}]
        lappend parts $a [expr {$sigma * $gm / [dict get $first gm1]}]
    }
    set total 0.0
    foreach {name value} $parts {
        set total [expr {$total + $value * $value}]
    }
    return [dict create parts $parts sigma [expr {sqrt($total)}]]
}

# psr = 20 log10(VDD / abs(delta)), delta = the difference between the VCOs
# of the two converters' offsets plus twice the replica's (doc/architecture.md,
# section Sizing), so delta has the standard deviation sqrt(4 sc^2 + 8 sr^2)
proc alsize::size::psr_yield {sigma_control sigma_replica psr_db vdd} {
    if {$sigma_control < 0 || $sigma_replica < 0} {
        return -code error "offsets must not be negative"
    }
    set sigma [expr {sqrt(4 * $sigma_control ** 2 + 8 * $sigma_replica ** 2)}]
    set bound [expr {$vdd * 10 ** (-$psr_db / 20.0)}]
    if {$sigma == 0} {
        return [dict create sigma 0 bound $bound yield 1.0]
    }
    return [dict create sigma $sigma bound $bound yield [::math::special::erf [expr {$bound / ($sigma * sqrt(2))}]]]
}

# The standard deviation of delta at which a share YIELD of samples meets BOUND
proc alsize::size::sigma_for_yield {bound yield} {
    set low 0.0
    set high 10.0
    for {set i 0} {$i < 80} {incr i} {
        set z [expr {($low + $high) / 2}]
        if {[::math::special::erf [expr {$z / sqrt(2)}]] < $yield} {
            set low $z
        } else {
            set high $z
        }
    }
    return [expr {$bound / $high}]
}

proc alsize::size::matching {spec tables fits control replica limits} {
    lassign [dict get $tables condition] nfet pfet
    lassign [dict get $spec condition] process vdd temp
    set coefficients [list [alsize::kit::mismatch nfet_01v8_lvt] [alsize::kit::mismatch pfet_01v8_lvt]]
    set bias [bias_current $spec $nfet [dict get $fits condition] $vdd $temp]
    set c_first [first_stage $control $nfet $pfet $bias]
    set r_first [first_stage $replica $nfet $pfet $bias]
    set c_offset [offset $control $c_first $coefficients]
    set r_offset [offset $replica $r_first $coefficients]
    set psr_db [alsize::kit::limit $limits psr min]
    set result [psr_yield [dict get $c_offset sigma] [dict get $r_offset sigma] $psr_db $vdd]
    set needed [sigma_for_yield [dict get $result bound] [dict get $spec psr_yield]]

    # Area of the matched pairs of the four converters and two replica biases,
    # and the area that scaling them all by one factor would need
    set matched 0.0
    foreach {sizes count} [list $control 4 $replica 2] {
        foreach name {xm1 xm2 xm3 xm4 xm9 xm10} {
            set matched [expr {$matched + $count * [dict get $sizes $name w] * [dict get $sizes $name l]}]
        }
    }
    set factor [expr {max(1.0, ([dict get $result sigma] / $needed) ** 2)}]
    return [dict merge $result [dict create psr_db $psr_db target $needed target_yield [dict get $spec psr_yield] \
        control_mv [expr {[dict get $c_offset sigma] * 1e3}] replica_mv [expr {[dict get $r_offset sigma] * 1e3}] \
        control_parts [dict get $c_offset parts] replica_parts [dict get $r_offset parts] \
        matched_um2 $matched needed_um2 [expr {$matched * $factor}]]]
}

# AREA

proc alsize::size::footprint {size} {
    variable device_margin
    variable segment_pitch
    variable segment_heads
    if {[dict exists $size w]} {
        dict with size {
            return [expr {($w / double($nf) + $device_margin) * ($nf * ($l + $device_margin) + $device_margin)}]
        }
    }
    set segments [expr {[dict exists $size segments] ? [dict get $size segments] : 1}]
    return [expr {$segment_pitch * ([dict get $size l] + $segments * $segment_heads)}]
}

# Sum of footprints; resistors drawn in segments are counted from RESISTORS
proc alsize::size::cell_area {sizes resistors packing} {
    set sum 0.0
    dict for {name size} $sizes {
        if {[dict exists $size w]} {
            set sum [expr {$sum + [footprint $size]}]
        }
    }
    dict for {name size} $resistors {
        set sum [expr {$sum + [footprint $size]}]
    }
    return [dict create footprint_um2 $sum estimate_um2 [expr {$sum * $packing}]]
}

# SIZING

# Everything alsize size decides, as a dict
proc alsize::size::design {spec tables fits limits} {
    lassign [dict get $tables condition] nfet pfet
    lassign [dict get $spec condition] process vdd temp
    set stages [dict get $spec stages]
    set swing [dict get $spec swing]

    # RING
    # The rounded widths change C a little, so the current is centred once
    # more with them held
    set ratios [cold_ratios $spec $fits]
    set hot [hot_ratio $spec $fits]
    set raw [tail_current $spec $tables $fits]
    set cell [cell_sizes $spec [cell_widths $spec $tables $raw $ratios $hot]]
    set current [centre $spec $tables $fits $raw [list apply {{cell current} {set cell}} $cell]]
    set window [window_frequencies $spec $tables $fits $cell $current]
    check_window $spec $window
    set eta [dict get $fits condition eta]
    set cap [alsize::ring::node_cap $nfet $pfet $cell $vdd $swing $current [dict get $spec wire_ff]]
    set bare [alsize::ring::node_cap $nfet $pfet $cell $vdd $swing $current 0]
    set diode_share [diode_share $spec $tables $cell [expr {$current * $hot}]]

    # BLOCKS
    set control [converter $spec $tables $fits $cell $current]
    set replica [replica $spec $cell]
    set amp [replica_gain $spec $tables $fits [dict get $replica sizes] $current]
    set floors [floors $spec $tables $fits $cell $control $ratios $current]
    lassign [least $floors pg_margin] pg_margin pg_where
    if {$pg_margin < [dict get $spec pass_margin]} {
        return -code error "the converter's pass gate has [format %.3f $pg_margin] V between the gate voltage it needs and its floor at $pg_where, less than the pass_margin of [dict get $spec pass_margin] V"
    }
    lassign [least $floors vbp_margin] vbp_margin vbp_where
    if {$vbp_margin < [dict get $spec load margin] - 1e-6} {
        return -code error "vbp lies [format %.3f $vbp_margin] V above its floor at $vbp_where, less than the load margin of [dict get $spec load margin] V"
    }
    lassign [least $floors load_room] load_room load_where
    if {$load_room <= 0} {
        return -code error "the vbp device's VDSAT exceeds the swing at $load_where by [format %.3f [expr {-$load_room}]] V, so it leaves saturation at the low level"
    }
    set matching [matching $spec $tables $fits [dict get $control sizes] [dict get $replica sizes] $limits]

    # BUDGET
    set budget [dict get $spec budget]
    set branches [dict create \
        ring [expr {$stages * $current * 1e6}] \
        replica [expr {$current * 1e6}] \
        converters [expr {2 * ([dict get $control pass_current] * (1 + [dict get $spec copy])) * 1e6}]]
    dict for {branch value} $branches {
        if {$value > [dict get $budget $branch] * (1 + 1e-9)} {
            return -code error "the $branch branch needs [format %.3f $value] uA at the sizing condition, above its budget of [dict get $budget $branch] uA"
        }
    }
    set total 0.0
    foreach value [dict values $budget] {
        set total [expr {$total + $value}]
    }
    set limit [alsize::kit::limit $limits current_a max]
    if {$total * [dict get $spec hot_scale] > $limit} {
        return -code error "the budget of [format %.1f $total] uA scaled by [dict get $spec hot_scale] exceeds the current row's $limit uA"
    }

    # AREA
    set packing [dict get $spec area packing]
    set areas [dict create \
        vco_delay_cell [cell_area $cell {} $packing] \
        vco_control [cell_area [dict remove [dict get $control sizes] xr] [dict create xr [dict get $control resistor]] $packing] \
        vco_replica_bias [cell_area [dict filter [dict get $replica sizes] script {name size} {dict exists $size w}] \
            [dict get $replica resistors] $packing]]
    set middle [expr {4 * [dict get $areas vco_control estimate_um2] + 2 * [dict get $areas vco_replica_bias estimate_um2]}]

    return [dict create condition [dict get $spec condition] current $current stages $stages \
        f0_mhz [expr {[alsize::ring::frequency $eta $stages $current [expr {[dict get $cap total_ff] * 1e-15}] [expr {$swing * $vdd}]] / 1e6}] \
        f0_schematic_mhz [expr {[alsize::ring::frequency $eta $stages $current [expr {[dict get $bare total_ff] * 1e-15}] [expr {$swing * $vdd}]] / 1e6}] \
        eta $eta cap $cap bare $bare window $window diode_share $diode_share \
        sizes [dict create vco_delay_cell $cell vco_control [dict get $control sizes] vco_replica_bias [dict get $replica sizes]] \
        resistors [dict create vco_control [dict create xr [dict get $control resistor]] vco_replica_bias [dict get $replica resistors]] \
        converter_ohm [dict get $control ohm] amp $amp floors $floors matching $matching \
        branches $branches areas $areas middle_um2 $middle]
}

# The resistor models that the spec names must be those of the templates
proc alsize::size::check_templates {root spec} {
    foreach {cell device key} {vco_control xr converter_resistor vco_replica_bias xd1 divider vco_replica_bias xrb bias_resistor} {
        set text [alsize::netlist::template $root $cell]
        if {![regexp -line "^$device\\s.*\\ssky130_fd_pr__(\\S+)\\s+@$device@\\s*\$" $text -> model]} {
            return -code error "template cells/$cell.spice.in has no resistor $device"
        }
        if {$model ne [dict get $spec $key device]} {
            return -code error "$key names [dict get $spec $key device], but $device of cells/$cell.spice.in is $model"
        }
    }
}

# OUTPUTS

proc alsize::size::stamp {command} {
    return "Generated by alsize size ($command) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Do not edit."
}

# The filled templates of cells/, one file for each cell and all in NETLIST
proc alsize::size::write_netlists {root design netlist folder command} {
    set texts {}
    foreach cell $alsize::netlist::cells {
        set text [alsize::netlist::fill $cell [alsize::netlist::template $root $cell] [dict get $design sizes $cell]]
        set text "* [stamp $command]\n* Template cells/$cell.spice.in, sizes from spec/pair.tcl.\n$text"
        alsize::deck::write_text [file join $folder $cell.spice] $text
        lappend texts $text
    }
    foreach cell $alsize::netlist::fixed {
        set text [alsize::netlist::hand_written $root $cell]
        set text "* [stamp $command]\n* Copied from the hand-written cells/$cell.spice.\n$text"
        alsize::deck::write_text [file join $folder $cell.spice] $text
        lappend texts $text
    }
    foreach cell $alsize::netlist::hierarchy {
        set text [alsize::netlist::fill $cell [alsize::netlist::template $root $cell] {}]
        lappend texts "* Template cells/$cell.spice.in.\n$text"
    }
    alsize::deck::write_text $netlist "* vco_pair: the VCO pair with all its cells, vco_pair last\n* [stamp $command]\n\n[join $texts \n]"
    alsize::deck::write_text [file join $folder ring_bias.spice] \
        [alsize::ring::bias_text [dict get $design sizes vco_delay_cell xt1] [expr {[dict get $design current] / 2.0}] "alsize size ($command)"]
}

proc alsize::size::tcl_dict {name value} {
    set lines [list "set $name \{"]
    dict for {key item} $value {
        lappend lines "    $key [list $item]"
    }
    lappend lines "\}"
    return [join $lines \n]
}

proc alsize::size::write_sizes {path design command} {
    set lines [list "# Device sizes of the VCO's cells, read by the layout scripts of layout/." \
        "# [stamp $command]" \
        "# w is the whole width of a device in um over its nf fingers; a resistor is l um in equal segments."]
    foreach cell $alsize::netlist::cells {
        lappend lines [tcl_dict sizes($cell) [dict get $design sizes $cell]]
    }
    dict for {cell value} [dict get $design resistors] {
        lappend lines [tcl_dict resistors($cell) $value]
    }
    lappend lines "set tail_ua [format %.6g [expr {[dict get $design current] * 1e6}]]"
    alsize::deck::write_text $path "[join $lines \n]\n"
}

proc alsize::size::write_predictions {path design command} {
    set amp [dict get $design amp]
    set matching [dict get $design matching]
    set areas {}
    dict for {cell area} [dict get $design areas] {
        dict set areas $cell [format %.1f [dict get $area estimate_um2]]
    }
    set prediction [dict create \
        condition [dict get $design condition] \
        f0_mhz [format %.4f [dict get $design f0_mhz]] \
        f0_schematic_mhz [format %.4f [dict get $design f0_schematic_mhz]] \
        tail_ua [format %.4f [expr {[dict get $design current] * 1e6}]] \
        eta [format %.4f [dict get $design eta]] \
        window_f0_mhz [join [lmap row [dict get $design window] {list [join [dict get $row corner] _] [format %.4f [dict get $row f_mhz]]}]] \
        window_f0_schematic_mhz [join [lmap row [dict get $design window] {list [join [dict get $row corner] _] [format %.4f [dict get $row f_schematic_mhz]]}]] \
        diode_share_hot [format %.4f [dict get $design diode_share]] \
        c_node_ff [format %.2f [dict get $design cap total_ff]] \
        c_node_schematic_ff [format %.2f [dict get $design bare total_ff]] \
        amp_gain_db [format %.2f [dict get $amp gain_db]] \
        amp_first_gain [format %.2f [dict get $amp first]] \
        amp_second_gain [format %.3f [dict get $amp second]] \
        branches_ua [dict map {key value} [dict get $design branches] {format %.3f $value}] \
        area_um2 $areas \
        middle_um2 [format %.0f [dict get $design middle_um2]] \
        offset_control_mv [format %.2f [dict get $matching control_mv]] \
        offset_replica_mv [format %.2f [dict get $matching replica_mv]] \
        psr_sigma_mv [format %.2f [expr {[dict get $matching sigma] * 1e3}]] \
        psr_yield [format %.3f [dict get $matching yield]] \
        psr_sigma_target_mv [format %.2f [expr {[dict get $matching target] * 1e3}]] \
        matched_um2 [format %.0f [dict get $matching matched_um2]] \
        matched_needed_um2 [format %.0f [dict get $matching needed_um2]]]
    set lines [list "# Predictions of alsize size, held against ngspice by alsize verify." \
        "# [stamp $command]" \
        "# f0 is at the sizing condition with the wiring estimate, f0_schematic without it;" \
        "# amp_gain_db is the replica-bias amplifier's gain from its input gate to vbp." \
        [tcl_dict prediction $prediction]]
    alsize::deck::write_text $path "[join $lines \n]\n"
    return $prediction
}

# Both tables of each condition the spec names, and the fits
proc alsize::size::load {spec folder} {
    set tables [dict create]
    set fits [dict create]
    lassign [dict get $spec condition] process vdd temp
    dict set tables condition [alsize::fit::tables $folder $process $vdd $temp]
    dict set fits condition [alsize::fit::read $folder $process $vdd $temp]
    set colds {}
    set cold_fits {}
    foreach condition [dict get $spec cold] {
        lassign $condition process vdd temp
        lappend colds [alsize::fit::tables $folder $process $vdd $temp]
        lappend cold_fits [alsize::fit::read $folder $process $vdd $temp]
    }
    dict set tables cold $colds
    dict set fits cold $cold_fits
    lassign [dict get $spec hot] process vdd temp
    dict set tables hot [alsize::fit::tables $folder $process $vdd $temp]
    dict set fits hot [alsize::fit::read $folder $process $vdd $temp]
    set corners {}
    set corner_fits {}
    foreach corner [dict get $spec window] {
        lassign $corner process vdd temp passives
        lappend corners [alsize::fit::tables $folder $process $vdd $temp]
        lappend corner_fits [alsize::fit::read $folder $process $vdd $temp $passives]
    }
    dict set tables window $corners
    dict set fits window $corner_fits
    return [list $tables $fits]
}

proc alsize::size::main {root arguments} {
    if {[llength $arguments] < 1 || [string index [lindex $arguments 0] 0] eq "-"} {
        return -code error "usage: alsize size SPEC \[-out NETLIST\] \[-tables DIR\]"
    }
    set spec_path [lindex $arguments 0]
    set options [dict create out [file join $root build vco_pair.spice] tables [file join $root build char]]
    foreach {name value} [lrange $arguments 1 end] {
        if {$name ni {-out -tables} || $value eq ""} {
            return -code error "unknown option or missing value: $name $value"
        }
        dict set options [string range $name 1 end] $value
    }
    set limits [file join $root signoff vco_pair.limits.toml]
    set spec [alsize::spec::read $spec_path $limits]
    alsize::kit::root [dict get $spec kit]
    check_templates $root $spec
    lassign [load $spec [dict get $options tables]] tables fits
    set design [design $spec $tables $fits $limits]

    set netlist [file normalize [dict get $options out]]
    set build [file dirname $netlist]
    set command "alsize size $spec_path -out [dict get $options out]"
    write_netlists $root $design $netlist [file join $build netlist] $command
    write_sizes [file join $build sizes.tcl] $design $command
    set prediction [write_predictions [file join $build predictions.tcl] $design $command]

    puts "netlist: $netlist"
    puts "sizes: [file join $build sizes.tcl]"
    puts "predictions: [file join $build predictions.tcl]"
    dict for {key value} $prediction {
        puts "$key = $value"
    }
    foreach row [dict get $design window] {
        puts [format "window at %s: f0 %.3f MHz with the wiring, tail %.4f uA, eta %.4f, C %.2f fF" \
            [join [dict get $row corner] _] [dict get $row f_mhz] [expr {[dict get $row tail] * 1e6}] [dict get $row eta] [dict get $row c_ff]]
    }
    foreach row [dict get $design floors] {
        puts [format "floors at %s: vbp needs %.3f V, floor %.3f V; pass gate needs %.3f V, floor %.3f V; vbp device %.3f V above VDSAT" \
            [join [dict get $row condition] _] [dict get $row vbp_needed] [dict get $row vbp_floor] \
            [dict get $row pg_needed] [dict get $row pg_floor] [dict get $row load_room]]
    }
    set matching [dict get $design matching]
    if {[dict get $matching yield] < [dict get $matching target_yield]} {
        puts [format "predicted miss: psr_mc, %.0f%% of typical samples meet %g dB against %.0f%%; delta has %.1f mV against the %.1f mV that the yield needs, and the matched pairs would need %.0f um2 instead of %.0f um2" \
            [expr {[dict get $matching yield] * 100}] [dict get $matching psr_db] [expr {[dict get $matching target_yield] * 100}] \
            [expr {[dict get $matching sigma] * 1e3}] [expr {[dict get $matching target] * 1e3}] \
            [dict get $matching needed_um2] [dict get $matching matched_um2]]
    }
}
