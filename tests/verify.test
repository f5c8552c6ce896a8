source [file join [file dirname [info script]] common.tcl]
package require alsize::verify
package require alsize::netlist
package require alsize::fit
set scratch [file join $root build tests verify]
file delete -force $scratch
file mkdir $scratch

# Runs bin/alsize with FOLDER in front of PATH
proc alsize_with_path {folder args} {
    global env
    set saved $env(PATH)
    set env(PATH) "$folder:$saved"
    try {
        return [alsize {*}$args]
    } finally {
        set env(PATH) $saved
    }
}

# A stand-in for ngspice in its own folder; BODY is a sh script run in the run folder
proc fake_ngspice {name body} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set path [file join $folder ngspice]
    set handle [open $path w]
    puts $handle "#!/bin/sh\n$body"
    close $handle
    file attributes $path -permissions 0755
    return $folder
}

# The fit ring's cell and its tail reference, as alsize size would leave them
set netlist [file join $scratch netlist]
alsize::deck::write_text [file join $netlist vco_delay_cell.spice] [alsize::netlist::fill vco_delay_cell \
    [alsize::netlist::template $root vco_delay_cell] $alsize::fit::reference]
alsize::deck::write_text [file join $netlist ring_bias.spice] \
    [alsize::ring::bias_text [dict get $alsize::fit::reference xt1] 0.7e-6 "verify.test"]
set report [file join $scratch proof.md]

proc prove {fake} {
    global cases netlist report
    file delete $report
    lassign [alsize_with_path $fake verify -predictions [file join $cases verify_predictions.tcl] \
        -report $report -netlist $netlist] code output
    return [list $code $output [file exists $report] [regexp -line {^(f0|amp_gain): predicted} $output]]
}

# F0

test verify-f0-inside-high {12.49 MHz against 10 MHz predicted is within 25%} -body {
    set row [alsize::verify::compare_f0 10 12.49]
    list [dict get $row met] [dict get $row difference]
} -result {1 +24.9%}

test verify-f0-past-high {12.51 MHz against 10 MHz predicted is past 25%} -body {
    set row [alsize::verify::compare_f0 10 12.51]
    list [dict get $row met] [dict get $row difference]
} -result {0 +25.1%}

test verify-f0-inside-low {7.51 MHz against 10 MHz predicted is within 25%} -body {
    set row [alsize::verify::compare_f0 10 7.51]
    list [dict get $row met] [dict get $row difference]
} -result {1 -24.9%}

test verify-f0-past-low {7.49 MHz against 10 MHz predicted is past 25%} -body {
    set row [alsize::verify::compare_f0 10 7.49]
    list [dict get $row met] [dict get $row difference]
} -result {0 -25.1%}

test verify-f0-zero {a simulated f0 of zero fails} -body {
    alsize::verify::compare_f0 10 0
} -returnCodes error -result {f0 needs positive figures, not 10 and 0 MHz}

# GAIN

test verify-gain-inside-high {32.99 dB against 30 dB predicted is within 3 dB} -body {
    set row [alsize::verify::compare_gain 30 32.99]
    list [dict get $row met] [dict get $row difference]
} -result {1 {+2.99 dB}}

test verify-gain-past-high {33.01 dB against 30 dB predicted is past 3 dB} -body {
    set row [alsize::verify::compare_gain 30 33.01]
    list [dict get $row met] [dict get $row difference]
} -result {0 {+3.01 dB}}

test verify-gain-inside-low {27.01 dB against 30 dB predicted is within 3 dB} -body {
    set row [alsize::verify::compare_gain 30 27.01]
    list [dict get $row met] [dict get $row difference]
} -result {1 {-2.99 dB}}

test verify-gain-past-low {26.99 dB against 30 dB predicted is past 3 dB} -body {
    set row [alsize::verify::compare_gain 30 26.99]
    list [dict get $row met] [dict get $row difference]
} -result {0 {-3.01 dB}}

