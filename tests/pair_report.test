source [file join [file dirname [info script]] common.tcl]
source [file join $root benches pair_report.tcl]
set scratch [file join $root build tests pair_report]
file delete -force $scratch
file mkdir $scratch

set limits_path [file join $cases pair_report_limits.toml]
set corner_names {tt ss_cold ff_hot sf_cold fs_cold fs_hot ff_hot_low ss_cold_high}

proc case_values {name} {
    global cases limits_path
    set corners [lmap corner [alsize::kit::corners $limits_path] {dict get $corner name}]
    return [pair_report::read_values [file join $cases $name] $pair_report::rows $corners]
}

proc case_limits {} {
    global limits_path
    set limits [dict create]
    foreach row $pair_report::rows {
        dict set limits $row [pair_report::limits $limits_path $row]
    }
    return $limits
}

# A run folder holding the case as run.log, read as ngspice's exit code CODE left it
proc split_case {name code} {
    global cases scratch
    set dir [file join $scratch [file rootname $name]]
    file mkdir $dir
    file copy -force [file join $cases $name] [file join $dir run.log]
    return [pair_report::split_result $dir $code $name]
}

# VALUES.CSV

test pair-report-values-all {every row is read at every corner from the limits file} -body {
    set values [case_values pair_report_good.csv]
    set count 0
    foreach row $pair_report::rows {
        foreach corner $corner_names {
            if {[dict exists $values $row $corner] && [alsize::deck::is_number [dict get $values $row $corner]]} {
                incr count
            }
        }
    }
    list $count [dict size $values] [dict get $values f0_b ss_cold_high] [dict get $values gain_ratio_b tt] \
        [dict get $values nonlinearity_a fs_hot]
} -result {64 8 9.5800 1.1100 1.2}

test pair-report-values-corners {the corners are those of the limits file, in its order} -body {
    lmap corner [alsize::kit::corners $limits_path] {dict get $corner name}
} -result {tt ss_cold ff_hot sf_cold fs_cold fs_hot ff_hot_low ss_cold_high}

test pair-report-values-layout-ignored {a value on the extracted netlist is not taken for the schematic} -body {
    set values [case_values pair_report_good.csv]
    list [dict get $values f0_a tt] [dict get $values current_a fs_hot]
} -result {9.0100 17.0600}

test pair-report-values-layout-only {a value only on the extracted netlist leaves the schematic value missing} -body {
    case_values pair_report_layout_only.csv
} -returnCodes error -match glob -result {*holds no schematic value of current_a at fs_hot}

test pair-report-values-missing-corner {a corner missing from values.csv fails and is named for every row} -body {
    case_values pair_report_missing_corner.csv
} -returnCodes error -match glob \
    -result {*holds no schematic value of f0_a at ss_cold_high, f0_b at ss_cold_high, current_a at ss_cold_high, *, gain_ratio_b at ss_cold_high}

test pair-report-values-garbled {a garbled value fails and is named} -body {
    case_values pair_report_garbled.csv
} -returnCodes error -match glob -result {*pair_report_garbled.csv:46: nonlinearity_b at fs_cold is '0.13x', not a number}

test pair-report-values-empty {an empty value fails and is named} -body {
    case_values pair_report_empty_value.csv
} -returnCodes error -match glob -result {*: gain_ratio_a at tt is '', not a number}

test pair-report-values-twice {a value given twice fails} -body {
    case_values pair_report_twice.csv
} -returnCodes error -match glob -result {*: f0_b at ff_hot appears twice}

test pair-report-values-header {a file with another header fails} -body {
    case_values pair_report_header.csv
} -returnCodes error -match glob -result {*:1: header 'row,where,value,unit' is not row,where,value,unit,netlist}

test pair-report-values-open-quote {a line with an unclosed quote fails} -body {
    case_values pair_report_open_quote.csv
} -returnCodes error -match glob -result {*:66: cannot read 'psr,"tt,38.2,dB,schematic'}

test pair-report-values-no-file {a missing values.csv fails} -body {
    case_values pair_report_none.csv
} -returnCodes error -match glob -result {signoff values *pair_report_none.csv not found*}

