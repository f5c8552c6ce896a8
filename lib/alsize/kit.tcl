package provide alsize::kit 0.1

namespace eval alsize::kit {
    variable kit sky130A
    variable processes {tt ss ff sf fs}
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable min_length 0.35
}

# The kit's folder under PDK_ROOT; any other kit name is refused
proc alsize::kit::root {{name sky130A}} {
    variable kit
    global env
    if {$name ne $kit} {
        return -code error "unknown kit $name: only $kit is supported"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        return -code error "kit $name not found under $env(PDK_ROOT)"
    }
    return $path
}

proc alsize::kit::models {{name sky130A}} {
    set path [file join [root $name] libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        return -code error "model library $path not found"
    }
    return $path
}

proc alsize::kit::magicrc {{name sky130A}} {
    set path [file join [root $name] libs.tech magic $name.magicrc]
    if {![file readable $path]} {
        return -code error "Magic set-up $path not found"
    }
    return $path
}

proc alsize::kit::check_process {process} {
    variable processes
    if {[lsearch -exact $processes $process] < 0} {
        return -code error "unknown corner $process: expected one of $processes"
    }
    return $process
}

proc alsize::kit::check_length {length} {
    variable min_length
    if {![string is double -strict $length]} {
        return -code error "length $length is not a number"
    }
    if {abs($length * 200 - round($length * 200)) > 1e-6} {
        return -code error "L = $length um is not on the 5 nm grid"
    }
    if {round($length * 200) < round($min_length * 200)} {
        return -code error "L = $length um is below the minimum of $min_length um"
    }
    return $length
}

proc alsize::kit::check_number {name value {low ""} {high ""}} {
    if {![string is double -strict $value]} {
        return -code error "$name '$value' is not a number"
    }
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        return -code error "$name $value is outside $low to $high"
    }
    return $value
}

# Corners of a limits file: a list of dicts with name process vdd temp res cap
proc alsize::kit::corners {path} {
    if {![file readable $path]} {
        return -code error "limits file $path not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[string match {\[*} $text]} {
            if {$current ne ""} {
                lappend corners [finish_corner $current $path]
            }
            set current [expr {$text eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            return -code error "$path:$number: cannot read '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$current ne ""} {
        lappend corners [finish_corner $current $path]
    }
    if {[llength $corners] == 0} {
        return -code error "$path holds no \[\[corner\]\]"
    }
    return $corners
}

proc alsize::kit::finish_corner {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            return -code error "$path:[dict get $corner line]: corner without $key"
        }
    }
    check_process [dict get $corner process]
    check_number vdd [dict get $corner vdd] 0.5 2.0
    check_number temp [dict get $corner temp] -55 150
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key nom
        } elseif {[dict get $corner $key] ni {low high}} {
            return -code error "$path:[dict get $corner line]: $key must be low or high"
        }
    }
    dict unset corner line
    return $corner
}

# Lines of a process section of the combined library, with the sections it
# calls written out and whole paths. The kit pairs its res and cap corners with
# typical devices only, so a corner's res and cap replace the section's nominal
# passive files, as signoff does.
proc alsize::kit::model_lines {process {res nom} {cap nom} {name sky130A}} {
    check_process $process
    foreach {key value} [list res $res cap $cap] {
        if {$value ni {nom low high}} {
            return -code error "$key must be nom, low or high, not $value"
        }
    }
    set lines [section_lines [models $name] $process]
    if {$res eq "nom" && $cap eq "nom"} {
        return $lines
    }
    set text [join $lines \n]
    if {![string match *parameters_res_nom* $text] || ![string match *parameters_cap_nom* $text]} {
        return -code error "section $process names no nominal passive files to replace"
    }
    set swap [list parameters_res_nom parameters_res_$res parameters_cap_nom parameters_cap_$cap \
        res_typical__cap_typical res_[expr {$res eq "nom" ? "typical" : $res}]__cap_[expr {$cap eq "nom" ? "typical" : $cap}]]
    return [split [string map $swap $text] \n]
}

proc alsize::kit::section_lines {path section} {
    if {![file readable $path]} {
        return -code error "model library $path not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line -indices "^\\.lib $section\\s*$" $text found]} {
        return -code error "$path has no section $section"
    }
    set start [expr {[lindex $found 1] + 1}]
    if {![regexp -line -indices -start $start {^\.endl} $text end]} {
        return -code error "$path: section $section has no .endl"
    }
    set folder [file dirname $path]
    set lines {}
    foreach line [split [string range $text $start [expr {[lindex $end 0] - 1}]] \n] {
        set words [lmap word [split [string trim $line]] {string trim $word {"'}}]
        switch -glob -- $line {
            ".lib *" {lappend lines {*}[section_lines [file join $folder [lindex $words 1]] [lindex $words 2]]}
            ".include *" {lappend lines ".include [file join $folder [lindex $words 1]]"}
            ".*" {lappend lines [string trim $line]}
        }
    }
    return $lines
}

# KEY of the [[spec]] row NAME in a limits file; a missing row or key is an error
proc alsize::kit::limit {path name key} {
    if {![file readable $path]} {
        return -code error "limits file $path not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set inside 0
    set row {}
    set found {}
    foreach line [concat $lines {{[end]}}] {
        set text [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $text]} {
            if {$inside && [dict exists $row name] && [dict get $row name] eq $name} {
                set found $row
            }
            set inside [expr {$text eq {[[spec]]}}]
            set row {}
            continue
        }
        if {$inside && [regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> field value]} {
            dict set row $field [string trim [string trim $value] {"}]
        }
    }
    if {[dict size $found] == 0} {
        return -code error "$path has no row $name"
    }
    if {![dict exists $found $key]} {
        return -code error "$path: row $name has no $key"
    }
    set value [dict get $found $key]
    if {![string is double -strict $value]} {
        return -code error "$path: $key of row $name is '$value', not a number"
    }
    return $value
}

# The threshold mismatch coefficient of DEVICE in V um: the kit's delvto of one
# device has the standard deviation coefficient / sqrt(W L) with W and L in um
proc alsize::kit::mismatch {device {name sky130A}} {
    variable devices
    if {$device ni $devices} {
        return -code error "no mismatch coefficient for $device: expected one of $devices"
    }
    set path [file join [root $name] libs.tech combined continuous models_global.spice]
    if {![file readable $path]} {
        return -code error "model parameters $path not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\+?\\s*sw_mm_vth0_sky130_fd_pr__${device}\\s*=\\s*(\\S+)" $text -> value]
        || ![string is double -strict $value] || $value <= 0} {
        return -code error "$path holds no positive sw_mm_vth0 for $device"
    }
    return $value
}
