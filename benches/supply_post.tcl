set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::figures
package require alsize::kit

proc log_path {arguments} {
    global env
    if {[llength $arguments] > 1} {
        return -code error "usage: tclsh benches/supply_post.tcl ?run.log?"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        return -code error "no log given and SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) run.log]
}

if {[catch {
    set limit [alsize::kit::limit [file join $root signoff vco_pair.limits.toml] psr min]
    set figures [alsize::figures::supply [alsize::figures::supply_log [log_path $argv]] $limit]
} message]} {
    puts "Error: $message"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.10g $value]"
}
exit 0