test pair-report-csv-quoted {a quoted field keeps its commas and doubled quotes} -body {
    pair_report::csv_fields {psr,"tt, sample ""3""",35.1,dB,schematic}
} -result {psr {tt, sample "3"} 35.1 dB schematic}

# VERDICT

test pair-report-verdict {the verdict is read from report.json} -body {
    pair_report::read_verdict [file join $cases pair_report_report.json]
} -result FAIL

test pair-report-verdict-missing {a report without a verdict fails} -body {
    pair_report::read_verdict [file join $cases pair_report_no_verdict.json]
} -returnCodes error -match glob -result {signoff report *pair_report_no_verdict.json holds no verdict}

# LIMITS AND MARKS

test pair-report-limits {a row gives its min and max, or its max alone} -body {
    list [pair_report::limits $limits_path f0_a] [pair_report::limits $limits_path nonlinearity_b]
} -result {{min 4 max 16} {max 1}}

test pair-report-limits-none {a row without min and max fails} -body {
    pair_report::limits $limits_path unbounded
} -returnCodes error -match glob -result {*row unbounded has neither min nor max}

test pair-report-limits-no-row {a row missing from the limits file fails} -body {
    pair_report::limits $limits_path f0_c
} -returnCodes error -match glob -result {*has no row f0_c}

test pair-report-mark-max {a value just past a lone max is marked and one just inside is not} -body {
    set limits {max 1}
    list [pair_report::mark 1.001 $limits 3] [pair_report::mark 0.999 $limits 3] [pair_report::mark 1 $limits 3] \
        [format %.4f [lindex [pair_report::miss 1.001 $limits] 1]] [lindex [pair_report::miss 1.001 $limits] 0]
} -result {{1.001 (miss)} 0.999 1.000 0.0010 max}

test pair-report-mark-range {values just past and just inside both ends of a range} -body {
    set limits {min 4 max 16}
    list [pair_report::mark 3.999 $limits 3] [pair_report::mark 4.001 $limits 3] \
        [pair_report::mark 15.999 $limits 3] [pair_report::mark 16.001 $limits 3] \
        [lindex [pair_report::miss 3.999 $limits] 0] [lindex [pair_report::miss 16.001 $limits] 0]
} -result {{3.999 (miss)} 4.001 15.999 {16.001 (miss)} min max}

# SPLIT AGAINST CURRENT_A

test pair-report-split-inside {a split total 1.99% above or below current_a agrees} -body {
    list [pair_report::split_agrees 20.398 20.0] [pair_report::split_agrees 19.602 20.0] \
        [format %.2f [pair_report::split_difference 20.398 20.0]] [format %.2f [pair_report::split_difference 19.602 20.0]]
} -result {1 1 1.99 -1.99}

test pair-report-split-past {a split total 2.01% above or below current_a does not agree} -body {
    list [pair_report::split_agrees 20.402 20.0] [pair_report::split_agrees 19.598 20.0]
} -result {0 0}

test pair-report-split-zero-current {a current_a that is not positive fails} -body {
    pair_report::split_agrees 17.0 0
} -returnCodes error -result {current_a is 0 uA, not a positive current}

# SPLIT RUNS

test pair-report-split-figures {the split's figures are read from its log} -body {
    set figures [split_case pair_report_split.out 0]
    list [dict get $figures f_mhz] [dict get $figures total_ua] [dict size $figures]
} -result {9.269400000e+00 1.727560000e+01 6}

test pair-report-split-missing {a missing figure fails} -body {
    split_case pair_report_split_missing.out 0
} -returnCodes error -result {pair_report_split_missing.out: figure buffer_ua is missing}

test pair-report-split-error {an error line fails the run} -body {
    split_case pair_report_split_error.out 0
} -returnCodes error -match glob -result {pair_report_split_error.out: ngspice error: Error: measure*}

test pair-report-split-exit {a non-zero exit fails the run} -body {
    split_case pair_report_split.out 1
} -returnCodes error -match glob -result {pair_report_split.out: ngspice exited with code 1 *}

