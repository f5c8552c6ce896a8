package provide alsize::figures 0.1
package require alsize::deck

namespace eval alsize::figures {
    variable vcos {a b}
    variable int_points 5
    variable prop_points 2
    variable point_pattern {^(vint|vprop|fint_[a-z]+|fprop_[a-z]+)_[0-9]+(_mhz)?$}
}

# NAMES

proc alsize::figures::names {} {
    variable vcos
    variable int_points
    variable prop_points
    set names {vprop_mid}
    for {set k 1} {$k <= $int_points} {incr k} {
        lappend names vint_$k
    }
    for {set k 1} {$k <= $prop_points} {incr k} {
        lappend names vprop_$k
    }
    foreach vco $vcos {
        for {set k 1} {$k <= $int_points} {incr k} {
            lappend names fint_${vco}_${k}_mhz
        }
        for {set k 1} {$k <= $prop_points} {incr k} {
            lappend names fprop_${vco}_${k}_mhz
        }
    }
    return $names
}

# LOG

# Lines of the form "name = number" for the tuning names and for anything that
# looks like a further tuning point, so that tune can refuse extra points.
# Other lines, such as meas results, are passed over.
proc alsize::figures::read_log {path} {
    variable point_pattern
    set text [alsize::deck::read_text $path]
    set errors [alsize::deck::error_lines $text]
    if {[llength $errors] > 0} {
        return -code error "$path: ngspice error: [join $errors {; }]"
    }
    set wanted [names]
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $wanted && ![regexp $point_pattern $name]} {
            continue
        }
        if {[dict exists $values $name]} {
            return -code error "$path: $name is printed twice"
        }
        if {![number $value]} {
            return -code error "$path: $name has the unreadable value '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# Decimal numbers only, so nan, inf and values that overflow a double fail
proc alsize::figures::number {value} {
    if {![alsize::deck::is_number $value]} {
        return 0
    }
    set magnitude [expr {abs([scan $value %g])}]
    return [expr {$magnitude <= 1.7976931348623157e308}]
}

# Values go through scan, because expr reads a leading zero as octal
proc alsize::figures::decimals {values} {
    return [lmap value $values {scan $value %g}]
}

# CHECKS

# The points as decimal numbers, checked for a line through the end points
proc alsize::figures::points {volts freqs least} {
    if {[llength $volts] != [llength $freqs]} {
        return -code error "[llength $volts] voltages and [llength $freqs] frequencies"
    }
    if {[llength $volts] < $least} {
        return -code error "[llength $volts] points, fewer than $least"
    }
    foreach value [concat $volts $freqs] {
        if {![number $value]} {
            return -code error "'$value' is not a number"
        }
    }
    set volts [decimals $volts]
    set freqs [decimals $freqs]
    if {[lindex $volts 0] == [lindex $volts end]} {
        return -code error "the end voltages are both [lindex $volts 0] V"
    }
    if {[lindex $freqs 0] == [lindex $freqs end]} {
        return -code error "the end frequencies are both [lindex $freqs 0] MHz, so the span is zero"
    }
    return [list $volts $freqs]
}

proc alsize::figures::check_increasing {volts} {
    foreach low [lrange $volts 0 end-1] high [lrange $volts 1 end] {
        if {!($high > $low)} {
            return -code error "the voltages $volts are not strictly increasing"
        }
    }
}

# FIGURES

# Largest distance of a point from the line through the two end points, in
# percent of the end-point span. Magnitudes are used, so a falling line gives
# the same figure as its mirror image.
proc alsize::figures::nonlinearity {volts freqs} {
    lassign [points $volts $freqs 3] volts freqs
    check_increasing $volts
    set v1 [lindex $volts 0]
    set f1 [lindex $freqs 0]
    set slope [gain $volts $freqs]
    set span [expr {abs([lindex $freqs end] - $f1)}]
    set largest 0.0
    foreach volt $volts freq $freqs {
        set line [expr {$f1 + $slope * ($volt - $v1)}]
        set largest [expr {max($largest, abs($freq - $line))}]
    }
    return [expr {100.0 * $largest / $span}]
}

# Slope between the end points, signed
proc alsize::figures::gain {volts freqs} {
    lassign [points $volts $freqs 2] volts freqs
    set rise [expr {[lindex $freqs end] - [lindex $freqs 0]}]
    set run [expr {[lindex $volts end] - [lindex $volts 0]}]
    return [expr {$rise / $run}]
}

# V_prop gain over V_int gain, both as magnitudes
proc alsize::figures::gain_ratio {kprop kint} {
    foreach value [list $kprop $kint] {
        if {![number $value]} {
            return -code error "gain '$value' is not a number"
        }
    }
    lassign [decimals [list $kprop $kint]] kprop kint
    if {$kint == 0 || $kprop == 0} {
        return -code error "a gain of zero gives no ratio (kprop $kprop, kint $kint)"
    }
    return [expr {abs($kprop) / abs($kint)}]
}

# TUNING FIGURES

proc alsize::figures::tune {values} {
    variable vcos
    variable int_points
    variable prop_points
    variable point_pattern

    # Names and values
    set wanted [names]
    foreach name $wanted {
        if {![dict exists $values $name]} {
            return -code error "$name is missing"
        }
        if {![number [dict get $values $name]]} {
            return -code error "$name has the unreadable value '[dict get $values $name]'"
        }
    }
    foreach name [dict keys $values] {
        if {$name ni $wanted && [regexp $point_pattern $name]} {
            return -code error "$name is not one of the $int_points V_int and $prop_points V_prop points of VCOs [join $vcos { and }]"
        }
    }
    foreach name $wanted {
        if {[string match f* $name] && !([scan [dict get $values $name] %g] > 0)} {
            return -code error "$name is [dict get $values $name], not a positive frequency"
        }
    }

    # Control points
    set int_volts {}
    for {set k 1} {$k <= $int_points} {incr k} {
        lappend int_volts [scan [dict get $values vint_$k] %g]
    }
    set prop_volts {}
    for {set k 1} {$k <= $prop_points} {incr k} {
        lappend prop_volts [scan [dict get $values vprop_$k] %g]
    }
    if {[catch {check_increasing $int_volts} message]} {
        return -code error "V_int: $message"
    }
    if {[lindex $prop_volts 0] == [lindex $prop_volts end]} {
        return -code error "vprop_1 and vprop_$prop_points are both [lindex $prop_volts 0] V"
    }

    # Figures of each VCO
    set figures [dict create]
    foreach vco $vcos {
        set int_freqs {}
        for {set k 1} {$k <= $int_points} {incr k} {
            lappend int_freqs [dict get $values fint_${vco}_${k}_mhz]
        }
        set prop_freqs {}
        for {set k 1} {$k <= $prop_points} {incr k} {
            lappend prop_freqs [dict get $values fprop_${vco}_${k}_mhz]
        }
        if {[catch {
            set kint [gain $int_volts $int_freqs]
            set nonlin [nonlinearity $int_volts $int_freqs]
        } message]} {
            return -code error "VCO $vco, V_int points: $message"
        }
        if {[catch {gain $prop_volts $prop_freqs} kprop]} {
            return -code error "VCO $vco, V_prop points: $kprop"
        }
        dict set figures nonlin_${vco}_pct $nonlin
        dict set figures kint_${vco}_mhz_per_v $kint
        dict set figures kprop_${vco}_mhz_per_v $kprop
        dict set figures kratio_${vco} [gain_ratio $kprop $kint]
    }
    return $figures
}
