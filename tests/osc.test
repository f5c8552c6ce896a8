source [file join [file dirname [info script]] common.tcl]
package require alsize::figures
set scratch [file join $root build tests osc]
file delete -force $scratch
file mkdir $scratch

proc osc_case {name} {
    global cases
    return [alsize::figures::osc [alsize::figures::osc_log [file join $cases $name]]]
}

proc osc_with {changes} {
    global cases
    set values [alsize::figures::osc_log [file join $cases osc_running.out]]
    foreach {name value} $changes {
        if {$value eq "-"} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    return [alsize::figures::osc $values]
}

# {running_TAG ... points_running} of a result, then the stopped tags
proc running {result} {
    set figures [dict get $result figures]
    return [list [lmap tag $alsize::figures::osc_points {dict get $figures running_$tag}] \
        [dict get $figures points_running] [dict keys [dict get $result stopped]]]
}

# The reasons that one point stops
proc reasons {result tag} {
    return [lindex [dict get $result stopped $tag] 1]
}

# {rings_swinging, then for each stopped point whether its ring swings}
proc swinging {result} {
    return [list [dict get $result figures rings_swinging] [lmap {tag stop} [dict get $result stopped] {lindex $stop 0}]]
}

proc log_with {name lines} {
    global cases scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [alsize::deck::read_text [file join $cases osc_running.out]]
    puts $handle [join $lines \n]
    close $handle
    return $path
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

# RUNS OF THE BENCH
# The deck's lines of samples 1, 17, 11 and 15 at ss_cold (signoff sim of
# 2026-12-21).

test osc-running {a sample whose four points run reads 4} -body {
    running [osc_case osc_running.out]
} -result {{1 1 1 1} 4 {}}

# Sample 17: at 0.9 V, 0.45 V the output toggled from 0.4 us but not in the
# late window (the ring's swing fell to 79.6 mV); at 0.9 V, 0.55 V the swing
# fell from 79.7 to 59.8 mV, by more than a factor of 1.2.
test osc-stopped {the points of a sample that stop read as stopped and are named} -body {
    set result [osc_case osc_stopped.out]
    list {*}[running $result] [reasons $result vdd090_ctl055] [swinging $result]
} -result {{0 0 1 1} 2 {vdd090_ctl045 vdd090_ctl055} {late swing 59.8204 mV, below 90 mV; late swing 59.8204 mV, below 1/1.2 of the early 79.661 mV; 0 rising and 0 falling edges of the output in the late window; fewer than two rising edges from the early window on} {2 {0 0}}}

# Sample 11: at 0.9 V the ring swings 113 and 89 mV without decay, but the
# buffer's output sits at 0 V.
test osc-buffer-stuck {a ring that swings without the output toggling reads as stopped} -body {
    set result [osc_case osc_buffer_stuck.out]
    list {*}[running $result] [reasons $result vdd090_ctl045] [swinging $result]
} -result {{0 0 1 1} 2 {vdd090_ctl045 vdd090_ctl055} {0 rising and 0 falling edges of the output in the late window; fewer than two rising edges from the early window on} {3 {1 0}}}

# Sample 15: at 0.9 V the ring decays to about 1 mV; at 1.1 V it swings 66.5
# and 29.3 mV and the output does not toggle.
test osc-decayed {a ring that decays reads as stopped at every point} -body {
    set result [osc_case osc_decayed.out]
    list {*}[running $result] [swinging $result]
} -result {{0 0 0 0} 0 {vdd090_ctl045 vdd090_ctl055 vdd110_ctl045 vdd110_ctl055} {0 {0 0 0 0}}}

# CRITERION NUMBERS
# The least late swing is 0.1 VDD (90 mV at 0.9 V, 110 mV at 1.1 V), the early
# swing may be at most 1.2 times the late one, and the output must rise and fall
# in the late window and rise twice from the early window on (f above 0).

test osc-inside {each point just inside one of the criterion's numbers runs} -body {
    running [osc_case osc_inside.out]
} -result {{1 1 1 1} 4 {}}

test osc-past {each point just past one of the criterion's numbers stops, for that reason alone} -body {
    set result [osc_case osc_past.out]
    list {*}[running $result] {*}[lmap tag $alsize::figures::osc_points {reasons $result $tag}] [swinging $result]
} -result {{0 0 0 0} 0 {vdd090_ctl045 vdd090_ctl055 vdd110_ctl045 vdd110_ctl055} {late swing 89.999 mV, below 90 mV} {late swing 150 mV, below 1/1.2 of the early 180.01 mV} {0 rising and 1 falling edges of the output in the late window} {fewer than two rising edges from the early window on} {2 {0 0 1 1}}}

test osc-swing-scales {the least swing follows the point's supply} -body {
    list [running [osc_with {swing_vdd110_ctl045_mv 109.99 swing_early_vdd110_ctl045_mv 109.99}]] \
        [running [osc_with {swing_vdd110_ctl045_mv 110.01 swing_early_vdd110_ctl045_mv 110.01}]]
} -result {{{1 1 0 1} 3 vdd110_ctl045} {{1 1 1 1} 4 {}}}

test osc-no-falls {a late window with rises but no falls stops} -body {
    running [osc_with {falls_vdd090_ctl045 0}]
} -result {{0 1 1 1} 3 vdd090_ctl045}

test osc-growing {a swing that grows between the windows runs} -body {
    running [osc_with {swing_early_vdd090_ctl045_mv 100}]
} -result {{1 1 1 1} 4 {}}

test osc-zero {a ring that is still, with no edges, stops} -body {
    running [osc_with {swing_vdd110_ctl055_mv 0 swing_early_vdd110_ctl055_mv 0 rises_vdd110_ctl055 0 falls_vdd110_ctl055 0 f_vdd110_ctl055_mhz 0}]
} -result {{1 1 1 0} 3 vdd110_ctl055}

# INPUTS THAT MUST FAIL

test osc-missing {a log without a point's late swing fails} -body {
    osc_case osc_missing.out
} -returnCodes error -result {swing_vdd110_ctl055_mv is missing}

test osc-garbled {a garbled count fails} -body {
    osc_case osc_garbled.out
} -returnCodes error -match glob -result {*osc_garbled.out: rises_vdd090_ctl055 has the unreadable value '2.00x0000000e+00'}

test osc-missing-supply {a point without its supply fails} -body {
    osc_with {supply_vdd090_ctl055_v -}
} -returnCodes error -result {supply_vdd090_ctl055_v is missing}

test osc-missing-window {a log without the late window's start fails} -body {
    osc_with {t_late -}
} -returnCodes error -result {t_late is missing}

test osc-twice {a value printed twice fails} -body {
    alsize::figures::osc_log [log_with twice.out {{swing_vdd090_ctl045_mv = 1.9e+02}}]
} -returnCodes error -match glob -result {*twice.out: swing_vdd090_ctl045_mv is printed twice}

test osc-nan {a nan value fails} -body {
    alsize::figures::osc_log [log_with nan.out {{f_vdd100_ctl050_mhz = nan}}]
} -returnCodes error -match glob -result {*nan.out: f_vdd100_ctl050_mhz has the unreadable value 'nan'}

test osc-ngspice-error {a log with an ngspice error fails} -body {
    alsize::figures::osc_log [log_with error.out {{Error: no such vector v(out)}}]
} -returnCodes error -match glob -result {*error.out: ngspice error: Error: no such vector v(out)}

test osc-extra-point {a fifth point fails} -body {
    osc_with {swing_vdd100_ctl050_mv 200}
} -returnCodes error -result {swing_vdd100_ctl050_mv is not one of the points vdd090_ctl045, vdd090_ctl055, vdd110_ctl045, vdd110_ctl055}

test osc-windows {windows out of order fail} -body {
    osc_with {t_late 1.3e-06}
} -returnCodes error -result {the windows 4.0000000000e-07, 1.3e-06 and 1.2000000000e-06 s are not in order}

test osc-negative-swing {a negative swing fails} -body {
    osc_with {swing_early_vdd090_ctl045_mv -1}
} -returnCodes error -result {swing_early_vdd090_ctl045_mv is -1, below zero}

test osc-count {a count that is not a whole number fails} -body {
    osc_with {rises_vdd090_ctl045 2.5}
} -returnCodes error -result {rises_vdd090_ctl045 is 2.5, not a count}

test osc-supply {a supply of zero fails} -body {
    osc_with {supply_vdd110_ctl045_v 0}
} -returnCodes error -result {supply_vdd110_ctl045_v is 0, not a supply}

# THE DECK AND THE CRITERION AGREE

# The deck's two foreach lists make the tags that the post script expects.
test osc-deck-points {the deck runs the four points that the post script judges} -body {
    set text [alsize::deck::read_text [file join $root benches osc.spice]]
    regexp -line {^foreach vpoint (.*)$} $text -> supplies
    regexp -line {^  foreach cpoint (.*)$} $text -> controls
    set tags {}
    foreach supply $supplies {
        foreach control $controls {
            lappend tags [format vdd%03d_ctl%03d [expr {round($supply * 100)}] [expr {round($control * 100)}]]
        }
    }
    expr {$tags eq $alsize::figures::osc_points}
} -result 1

# The deck's comment states the same windows as it sets.
test osc-deck-windows {the deck's windows are those that the report names} -body {
    set text [alsize::deck::read_text [file join $root benches osc.spice]]
    regexp -line {^let t_stop = (\S+)$} $text -> t_stop
    regexp -line {^let t_early = (\S+)$} $text -> t_early
    regexp -line {^let t_late = (\S+)$} $text -> t_late
    alsize::figures::osc_criterion $t_early $t_late $t_stop
} -result {osc criterion: a point runs when, over the late window (0.8 to 1.2 us), the swing of p1 - n1 is at least 10% of VDD (half a running ring's 0.2 VDD) and at least 1/1.2 of its swing over the early window (0.4 to 0.8 us), and the buffered output rises and falls in the late window and rises at least twice from 0.4 us on}

# POST SCRIPT

test osc-post-running {the post script prints the criterion, that every point runs, and the figures} -setup {
    set run [file join $scratch run]
    file mkdir $run
    file copy -force [file join $cases osc_running.out] [file join $run run.log]
    set env(SIGNOFF_DIR) $run
} -body {
    lassign [post osc_post.tcl] code output
    list $code [lrange [split $output \n] 1 end]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 {{osc: every point runs} {running_vdd090_ctl045 = 1} {running_vdd090_ctl055 = 1} {running_vdd110_ctl045 = 1} {running_vdd110_ctl055 = 1} {points_running = 4} {rings_swinging = 4}}}

test osc-post-stopped {the post script names each point that stops and counts it as not running} -body {
    lassign [post osc_post.tcl [file join $cases osc_decayed.out]] code output
    set lines [split $output \n]
    list $code [llength [lsearch -all $lines {osc stops at point *}]] [lindex $lines 1] [lrange $lines end-1 end]
} -result {0 4 {osc stops at point vdd090_ctl045, the ring does not keep its swing: late swing 1.06964 mV, below 90 mV; late swing 1.06964 mV, below 1/1.2 of the early 8.80627 mV; 0 rising and 0 falling edges of the output in the late window; fewer than two rising edges from the early window on} {{points_running = 0} {rings_swinging = 0}}}

test osc-post-output {the post script says when the ring swings but the output does not toggle} -body {
    lassign [post osc_post.tcl [file join $cases osc_buffer_stuck.out]] code output
    list $code [lindex [split $output \n] 1]
} -result {0 {osc stops at point vdd090_ctl045, the ring swings, but the output does not toggle: 0 rising and 0 falling edges of the output in the late window; fewer than two rising edges from the early window on}}

test osc-post-missing {the post script fails on a missing value} -body {
    post osc_post.tcl [file join $cases osc_missing.out]
} -result {1 {Error: swing_vdd110_ctl055_mv is missing}}

test osc-post-garbled {the post script fails on a garbled value} -body {
    lassign [post osc_post.tcl [file join $cases osc_garbled.out]] code output
    list $code [string match {Error: *rises_vdd090_ctl055 has the unreadable value*} $output]
} -result {1 1}

test osc-post-no-log {the post script refuses to run without SIGNOFF_DIR or a log} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    post osc_post.tcl
} -result {1 {Error: no log given and SIGNOFF_DIR is not set}}

cleanupTests
