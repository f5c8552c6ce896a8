source [file join [file dirname [file normalize [info script]]] ring.tcl]

namespace eval res_tc {
    variable devices {xhigh_po high_po}
    variable width 0.35                ;# um, both devices
    variable length 50                 ;# um
    variable cold -40
    variable hot 85
    variable tolerance 0.01            ;# ngspice against the card's formula
}

# CARDS AT TT

# Both cards are read from models_resistors.spice at tt, where rs is 2000 ohm
# (res_xhigh_po) and 325 ohm (res_high_po), sw_polycd = 0, sw_poly_head_res = 1
# and the mismatch terms are off. The voltage and substrate
# terms of the res_xhigh_po body are left out, because with 0.37 V across it and
# r1 on the substrate's potential they move it by less than 1e-5.
proc res_tc::xhigh_po_card {w l rs} {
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
proc res_tc::high_po_card {w l rs} {
    set weff [expr {$w - 0.001 - 0.0672 * max(0.69 - $w, 0)}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    set body [expr {$rs * ($l + 0.247) / $weff}]
    return [dict create tnom 30 parts [list \
        [dict create ohm $head tc1 0.0 tc2 0.0] \
        [dict create ohm $body tc1 0.514e-3 tc2 0.122e-5]]]
}

proc res_tc::card {device} {
    variable width
    variable length
    switch -- $device {
        xhigh_po {return [xhigh_po_card $width $length 2000]}
        high_po {return [high_po_card $width $length 325]}
    }
    return -code error "unknown device $device"
}

# FORMULA

proc res_tc::scale {ohm tc1 tc2 step} {
    return [expr {$ohm * (1 + $tc1 * $step + $tc2 * $step * $step)}]
}

# R(tnom) is the value ngspice gives at tnom, shared between head and body as
# the card's values are, so that only the temperature dependence is compared.
proc res_tc::formula {parts at_tnom step} {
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

# CHECKS

proc res_tc::figure_names {{only ""}} {
    variable devices
    if {$only eq ""} {
        set only $devices
    }
    set names {}
    foreach device $only {
        foreach end {tnom cold hot} {
            lappend names ${device}_${end}_ohm
        }
    }
    return $names
}

proc res_tc::agree {ngspice formula} {
    variable tolerance
    return [ring::agree $ngspice $formula $tolerance]
}

proc res_tc::gap {first second} {
    return [expr {100.0 * abs($second - $first) / min($first, $second)}]
}

# Rows {temp ngspice formula} at the cold and hot ends
proc res_tc::compare {figures device {source ngspice}} {
    variable cold
    variable hot
    foreach name [figure_names $device] {
        set value [dict get $figures $name]
        if {$value <= 0} {
            return -code error "$source: $name is $value, not a measured resistance"
        }
    }
    set card [card $device]
    set at_tnom [dict get $figures ${device}_tnom_ohm]
    set rows {}
    foreach {end temp} [list cold $cold hot $hot] {
        set formula [formula [dict get $card parts] $at_tnom [expr {$temp - [dict get $card tnom]}]]
        lappend rows [dict create temp $temp ngspice [dict get $figures ${device}_${end}_ohm] formula $formula]
    }
    return $rows
}

proc res_tc::check {figures device {source ngspice}} {
    variable tolerance
    set rows [compare $figures $device $source]
    set misses {}
    foreach row $rows {
        set ngspice [dict get $row ngspice]
        set formula [dict get $row formula]
        if {![agree $ngspice $formula]} {
            lappend misses "[dict get $row temp] C: [format %.1f $ngspice] ohm against [format %.1f $formula] ohm, [format %.2f [gap $ngspice $formula]]% apart"
        }
    }
    if {[llength $misses] > 0} {
        return -code error "$source: $device differs from the card's formula by more than [expr {round($tolerance * 100)}]% at [join $misses {; at }]"
    }
    return $rows
}

# RUN

proc res_tc::simulate {root dir} {
    variable cold
    variable hot
    alsize::run::require ngspice
    set values [list MODELS [alsize::kit::models] COLD $cold HOT $hot \
        XHIGH_PO_TNOM [dict get [card xhigh_po] tnom] HIGH_PO_TNOM [dict get [card high_po] tnom]]
    set deck [ring::fill [ring::read_text [file join $root tests cases res_tc.spice]] $values]
    set job [ring::prepare $dir res_tc.spice $deck]
    set code [lindex [alsize::run::pool [list $job] 1] 0]
    return [ring::collect $dir $code [figure_names] res_tc]
}

proc res_tc::report {figures} {
    variable devices
    variable tolerance
    foreach name [figure_names] {
        lappend lines "$name = [dict get $figures $name]"
    }
    lappend lines ""
    lappend lines "| device | temp (C) | ngspice (ohm) | formula (ohm) | apart (%) | within [expr {round($tolerance * 100)}]% |"
    lappend lines "|---|---|---|---|---|---|"
    foreach device $devices {
        foreach row [compare $figures $device] {
            set ngspice [dict get $row ngspice]
            set formula [dict get $row formula]
            set within [expr {[agree $ngspice $formula] ? "yes" : "no"}]
            lappend lines "| $device | [dict get $row temp] | [format %.1f $ngspice] | [format %.1f $formula] | [format %.2f [gap $ngspice $formula]] | $within |"
        }
    }
    return [join $lines \n]\n
}

proc res_tc::main {root} {
    if {[catch {report [simulate $root [file join $root build res_tc]]} text]} {
        puts stderr $text
        return 1
    }
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set header "# Poly resistors against their cards' temperature formula\n\nGenerated by benches/res_tc.tcl (`make res-tc`) on $date with [ring::ngspice_version]. Do not edit.\n\nThe deck tests/cases/res_tc.spice forces 1 uA into a res_xhigh_po and a res_high_po, both 0.35 by 50 um, at tt, and reads their resistance at each card's tnom and at -40 and 85 C. The formula scales ngspice's value at tnom with the head's and the body's own tc1 and tc2 from the model card. The res_xhigh_po case of tests/res_tc.test stays in as a listed miss.\n\n"
    ring::write_text [file join $root reports res_tc.md] $header$text
    puts -nonewline $header$text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [res_tc::main $root]
}
