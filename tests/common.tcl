package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
set cases [file join $root tests cases]

# Runs bin/alsize and returns {exit-code output}
proc alsize {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root bin alsize] {*}$args 2>@1} output options]
    set code 0
    if {$status != 0} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : 1}]
    }
    return [list $code $output]
}
