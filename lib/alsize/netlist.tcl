package provide alsize::netlist 0.1
package require alsize::deck

# The hand-written cell templates of cells/ (CELL.spice.in) with their
# @device@ fields filled from a dict of sizes
namespace eval alsize::netlist {
    # sized by alsize size
    variable cells {vco_delay_cell vco_control vco_replica_bias}
    # hand-written with their sizes (CELL.spice)
    variable fixed {vco_buffer}
    # the hierarchy above them, templates without sizes, the top last
    variable hierarchy {vco_core vco_pair}
}

proc alsize::netlist::template {root cell} {
    return [alsize::deck::read_text [file join $root cells $cell.spice.in]]
}

# A hand-written cell as it stands; it must hold no @device@ field
proc alsize::netlist::hand_written {root cell} {
    set path [file join $root cells $cell.spice]
    set text [alsize::deck::read_text $path]
    if {[regexp {@[^@\s]+@} $text field]} {
        return -code error "cells/$cell.spice is hand-written but holds the field $field"
    }
    if {![regexp -line "^\\.subckt\\s+$cell\\s" $text]} {
        return -code error "cells/$cell.spice does not define the subcircuit $cell"
    }
    return $text
}

# The instance parameters of one size: {w l nf} for a transistor, {l} for a resistor
proc alsize::netlist::parameters {size} {
    if {[catch {dict size $size}]} {
        return -code error "'$size' is not a size"
    }
    set keys [lsort [dict keys $size]]
    if {$keys eq {l nf w}} {
        dict with size {
            if {![string is integer -strict $nf] || $nf < 1} {
                return -code error "nf '$nf' is not a whole number of fingers"
            }
            return "w=[number $w] l=[number $l] nf=$nf"
        }
    }
    if {$keys eq {l}} {
        return "l=[number [dict get $size l]]"
    }
    return -code error "size '$size' is neither {w l nf} nor {l}"
}

proc alsize::netlist::number {value} {
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "'$value' is not a positive size"
    }
    return [format %.6g $value]
}

# Each @device@ of TEMPLATE takes its parameters from SIZES; a field without a
# size, or a size without a field, is an error
proc alsize::netlist::fill {cell template sizes} {
    set fields [lsort -unique [regexp -all -inline {@[^@\s]+@} $template]]
    set names [lmap field $fields {string trim $field @}]
    foreach name $names {
        if {![dict exists $sizes $name]} {
            return -code error "$cell: the template's device $name has no size"
        }
    }
    foreach name [dict keys $sizes] {
        if {$name ni $names} {
            return -code error "$cell: $name is sized but not in the template"
        }
    }
    set map {}
    foreach name $names {
        if {[catch {parameters [dict get $sizes $name]} text]} {
            return -code error "$cell: $name: $text"
        }
        lappend map @$name@ $text
    }
    return [string map $map $template]
}