test pair-report-split-negative {a current that is not positive fails} -body {
    split_case pair_report_split_negative.out 0
} -returnCodes error -result {pair_report_split_negative.out: replica_ua is -4.044200000e+00, not a positive figure}

test pair-report-split-deck {the corner's lines follow the title line and $ROOT is replaced} -body {
    set corner [lindex [pair_report::corners_named $limits_path ff_hot] 0]
    set deck [pair_report::split_deck "* title\nx1 a b cell\n.include \$ROOT/benches/x.ctl\n.end" $corner {{.lib /models ff}} /nets /top]
    split $deck \n
} -result {{* title} {.lib /models ff} {.temp 85} {.param vdd=1.1} {.include /nets/vco_delay_cell.spice} {.include /nets/vco_control.spice} {.include /nets/vco_replica_bias.spice} {.include /nets/vco_buffer.spice} {x1 a b cell} {.include /top/benches/x.ctl} .end}

test pair-report-corner-unknown {a split corner missing from the limits file fails} -body {
    pair_report::corners_named $limits_path tt_hot
} -returnCodes error -match glob -result {*has no corner tt_hot}

# PREDICTION

test pair-report-prediction {both f0 predictions are read} -body {
    set tt [lindex [pair_report::corners_named $limits_path tt] 0]
    set prediction [pair_report::read_prediction [file join $cases pair_report_predictions.tcl] $tt]
    list [dict get $prediction f0_mhz] [dict get $prediction f0_schematic_mhz]
} -result {8.0000 9.0000}

test pair-report-prediction-no-f0 {predictions without f0_mhz fail} -body {
    set tt [lindex [pair_report::corners_named $limits_path tt] 0]
    pair_report::read_prediction [file join $cases pair_report_predictions_no_f0.tcl] $tt
} -returnCodes error -match glob -result {predictions *pair_report_predictions_no_f0.tcl have no f0_mhz}

test pair-report-prediction-condition {predictions for another condition than tt fail} -body {
    set tt [lindex [pair_report::corners_named $limits_path tt] 0]
    pair_report::read_prediction [file join $cases pair_report_predictions_ss.tcl] $tt
} -returnCodes error -match glob -result {predictions * are for ss 0.90 -40, not for tt (tt 1.0 27)}

# BUDGET

test pair-report-budget {the split's blocks carry the budget's branches summed as they are measured} -body {
    lmap row [pair_report::budget_rows] {list [lindex $row 2] [format %.1f [lindex $row 3]] [format %.1f [lindex $row 4]]}
} -result {{ring_ua 5.6 9.5} {bias_ua 11.6 19.5} {buffer_ua 4.0 6.0} {total_ua 21.2 35.0}}

# REPORT

