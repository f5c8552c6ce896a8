source [file join [file dirname [info script]] common.tcl]
source [file join $root benches res_tc.tcl]

proc case_figures {name} {
    global cases
    return [ring::parse [ring::read_text [file join $cases $name]] [res_tc::figure_names]]
}

# The deck runs once for both device cases.
proc measured {} {
    global root measured_figures
    if {![info exists measured_figures]} {
        set measured_figures [res_tc::simulate $root [file join $root build res_tc_test]]
    }
    return $measured_figures
}

# Figures of the stored log with one figure set to FACTOR times the formula's value
proc moved {device end factor} {
    set figures [case_figures res_tc_good.out]
    set row [lindex [res_tc::compare $figures $device] [expr {$end eq "cold" ? 0 : 1}]]
    dict set figures ${device}_${end}_ohm [expr {$factor * [dict get $row formula]}]
    return $figures
}

# NGSPICE AGAINST THE CARD

test res_tc-high-po {ngspice's res_high_po at -40 and 85 C agrees with the card's formula within 1%} -body {
    llength [res_tc::check [measured] high_po]
} -result 2

test res_tc-xhigh-po {ngspice's res_xhigh_po at -40 and 85 C agrees with the card's formula within 1%} -body {
    llength [res_tc::check [measured] xhigh_po]
} -result 2

# FORMULA

# 1 + (-2.47e-3)(-65) + 2.7e-6 (-65)^2 = 1 + 0.16055 + 0.0114075 = 1.1719575
test res_tc-scale-cold {100 kohm with tc1 = -2.47e-3 and tc2 = 2.7e-6 is 117195.75 ohm at -40 C from tnom 25} -body {
    format %.2f [res_tc::scale 100000 -2.47e-3 2.7e-6 -65]
} -result 117195.75

# 1 + (-2.47e-3)(60) + 2.7e-6 (60)^2 = 1 - 0.1482 + 0.00972 = 0.86152
test res_tc-scale-hot {the same resistor is 86152.00 ohm at 85 C} -body {
    format %.2f [res_tc::scale 100000 -2.47e-3 2.7e-6 60]
} -result 86152.00

# head 100 ohm: 1 + (-4.3e-4)(-65) - 1.3e-5 (-65)^2 = 0.973025
# body 900 ohm: 1.1719575 as above
# 2000 ohm * (100 * 0.973025 + 900 * 1.1719575) / 1000 = 2000 * 1.15206425 = 2304.1285
test res_tc-formula-split {head and body are scaled with their own coefficients} -body {
    set parts [list {ohm 100 tc1 -4.3e-4 tc2 -1.3e-5} {ohm 900 tc1 -2.47e-3 tc2 2.7e-6}]
    format %.2f [res_tc::formula $parts 2000 -65]
} -result 2304.13

test res_tc-formula-tnom {the formula gives ngspice's own value back at tnom} -body {
    set parts [list {ohm 100 tc1 -4.3e-4 tc2 -1.3e-5} {ohm 900 tc1 -2.47e-3 tc2 2.7e-6}]
    res_tc::formula $parts 2000 0
} -result 2000.0

test res_tc-formula-zero {a zero resistance at tnom fails} -body {
    res_tc::formula {{ohm 100 tc1 0 tc2 0}} 0 -65
} -returnCodes error -match glob -result {*needs positive resistances*}

# CARDS

# width 0.35 - 0.056 - 0.0672 * 0.34 = 0.271152 um, body 2000 * 49.9408 / 0.271152,
# heads 2 * 188.2 / (0.271152 + 1.41), body tc1 -1.47e-3 - 5e-7 * 2000
test res_tc-card-xhigh-po {res_xhigh_po 0.35 x 50 at tt is 223.894 ohm of heads and 368360.18 ohm of body} -body {
    set card [res_tc::card xhigh_po]
    lassign [dict get $card parts] heads body
    list [dict get $card tnom] [format %.3f [dict get $heads ohm]] [format %.2f [dict get $body ohm]] \
        [format %.2e [dict get $body tc1]]
} -result {25 223.894 368360.18 -2.47e-03}

# weff 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152 um, head 345.8312 / (0.326152 + 0.1558),
# body 325 * 50.247 / 0.326152
test res_tc-card-high-po {res_high_po 0.35 x 50 at tt is 717.564 ohm of head and 50069.52 ohm of body} -body {
    set card [res_tc::card high_po]
    lassign [dict get $card parts] head body
    list [dict get $card tnom] [format %.3f [dict get $head ohm]] [format %.2f [dict get $body ohm]] \
        [dict get $head tc1] [dict get $body tc1]
} -result {30 717.564 50069.52 0.0 0.514e-3}

