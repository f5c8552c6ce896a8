source [file join [file dirname [info script]] common.tcl]
package require alsize::figures
package require alsize::kit
set scratch [file join $root build tests supply_start]
file delete -force $scratch
file mkdir $scratch
set limits [file join $root signoff vco_pair.limits.toml]

proc supply_case {name} {
    global cases limits
    set psr_min [alsize::kit::limit $limits psr min]
    return [alsize::figures::supply [alsize::figures::supply_log [file join $cases $name]] $psr_min]
}

proc supply_with {changes} {
    global cases limits
    set values [alsize::figures::supply_log [file join $cases supply_known.out]]
    foreach {name value} $changes {
        dict set values $name $value
    }
    return [alsize::figures::supply $values [alsize::kit::limit $limits psr min]]
}

proc start_case {name} {
    global cases limits
    return [alsize::figures::start [alsize::figures::start_log [file join $cases $name]] [alsize::figures::start_limit $limits]]
}

proc start_with {name changes} {
    global cases limits
    set values [alsize::figures::start_log [file join $cases $name]]
    foreach {key value} $changes {
        dict set values $key $value
    }
    return [alsize::figures::start $values [alsize::figures::start_limit $limits]]
}

proc rounded {figures names} {
    return [lmap name $names {format %.6f [dict get $figures $name]}]
}

# Runs a post script on ARGS and returns {exit-code output}
proc post {script args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches $script] {*}$args 2>@1} output options]
    set code 0
    if {$status != 0} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : 1}]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# PSR OF A KNOWN PAIR

# Kvco: VCO a falls from 10 to 8 MHz and VCO b from 10.5 to 7.5 MHz between
# V_int = 0.45005 and 0.55005 V, so -20 and -30 MHz/V, 25 MHz/V in the mean.
# f_a - f_b is 100 kHz at 0.9 V and 150 kHz at 1.1 V, so delta is 50 kHz.
# At half the time step f_a moves by 700 Hz and f_b by 200 Hz, so the
# resolution is 700 Hz. psr = 20 log10(0.2 / (50 kHz / 25 MHz/V)) = 40 dB.
test supply-known {a known delta and Kvco give the psr worked out above} -body {
    set figures [supply_case supply_known.out]
    concat [rounded $figures {psr_db delta_hz resolution_hz kvco_a_mhz_per_v kvco_b_mhz_per_v}] \
        [dict get $figures psr_pass] [dict get $figures psr_limited]
} -result {40.000000 50000.000000 700.000000 -20.000000 -30.000000 1 0}

# Identical VCOs, the deck's lines of the nominal tt run: Kvco -13.311 MHz/V
# for both (9.9195 MHz at 0.45058 V, 8.5893 MHz at 0.55051 V), 8.8382 MHz at
# 0.9 V and 9.6290 MHz at 1.1 V for both, so delta is 0. The 1.1 V point moves
# by 370.9 Hz at half the time step, so psr reads
# 20 log10(0.2 / (370.9 Hz / 13.311 MHz/V)) = 77.1 dB, resolution-limited.
test supply-identical {two identical VCOs give a resolution-limited figure of 60 dB or more} -body {
    set figures [supply_case supply_identical.out]
    list [format %.1f [dict get $figures psr_db]] [expr {[dict get $figures psr_db] >= 60}] \
        [dict get $figures psr_limited] [dict get $figures delta_hz] [format %.1f [dict get $figures resolution_hz]] \
        [format %.3f [dict get $figures kvco_a_mhz_per_v]]
} -result {77.1 1 1 0.0 370.9 -13.311}

# RESOLUTION

# The resolution is the larger change at half the time step, with either VCO
# the larger. A delta below it is floored to it.
test supply-resolution-a {VCO a's larger change sets the resolution} -body {
    dict get [supply_with {fsup_a_half_hz 9.6009e6 fsup_b_half_hz 9.4497e6}] resolution_hz
} -result 900.0

test supply-resolution-b {VCO b's larger change sets the resolution} -body {
    dict get [supply_with {fsup_a_half_hz 9.6003e6 fsup_b_half_hz 9.4509e6}] resolution_hz
} -result 900.0

