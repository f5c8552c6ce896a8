package provide alsize::aggregate 0.1

namespace eval alsize::aggregate {}

proc alsize::aggregate::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc alsize::aggregate::check_limits {limits} {
    if {![dict exists $limits min] && ![dict exists $limits max]} {
        return -code error "the row has neither min nor max"
    }
    foreach key {min max} {
        if {[dict exists $limits $key] && ![is_number [dict get $limits $key]]} {
            return -code error "limit $key '[dict get $limits $key]' is not a number"
        }
    }
    if {[dict exists $limits min] && [dict exists $limits max]
            && [dict get $limits min] > [dict get $limits max]} {
        return -code error "limit min [dict get $limits min] lies above max [dict get $limits max]"
    }
}

# Distance of VALUE inside its limits, negative outside
proc alsize::aggregate::margin {value limits} {
    set margins {}
    if {[dict exists $limits min]} {
        lappend margins [expr {$value - [dict get $limits min]}]
    }
    if {[dict exists $limits max]} {
        lappend margins [expr {[dict get $limits max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc alsize::aggregate::outside {value limits} {
    check_limits $limits
    if {![is_number $value]} {
        return -code error "'$value' is not a number"
    }
    return [expr {[margin $value $limits] < 0}]
}

# The worst value of one figure over the points of VALUES (point -> value) and
# its point, as {value point}. Every point of POINTS, when given, must hold a value.
proc alsize::aggregate::worst {values limits {points {}}} {
    check_limits $limits
    foreach point $points {
        if {![dict exists $values $point]} {
            return -code error "no value at $point"
        }
    }
    if {[dict size $values] == 0} {
        return -code error "no values"
    }

    # The worst value has the least margin: the greatest under a lone max, the
    # least under a lone min, and in a window the farthest outside or else the
    # nearest a limit. The first point in order wins a tie.
    set worst_value ""
    set worst_point ""
    set worst_margin ""
    dict for {point value} $values {
        if {$value eq ""} {
            return -code error "no value at $point"
        }
        if {![is_number $value]} {
            return -code error "the value at $point is '$value', not a number"
        }
        set margin [margin $value $limits]
        if {$worst_margin eq "" || $margin < $worst_margin} {
            set worst_value $value
            set worst_point $point
            set worst_margin $margin
        }
    }
    return [list $worst_value $worst_point]
}

# Points of VALUES whose value misses the limits, in order
proc alsize::aggregate::misses {values limits} {
    set found {}
    dict for {point value} $values {
        if {[outside $value $limits]} {
            lappend found $point
        }
    }
    return $found
}
