source [file join [file dirname [info script]] common.tcl]
package require alsize::run

set scratch [file join $root build tests run-[pid]]
file delete -force $scratch

proc job {name script} {
    global scratch
    return [dict create dir [file join $scratch $name] cmd [list sh -c $script]]
}

test run-pool-1 {exit codes come back in job order, whatever order the jobs end in} -body {
    alsize::run::pool [list [job a {sleep 0.3; exit 3}] [job b {exit 0}] [job c {sleep 0.1; exit 5}]] 3
} -result {3 0 5}

test run-pool-2 {a program that does not exist gives 127} -body {
    alsize::run::pool [list [dict create dir [file join $scratch missing] cmd [list no_such_program_here]]] 1
} -result 127

test run-pool-3 {each job runs in its own folder and writes run.log there} -body {
    alsize::run::pool [list [job one {pwd; echo out}] [job two {pwd; echo err >&2}]] 2
    set one [string trim [alsize::run::read_log [file join $scratch one run.log]]]
    set two [string trim [alsize::run::read_log [file join $scratch two run.log]]]
    list [string match "*/one\nout" $one] [string match "*/two\nerr" $two]
} -setup {
    proc alsize::run::read_log {path} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        return $text
    }
} -result {1 1}

test run-pool-4 {no more than the given number of workers run at once} -body {
    set jobs {}
    foreach name {w1 w2 w3 w4} {
        lappend jobs [job $name "ls [file join $scratch lock] >/dev/null 2>&1 && touch [file join $scratch overlap]; mkdir -p [file join $scratch lock]; sleep 0.2; rmdir [file join $scratch lock]"]
    }
    alsize::run::pool $jobs 1
    file exists [file join $scratch overlap]
} -result 0

test run-pool-5 {a job reading stdin sees end of file and does not hang} -body {
    alsize::run::pool [list [job stdin {read line; exit 4}]] 1
} -result 4

test run-require-1 {a missing program is refused by name} -body {
    alsize::run::require no_such_program_here
} -returnCodes error -result {no_such_program_here not found on PATH}

file delete -force $scratch
cleanupTests
