package provide alsize::deck 0.1

# ngspice decks and their logs, shared by alsize and the benches
namespace eval alsize::deck {
    # The kit's combined models are written for the HSPICE compatibility mode.
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set ngbehavior=hsa
    }
}

# TEMPLATES

proc alsize::deck::fill {template values} {
    foreach {key value} $values {
        set template [string map [list @$key@ $value] $template]
    }
    if {[regexp {@[A-Z_]+@} $template left]} {
        return -code error "template placeholder $left has no value"
    }
    return $template
}

proc alsize::deck::read_text {path} {
    if {![file readable $path]} {
        return -code error "$path not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc alsize::deck::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The dict in variable NAME of a Tcl file, read in a safe interpreter;
# LABEL names the file in messages
proc alsize::deck::read_dict {path name label} {
    if {![file readable $path]} {
        return -code error "$label $path not found"
    }
    set interp [interp create -safe]
    try {
        if {[catch {$interp eval [read_text $path]} message]} {
            return -code error "$label $path does not read: $message"
        }
        if {[catch {$interp eval [list set $name]} value] || [catch {dict size $value}]} {
            return -code error "$label $path holds no $name"
        }
    } finally {
        interp delete $interp
    }
    return $value
}

# LOG PARSING

proc alsize::deck::error_lines {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {(^|\s)(error|fatal)\M|simulation\(s\) aborted|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc alsize::deck::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc alsize::deck::parse {text names {source log}} {
    set errors [error_lines $text]
    if {[llength $errors] > 0} {
        return -code error "$source: ngspice error: [join $errors {; }]"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            return -code error "$source: $name is printed twice"
        }
        if {![is_number $value]} {
            return -code error "$source: $name has the unreadable value '$value'"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "$source: figure $name is missing"
        }
    }
    return $figures
}

# RUNS

proc alsize::deck::ngspice_version {} {
    if {[catch {exec ngspice --version} text]} {
        return ngspice
    }
    if {[regexp {ngspice-[0-9A-Za-z.+]+} $text version]} {
        return $version
    }
    return ngspice
}

proc alsize::deck::prepare {dir deck text} {
    variable spiceinit
    file mkdir $dir
    file delete -force [file join $dir run.log]
    write_text [file join $dir $deck] $text
    set lines [lmap line [split [string trim $spiceinit] \n] {string trim $line}]
    write_text [file join $dir .spiceinit] [join $lines \n]\n
    return [dict create dir $dir cmd [list ngspice -b $deck]]
}

proc alsize::deck::collect {dir code names source} {
    set log [file join $dir run.log]
    if {$code ne "0"} {
        set text ""
        catch {set text [read_text $log]}
        set errors [error_lines $text]
        set detail [expr {[llength $errors] > 0 ? ": [join $errors {; }]" : ""}]
        return -code error "$source: ngspice exited with code $code ($log)$detail"
    }
    return [parse [read_text $log] $names $source]
}
