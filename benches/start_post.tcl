set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::figures

alsize::figures::post {
    set limit [alsize::figures::start_limit [file join $root signoff vco_pair.limits.toml]]
    alsize::figures::start [alsize::figures::start_log [alsize::figures::log_path benches/start_post.tcl $argv]] $limit
}
