package provide alsize::spec 0.1
package require alsize::kit

# The designer's targets of spec/pair.tcl, read in a safe interpreter and
# checked against the bounds that alsize size enforces.
namespace eval alsize::spec {
    variable keys {
        kit condition cold hot lengths width_grid
        window window_margin stages swing wire_ff controls
        budget hot_scale
        pair tail diode load cap
        reference pass copy pass_diode pass_margin converter_resistor
        fixed divider bias_resistor
        psr_yield area
    }
    variable branches {ring replica converters amplifiers buffer}
    variable fixed_cells {vco_control vco_replica_bias}
    variable resistors {res_high_po_0p35 res_xhigh_po_0p35}
}

# READ

proc alsize::spec::read {path limits} {
    variable keys
    if {![file readable $path]} {
        return -code error "spec $path not found"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} message]} {
            return -code error "spec $path does not read as Tcl: $message"
        }
        set spec [dict create path $path limits $limits]
        foreach name [$interp eval {info vars}] {
            if {$name in {tcl_version tcl_patchLevel tcl_platform tcl_interactive errorInfo errorCode auto_path env}} {
                continue
            }
            if {$name ni $keys} {
                return -code error "spec $path: unknown key $name"
            }
            if {[$interp eval [list array exists $name]]} {
                dict set spec $name [$interp eval [list array get $name]]
            } else {
                dict set spec $name [$interp eval [list set $name]]
            }
        }
    } finally {
        interp delete $interp
    }
    foreach name $keys {
        if {![dict exists $spec $name]} {
            return -code error "spec $path: no value for $name"
        }
    }
    return [check $spec]
}

# CHECKS

proc alsize::spec::fail {spec message} {
    return -code error "spec [dict get $spec path]: $message"
}

proc alsize::spec::number {spec name value low high} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail $spec "$name '$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        fail $spec "$name $value is outside $low to $high"
    }
    return $value
}

proc alsize::spec::whole {spec name value low high} {
    if {![string is integer -strict $value]} {
        fail $spec "$name '$value' is not a whole number"
    }
    return [number $spec $name $value $low $high]
}

proc alsize::spec::condition {spec name value} {
    if {[llength $value] != 3} {
        fail $spec "$name '$value' is not process, VDD and temperature"
    }
    lassign $value process vdd temp
    if {[catch {alsize::kit::check_process $process} message]} {
        fail $spec "$name: $message"
    }
    number $spec "$name VDD" $vdd 0.5 2.0
    if {abs($vdd * 100 - round($vdd * 100)) > 1e-6} {
        fail $spec "$name VDD $vdd is not on the 10 mV grid of the tables"
    }
    number $spec "$name temperature" $temp -55 150
    return [list $process [format %.2f $vdd] $temp]
}

proc alsize::spec::length {spec name value} {
    if {[string is double -strict $value]} {
        foreach allowed [dict get $spec lengths] {
            if {[string is double -strict $allowed] && abs($value - $allowed) < 1e-9} {
                return $value
            }
        }
    }
    fail $spec "$name L = $value um is not one of the lengths allowed ([dict get $spec lengths])"
}

# A dict of KEYS, each checked by the command prefix in CHECKS
proc alsize::spec::record {spec name value checks} {
    if {[catch {dict size $value}]} {
        fail $spec "$name '$value' is not a list of keys and values"
    }
    foreach key [dict keys $value] {
        if {![dict exists $checks $key]} {
            fail $spec "$name has the unknown key $key"
        }
    }
    dict for {key check} $checks {
        if {![dict exists $value $key]} {
            fail $spec "$name has no $key"
        }
        {*}$check $spec "$name $key" [dict get $value $key]
    }
    return $value
}

proc alsize::spec::even {spec name value} {
    whole $spec $name $value 2 64
    if {$value % 2 != 0} {
        fail $spec "$name $value must be even: the pair is drawn in A B B A order"
    }
}

proc alsize::spec::device_size {spec name value} {
    record $spec $name $value {w width l length nf whole_fingers}
}

