#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh and prints "N passed, N failed".
# A failing case listed as alsize:miss:NAME in signoff/pending is printed as a miss and not counted.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# LISTED MISSES
proc listed_misses {path} {
    set misses {}
    if {![file readable $path]} {
        puts stderr "all.tcl: $path not found"
        exit 2
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*alsize:miss:(\S+)} $line -> name] && $name ne "*"} {
            lappend misses $name
        }
    }
    close $handle
    return $misses
}

set misses [listed_misses [file join $root signoff pending]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name.test}]
}
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files"
    exit 2
}

# RUN
set passed {}
set failed {}
set broken {}
foreach file $files {
    set short [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose pse 2>@1} output]
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
            incr seen
        } elseif {[regexp {^==== (\S+) .*FAILED} $line -> name]} {
            lappend failed $name
            incr seen
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            # a skipped case is never a pass
            lappend failed $name
            incr seen
        }
    }
    if {$seen == 0 || ($status != 0 && ![regexp {Failed\s+[1-9]} $output])} {
        lappend broken $short
        puts "---- $short did not run through:"
        puts $output
    }
    set inside 0
    foreach line [split $output \n] {
        if {[regexp {^==== \S+ .*FAILED$} $line]} {
            set inside 1
        }
        if {$inside} {
            puts "$short: $line"
        }
        if {[regexp {^==== \S+ FAILED$} $line]} {
            set inside 0
        }
    }
}
set failed [lsort -unique $failed]

# TALLY
set counted {}
foreach name $failed {
    if {$name in $misses} {
        puts "miss: $name (listed in signoff/pending)"
    } else {
        lappend counted $name
    }
}
foreach name $misses {
    if {$name ni $failed} {
        if {$name in $passed} {
            puts "listed miss $name passes now: remove its row from signoff/pending"
        } else {
            puts "listed miss $name names no test case"
        }
        lappend counted "pending:$name"
    }
}
foreach name $broken {
    lappend counted "file:$name"
}
foreach name $counted {
    puts "failed: $name"
}
puts "[llength $passed] passed, [llength $counted] failed"
exit [expr {[llength $counted] > 0}]
