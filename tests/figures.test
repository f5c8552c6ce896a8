source [file join [file dirname [info script]] common.tcl]
package require alsize::figures
package require alsize::kit
set scratch [file join $root build tests figures]
file delete -force $scratch
file mkdir $scratch

proc case_figures {name} {
    global cases
    return [alsize::figures::tune [alsize::figures::read_log [file join $cases $name]]]
}

proc case_values {name} {
    global cases
    return [alsize::figures::read_log [file join $cases $name]]
}

proc rounded {figures names} {
    return [lmap name $names {format %.9f [dict get $figures $name]}]
}

# Runs benches/tune_post.tcl and returns {exit-code output}
proc post {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches tune_post.tcl] {*}$args 2>@1} output options]
    set code 0
    if {$status != 0} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : 1}]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# STRAIGHT LINES

test figures-rising {a straight rising line has no nonlinearity and a positive gain} -body {
    set figures [case_figures figures_rising.out]
    list [expr {abs([dict get $figures nonlin_a_pct]) < 1e-9}] [expr {abs([dict get $figures nonlin_b_pct]) < 1e-9}] \
        {*}[rounded $figures {kint_a_mhz_per_v kprop_a_mhz_per_v kint_b_mhz_per_v kprop_b_mhz_per_v}]
} -result {1 1 20.000000000 6.000000000 10.000000000 4.000000000}

test figures-falling {a straight falling line has no nonlinearity and a negative gain} -body {
    set figures [case_figures figures_falling.out]
    list [expr {abs([dict get $figures nonlin_a_pct]) < 1e-9}] [expr {abs([dict get $figures nonlin_b_pct]) < 1e-9}] \
        {*}[rounded $figures {kint_a_mhz_per_v kprop_a_mhz_per_v kratio_a kint_b_mhz_per_v kprop_b_mhz_per_v kratio_b}]
} -result {1 1 -20.000000000 -6.000000000 0.300000000 -40.000000000 -10.000000000 0.250000000}

# BOWED LINES

# V_int is 0.45, 0.475, 0.5, 0.525 and 0.55 V.
# VCO a: 10.0, 9.62, 9.1, 8.53 and 8.0 MHz. The end-point line falls at
# 20 MHz/V and passes 9.5, 9.0 and 8.5 MHz at the inner points, which lie
# 0.12, 0.10 and 0.03 MHz from it. The span is 2 MHz, so 0.12 / 2 = 6%.
# VCO b: 12.0, 11.02, 9.95, 8.9 and 8.0 MHz. The line falls at 40 MHz/V and
# passes 11, 10 and 9 MHz, so the distances are +0.02, -0.05 and -0.10 MHz.
# The span is 4 MHz, so 0.10 / 4 = 2.5%. The largest distance is at the first
# inner point for a and at the last for b, and it lies below the line for b.
test figures-bowed {a bowed set gives its largest distance from the end-point line} -body {
    set figures [case_figures figures_bowed.out]
    list [expr {abs([dict get $figures nonlin_a_pct] - 6.0) < 1e-6}] \
        [expr {abs([dict get $figures nonlin_b_pct] - 2.5) < 1e-6}] \
        {*}[rounded $figures {kint_a_mhz_per_v kint_b_mhz_per_v}]
} -result {1 1 -20.000000000 -40.000000000}

test figures-bowed-second-route {the line written through its end points gives the same figures} -body {
    set values [case_values figures_bowed.out]
    set volts [lmap k {1 2 3 4 5} {dict get $values vint_$k}]
    set results {}
    foreach vco {a b} {
        set freqs [lmap k {1 2 3 4 5} {dict get $values fint_${vco}_${k}_mhz}]
        lassign [list [lindex $volts 0] [lindex $volts end] [lindex $freqs 0] [lindex $freqs end]] v1 v5 f1 f5
        set distances [lmap v $volts f $freqs {expr {abs($f - ($f1 + ($f5 - $f1) * ($v - $v1) / ($v5 - $v1)))}}]
        set second [expr {100.0 * [tcl::mathfunc::max {*}$distances] / abs($f5 - $f1)}]
        lappend results [expr {abs([alsize::figures::nonlinearity $volts $freqs] - $second) < 1e-9}]
    }
    set results
} -result {1 1}

