package provide alsize::res 0.1

# The kit's poly resistor cards and their temperature coefficients
namespace eval alsize::res {}

# CARDS AT TT

# Both cards are read from models_resistors.spice at tt, where rs is 2000 ohm
# (res_xhigh_po) and 325 ohm (res_high_po), sw_polycd = 0, sw_poly_head_res = 1
# and the mismatch terms are off. The voltage and substrate
# terms of the res_xhigh_po body are left out, because with 0.37 V across it and
# r1 on the substrate's potential they move it by less than 1e-5.
proc alsize::res::xhigh_po_card {w l rs} {
    set leff [expr {$l - 0.0592}]
    set width [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0)}]
    set heads [expr {2 * 188.2 / ($width + 1.41)}]
    set body [expr {$rs * $leff / $width}]
    return [dict create tnom 25 parts [list \
        [dict create ohm $heads tc1 -4.3e-4 tc2 -1.3e-5] \
        [dict create ohm $body tc1 [expr {-1.47e-3 - 5e-7 * $rs}] tc2 2.7e-6]]]
}

# rhead_model has no coefficient, only rbody_model carries
# tc1sky130_fd_pr__res_generic_pobody and tc2sky130_fd_pr__res_generic_pobody.
proc alsize::res::high_po_card {w l rs} {
    set weff [expr {$w - 0.001 - 0.0672 * max(0.69 - $w, 0)}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    set body [expr {$rs * ($l + 0.247) / $weff}]
    return [dict create tnom 30 parts [list \
        [dict create ohm $head tc1 0.0 tc2 0.0] \
        [dict create ohm $body tc1 0.514e-3 tc2 0.122e-5]]]
}

# FORMULA

proc alsize::res::scale {ohm tc1 tc2 step} {
    return [expr {$ohm * (1 + $tc1 * $step + $tc2 * $step * $step)}]
}

# R(tnom) is the value ngspice gives at tnom, shared between head and body as
# the card's values are, so that only the temperature dependence is compared.
proc alsize::res::formula {parts at_tnom step} {
    set total 0.0
    set scaled 0.0
    foreach part $parts {
        set ohm [dict get $part ohm]
        set total [expr {$total + $ohm}]
        set scaled [expr {$scaled + [scale $ohm [dict get $part tc1] [dict get $part tc2] $step]}]
    }
    if {$total <= 0 || $at_tnom <= 0} {
        return -code error "the formula needs positive resistances (got $total and $at_tnom ohm)"
    }
    return [expr {$at_tnom * $scaled / $total}]
}