# f_a - f_b at 1.1 V is 100.4 kHz, so delta is 400 Hz, below the 700 Hz
# resolution. psr = 20 log10(0.2 / (700 Hz / 25 MHz/V)) = 77.077 dB.
test supply-floored {a delta below the resolution is floored to it and marked} -body {
    set figures [supply_with {fsup_a_high_hz 9.5504e6 fsup_a_half_hz 9.5511e6}]
    concat [rounded $figures {psr_db delta_hz resolution_hz}] [dict get $figures psr_limited]
} -result {77.077439 400.000000 700.000000 1}

test supply-negative-delta {a negative delta gives the psr of its magnitude} -body {
    rounded [supply_with {fsup_a_high_hz 9.5e6 fsup_a_half_hz 9.5007e6}] {psr_db delta_hz}
} -result {40.000000 -50000.000000}

# LIMIT OF THE PSR ROW

# delta at 36 dB is 0.2 V x 25 MHz/V / 10^(36/20) = 79.245 kHz. 79.3 kHz gives
# 35.994 dB and 79.2 kHz gives 36.005 dB.
test supply-limit {one pair just past the psr row's min and one just inside it} -body {
    set psr_min [alsize::kit::limit $limits psr min]
    set past [supply_case supply_past.out]
    set inside [supply_case supply_inside.out]
    list $psr_min [format %.3f [dict get $past psr_db]] [dict get $past psr_pass] \
        [format %.3f [dict get $inside psr_db]] [dict get $inside psr_pass]
} -result {36 35.994 0 36.005 1}

# KVCO SIGN

# VCO a rises from 8 to 10 MHz and VCO b from 7.5 to 10.5 MHz, the mirror of
# supply_known.out, so the psr and the magnitudes are unchanged.
test supply-kvco-sign {Kvco of either sign gives the same magnitude and psr} -body {
    set figures [supply_with {fint_a_1_hz 8e6 fint_a_2_hz 10e6 fint_b_1_hz 7.5e6 fint_b_2_hz 10.5e6}]
    rounded $figures {psr_db kvco_a_mhz_per_v kvco_b_mhz_per_v}
} -result {40.000000 20.000000 30.000000}

test supply-kvco-mixed {Kvco of opposite signs in the two VCOs adds magnitudes} -body {
    rounded [supply_with {fint_a_1_hz 8e6 fint_a_2_hz 10e6}] {psr_db kvco_a_mhz_per_v kvco_b_mhz_per_v}
} -result {40.000000 20.000000 -30.000000}

# FAILURES

test supply-kvco-zero {a zero Kvco fails} -body {
    supply_with {fint_b_2_hz 1.05e7}
} -returnCodes error -result {VCO b: Kvco is zero (10500000.0 Hz at both V_int points)}

test supply-vint-equal {equal V_int points fail} -body {
    supply_with {vint_a_2 0.4500500000}
} -returnCodes error -result {VCO a: both V_int points are at 0.45005 V}

test supply-stopped {a stopped VCO fails} -body {
    supply_case supply_stopped.out
} -returnCodes error -result {fint_b_2_hz is 0, so a VCO stopped}

test supply-stopped-supply {a VCO stopped at a supply point fails} -body {
    supply_with {fsup_a_low_hz 0.0}
} -returnCodes error -result {fsup_a_low_hz is 0.0, so a VCO stopped}

test supply-no-resolution {a zero delta at zero resolution fails} -body {
    supply_with {fsup_a_high_hz 9.55e6 fsup_a_half_hz 9.55e6 fsup_b_half_hz 9.45e6}
} -returnCodes error -result {delta and resolution are both zero, so psr has no value}

test supply-supply-order {supply points that do not rise fail} -body {
    supply_with {vdd_high 0.9}
} -returnCodes error -result {the supply points 0.9 and 0.9 V are not rising}

test supply-missing {a log without fint_b_2_hz fails} -body {
    supply_case supply_missing.out
} -returnCodes error -result {fint_b_2_hz is missing}

test supply-garbled {a garbled frequency fails} -body {
    supply_case supply_garbled.out
} -returnCodes error -match glob -result {*supply_garbled.out: fsup_b_high_hz has the unreadable value '9.45x0e+06'}

test supply-twice {a value printed twice fails} -body {
    supply_case supply_twice.out
} -returnCodes error -match glob -result {*supply_twice.out: fsup_b_low_hz is printed twice}

