package provide alsize::char 0.1
package require alsize::kit
package require alsize::run
package require alsize::table

namespace eval alsize::char {
    variable lengths {0.35 0.5 1 2 3 4 5 6 8 10 12}
    variable width 2               ;# um, inside the 1 to 3 um model bin
    variable step 0.01
    variable triode_vds 0.05
    variable low_vds_fraction 0.2   ;# of VDD, the second saturated point
    variable threshold_length 0.5
    variable threshold_current 1e-7 ;# A, times W/L
    variable threshold_step 0.001
    variable columns {l vgs id_w gm_id vdsat cgg_w cov_w rw gds_id id_w_low_vds}
    variable parameters {id gm vdsat cgg cgdo cgso gds}
}

proc alsize::char::option {options name default} {
    if {[dict exists $options $name]} {
        return [dict get $options $name]
    }
    return $default
}

proc alsize::char::main {root options} {
    # ARGUMENTS
    set process [alsize::kit::check_process [option $options corner tt]]
    set vdd [alsize::kit::check_number vdd [option $options vdd 1.0] 0.5 2.0]
    if {abs($vdd * 100 - round($vdd * 100)) > 1e-6} {
        return -code error "vdd $vdd is not on the 10 mV grid of the sweep"
    }
    set temp [alsize::kit::check_number temp [option $options temp 27] -55 150]
    set cores [alsize::run::cores]
    set workers [workers [option $options jobs $cores] $cores]
    set kit [option $options kit sky130A]
    set models [alsize::kit::models $kit]
    set spinit [file join [alsize::kit::root $kit] libs.tech combined spinit]
    if {![file readable $spinit]} {
        return -code error "ngspice set-up $spinit not found"
    }
    alsize::run::require ngspice
    set out [file normalize [option $options out [file join $root build char]]]

    set condition [format %s_%.2fV_%gC $process $vdd $temp]
    set command [list alsize char -corner $process -vdd $vdd -temp $temp]
    if {$kit ne "sky130A"} {
        lappend command -kit $kit
    }

    # RUNS
    set runs {}
    foreach device $alsize::kit::devices {
        set name ${device}_$condition
        set dir [file join $out run $name]
        file delete -force [file join $out $name.tbl] $dir
        file mkdir $dir
        file copy $spinit [file join $dir .spiceinit]
        set handle [open [file join $dir char.spice] w]
        puts -nonewline $handle [deck $device $process $vdd $temp $models]
        close $handle
        lappend runs [dict create dir $dir cmd [list ngspice -b char.spice]]
    }
    set codes [alsize::run::pool $runs $workers]

    # RESULTS
    set failed {}
    set results {}
    foreach device $alsize::kit::devices code $codes {
        set dir [file join $out run ${device}_$condition]
        if {$code != 0} {
            lappend failed "$device: ngspice exit $code, log [file join $dir run.log]"
            continue
        }
        if {[catch {collect $dir $device $vdd} result]} {
            lappend failed "$device: $result, log [file join $dir run.log]"
            continue
        }
        dict set results $device $result
    }
    if {[llength $failed] > 0} {
        return -code error "ngspice run failed, no table written: [join $failed {; }]"
    }

    # TABLES
    # Both tables are written and read back under a temporary name before
    # either takes its own, so a failure never leaves one set half written.
    set paths {}
    foreach device $alsize::kit::devices {
        set path [file join $out ${device}_$condition.tbl]
        lappend paths $path
        write $path.part $device $process $vdd $temp [dict get $results $device vt] \
            $command [dict get $results $device rows]
        if {[catch {alsize::table::read $path.part} message]} {
            file delete {*}[lmap path $paths {string cat $path .part}]
            return -code error "table of $device does not read back: $message"
        }
    }
    foreach device $alsize::kit::devices path $paths {
        file rename -force $path.part $path
        puts "table $device: $path"
    }
    foreach device $alsize::kit::devices {
        puts [format "vt %s = %.4f V" $device [dict get $results $device vt]]
    }
}

proc alsize::char::workers {jobs cores} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "jobs '$jobs' is not a positive whole number"
    }
    return [expr {min($jobs, $cores)}]
}

# DECK

# Vector names of the saved operating-point values of length index I
proc alsize::char::vectors {device index} {
    variable parameters
    set names {}
    foreach parameter $parameters {
        lappend names "@m.xs$index.msky130_fd_pr__$device\[$parameter\]"
    }
    lappend names "@m.xt$index.msky130_fd_pr__$device\[id\]"
    lappend names "@m.xw$index.msky130_fd_pr__$device\[id\]"
    return $names
}

proc alsize::char::threshold_vector {device} {
    return "@m.xvt.msky130_fd_pr__$device\[id\]"
}

