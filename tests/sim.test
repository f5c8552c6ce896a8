source [file join [file dirname [info script]] common.tcl]
package require alsize::sim

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alsize_sim_test_[pid]]
file mkdir $scratch

proc case_text {name} {
    global cases
    return [alsize::deck::read_text [file join $cases $name]]
}

# COMMAND LINE
test sim-cli-1 {an unknown option fails with the usage} -body {
    lassign [alsize sim -bench freq -corners tt -temp 27 -colour red] code output
    list $code [string match "*unknown option -colour*usage: alsize sim*" $output]
} -result {2 1}

test sim-cli-2 {a missing option fails with the usage} -body {
    lassign [alsize sim -bench freq -temp 27] code output
    list $code [string match "*option -corners is required*usage: alsize sim*" $output]
} -result {2 1}

test sim-cli-3 {an unknown bench fails before any run} -setup {
    set out [file join $scratch out]
} -body {
    lassign [alsize sim -bench {freq nosuch} -corners tt -temp 27 -out $out] code output
    list $code [string match "*bench nosuch has no \\\[\\\[bench\\\]\\\] entry*" $output] [file exists $out]
} -cleanup {
    file delete -force $out
} -result {1 1 0}

test sim-cli-4 {an unknown corner fails with the usage} -body {
    lassign [alsize sim -bench freq -corners {tt xx} -temp 27] code output
    list $code [string match "*unknown corner xx*" $output]
} -result {2 1}

test sim-cli-5 {a temperature that is not a number fails} -body {
    lassign [alsize sim -bench freq -corners tt -temp hot] code output
    list $code [string match "*temperature 'hot' is not a number*" $output]
} -result {2 1}

test sim-cli-6 {-jobs must be a positive count} -body {
    lassign [alsize sim -bench freq -corners tt -temp 27 -jobs 0] code output
    list $code [string match "*-jobs 0 is not a positive count*" $output]
} -result {2 1}

test sim-options-1 {a list may be one word, several words or a braced list split by the shell} -body {
    set one [alsize::sim::parse_options {-bench {freq tune} -corners tt -temp {-40 27} -jobs 2}]
    set several [alsize::sim::parse_options {-bench freq tune -corners tt -temp -40 27 -jobs 2}]
    set split [alsize::sim::parse_options {-bench \{freq tune\} -corners tt -temp \{-40 27\} -jobs 2}]
    list [expr {$one eq $several && $one eq $split}] [dict get $one temp] [dict get $one vdd] [dict get $one out]
} -result {1 {-40 27} {0.9 1.0 1.1} build/sim}

test sim-options-2 {a repeated value fails} -body {
    alsize::sim::parse_options {-bench freq -corners {tt tt} -temp 27}
} -returnCodes error -result {option -corners repeats a value: tt tt}

test sim-points-1 {the grid holds every process, VDD and temperature} -body {
    set options [alsize::sim::parse_options {-bench freq -corners {tt ss} -temp {-40 85} -vdd {0.9 1.1}}]
    lmap point [alsize::sim::points $options] {dict get $point name}
} -result {tt_0.9_-40 tt_0.9_85 tt_1.1_-40 tt_1.1_85 ss_0.9_-40 ss_0.9_85 ss_1.1_-40 ss_1.1_85}

# LIMITS READER
test sim-limits-1 {the rows of a copy of the locked limits file} -body {
    set rows [alsize::sim::read_rows [file join $cases sim_limits.toml]]
    set f0 [lsearch -inline -index 1 $rows f0_a]
    set nonlin [lsearch -inline -index 1 $rows nonlinearity_a]
    set psr [lsearch -inline -index 1 $rows psr_mc]
    list [llength $rows] [dict get $f0 bench] [dict get $f0 figure] [dict get $f0 limits] \
        [dict get $nonlin limits] [dict get $psr limits] [dict get $psr samples] [dict get $f0 samples]
} -result {16 freq f0_a_mhz {min 4 max 16} {max 1} {min 0.9} 20 0}

test sim-limits-2 {stretch rows are marked} -body {
    set rows [alsize::sim::read_rows [file join $cases sim_limits.toml]]
    lmap row $rows {expr {[dict get $row stretch] ? [dict get $row name] : [continue]}}
} -result {phase_noise gain_ratio_a gain_ratio_b}

test sim-limits-3 {a line that does not read fails} -body {
    alsize::sim::read_rows [file join $cases sim_limits_garbled.toml]
} -returnCodes error -match glob -result {*sim_limits_garbled.toml:5: cannot read 'max 16'}

test sim-limits-4 {a limit that is not a number fails} -body {
    alsize::sim::read_rows [file join $cases sim_limits_bad_number.toml]
} -returnCodes error -match glob -result {*: min of f0_a is 'four', not a number}

test sim-limits-5 {a row without min or max fails} -body {
    alsize::sim::read_rows [file join $cases sim_limits_no_limit.toml]
} -returnCodes error -match glob -result {*: spec row f0_a has neither min nor max}

test sim-limits-6 {a figure that is not BENCH.NAME fails} -body {
    alsize::sim::read_rows [file join $cases sim_limits_bad_figure.toml]
} -returnCodes error -match glob -result {*: figure 'f0_a_mhz' of f0_a is not BENCH.NAME}

# BENCHES READER
test sim-benches-1 {name, deck and post of each bench; a command bench has no deck} -body {
    alsize::sim::read_benches [file join $cases sim_benches.toml]
} -result {freq {deck benches/freq.spice post {}} tune {deck benches/tune.spice post {tclsh benches/tune_post.tcl}} lab {deck {} post {}}}

