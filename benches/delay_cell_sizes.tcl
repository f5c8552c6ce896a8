#!/usr/bin/env tclsh
# Prints the table look-ups behind the delay cell's sizes (doc/vco_delay_cell.rst).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::table

proc table {device condition} {
    global root
    set path [file join $root build char ${device}_$condition.tbl]
    if {![file readable $path]} {
        puts stderr "delay_cell_sizes: $path not found; run alsize char for $condition first"
        exit 1
    }
    return [alsize::table::read $path]
}

proc vgs_at {table length current width} {
    return [alsize::table::solve $table id_w $length [expr {$current / $width}]]
}

proc show {label args} {
    set fields {}
    foreach {name value} $args {
        lappend fields "$name = [format %.4g $value]"
    }
    puts [format "%-34s %s" $label [join $fields {, }]]
}

set nfet_tt [table nfet_01v8_lvt tt_1.00V_27C]
set nfet_ss [table nfet_01v8_lvt ss_0.90V_-40C]
set pfet_tt [table pfet_01v8_lvt tt_1.00V_27C]
set pfet_sf [table pfet_01v8_lvt sf_0.90V_-40C]
set pfet_fs [table pfet_01v8_lvt fs_1.10V_85C]

# INPUT PAIR 6/1
foreach current {0.7e-6 1.4e-6} {
    set vgs [vgs_at $nfet_tt 1 $current 6]
    show "pair tt at $current A" vgs $vgs gm_id [alsize::table::value $nfet_tt gm_id 1 $vgs] \
        cgg_ff [expr {6e15 * ([alsize::table::value $nfet_tt cgg_w 1 $vgs] + [alsize::table::value $nfet_tt cov_w 1 $vgs])}]
}
set vgs [vgs_at $nfet_ss 1 1.4e-6 6]
show "pair ss_cold at 1.4e-6 A" vgs $vgs

# TAIL HALF 4/2
foreach {name table} [list tt $nfet_tt ss_cold $nfet_ss] {
    set vgs [vgs_at $table 2 0.7e-6 4]
    show "tail half $name at 0.7e-6 A" vgs $vgs vdsat [alsize::table::value $table vdsat 2 $vgs] \
        gm_id [alsize::table::value $table gm_id 2 $vgs]
}

# DIODE LOAD 2/1
foreach current {1.4e-6 2.4e-6} {
    show "diode fs 1.1 V 85 C at $current A" vsg [vgs_at $pfet_fs 1 $current 2]
}
show "diode sf_cold at 1.4e-6 A" vsg [vgs_at $pfet_sf 1 1.4e-6 2]

# VBP DEVICE 4/1 AGAINST 20/1
foreach width {4 20} {
    set vsg [vgs_at $pfet_sf 1 1.4e-6 $width]
    show "vbp device $width/1 sf_cold" vsg $vsg vbp [expr {0.9 - $vsg}] \
        gm_id [alsize::table::value $pfet_sf gm_id 1 $vsg]
}

# LOAD CAPACITOR 4/3, HALFWAY BETWEEN THE L = 2 AND L = 4 ROWS
set cgg [expr {([alsize::table::value $nfet_tt cgg_w 2 0.94] + [alsize::table::value $nfet_tt cgg_w 4 0.94]) / 2}]
show "load capacitor 4/3 tt at 0.94 V" cgg_ff [expr {4e15 * ($cgg + [alsize::table::value $nfet_tt cov_w 4 0.94])}]