# PREDICTIONS

test verify-predictions-good {the committed predictions read} -body {
    set prediction [alsize::verify::read_predictions [file join $cases verify_predictions.tcl]]
    list [dict get $prediction condition] [dict get $prediction f0_schematic_mhz] [dict get $prediction amp_gain_db]
} -result {{tt 1.00 27} 9.1330 32.83}

test verify-predictions-missing {predictions that are not there fail and name alsize size} -body {
    alsize::verify::read_predictions [file join $cases verify_absent.tcl]
} -returnCodes error -match glob -result {predictions */verify_absent.tcl not found: run alsize size first}

test verify-predictions-garbled {predictions that are not Tcl fail} -body {
    alsize::verify::read_predictions [file join $cases verify_garbled.tcl]
} -returnCodes error -match glob -result {predictions */verify_garbled.tcl does not read: missing close-brace}

test verify-predictions-key {predictions without the amplifier's gain fail} -body {
    alsize::verify::read_predictions [file join $cases verify_no_gain.tcl]
} -returnCodes error -match glob -result {predictions */verify_no_gain.tcl have no amp_gain_db}

test verify-predictions-word {a tail current that is a word fails} -body {
    alsize::verify::read_predictions [file join $cases verify_word.tcl]
} -returnCodes error -match glob -result {predictions */verify_word.tcl: tail_ua 'about_one' is not a number}

# REPORT

# PATH holds no ngspice here, so the report names no version and runs nothing
test verify-report-miss {a missed row is marked no and listed} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch no_tools]
    try {
        lassign [alsize::verify::report [list [alsize::verify::compare_f0 10 12.51] [alsize::verify::compare_gain 30 32.99]] \
            "alsize verify" "runs"] text misses
    } finally {
        set env(PATH) $saved
    }
    list [regexp -line {^\| f0 \(MHz\) \| 10.000 \| 12.510 \| \+25.1% \| within 25% \| no \|$} $text] \
        [regexp -line {^\| amp_gain \(dB\) \| 30.000 \| 32.990 \| \+2.99 dB \| within 3 dB \| yes \|$} $text] $misses
} -result {1 1 {{f0: predicted 10.000 MHz, ngspice 12.510 MHz (+25.1%, bound within 25%)}}}

# FAILED RUNS (a stand-in ngspice, also the one that benches/bias.tcl amp-gain finds)

test verify-run-exit {an ngspice exit code fails the proof and claims no row} -body {
    lassign [prove [fake_ngspice exit_code {exit 1}]] code output written claimed
    list $code [string match "alsize verify: proof ring: ngspice exited with code 1*" $output] $written $claimed
} -result {1 1 0 0}

test verify-run-silent {an ngspice run that prints no figure fails the proof and claims no row} -body {
    lassign [prove [fake_ngspice silent {exit 0}]] code output written claimed
    list $code [string match "alsize verify: proof ring: figure f_mhz is missing*" $output] $written $claimed
} -result {1 1 0 0}

test verify-run-amp {a failed amplifier run fails the proof although the ring's run is good} -body {
    set good [file join $cases ring_good.out]
    lassign [prove [fake_ngspice ring_only "if \[ \"\$2\" = ring.spice \]; then cat '$good'; exit 0; fi\nexit 1"]] \
        code output written claimed
    list $code [string match "alsize verify: proof amplifier: *" $output] $written $claimed
} -result {1 1 0 0}

test verify-run-netlist {the amplifier's run reads its cells from -netlist, as the ring's does} -body {
    set log [file join $scratch includes.log]
    file delete $log
    prove [fake_ngspice includes "grep -h '^\\.include' \"\$2\" >> '$log'\nexit 1"]
    set built [file join $root build netlist]
    list [file exists $log] [lsearch -all -inline [split [alsize::deck::read_text $log] \n] "*$built*"]
} -result {1 {}}

cleanupTests
