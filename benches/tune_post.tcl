set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::figures

alsize::figures::post {
    alsize::figures::tune [alsize::figures::read_log [alsize::figures::log_path benches/tune_post.tcl $argv]]
}
