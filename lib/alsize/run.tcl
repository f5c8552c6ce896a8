package provide alsize::run 0.1

namespace eval alsize::run {
    variable state
}

proc alsize::run::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc alsize::run::require {program} {
    if {[auto_execok $program] eq ""} {
        return -code error "$program not found on PATH"
    }
}

# Runs each job {dir DIR cmd LIST} in its own folder, at most WORKERS at once.
# Output goes to DIR/run.log. DONE, when given, is called with the job's index,
# exit code and seconds as each job ends. Returns the exit codes in job order.
proc alsize::run::pool {jobs workers {done ""}} {
    variable state
    if {$workers < 1} {
        set workers 1
    }
    array unset state
    set state(done) $done
    set state(pending) [lrange [lseq $jobs] 0 end]
    set state(running) 0
    set state(left) [llength $jobs]
    set state(jobs) $jobs
    set state(codes) [lrepeat [llength $jobs] ""]

    while {$state(left) > 0} {
        while {$state(running) < $workers && [llength $state(pending)] > 0} {
            set index [lindex $state(pending) 0]
            set state(pending) [lrange $state(pending) 1 end]
            start $index
        }
        vwait alsize::run::state(left)
    }
    return $state(codes)
}

proc alsize::run::lseq {items} {
    set indices {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        lappend indices $i
    }
    return $indices
}

proc alsize::run::start {index} {
    variable state
    set job [lindex $state(jobs) $index]
    set dir [dict get $job dir]
    file mkdir $dir

    # The shell stays up to report the exit code on the pipe.
    set script {cd "$0" || exit 126; "$@" < /dev/null > run.log 2>&1; echo "exit $?"}
    set command [list sh -c $script $dir {*}[dict get $job cmd]]
    set state(began,$index) [clock milliseconds]
    if {[catch {open |$command r} channel]} {
        ended $index 127
        return
    }
    set state(out,$index) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list alsize::run::finish $index $channel]
    incr state(running)
}

proc alsize::run::finish {index channel} {
    variable state
    append state(out,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set code 1
    regexp {exit (\d+)\s*$} $state(out,$index) -> code
    incr state(running) -1
    ended $index $code
}

proc alsize::run::ended {index code} {
    variable state
    lset state(codes) $index $code
    if {$state(done) ne ""} {
        {*}$state(done) $index $code [expr {([clock milliseconds] - $state(began,$index)) / 1000.0}]
    }
    incr state(left) -1
}
