source [file join [file dirname [info script]] common.tcl]
package require alsize::table
set scratch [file join $root build tests]
file mkdir $scratch

set ascending [alsize::table::read [file join $cases char_small.tbl]]
set shuffled [alsize::table::read [file join $cases char_small_shuffled.tbl]]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# READ

test table-read-1 {a table reads with sorted lengths, grid and header} -body {
    list [dict get $ascending lengths] [dict get $ascending vgs] \
        [dict get $ascending meta device] [dict get $ascending columns]
} -result {{0.35 0.5 1.0} {0.4 0.5 0.6} nfet_01v8_lvt {l vgs id_w gm_id bump}}

test table-read-2 {rows in another order read to the same table} -body {
    list [expr {[dict get $shuffled lengths] eq [dict get $ascending lengths]}] \
        [expr {[dict get $shuffled vgs] eq [dict get $ascending vgs]}] \
        [expr {[dict get $shuffled rows] eq [dict get $ascending rows]}]
} -result {1 1 1}

test table-garbled-1 {a field that is not a number names file and line} -body {
    failure {alsize::table::read [file join $cases char_garbled_number.tbl]}
} -match glob -result {1 {*char_garbled_number.tbl:4: 'abc' is not a number}}

test table-garbled-2 {a short row names file and line} -body {
    failure {alsize::table::read [file join $cases char_garbled_count.tbl]}
} -match glob -result {1 {*char_garbled_count.tbl:4: expected 4 numbers, found 3}}

test table-garbled-3 {a repeated grid point is refused} -body {
    failure {alsize::table::read [file join $cases char_garbled_repeat.tbl]}
} -match glob -result {1 {*char_garbled_repeat.tbl:5: vgs 0.5 repeats at L = 0.35 um}}

test table-garbled-4 {L rows on different vgs grids are refused} -body {
    failure {alsize::table::read [file join $cases char_garbled_grid.tbl]}
} -match glob -result {1 {*char_garbled_grid.tbl: L = 0.5 um has another vgs grid than L = 0.35 um}}

test table-garbled-5 {a table without an l column is refused} -body {
    failure {alsize::table::read [file join $cases char_garbled_header.tbl]}
} -match glob -result {1 {*char_garbled_header.tbl:2: no column l}}

test table-garbled-6 {a missing table is refused} -body {
    failure {alsize::table::read [file join $cases no_such.tbl]}
} -match glob -result {1 {table *no_such.tbl not found}}

test table-garbled-7 {a garbled table ends a tclsh with a message and exit 1} -body {
    set script [makeFile {
        lappend auto_path [lindex $argv 0]
        package require alsize::table
        alsize::table::read [lindex $argv 1]
    } read_table.tcl $scratch]
    set status [catch {exec [info nameofexecutable] $script [file join $root lib] \
        [file join $cases char_garbled_number.tbl] 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] end] \
        [string match "*char_garbled_number.tbl:4: 'abc' is not a number*" $output]
} -cleanup {
    removeFile read_table.tcl $scratch
} -result {1 1 1}

# LOOK-UP

test table-value-1 {a grid point gives its own value} -body {
    near [alsize::table::value $ascending id_w 0.5 0.5] 5.0e-7
} -result 1

test table-value-2 {between vgs points on an L row} -body {
    near [alsize::table::value $ascending id_w 0.5 0.45] 3.0e-7
} -result 1

# L = 0.75 is halfway from 0.5 to 1, vgs = 0.55 halfway from 0.5 to 0.6:
# at L = 0.5 (5e-7 + 1.5e-6) / 2 = 1.0e-6, at L = 1 (2e-7 + 7e-7) / 2 = 4.5e-7,
# so id_w = (1.0e-6 + 4.5e-7) / 2 = 7.25e-7.
test table-value-3 {between L rows and vgs points, held against the rows} -body {
    near [alsize::table::value $ascending id_w 0.75 0.55] 7.25e-7
} -result 1

# L = 0.4 is a third of the way from 0.35 to 0.5, vgs = 0.43 is 0.3 of 0.4 to 0.5:
# gm_id at L = 0.35 is 20 + 0.3 (16 - 20) = 18.8, at L = 0.5 it is 22 + 0.3 (18 - 22) = 20.8,
# so gm_id = 18.8 + (20.8 - 18.8) / 3 = 19.4667.
test table-value-4 {unequal fractions, held against the rows} -body {
    near [alsize::table::value $ascending gm_id 0.4 0.43] [expr {18.8 + 2.0 / 3.0}]
} -result 1

