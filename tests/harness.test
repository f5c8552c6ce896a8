source [file join [file dirname [info script]] common.tcl]

# A throw-away project with its own copy of all.tcl, one test file and a pending list
proc project {pending cases} {
    global root
    set dir [file join $root build tests harness-[pid]-[incr ::project_count]]
    file delete -force $dir
    file mkdir [file join $dir tests] [file join $dir signoff]
    file copy [file join $root tests all.tcl] [file join $dir tests all.tcl]
    if {$pending ne ""} {
        set handle [open [file join $dir signoff pending] w]
        puts $handle $pending
        close $handle
    }
    set handle [open [file join $dir tests demo.test] w]
    puts $handle "package require tcltest\nnamespace import ::tcltest::*\n$cases\ncleanupTests"
    close $handle
    return $dir
}

proc run_suite {dir} {
    set status [catch {exec [info nameofexecutable] [file join $dir tests all.tcl] 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code [lindex [split [string trim $output] \n] end] $output]
}

set passing {test demo-pass {} -body {expr 1} -result 1}
set failing {test demo-fail {} -body {expr 1} -result 2}

test harness-1 {every case passes} -body {
    lrange [run_suite [project "alsize:miss:*  a row of the lock" $passing]] 0 1
} -result {0 {1 passed, 0 failed}}

test harness-2 {a missing pending list stops the suite} -body {
    lrange [run_suite [project "" $passing]] 0 1
} -match glob -result {2 {*signoff/pending not found}}

test harness-3 {an unlisted failure is counted} -body {
    set dir [project "# no rows" "$passing\n$failing"]
    lrange [run_suite $dir] 0 1
} -result {1 {1 passed, 1 failed}}

test harness-4 {a listed miss is printed by name and not counted} -body {
    lassign [run_suite [project "alsize:miss:demo-fail   kept in, listed" "$passing\n$failing"]] code last output
    list $code $last [regexp -line {^miss: demo-fail } $output]
} -result {0 {1 passed, 0 failed} 1}

test harness-5 {a listed miss that passes again is counted until its row goes} -body {
    lassign [run_suite [project "alsize:miss:demo-pass   stale row" $passing]] code last output
    list $code $last [string match "*demo-pass passes now*" $output]
} -result {1 {1 passed, 1 failed} 1}

test harness-6 {a listed miss that names no case is counted} -body {
    lrange [run_suite [project "alsize:miss:demo-gone   no such case" $passing]] 0 1
} -result {1 {1 passed, 1 failed}}

test harness-7 {a test file that stops with an error is counted} -body {
    lrange [run_suite [project "# no rows" "$passing\nerror broken"]] 0 1
} -result {1 {1 passed, 1 failed}}

test harness-8 {a skipped case is counted as a failure} -body {
    lrange [run_suite [project "# no rows" "$passing\ntest demo-skip {} -constraints nosuch -body {expr 1} -result 1"]] 0 1
} -result {1 {1 passed, 1 failed}}

cleanupTests