# LIMIT OF THE NONLINEARITY ROWS

# VCO a: 9.0202 MHz at 0.5 V lies 0.0202 MHz above the line from 10 to 8 MHz,
# 1.01% of the 2 MHz span. VCO b: 9.0396 MHz at 0.525 V lies 0.0396 MHz above
# the line from 12 to 8 MHz, 0.99% of the 4 MHz span.
test figures-limit {one set just past the 1% row and one just inside it} -body {
    set limits [file join $root signoff vco_pair.limits.toml]
    set limit_a [alsize::kit::limit $limits nonlinearity_a max]
    set limit_b [alsize::kit::limit $limits nonlinearity_b max]
    set figures [case_figures figures_limit.out]
    set nonlin_a [dict get $figures nonlin_a_pct]
    set nonlin_b [dict get $figures nonlin_b_pct]
    list $limit_a $limit_b [format %.6f $nonlin_a] [expr {$nonlin_a > $limit_a}] \
        [format %.6f $nonlin_b] [expr {$nonlin_b > $limit_b}]
} -result {1 1 1.010000 1 0.990000 0}

# GAIN RATIO

# VCO a: kint -20 and kprop -30 MHz/V, ratio 1.5. VCO b: kint -40 and kprop
# -10 MHz/V, ratio 0.25. A swapped division would give 0.667 and 4.
test figures-ratio {kratio is V_prop gain over V_int gain with either gain the larger} -body {
    rounded [case_figures figures_ratio.out] {kint_a_mhz_per_v kprop_a_mhz_per_v kratio_a kint_b_mhz_per_v kprop_b_mhz_per_v kratio_b}
} -result {-20.000000000 -30.000000000 1.500000000 -40.000000000 -10.000000000 0.250000000}

test figures-ratio-larger {a larger V_prop gain gives a ratio above 1} -body {
    alsize::figures::gain_ratio -30 -20
} -result 1.5

test figures-ratio-smaller {a larger V_int gain gives a ratio below 1} -body {
    alsize::figures::gain_ratio -10 -40
} -result 0.25

test figures-ratio-zero {a zero V_int gain fails} -body {
    alsize::figures::gain_ratio -10 0
} -returnCodes error -match glob -result {a gain of zero gives no ratio*}

# POINT CHECKS

proc falling_with {name value} {
    set values [case_values figures_falling.out]
    dict set values $name $value
    return [alsize::figures::tune $values]
}

test figures-increasing {a V_int list that is not strictly increasing fails} -body {
    falling_with vint_4 0.5
} -returnCodes error -match glob -result {V_int: the voltages * are not strictly increasing}

test figures-decreasing {a V_int list in falling order fails} -body {
    alsize::figures::nonlinearity {0.55 0.5 0.45} {8 9 10}
} -returnCodes error -match glob -result {*not strictly increasing}

test figures-zero-span {equal end frequencies fail} -body {
    falling_with fint_b_5_mhz 12.0
} -returnCodes error -match glob -result {VCO b, V_int points: the end frequencies are both 12.0 MHz, so the span is zero}

test figures-prop-equal {equal V_prop points fail} -body {
    falling_with vprop_2 0.45
} -returnCodes error -result {vprop_1 and vprop_2 are both 0.45 V}

test figures-prop-flat {equal frequencies at the V_prop points fail} -body {
    falling_with fprop_a_2_mhz 9.3
} -returnCodes error -match glob -result {VCO a, V_prop points: the end frequencies are both*}

test figures-zero-frequency {a zero frequency fails} -body {
    falling_with fint_a_3_mhz 0.0
} -returnCodes error -result {fint_a_3_mhz is 0.0, not a positive frequency}

test figures-negative-frequency {a negative frequency fails} -body {
    falling_with fprop_b_1_mhz -1.0e+01
} -returnCodes error -result {fprop_b_1_mhz is -1.0e+01, not a positive frequency}

test figures-overflow {a value beyond a double fails} -body {
    falling_with fint_b_2_mhz 1e999
} -returnCodes error -result {fint_b_2_mhz has the unreadable value '1e999'}

