package provide alsize::ring 0.1
package require alsize::table
package require alsize::deck

# The ring model of alsize size, td = eta C Vsw / I, and the ring deck that
# fits eta and proves the model (benches/ring.spice)
namespace eval alsize::ring {
    variable figures {
        f_mhz swing_v idd_ring_ua vbp_v a0
        f8_first_mhz f8_second_mhz window_rise steps_per_period
    }
    variable positive {f_mhz swing_v idd_ring_ua a0}
    variable window_tolerance 2e-4     ;# two successive 8-period frequencies
    variable min_steps 150             ;# time steps per period
}

# CHECKS OF A RING RUN

# Two figures agree when they differ by at most TOLERANCE of the smaller
proc alsize::ring::agree {first second tolerance} {
    set low [expr {min($first, $second)}]
    if {$low <= 0} {
        return 0
    }
    return [expr {abs($second - $first) <= $tolerance * $low}]
}

proc alsize::ring::window_open {first second} {
    variable window_tolerance
    return [agree $first $second $window_tolerance]
}

proc alsize::ring::check_positive {figures source {names ""}} {
    variable positive
    if {$names eq ""} {
        set names $positive
    }
    dict for {name value} $figures {
        if {$name in $names && $value <= 0} {
            return -code error "$source: $name is $value, not a measured figure"
        }
    }
}

proc alsize::ring::check_ring {figures {source log}} {
    variable min_steps
    variable window_tolerance
    check_positive $figures $source
    set first [dict get $figures f8_first_mhz]
    set second [dict get $figures f8_second_mhz]
    if {![window_open $first $second]} {
        return -code error "$source: the window opened on 8-period frequencies $first and $second MHz, which differ by more than [expr {$window_tolerance * 100}]%"
    }
    if {[dict get $figures steps_per_period] < $min_steps} {
        return -code error "$source: [dict get $figures steps_per_period] time steps per period, fewer than $min_steps"
    }
    set rise [dict get $figures window_rise]
    if {$rise != round($rise) || $rise < 1} {
        return -code error "$source: window_rise $rise is not a period count"
    }
    return $figures
}

# MODEL

# Capacitance in F of one output node of a stage in the ring, from the tables.
# SIZES holds xm1 (the next stage's input device), xd1, xb1 and xc1 as
# {w l nf}; CURRENT is the whole tail current in A. The gates of the next
# stage's input device and of the diode are taken at their bias for half the
# tail current, the capacitor's gate at the output level VDD (1 - swing / 2).
# Drain junctions are not in the tables and are left out: eta takes them in.
# Returns a dict of the parts in fF and their sum as total.
proc alsize::ring::node_cap {nfet pfet sizes vdd swing current {wire_ff 0}} {
    set half [expr {$current / 2.0}]
    set level [expr {$vdd * (1 - $swing / 2.0)}]

    dict with sizes xm1 {
        set vgs [alsize::table::solve $nfet id_w $l [expr {$half / $w}]]
        set next [expr {$w * ([alsize::table::value $nfet cgg_w $l $vgs] + [alsize::table::value $nfet cov_w $l $vgs])}]
        set input_drain [expr {$w * [alsize::table::value $nfet cov_w $l $vgs] / 2}]
    }
    dict with sizes xd1 {
        set vsg [expr {$vdd - $level}]
        set diode [expr {$w * ([alsize::table::value $pfet cgg_w $l $vsg] + [alsize::table::value $pfet cov_w $l $vsg] / 2)}]
    }
    dict with sizes xb1 {
        set load [expr {$w * [alsize::table::value $pfet cov_w $l $vsg] / 2}]
    }
    dict with sizes xc1 {
        set capacitor [expr {$w * ([alsize::table::value $nfet cgg_w $l $level] + [alsize::table::value $nfet cov_w $l $level])}]
    }
    set parts [dict create \
        next_gate_ff [expr {$next * 1e15}] \
        input_drain_ff [expr {$input_drain * 1e15}] \
        diode_ff [expr {$diode * 1e15}] \
        load_ff [expr {$load * 1e15}] \
        capacitor_ff [expr {$capacitor * 1e15}] \
        wire_ff [expr {double($wire_ff)}]]
    set total 0.0
    foreach value [dict values $parts] {
        set total [expr {$total + $value}]
    }
    dict set parts total_ff $total
    return $parts
}

# eta = td I / (C Vsw), td = 1 / (2 N f)
proc alsize::ring::eta {f_hz stages current c_farad vsw} {
    foreach {name value} [list f $f_hz current $current C $c_farad Vsw $vsw] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "eta needs a positive $name, not '$value'"
        }
    }
    set td [expr {1.0 / (2.0 * $stages * $f_hz)}]
    return [expr {$td * $current / ($c_farad * $vsw)}]
}

# f = I / (2 N eta C Vsw)
proc alsize::ring::frequency {eta stages current c_farad vsw} {
    foreach {name value} [list eta $eta current $current C $c_farad Vsw $vsw] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "the ring model needs a positive $name, not '$value'"
        }
    }
    return [expr {$current / (2.0 * $stages * $eta * $c_farad * $vsw)}]
}

# DECK

# ring_bias.spice: the half tail current and a diode-connected tail half
proc alsize::ring::bias_text {tail_size half_current source} {
    dict with tail_size {
        set device "w=[format %g $w] l=[format %g $l] nf=$nf"
    }
    return [join [list \
        "* ring_bias: tail reference of the ring benches" \
        "* Generated by $source. Do not edit." \
        ".param ring_ihalf=[format %.6g $half_current]" \
        ".subckt ring_tail d s" \
        "xd d d s s sky130_fd_pr__nfet_01v8_lvt $device" \
        ".ends ring_tail" ""] \n]
}

# A standalone deck of benches/ring.spice: models, the cell's netlist, the
# condition and the tail reference at BIAS in place of the built one
proc alsize::ring::deck {template models process vdd temp netlist bias} {
    set text [string map [list {$ROOT/build/netlist/ring_bias.spice} $bias] $template]
    if {[string first {$ROOT} $text] >= 0} {
        return -code error "the ring deck names another \$ROOT file"
    }
    set lines [split $text \n]
    set header [list ".lib \"$models\" $process" ".include \"$netlist\"" ".temp $temp" ".param vdd=$vdd"]
    return [join [linsert $lines 1 {*}$header] \n]
}
