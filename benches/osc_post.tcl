set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::figures

alsize::figures::post {
    set result [alsize::figures::osc [alsize::figures::osc_log [alsize::figures::log_path benches/osc_post.tcl $argv]]]
    foreach line [alsize::figures::osc_report $result] {
        puts $line
    }
    dict get $result figures
}