test supply-extra {a third V_int point fails} -body {
    supply_with {vint_a_3 0.5}
} -returnCodes error -result {vint_a_3 is not one of the supply bench's values}

test supply-nan {a nan value fails} -body {
    supply_with {fsup_a_half_hz nan}
} -returnCodes error -result {fsup_a_half_hz has the unreadable value 'nan'}

test supply-limit-garbled {a psr limit that is not a number fails} -body {
    alsize::figures::supply [alsize::figures::supply_log [file join $cases supply_known.out]] 3x6
} -returnCodes error -result {psr limit '3x6' is not a number}

# START-UP OF A SETTLING PAIR

# VDD reaches 90% at 0.9 us. VCO a rises at 0.6 us on the ramp, then at 1.0,
# 1.3, 1.5, 1.6051 and 1.71 us, then every 100 ns up to 2.81 us, falling 50 ns
# after each rise. The last 8 periods are 100 ns. The period from 1.5 us is
# 105.1 ns (5.1% long) and the one from 1.6051 us is 104.9 ns (4.9% long), so
# the start edge is 1.6051 us and t_start = 1.6051 - 0.9 = 0.7051 us.
# VCO b starts high and falls first, at 0.95 us, then every 125 ns, and rises
# 87.5 ns after each fall, so it is high for 37.5 of 125 ns (30%). Its first
# rise after 0.9 us is at 1.0375 us, so t_start = 0.1375 us.
test start-settles {edges that settle after long periods give the start times and duties above} -body {
    rounded [start_case start_settles.out] {t_start_a_us t_start_b_us duty_a_pct duty_b_pct}
} -result {0.705100 0.137500 50.000000 30.000000}

# The same 30% waveform of VCO b without its first fall starts low and rises
# first, and reads the same duty and start time.
test start-rise-first {a 30% waveform that rises first reads 30%} -body {
    set values [alsize::figures::start_log [file join $cases start_settles.out]]
    for {set k 1} {$k <= 14} {incr k} {
        dict set values edge_fall_b_$k [dict get $values edge_fall_b_[expr {$k + 1}]]
    }
    set values [dict remove $values edge_fall_b_15]
    dict set values falls_b 14
    rounded [alsize::figures::start $values [alsize::figures::start_limit $limits]] {t_start_b_us duty_b_pct}
} -result {0.137500 30.000000}

test start-settled-before {a VCO settled before VDD reaches 90% starts at its next rise} -body {
    rounded [start_with start_settles.out {t_vdd90 1.0e-6}] {t_start_a_us t_start_b_us}
} -result {0.605100 0.037500}

# START-UP THAT NEVER SETTLES

# VCO a rises 8 times, fewer than 12, and ends high. VCO b rises 14 times with
# every period 6% longer than the one before, so its last 8 periods span
# 1.06^7 = 1.5 times and no edge is followed by periods within 5%; it ends low.
# Both read t_stop - t_vdd90 = 5 - 0.9 = 4.1 us, past the 2 us rows.
test start-never {edges that never settle give the time past the limit and the end level} -body {
    set figures [start_case start_never.out]
    concat [rounded $figures {t_start_a_us t_start_b_us duty_a_pct duty_b_pct}] \
        [expr {[dict get $figures t_start_a_us] > [alsize::kit::limit $limits startup_a max]}]
} -result {4.100000 4.100000 100.000000 0.000000 1}

test start-no-edges {a VCO without edges reads the level it sits at} -body {
    set values [alsize::figures::start_log [file join $cases start_never.out]]
    foreach name [dict keys $values] {
        if {[string match edge_*_a_* $name]} {
            set values [dict remove $values $name]
        }
    }
    dict set values rises_a 0
    dict set values falls_a 0
    dict set values end_high_a 0
    rounded [alsize::figures::start $values [alsize::figures::start_limit $limits]] {t_start_a_us duty_a_pct}
} -result {4.100000 0.000000}

test start-short-run {a run that stops 1.9 us after VDD reaches 90% fails} -body {
    start_with start_never.out {t_stop 2.8e-6}
} -returnCodes error -result {t_stop - t_vdd90 is 1.9 us, not past the start-up limit of 2 us}

test start-long-enough-run {a run that stops 2.1 us after VDD reaches 90% reads 2.1 us for a VCO that never starts} -body {
    rounded [start_with start_never.out {t_stop 3.0e-6}] {t_start_a_us t_start_b_us}
} -result {2.100000 2.100000}

# START-UP LIMIT

proc limits_file {name first second} {
    global scratch
    set path [file join $scratch $name]
    alsize::deck::write_text $path "\[\[spec\]\]\nname = \"startup_a\"\nmax = $first\n\n\[\[spec\]\]\nname = \"startup_b\"\nmax = $second\n"
    return $path
}

test start-limit-a {the larger max is taken when it is startup_a's} -body {
    alsize::figures::start_limit [limits_file a.toml 3 2]
} -result 3

test start-limit-b {the larger max is taken when it is startup_b's} -body {
    alsize::figures::start_limit [limits_file b.toml 2 3]
} -result 3

# EDGE CHECKS

test start-missing {a log without edge_rise_a_5 fails} -body {
    start_case start_missing.out
} -returnCodes error -result {edge_rise_a_5 is missing}

test start-garbled {a garbled edge fails} -body {
    start_case start_garbled.out
} -returnCodes error -match glob -result {*start_garbled.out: edge_fall_b_3 has the unreadable value '1.2x0e-06'}

test start-extra-edge {an edge past the printed count fails} -body {
    start_with start_settles.out {edge_rise_a_18 2.91e-6}
} -returnCodes error -result {edge_rise_a_18 is past the 17 edges of rises_a or falls_a}

test start-order {an edge earlier than the one before fails} -body {
    start_with start_settles.out {edge_rise_a_7 1.7e-6}
} -returnCodes error -result {edge_rise_a_7 at 1.7e-6 s does not follow edge_rise_a_6}

test start-alternation {two rises without a fall between them fail} -body {
    start_with start_settles.out {edge_fall_a_10 2.21e-6 edge_fall_a_11 2.315e-6}
} -returnCodes error -match glob -result {VCO a: two rise edges at * s without the other between them}

test start-count {a count that is not a whole number fails} -body {
    start_with start_settles.out {rises_a 16.5}
} -returnCodes error -result {rises_a is 16.5, not a count}

test start-end-level {an end level that disagrees with the last edge fails} -body {
    start_with start_settles.out {end_high_a 1}
} -returnCodes error -result {VCO a: the last edge is a fall but end_high is 1}

test start-ngspice-error {a log with an ngspice error line fails although every value is there} -setup {
    set log [file join $scratch error.out]
    alsize::deck::write_text $log "Error: no such vector edge\n[alsize::deck::read_text [file join $cases start_settles.out]]"
} -body {
    alsize::figures::start_log $log
} -returnCodes error -match glob -result {*error.out: ngspice error: Error: no such vector edge}

test start-absent {a log that is not there fails} -body {
    start_case start_absent.out
} -returnCodes error -match glob -result {*start_absent.out not found}

# POST SCRIPTS

test supply-post-pass {the supply post script prints every figure of a good log} -body {
    post supply_post.tcl [file join $cases supply_known.out]
} -result {0 {psr_db = 40
psr_pass = 1
psr_limited = 0
delta_hz = 50000
resolution_hz = 700
kvco_a_mhz_per_v = -20
kvco_b_mhz_per_v = -30}}

test supply-post-garbled {the supply post script refuses a garbled log} -body {
    lassign [post supply_post.tcl [file join $cases supply_garbled.out]] code output
    list $code [regexp {^Error: .*fsup_b_high_hz has the unreadable value '9.45x0e\+06'$} $output]
} -result {1 1}

test start-post-pass {the start post script prints every figure of a good log} -body {
    post start_post.tcl [file join $cases start_settles.out]
} -result {0 {t_start_a_us = 0.7051
t_start_b_us = 0.1375
duty_a_pct = 50
duty_b_pct = 30}}

test start-post-missing {the start post script refuses a log with an edge missing} -body {
    post start_post.tcl [file join $cases start_missing.out]
} -result {1 {Error: edge_rise_a_5 is missing}}

test start-post-signoff-dir {the start post script reads run.log in SIGNOFF_DIR} -setup {
    set run [file join $scratch run]
    file mkdir $run
    file copy -force [file join $cases start_never.out] [file join $run run.log]
    set env(SIGNOFF_DIR) $run
} -body {
    post start_post.tcl
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 {t_start_a_us = 4.1
t_start_b_us = 4.1
duty_a_pct = 100
duty_b_pct = 0}}

test supply-post-no-log {the supply post script refuses to run without SIGNOFF_DIR or a log} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    post supply_post.tcl
} -result {1 {Error: no log given and SIGNOFF_DIR is not set}}

cleanupTests