test figures-too-few {a dict without one V_int point fails} -body {
    alsize::figures::tune [dict remove [case_values figures_falling.out] vint_5]
} -returnCodes error -result {vint_5 is missing}

test figures-too-many {a sixth V_int point in the log fails} -body {
    case_figures figures_extra.out
} -returnCodes error -result {vint_6 is not one of the 5 V_int and 2 V_prop points of VCOs a and b}

test figures-octal {a value with a leading zero is read as decimal} -body {
    set values [case_values figures_falling.out]
    dict set values fint_a_1_mhz 010
    dict set values fint_a_2_mhz 009.5
    rounded [alsize::figures::tune $values] {kint_a_mhz_per_v nonlin_a_pct}
} -result {-20.000000000 0.000000000}

# LOG READING

test figures-missing {a log without fint_b_4_mhz fails} -body {
    case_figures figures_missing.out
} -returnCodes error -result {fint_b_4_mhz is missing}

test figures-garbled {a garbled frequency fails} -body {
    case_values figures_garbled.out
} -returnCodes error -match glob -result {*figures_garbled.out: fint_a_3_mhz has the unreadable value '9.1x2'}

test figures-nan {a nan frequency fails} -body {
    case_values figures_nan.out
} -returnCodes error -match glob -result {*figures_nan.out: fint_a_3_mhz has the unreadable value 'nan'}

test figures-twice {a name printed twice with the same value fails} -body {
    case_values figures_twice.out
} -returnCodes error -match glob -result {*figures_twice.out: fint_a_2_mhz is printed twice}

test figures-absent {a log that is not there fails} -body {
    case_values figures_absent.out
} -returnCodes error -match glob -result {*figures_absent.out not found}

test figures-ngspice-error {a log with an ngspice error line fails although every value is there} -setup {
    set log [file join $scratch error.log]
    alsize::deck::write_text $log "Error: no such vector fint_a_3\n[alsize::deck::read_text [file join $cases figures_falling.out]]"
} -body {
    alsize::figures::read_log $log
} -returnCodes error -match glob -result {*error.log: ngspice error: Error: no such vector fint_a_3}

test figures-other-lines {meas results and other lines are passed over} -body {
    lsort [dict keys [case_values figures_falling.out]]
} -result [lsort [alsize::figures::names]]

# POST SCRIPT

test figures-post-pass {the post script prints every figure of a good log} -body {
    post [file join $cases figures_bowed.out]
} -result {0 {nonlin_a_pct = 6
kint_a_mhz_per_v = -20
kprop_a_mhz_per_v = -6
kratio_a = 0.3
nonlin_b_pct = 2.5
kint_b_mhz_per_v = -40
kprop_b_mhz_per_v = -8
kratio_b = 0.2}}

test figures-post-garbled {the post script refuses a garbled log} -body {
    lassign [post [file join $cases figures_garbled.out]] code output
    list $code [regexp {^Error: .*fint_a_3_mhz has the unreadable value '9.1x2'$} $output]
} -result {1 1}

test figures-post-absent {the post script refuses a log that is not there} -body {
    lassign [post [file join $cases figures_absent.out]] code output
    list $code [string match {Error: *figures_absent.out not found} $output]
} -result {1 1}

test figures-post-signoff-dir {the post script reads run.log in SIGNOFF_DIR} -setup {
    set run [file join $scratch run]
    file mkdir $run
    file copy -force [file join $cases figures_ratio.out] [file join $run run.log]
    set env(SIGNOFF_DIR) $run
} -body {
    lassign [post] code output
    list $code [lsearch -inline [split $output \n] kratio_a*] [lsearch -inline [split $output \n] kratio_b*]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 {kratio_a = 1.5} {kratio_b = 0.25}}

test figures-post-signoff-empty {the post script refuses a SIGNOFF_DIR without run.log} -setup {
    set run [file join $scratch empty]
    file mkdir $run
    set env(SIGNOFF_DIR) $run
} -body {
    lassign [post] code output
    list $code [string match {Error: *empty/run.log not found} $output]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {1 1}

test figures-post-no-log {the post script refuses to run without SIGNOFF_DIR or a log} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    post
} -result {1 {Error: no log given and SIGNOFF_DIR is not set}}

cleanupTests