test sim-benches-2 {an unclosed string fails} -body {
    alsize::sim::read_benches [file join $cases sim_benches_garbled.toml]
} -returnCodes error -match glob -result {*sim_benches_garbled.toml:3: cannot read the string of deck}

test sim-benches-3 {a bench given twice fails} -body {
    alsize::sim::read_benches [file join $cases sim_benches_twice.toml]
} -returnCodes error -match glob -result {*:5: bench freq is given twice}

# FIGURES OF A POINT
test sim-figures-1 {the bench's figures are read from its log} -body {
    alsize::sim::read_figures [case_text sim_freq_good.out] {f0_a_mhz idd_b_ua} {} log
} -result {f0_a_mhz 9.3766845e+00 idd_b_ua 2.4501002e+01}

test sim-figures-2 {an ngspice error fails} -body {
    alsize::sim::read_figures [case_text sim_freq_error.out] {f0_a_mhz} {} log
} -returnCodes error -result {log: Error: no such vector f_a}

test sim-figures-3 {nan fails} -body {
    alsize::sim::read_figures [case_text sim_freq_nan.out] {f0_a_mhz f0_b_mhz} {} log
} -returnCodes error -result {log: f0_a_mhz has the unreadable value 'nan'}

test sim-figures-4 {a figure printed twice fails} -body {
    alsize::sim::read_figures [case_text sim_freq_twice.out] {f0_a_mhz} {} log
} -returnCodes error -result {log: f0_a_mhz is printed twice}

test sim-figures-5 {a point whose log lacks a figure fails} -setup {
    set dir [file join $scratch point]
    alsize::deck::write_text [file join $dir run.log] "f0_a_mhz = 9.1\n"
} -body {
    set job [dict create dir $dir names {f0_a_mhz f0_b_mhz} post "" point {}]
    alsize::sim::point_figures $root $job 0
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {no value of f0_b_mhz (*run.log)}

test sim-figures-6 {a point whose ngspice crashed fails} -setup {
    set dir [file join $scratch point]
    alsize::deck::write_text [file join $dir run.log] "Segmentation fault\n"
} -body {
    set job [dict create dir $dir names {f0_a_mhz} post "" point {}]
    alsize::sim::point_figures $root $job 139
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {ngspice exited with code 139 (*run.log)*}

test sim-post-1 {a post reads SIGNOFF_DIR/run.log and its figures count} -setup {
    set dir [file join $scratch point]
    alsize::deck::write_text [file join $dir run.log] "f0_a_mhz = 9.1\n"
} -body {
    set post {sed -n 's/^f0_a_mhz = /nonlin_a_pct = /p' "$SIGNOFF_DIR/run.log"}
    set job [dict create dir $dir names {f0_a_mhz nonlin_a_pct} post $post point {name tt_1.0_27 process tt vdd 1.0 temp 27}]
    alsize::sim::point_figures $root $job 0
} -cleanup {
    file delete -force $dir
} -result {f0_a_mhz 9.1 nonlin_a_pct 9.1}

test sim-post-2 {a post that fails fails the point} -setup {
    set dir [file join $scratch point]
    alsize::deck::write_text [file join $dir run.log] "f0_a_mhz = 9.1\n"
} -body {
    set post {echo "Error: fint_a_3_mhz is missing"; exit 1}
    set job [dict create dir $dir names {f0_a_mhz nonlin_a_pct} post $post point {name tt_1.0_27 process tt vdd 1.0 temp 27}]
    alsize::sim::point_figures $root $job 0
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {post '*' failed (*post.out): Error: fint_a_3_mhz is missing}

# REPORT
test sim-report-1 {a failed point is named and its rows are not judged} -body {
    set rows [alsize::sim::read_rows [file join $cases sim_limits.toml]]
    set options [alsize::sim::parse_options {-bench freq -corners {tt ss} -temp 27 -vdd 1.0}]
    set points [alsize::sim::points $options]
    set values {f0_a {tt_1.0_27 9.2} f0_b {tt_1.0_27 9.2} current_a {tt_1.0_27 41.5} current_b {tt_1.0_27 17.3}}
    lassign [alsize::sim::report "alsize sim" $options $rows $values $points {"freq at ss_1.0_27: ngspice exited with code 1"}] text missed
    list $missed [regexp {f0_a \| freq.f0_a_mhz \| 4 to 16 MHz \| not judged: no value at ss_1.0_27} $text] \
        [regexp {current_a \(freq.idd_a_ua\) at tt_1.0_27: 41.5 uA, above 40} $text] \
        [regexp {## Failed points\n\n- freq at ss_1.0_27: ngspice exited with code 1} $text]
} -result {1 1 1 1}

test sim-report-2 {the worst value and its point stand in the table} -body {
    set rows [alsize::sim::read_rows [file join $cases sim_limits.toml]]
    set options [alsize::sim::parse_options {-bench freq -corners {tt ss} -temp 27 -vdd 1.0}]
    set points [alsize::sim::points $options]
    set values {f0_a {tt_1.0_27 9.2 ss_1.0_27 3.9} f0_b {tt_1.0_27 9.2 ss_1.0_27 12} current_a {tt_1.0_27 17 ss_1.0_27 15} current_b {tt_1.0_27 17 ss_1.0_27 15}}
    lassign [alsize::sim::report "alsize sim" $options $rows $values $points {}] text missed
    list $missed [regexp {\| f0_a \| freq.f0_a_mhz \| 4 to 16 MHz \| 3.9 \| ss_1.0_27 \|} $text] \
        [regexp {\| f0_b \| freq.f0_b_mhz \| 4 to 16 MHz \| 12 \| ss_1.0_27 \|} $text] \
        [regexp {\| current_a \| freq.idd_a_ua \| max 40 uA \| 17 \| tt_1.0_27 \|} $text]
} -result {1 1 1 1}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
