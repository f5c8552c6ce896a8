package provide alsize::layout 0.1
package require alsize::kit
package require alsize::run

namespace eval alsize::layout {}

# Each layout/CELL.tcl runs in Magic and writes CELL.gds to OUT
proc alsize::layout::main {root options} {
    alsize::run::require magic
    set out [file normalize [expr {[dict exists $options out] ? [dict get $options out] : [file join $root build layout]}]]
    if {[dict exists $options cell]} {
        set cells [list [dict get $options cell]]
    } else {
        set cells {}
        foreach script [lsort [glob -nocomplain -directory [file join $root layout] *.tcl]] {
            lappend cells [file rootname [file tail $script]]
        }
    }
    if {[llength $cells] == 0} {
        return -code error "no layout scripts in [file join $root layout]"
    }

    set magicrc [alsize::kit::magicrc]
    set jobs {}
    foreach cell $cells {
        set script [file join $root layout $cell.tcl]
        if {![file readable $script]} {
            return -code error "no layout script for $cell"
        }
        file delete -force [file join $out $cell.gds]
        lappend jobs [dict create dir [file join $out run $cell] \
            cmd [list env ALSIZE_ROOT=$root ALSIZE_LAYOUT_OUT=$out \
                magic -dnull -noconsole -rcfile $magicrc $script]]
    }
    set codes [alsize::run::pool $jobs [alsize::run::cores]]

    set failed {}
    foreach cell $cells code $codes {
        set gds [file join $out $cell.gds]
        if {$code != 0 || ![file exists $gds]} {
            lappend failed "$cell (exit $code, log [file join $out run $cell run.log])"
        } else {
            puts "layout $cell: $gds"
        }
    }
    if {[llength $failed] > 0} {
        return -code error "layout failed: [join $failed {, }]"
    }
}