proc alsize::spec::check {spec} {
    variable branches
    variable fixed_cells
    variable resistors

    # KIT AND TABLES
    if {[dict get $spec kit] ne $alsize::kit::kit} {
        fail $spec "unknown kit [dict get $spec kit]: only $alsize::kit::kit is supported"
    }
    dict set spec condition [condition $spec condition [dict get $spec condition]]
    set colds {}
    foreach item [dict get $spec cold] {
        lappend colds [condition $spec cold $item]
    }
    if {[llength $colds] == 0} {
        fail $spec "cold names no condition"
    }
    dict set spec cold $colds
    dict set spec hot [condition $spec hot [dict get $spec hot]]
    set previous 0
    foreach value [dict get $spec lengths] {
        if {[catch {alsize::kit::check_length $value} message]} {
            fail $spec "lengths: $message"
        }
        number $spec "lengths" $value 0.35 20
        if {$value <= $previous} {
            fail $spec "lengths must rise: $value after $previous"
        }
        set previous $value
    }
    number $spec width_grid [dict get $spec width_grid] 0.005 2
    if {abs([dict get $spec width_grid] * 200 - round([dict get $spec width_grid] * 200)) > 1e-6} {
        fail $spec "width_grid [dict get $spec width_grid] is not on the 5 nm grid"
    }

    # RING
    set corners {}
    foreach item [dict get $spec window] {
        if {[llength $item] != 4} {
            fail $spec "window '$item' is not process, VDD, temperature and passives"
        }
        set passives [lindex $item 3]
        if {$passives ni {nom low high}} {
            fail $spec "window passives '$passives' must be nom, low or high"
        }
        lappend corners [list {*}[condition $spec window [lrange $item 0 2]] $passives]
    }
    if {[llength $corners] < 2} {
        fail $spec "window names [llength $corners] corners, not the two or more that bound f0"
    }
    dict set spec window $corners
    number $spec window_margin [dict get $spec window_margin] 0 0.3
    whole $spec stages [dict get $spec stages] 2 8
    number $spec swing [dict get $spec swing] 0.1 0.5
    number $spec wire_ff [dict get $spec wire_ff] 0 200
    set controls [dict get $spec controls]
    if {[llength $controls] != 3} {
        fail $spec "controls '$controls' is not the lowest, middle and highest control input"
    }
    set vdd [lindex [dict get $spec condition] 1]
    foreach value $controls {
        number $spec controls $value 0 $vdd
    }
    lassign $controls low middle high
    if {!($low < $middle && $middle < $high)} {
        fail $spec "controls must rise from the lowest to the highest: $controls"
    }

    # BUDGET
    set budget [dict get $spec budget]
    set checks {}
    foreach branch $branches {
        dict set checks $branch [list positive]
    }
    record $spec budget $budget $checks
    number $spec hot_scale [dict get $spec hot_scale] 1 3

    # DELAY CELL
    record $spec pair [dict get $spec pair] {l length nf even gm_id {gm_id}}
    record $spec tail [dict get $spec tail] {l length nf even gm_id {gm_id}}
    record $spec diode [dict get $spec diode] {l length nf {whole_fingers} share {share}}
    record $spec load [dict get $spec load] {l length nf even margin {margin}}
    record $spec cap [dict get $spec cap] {w {width} l length nf {whole_fingers}}

    # CONVERTER
    number $spec reference [dict get $spec reference] 0.5 0.95
    if {[dict get $spec reference] * $vdd <= $high} {
        fail $spec "reference [dict get $spec reference] VDD lies at or below the highest control input $high V"
    }
    record $spec pass [dict get $spec pass] {l length nf {whole_fingers} gm_id {gm_id}}
    number $spec copy [dict get $spec copy] 0.05 1
    number $spec pass_diode [dict get $spec pass_diode] 0.05 1
    number $spec pass_margin [dict get $spec pass_margin] 0 0.3
    record $spec converter_resistor [dict get $spec converter_resistor] {device resistor segments {whole_fingers}}

    # FIXED DEVICES
    set fixed [dict get $spec fixed]
    foreach cell [dict keys $fixed] {
        if {$cell ni $fixed_cells} {
            fail $spec "fixed names the unknown cell $cell"
        }
    }
    foreach cell $fixed_cells {
        if {![dict exists $fixed $cell]} {
            fail $spec "fixed has no devices of $cell"
        }
        if {[catch {dict size [dict get $fixed $cell]}]} {
            fail $spec "fixed($cell) is not a list of devices and sizes"
        }
        dict for {device size} [dict get $fixed $cell] {
            device_size $spec "fixed($cell) $device" $size
        }
    }
    record $spec divider [dict get $spec divider] {device resistor l positive count {divider_count}}
    record $spec bias_resistor [dict get $spec bias_resistor] {device resistor l positive segments {whole_fingers}}

    # MATCHING AND AREA
    number $spec psr_yield [dict get $spec psr_yield] 0.5 0.999
    record $spec area [dict get $spec area] {block positive middle positive packing positive}
    return $spec
}

# The field checks that record calls, each with SPEC NAME VALUE
proc alsize::spec::positive {spec name value} {
    number $spec $name $value 1e-9 1e9
}

proc alsize::spec::width {spec name value} {
    number $spec $name $value 0.42 100
}

proc alsize::spec::gm_id {spec name value} {
    number $spec $name $value 2 35
}

proc alsize::spec::margin {spec name value} {
    number $spec $name $value 0 0.3
}

proc alsize::spec::share {spec name value} {
    number $spec $name $value 0.001 0.5
}

proc alsize::spec::whole_fingers {spec name value} {
    whole $spec $name $value 1 64
}

proc alsize::spec::divider_count {spec name value} {
    whole $spec $name $value 3 64
}

proc alsize::spec::resistor {spec name value} {
    variable resistors
    if {$value ni $resistors} {
        fail $spec "$name $value is not one of $resistors"
    }
}

# The f0 row's bounds, read from the locked limits
proc alsize::spec::frequency_window {spec} {
    set path [dict get $spec limits]
    return [list [alsize::kit::limit $path f0_a min] [alsize::kit::limit $path f0_a max]]
}