test pair-report-text {the report marks the value past its limit and names the miss} -body {
    set corners [alsize::kit::corners $limits_path]
    set split {
        tt {f_mhz 9.01 ring_ua 5.0 replica_ua 4.0 converters_ua 6.0 buffer_ua 2.0 total_ua 17.0}
        ff_hot {f_mhz 9.03 ring_ua 10.0 replica_ua 4.0 converters_ua 6.0 buffer_ua 3.0 total_ua 23.0}
    }
    set text [pair_report::report "stamp line" $corners [case_values pair_report_good.csv] [case_limits] \
        {f0_mhz 8.0 f0_schematic_mhz 9.0 window_f0_schematic_mhz {ff_0.90_85_high 9.5 ss_1.10_-40_low 8.0}} $split ngspice-45]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] \
        [lrange [lsearch -all -inline -glob $lines {| fs_hot |*}] 1 end] \
        [lsearch -all -inline -glob $lines {- *}] \
        [lsearch -inline -glob $lines {| corner | nonlinearity A*}] \
        [lsearch -inline -glob $lines {Above the budget*}] \
        [lsearch -inline -glob $lines {The schematic run lies*}] \
        [lsearch -all -inline -glob $lines {| ff_hot_low | 9.070 | 9.500 |*}] [lsearch -all -inline -glob $lines {| ss_cold_high | 9.080 | 8.000 |*}]
} -result {{# Schematic figures of the VCO pair} {stamp line} {{| fs_hot | 9.060 | 9.560 | 17.06 | 18.06 |} {| fs_hot | 1.200 (miss) | 0.260 | 1.060 | 1.160 |}} {{- nonlinearity A at fs_hot is 1.200%, 0.200% above its maximum of 1%}} {| corner | nonlinearity A (%, max 1) | nonlinearity B (%, max 1) | kratio A (0.8 to 1.25) | kratio B (0.8 to 1.25) |} {Above the budget: the ring draws 10.00 uA at ff_hot against 9.5 uA.} {The schematic run lies +0.1% from the prediction without wiring. With its wiring estimate alsize size predicts 8.00 MHz (f0_mhz), which this run cannot show because its netlists hold no wiring.} {{| ff_hot_low | 9.070 | 9.500 | -4.5% |}} {{| ss_cold_high | 9.080 | 8.000 | +13.5% |}}}

# (9.07 - 9.5) / 9.5 = -4.5% and (9.08 - 8.0) / 8.0 = +13.5%, worked in the case above

test pair-report-window-corner {a window corner names the locked corner of its process, supply, temperature and passives} -body {
    set corners [alsize::kit::corners $limits_path]
    list [pair_report::window_corner $corners ff_0.90_85_high] [pair_report::window_corner $corners ss_1.10_-40_low] \
        [pair_report::window_corner $corners tt_1.00_27_nom]
} -result {ff_hot_low ss_cold_high tt}

test pair-report-window-corner-none {a window corner with other passives than any locked corner fails} -body {
    pair_report::window_corner [alsize::kit::corners $limits_path] ff_0.90_85_low
} -returnCodes error -result {no locked corner is the window corner ff_0.90_85_low of the predictions}

test pair-report-window-garbled {a window prediction that is not a number fails} -body {
    set path [file join $scratch predictions_window_garbled.tcl]
    set text [alsize::deck::read_text [file join $cases pair_report_predictions.tcl]]
    alsize::deck::write_text $path [string map {{ss_1.10_-40_low 14.0} {ss_1.10_-40_low x14}} $text]
    pair_report::read_prediction $path [lindex [alsize::kit::corners $limits_path] 0]
} -returnCodes error -match glob -result {predictions *: window_f0_schematic_mhz of ss_1.10_-40_low 'x14' is not a positive number}

test pair-report-window-missing {predictions without the window fail} -body {
    set path [file join $scratch predictions_window_missing.tcl]
    set text [alsize::deck::read_text [file join $cases pair_report_predictions.tcl]]
    alsize::deck::write_text $path [string map {{    window_f0_schematic_mhz {ff_0.90_85_high 5.0 ss_1.10_-40_low 14.0}} {}} $text]
    pair_report::read_prediction $path [lindex [alsize::kit::corners $limits_path] 0]
} -returnCodes error -match glob -result {predictions *predictions_window_missing.tcl have no window_f0_schematic_mhz}

# GENERATOR

test pair-report-main-no-values {the generator fails when the signoff run left no values} -setup {
    set fake [file join $scratch fake]
    file mkdir [file join $fake signoff]
    file copy -force $limits_path [file join $fake signoff vco_pair.limits.toml]
} -body {
    pair_report::main $fake
} -returnCodes error -match glob -result {signoff values */build/signoff/vco_pair/spec/values.csv not found*}

test pair-report-main-no-report {the generator fails when the signoff run left no report.json} -setup {
    set fake [file join $scratch fake]
    file mkdir [file join $fake signoff] [file join $fake build signoff vco_pair spec]
    file copy -force $limits_path [file join $fake signoff vco_pair.limits.toml]
    file copy -force [file join $cases pair_report_good.csv] [file join $fake build signoff vco_pair spec values.csv]
} -body {
    pair_report::main $fake
} -returnCodes error -match glob -result {signoff report */build/signoff/vco_pair/report.json not found}

cleanupTests
