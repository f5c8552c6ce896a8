source [file join [file dirname [info script]] common.tcl]
package require alsize::aggregate

# LONE MAX
test aggregate-max-1 {under a lone max the greatest value is worst, rising order} -body {
    alsize::aggregate::worst {tt_1.0_27 12.5 ss_0.9_-40 14.1} {max 16}
} -result {14.1 ss_0.9_-40}

test aggregate-max-2 {under a lone max the greatest value is worst, falling order} -body {
    alsize::aggregate::worst {ss_0.9_-40 14.1 tt_1.0_27 12.5} {max 16}
} -result {14.1 ss_0.9_-40}

test aggregate-max-3 {under a lone max a value past it is worst} -body {
    alsize::aggregate::worst {tt_1.0_27 38.2 ff_1.1_85 40.3 ss_0.9_-40 31.0} {max 40}
} -result {40.3 ff_1.1_85}

# LONE MIN
test aggregate-min-1 {under a lone min the least value is worst, rising order} -body {
    alsize::aggregate::worst {fs_0.9_-40 36.5 tt_1.0_27 41.0} {min 36}
} -result {36.5 fs_0.9_-40}

test aggregate-min-2 {under a lone min the least value is worst, falling order} -body {
    alsize::aggregate::worst {tt_1.0_27 41.0 fs_0.9_-40 36.5} {min 36}
} -result {36.5 fs_0.9_-40}

test aggregate-min-3 {under a lone min a value past it is worst} -body {
    alsize::aggregate::worst {tt_1.0_27 1.6 ss_0.9_-40 1.3 ff_1.1_85 2.1} {min 1.414}
} -result {1.3 ss_0.9_-40}

# WINDOW
test aggregate-window-1 {a window's worst is the value farthest above it} -body {
    alsize::aggregate::worst {ff_1.1_85 3.5 tt_1.0_27 10 ss_0.9_-40 17} {min 4 max 16}
} -result {17 ss_0.9_-40}

test aggregate-window-2 {a window's worst is the value farthest below it} -body {
    alsize::aggregate::worst {ss_0.9_-40 16.5 tt_1.0_27 10 ff_1.1_85 3} {min 4 max 16}
} -result {3 ff_1.1_85}

test aggregate-window-3 {inside a window the value nearest its max is worst} -body {
    alsize::aggregate::worst {ff_1.1_85 5 tt_1.0_27 10 ss_0.9_-40 15.5} {min 4 max 16}
} -result {15.5 ss_0.9_-40}

test aggregate-window-4 {inside a window the value nearest its min is worst} -body {
    alsize::aggregate::worst {ss_0.9_-40 15 tt_1.0_27 10 ff_1.1_85 4.2} {min 4 max 16}
} -result {4.2 ff_1.1_85}

test aggregate-window-5 {a single point is its own worst} -body {
    alsize::aggregate::worst {tt_1.0_27 9.1} {min 4 max 16}
} -result {9.1 tt_1.0_27}

# JUST PAST EACH LIMIT
test aggregate-outside-1 {a value just past a max misses it, one on it does not} -body {
    list [alsize::aggregate::outside 1.001 {max 1}] [alsize::aggregate::outside 1 {max 1}]
} -result {1 0}

test aggregate-outside-2 {a value just past a min misses it, one on it does not} -body {
    list [alsize::aggregate::outside 35.999 {min 36}] [alsize::aggregate::outside 36 {min 36}]
} -result {1 0}

test aggregate-outside-3 {a value just past either side of a window misses it} -body {
    lmap value {3.999 4 16 16.001} {alsize::aggregate::outside $value {min 4 max 16}}
} -result {1 0 0 1}

test aggregate-misses-1 {the misses of a window are listed in point order} -body {
    alsize::aggregate::misses {ff_1.1_85 3.9 tt_1.0_27 10 ss_0.9_-40 16.2} {min 4 max 16}
} -result {ff_1.1_85 ss_0.9_-40}

# MISSING AND GARBLED
test aggregate-missing-1 {a point of the grid without a value fails} -body {
    alsize::aggregate::worst {tt_1.0_27 10} {min 4 max 16} {tt_1.0_27 ss_0.9_-40}
} -returnCodes error -result {no value at ss_0.9_-40}

test aggregate-missing-2 {an empty value fails} -body {
    alsize::aggregate::worst {tt_1.0_27 10 ss_0.9_-40 {}} {max 16}
} -returnCodes error -result {no value at ss_0.9_-40}

test aggregate-missing-3 {no values at all fail} -body {
    alsize::aggregate::worst {} {max 16}
} -returnCodes error -result {no values}

test aggregate-garbled-1 {a value that is not a number fails} -body {
    alsize::aggregate::worst {tt_1.0_27 10 ss_0.9_-40 1O.2} {min 4}
} -returnCodes error -result {the value at ss_0.9_-40 is '1O.2', not a number}

test aggregate-garbled-2 {nan fails} -body {
    alsize::aggregate::worst {tt_1.0_27 nan ss_0.9_-40 10} {max 16}
} -returnCodes error -result {the value at tt_1.0_27 is 'nan', not a number}

test aggregate-garbled-3 {a row without limits fails} -body {
    alsize::aggregate::worst {tt_1.0_27 10} {}
} -returnCodes error -result {the row has neither min nor max}

test aggregate-garbled-4 {a garbled limit fails} -body {
    alsize::aggregate::worst {tt_1.0_27 10} {max sixteen}
} -returnCodes error -result {limit max 'sixteen' is not a number}

# The planted fault corner_minmax_swap runs this file alone, so a failing case
# must give a non-zero exit.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
