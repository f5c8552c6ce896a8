source [file join [file dirname [info script]] common.tcl]
package require alsize::kit

test kit-length-1 {0.35 um is the shortest length accepted} -body {
    alsize::kit::check_length 0.35
} -result 0.35

test kit-length-2 {0.345 um is refused} -body {
    alsize::kit::check_length 0.345
} -returnCodes error -match glob -result {*below the minimum*}

test kit-length-3 {a length off the 5 nm grid is refused} -body {
    alsize::kit::check_length 0.3502
} -returnCodes error -match glob -result {*not on the 5 nm grid*}

test kit-length-4 {a length that is not a number is refused} -body {
    alsize::kit::check_length 1u
} -returnCodes error -match glob -result {*not a number*}

test kit-name-1 {a kit named nokit is refused} -body {
    alsize::kit::root nokit
} -returnCodes error -match glob -result {*unknown kit nokit*}

test kit-process-1 {an unknown process corner is refused} -body {
    alsize::kit::check_process xx
} -returnCodes error -match glob -result {*unknown corner xx*}

test kit-corners-1 {the locked limits give eight corners in order} -body {
    set corners [alsize::kit::corners [file join $root signoff vco_pair.limits.toml]]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners end] name] \
        [dict get [lindex $corners 1] res] [dict get [lindex $corners 0] res]
} -result {8 tt ss_cold_high high nom}

test kit-corners-2 {a corner without vdd fails with its line} -body {
    alsize::kit::corners [file join $cases corners_no_vdd.toml]
} -returnCodes error -match glob -result {*corners_no_vdd.toml:1: corner without vdd*}

test kit-corners-3 {an unreadable line inside a corner fails} -body {
    alsize::kit::corners [file join $cases corners_garbled.toml]
} -returnCodes error -match glob -result {*corners_garbled.toml:3: cannot read*}

test kit-corners-4 {a missing limits file fails} -body {
    alsize::kit::corners [file join $cases no_such_file.toml]
} -returnCodes error -match glob -result {*not found*}

test kit-corners-5 {a res other than low or high fails} -body {
    alsize::kit::corners [file join $cases corners_bad_res.toml]
} -returnCodes error -match glob -result {*res must be low or high*}

test kit-models-1 {a corner with low passives loads the low resistor and capacitor files} -body {
    set text [join [alsize::kit::model_lines ff low low] \n]
    list [regexp {parameters_res_low\.spice} $text] [regexp {parameters_cap_low\.spice} $text] \
        [regexp {res_low__cap_low\.spice} $text] [regexp {_nom\.spice|res_typical} $text] [regexp -line {^\.lib } $text]
} -result {1 1 1 0 0}

test kit-models-2 {a nominal corner keeps the section's own files} -body {
    set text [join [alsize::kit::model_lines tt] \n]
    list [regexp {parameters_res_nom\.spice} $text] [regexp {parameters_fet_tt\.spice} $text]
} -result {1 1}

test kit-models-3 {a passive corner other than nom, low or high fails} -body {
    alsize::kit::model_lines tt typ nom
} -returnCodes error -match glob -result {*res must be nom, low or high, not typ*}

test kit-models-4 {models of the kit named nokit are refused} -body {
    alsize::kit::model_lines tt nom nom nokit
} -returnCodes error -match glob -result {*unknown kit nokit*}

test kit-models-5 {a section that the library lacks fails} -body {
    alsize::kit::section_lines [alsize::kit::models] xx
} -returnCodes error -match glob -result {*has no section xx*}

cleanupTests