test res_tc-card-unknown {a device without a card fails} -body {
    res_tc::card res_generic_po
} -returnCodes error -match glob -result {unknown device res_generic_po}

# TOLERANCE

test res_tc-agree-edges {1.01% apart is past the 1% tolerance and 0.99% apart is within it, in both orders} -body {
    lmap {ngspice formula} {101.01 100 100 101.01 100.99 100 100 100.99} {
        res_tc::agree $ngspice $formula
    }
} -result {0 0 1 1}

test res_tc-check-past-above {ngspice 1.01% above the formula at 85 C fails} -body {
    res_tc::check [moved high_po hot 1.0101] high_po
} -returnCodes error -match glob -result {*high_po differs from the card's formula by more than 1% at 85 C*}

test res_tc-check-past-below {ngspice 1.01% below the formula at -40 C fails} -body {
    res_tc::check [moved high_po cold [expr {1 / 1.0101}]] high_po
} -returnCodes error -match glob -result {*high_po differs from the card's formula by more than 1% at -40 C*}

test res_tc-check-within-above {ngspice 0.99% above the formula at 85 C passes} -body {
    llength [res_tc::check [moved high_po hot 1.0099] high_po]
} -result 2

test res_tc-check-within-below {ngspice 0.99% below the formula at -40 C passes} -body {
    llength [res_tc::check [moved high_po cold [expr {1 / 1.0099}]] high_po]
} -result 2

# STORED LOGS

test res_tc-log-good {every figure of the stored log is read and res_high_po passes} -body {
    set figures [case_figures res_tc_good.out]
    list [dict size $figures] [llength [res_tc::check $figures high_po]]
} -result {6 2}

test res_tc-log-xhigh-po {the stored log's res_xhigh_po fails at both ends} -body {
    res_tc::check [case_figures res_tc_good.out] xhigh_po stored
} -returnCodes error -match glob -result {stored: xhigh_po differs*at -40 C: 368577.0 ohm against 431919.1 ohm, 17.19% apart; at 85 C: 368566.8 ohm against 317556.4 ohm, 16.06% apart}

test res_tc-log-missing {a log without high_po_hot_ohm fails} -body {
    case_figures res_tc_missing.out
} -returnCodes error -match glob -result {*figure high_po_hot_ohm is missing*}

test res_tc-log-garbled {a complex value printed for xhigh_po_cold_ohm fails} -body {
    case_figures res_tc_garbled.out
} -returnCodes error -match glob -result {*xhigh_po_cold_ohm has the unreadable value*}

test res_tc-log-zero {a zero resistance at tnom fails} -body {
    set figures [case_figures res_tc_good.out]
    dict set figures high_po_tnom_ohm 0.0
    res_tc::check $figures high_po
} -returnCodes error -match glob -result {*high_po_tnom_ohm is 0.0, not a measured resistance*}

test res_tc-log-negative {a negative resistance at 85 C fails} -body {
    set figures [case_figures res_tc_good.out]
    dict set figures xhigh_po_hot_ohm -3.6856679612e+05
    res_tc::check $figures xhigh_po
} -returnCodes error -match glob -result {*xhigh_po_hot_ohm is -3.6856679612e+05, not a measured resistance*}

# DECK

test res_tc-deck {the deck is filled completely and sets each card's tnom, -40 and 85 C} -body {
    set values {MODELS models COLD -40 HOT 85 XHIGH_PO_TNOM 25 HIGH_PO_TNOM 30}
    set deck [ring::fill [ring::read_text [file join $cases res_tc.spice]] $values]
    list [string match "\* res_tc:*" $deck] [regexp -line {^\.lib models tt$} $deck] \
        [regexp -all -line {^\.control$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -all -inline -line {^option temp=(\S+)$} $deck]
} -result {1 1 1 1 {{option temp=25} 25 {option temp=30} 30 {option temp=-40} -40 {option temp=85} 85}}

test res_tc-no-ngspice {a run without ngspice on PATH fails} -setup {
    set saved $env(PATH)
    set env(PATH) [file join [temporaryDirectory] empty]
    array unset ::auto_execs
} -body {
    res_tc::simulate $root [file join [temporaryDirectory] res_tc_no_ngspice]
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {ngspice not found on PATH}

cleanupTests
