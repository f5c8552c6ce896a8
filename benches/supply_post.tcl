set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::figures
package require alsize::kit

alsize::figures::post {
    set limit [alsize::kit::limit [file join $root signoff vco_pair.limits.toml] psr min]
    alsize::figures::supply [alsize::figures::supply_log [alsize::figures::log_path benches/supply_post.tcl $argv]] $limit
}