test table-value-5 {the grid ends are inside} -body {
    list [near [alsize::table::value $ascending gm_id 0.35 0.4] 20] \
        [near [alsize::table::value $ascending gm_id 1 0.6] 16]
} -result {1 1}

test table-value-6 {a vgs just below the grid fails} -body {
    failure {alsize::table::value $ascending id_w 0.5 0.399}
} -match glob -result {1 {vgs = 0.399 V is outside the table's 0.4 to 0.6 V *}}

test table-value-7 {a vgs just above the grid fails} -body {
    failure {alsize::table::value $ascending id_w 0.5 0.601}
} -match glob -result {1 {vgs = 0.601 V is outside the table's 0.4 to 0.6 V *}}

test table-value-8 {an L just above the grid fails} -body {
    failure {alsize::table::value $ascending id_w 1.01 0.5}
} -match glob -result {1 {L = 1.01 um is outside the table's 0.35 to 1.0 um *}}

test table-value-9 {L of 0.34 um is refused} -body {
    failure {alsize::table::value $ascending id_w 0.34 0.5}
} -result {1 {L = 0.34 um is below the minimum of 0.35 um}}

test table-value-10 {L of 0.35 um is accepted} -body {
    near [alsize::table::value $ascending id_w 0.35 0.5] 8.0e-7
} -result 1

test table-value-11 {an unknown column is refused} -body {
    failure {alsize::table::value $ascending gds 0.5 0.5}
} -match glob -result {1 {no column gds in *char_small.tbl}}

test table-value-12 {both row orders give the same look-ups} -body {
    set differ {}
    foreach {column length vgs} {
        id_w 0.5 0.45  id_w 0.75 0.55  gm_id 0.4 0.43  gm_id 0.35 0.6  bump 0.9 0.41  id_w 1 0.4
    } {
        set a [alsize::table::value $ascending $column $length $vgs]
        set b [alsize::table::value $shuffled $column $length $vgs]
        if {$a != $b} {
            lappend differ "$column $length $vgs: $a $b"
        }
    }
    set differ
} -result {}

# SOLVE

test table-solve-1 {vgs at an id_w between grid points on an L row} -body {
    near [alsize::table::solve $ascending id_w 0.5 3.0e-7] 0.45
} -result 1

# The curve at L = 0.75 is 7e-8, 3.5e-7, 1.1e-6 at vgs 0.4, 0.5, 0.6, and
# 7.25e-7 lies halfway from 3.5e-7 to 1.1e-6, so vgs = 0.55.
test table-solve-2 {vgs between L rows, held against the rows} -body {
    near [alsize::table::solve $ascending id_w 0.75 7.25e-7] 0.55
} -result 1

test table-solve-3 {a column that rises and falls gives its lowest crossing in both orders} -body {
    list [alsize::table::solve $ascending bump 0.5 2] [alsize::table::solve $shuffled bump 0.5 2]
} -result {0.45 0.45}

test table-solve-4 {a value never reached fails} -body {
    failure {alsize::table::solve $ascending id_w 0.5 1.6e-6}
} -match glob -result {1 {id_w never reaches 1.6e-6 at L = 0.5 um between vgs 0.4 and 0.6 V *}}

test table-solve-5 {a grid value is found exactly} -body {
    list [alsize::table::solve $ascending id_w 0.5 1.5e-6] [alsize::table::solve $shuffled id_w 0.5 1.0e-7]
} -result {0.6 0.4}

test table-solve-6 {L of 0.34 um is refused} -body {
    failure {alsize::table::solve $ascending id_w 0.34 3.0e-7}
} -result {1 {L = 0.34 um is below the minimum of 0.35 um}}

test table-crossing-1 {the crossing does not depend on the order of the points} -body {
    list [alsize::table::crossing {0 1 2 3} {0 2 0 2} 1] [alsize::table::crossing {3 2 1 0} {2 0 2 0} 1]
} -result {0.5 0.5}

cleanupTests