# The PMOS sources are turned round so that every swept value is a magnitude
proc alsize::char::deck {device process vdd temp models} {
    variable lengths
    variable width
    variable step
    variable triode_vds
    variable low_vds_fraction
    variable threshold_length
    variable threshold_step

    set vdd [format %.2f $vdd]
    set half [format %.3f [expr {$vdd / 2.0}]]
    set low [format %.3f [expr {$vdd * $low_vds_fraction}]]
    set model sky130_fd_pr__$device
    if {[string match p* $device]} {
        set rail $vdd
        set sources [list "vgs rail g 0" "vsat rail dsat $half" "vlin rail dlin $triode_vds" "vlow rail dlow $low"]
    } else {
        set rail 0
        set sources [list "vgs g rail 0" "vsat dsat rail $half" "vlin dlin rail $triode_vds" "vlow dlow rail $low"]
    }

    set lines [list "* alsize char $device $process $vdd V [format %g $temp] C"]
    lappend lines ".lib \"$models\" $process" ".temp [format %g $temp]" ""
    lappend lines "* BIAS" "vrail rail 0 $rail" {*}$sources ""

    lappend lines "* DEVICES"
    set saved {}
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "xs$index dsat g rail rail $model w=$width l=$length"
        lappend lines "xt$index dlin g rail rail $model w=$width l=$length"
        lappend lines "xw$index dlow g rail rail $model w=$width l=$length"
        lappend saved {*}[vectors $device $index]
    }
    lappend lines "xvt dlin g rail rail $model w=$width l=$threshold_length" ""

    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "save [join $saved] [threshold_vector $device]"
    lappend lines "dc vgs 0 $vdd $step" "wrdata sweep.dat [join $saved]"
    lappend lines "dc vgs 0 $vdd $threshold_step" "wrdata threshold.dat [threshold_vector $device]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# OUTPUT

# Columns of an ngspice wrdata file, checked against the expected names and sweep
proc alsize::char::load {path names vdd step} {
    if {![file readable $path]} {
        return -code error "no output $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list v-sweep {*}$names]} {
        return -code error "$path:1: unexpected vectors '[lindex $lines 0]'"
    }
    set expected [expr {round($vdd / $step) + 1}]
    set data {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            return -code error "$path:$number: expected [llength $header] numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                return -code error "$path:$number: '$field' is not a number"
            }
        }
        set vgs [lindex $fields 0]
        if {abs($vgs - ($number - 2) * $step) > 1e-6} {
            return -code error "$path:$number: vgs $vgs is off the [expr {$step * 1000}] mV grid"
        }
        lappend data $fields
    }
    if {[llength $data] != $expected} {
        return -code error "$path holds [llength $data] points, expected $expected"
    }
    return $data
}

# Table rows and the threshold of one run folder
proc alsize::char::collect {dir device vdd} {
    variable lengths
    variable width
    variable step
    variable triode_vds
    variable threshold_length
    variable threshold_current
    variable threshold_step
    variable parameters

    set names {}
    foreach index [alsize::table::lseq [llength $lengths]] {
        lappend names {*}[vectors $device [expr {$index + 1}]]
    }
    set sweep [load [file join $dir sweep.dat] $names $vdd $step]
    set count [expr {[llength $parameters] + 2}]

    set rows {}
    foreach length $lengths index [alsize::table::lseq [llength $lengths]] {
        set first [expr {1 + $index * $count}]
        foreach fields $sweep {
            set vgs [lindex $fields 0]
            lassign [lrange $fields $first [expr {$first + $count - 1}]] id gm vdsat cgg cgdo cgso gds triode low
            set id [expr {abs($id)}]
            set triode [expr {abs($triode)}]
            if {$id == 0 || $triode == 0} {
                return -code error "zero drain current at L = $length um, vgs = $vgs V"
            }
            lappend rows [list $length $vgs [expr {$id / $width}] [expr {abs($gm) / $id}] \
                [expr {abs($vdsat)}] [expr {$cgg / $width}] [expr {($cgdo + $cgso) / $width}] \
                [expr {$triode_vds * $width / $triode}] [expr {abs($gds) / $id}] [expr {abs($low) / $width}]]
        }
    }

    set fine [load [file join $dir threshold.dat] [list [threshold_vector $device]] $vdd $threshold_step]
    set xs [lmap fields $fine {lindex $fields 0}]
    set ys [lmap fields $fine {expr {abs([lindex $fields 1])}}]
    set target [expr {$threshold_current * $width / $threshold_length}]
    if {[catch {alsize::table::crossing $xs $ys $target} vt]} {
        return -code error "drain current never reaches $target A between vgs 0 and $vdd V"
    }
    return [dict create rows $rows vt $vt]
}

proc alsize::char::write {path device process vdd temp vt command rows} {
    variable columns
    variable width
    variable triode_vds
    variable low_vds_fraction
    variable threshold_length
    variable threshold_current

    set handle [open $path w]
    puts $handle "# device $device"
    puts $handle "# corner $process"
    puts $handle [format "# vdd %.2f" $vdd]
    puts $handle [format "# temp %g" $temp]
    puts $handle "# width $width"
    puts $handle [format "# vds %.3f %.3f %.3f" [expr {$vdd / 2.0}] $triode_vds [expr {$vdd * $low_vds_fraction}]]
    puts $handle [format "# vt %.4f" $vt]
    puts $handle "# generated by alsize char ($command)"
    puts $handle "# units l um, vgs V, id_w A/um, gm_id 1/V, vdsat V, cgg_w F/um, cov_w F/um, rw ohm um, gds_id 1/V, id_w_low_vds A/um"
    puts $handle "# bias id_w to cov_w and gds_id at the first vds, rw at the second, id_w_low_vds at the third, vt at the second\
        for [format %g [expr {$threshold_current * 1e6}]] uA W/L with L = $threshold_length um"
    puts $handle "# source the model's id, gm, vdsat and gds as magnitudes, its cgg, and cgdo + cgso as cov_w"
    puts $handle $columns
    foreach row $rows {
        lassign $row length vgs id_w gm_id vdsat cgg_w cov_w rw gds_id low
        puts $handle [format "%g %.3f %.6e %.6g %.6g %.6e %.6e %.6e %.6g %.6e" \
            $length $vgs $id_w $gm_id $vdsat $cgg_w $cov_w $rw $gds_id $low]
    }
    close $handle
}
