package provide alsize::sim 0.1
package require alsize::kit
package require alsize::run
package require alsize::deck
package require alsize::aggregate

namespace eval alsize::sim {
    variable options {bench corners temp vdd jobs out}
    variable defaults {vdd {0.9 1.0 1.1} out build/sim}
    variable usage {usage: alsize sim -bench {freq tune supply start} -corners {tt ss ff sf fs} -temp {-40 27 85} [-vdd {0.9 1.0 1.1}] [-jobs N] [-out DIR]}
    variable state
}

# OPTIONS

# Each option takes the words up to the next option, so that a list may be one
# word ("freq tune") or several (freq tune, or {freq tune} split by the shell).
# A word that starts with a dash and a letter is an option, so -40 is a value.
proc alsize::sim::parse_options {arguments} {
    variable options
    variable defaults
    set parsed [dict create]
    set name ""
    foreach word $arguments {
        if {[regexp {^-[A-Za-z]} $word]} {
            set name [string range $word 1 end]
            if {$name ni $options} {
                return -code error "unknown option $word"
            }
            if {[dict exists $parsed $name]} {
                return -code error "option $word is given twice"
            }
            dict set parsed $name {}
            continue
        }
        if {$name eq ""} {
            return -code error "value '$word' comes before any option"
        }
        foreach value [regexp -all -inline {[^\s{}]+} $word] {
            dict lappend parsed $name $value
        }
    }
    dict for {name values} $parsed {
        if {[llength $values] == 0} {
            return -code error "option -$name has no value"
        }
    }
    foreach name {bench corners temp} {
        if {![dict exists $parsed $name]} {
            return -code error "option -$name is required"
        }
    }
    dict for {name value} $defaults {
        if {![dict exists $parsed $name]} {
            dict set parsed $name $value
        }
    }
    if {![dict exists $parsed jobs]} {
        dict set parsed jobs [expr {max(1, [alsize::run::cores] - 1)}]
    }
    return [check_options $parsed]
}

proc alsize::sim::check_options {parsed} {
    foreach name {bench corners temp vdd} {
        set values [dict get $parsed $name]
        if {[llength [lsort -unique $values]] != [llength $values]} {
            return -code error "option -$name repeats a value: $values"
        }
    }
    foreach process [dict get $parsed corners] {
        alsize::kit::check_process $process
    }
    foreach temp [dict get $parsed temp] {
        alsize::kit::check_number temperature $temp -55 150
    }
    foreach vdd [dict get $parsed vdd] {
        alsize::kit::check_number vdd $vdd 0.5 2.0
    }
    foreach name {out jobs} {
        if {[llength [dict get $parsed $name]] != 1} {
            return -code error "option -$name takes one value"
        }
    }
    set jobs [dict get $parsed jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "-jobs $jobs is not a positive count"
    }
    return $parsed
}

# TABLES OF THE SIGNOFF FILES

# Entries of the [[HEADER]] tables of a TOML file as dicts of their keys. Only
# single-line "key = value" lines are read; a string value loses its quotes.
proc alsize::sim::read_tables {path header} {
    set lines [split [alsize::deck::read_text $path] \n]
    set entries {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {
                lappend entries $current
            }
            set current [expr {$text eq "\[\[$header\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $text -> key value]} {
            return -code error "$path:$number: cannot read '$text'"
        }
        if {[dict exists $current $key]} {
            return -code error "$path:$number: $key is given twice"
        }
        if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $value -> string]} {
            set value $string
        } elseif {[string index $value 0] eq "\""} {
            return -code error "$path:$number: cannot read the string of $key"
        } else {
            set value [string trim [regsub {#.*$} $value ""]]
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend entries $current
    }
    return $entries
}

# Benches of a signoff configuration as name -> {deck DECK post POST}; a bench
# run by a command has no deck
proc alsize::sim::read_benches {path} {
    set benches [dict create]
    foreach entry [read_tables $path bench] {
        set line [dict get $entry line]
        if {![dict exists $entry name] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $entry name]]} {
            return -code error "$path:$line: bench without a readable name"
        }
        set name [dict get $entry name]
        if {[dict exists $benches $name]} {
            return -code error "$path:$line: bench $name is given twice"
        }
        set bench [dict create deck "" post ""]
        foreach key {deck post} {
            if {[dict exists $entry $key]} {
                dict set bench $key [dict get $entry $key]
            }
        }
        dict set benches $name $bench
    }
    return $benches
}

# Rows of a limits file as a list of dicts with name, figure, bench, limits
# (min and max as given), samples (0 without) and stretch
proc alsize::sim::read_rows {path} {
    set rows {}
    set names {}
    foreach entry [read_tables $path spec] {
        set line [dict get $entry line]
        foreach key {name figure} {
            if {![dict exists $entry $key]} {
                return -code error "$path:$line: spec row without $key"
            }
        }
        set name [dict get $entry name]
        if {$name in $names} {
            return -code error "$path:$line: spec row $name is given twice"
        }
        lappend names $name
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\.([A-Za-z_][A-Za-z0-9_]*)$} [dict get $entry figure] -> bench figure]} {
            return -code error "$path:$line: figure '[dict get $entry figure]' of $name is not BENCH.NAME"
        }
        set limits [dict create]
        foreach key {min max} {
            if {[dict exists $entry $key]} {
                if {![alsize::deck::is_number [dict get $entry $key]]} {
                    return -code error "$path:$line: $key of $name is '[dict get $entry $key]', not a number"
                }
                dict set limits $key [dict get $entry $key]
            }
        }
        if {[dict size $limits] == 0} {
            return -code error "$path:$line: spec row $name has neither min nor max"
        }
        set samples 0
        if {[dict exists $entry samples]} {
            set samples [dict get $entry samples]
            if {![string is integer -strict $samples] || $samples < 1} {
                return -code error "$path:$line: samples of $name is '$samples', not a count"
            }
        }
        set stretch false
        if {[dict exists $entry stretch]} {
            set stretch [dict get $entry stretch]
            if {$stretch ni {true false}} {
                return -code error "$path:$line: stretch of $name is '$stretch', not true or false"
            }
        }
        set unit [expr {[dict exists $entry unit] ? [dict get $entry unit] : ""}]
        lappend rows [dict create name $name figure $figure bench $bench limits $limits \
            samples $samples stretch $stretch unit $unit]
    }
    if {[llength $rows] == 0} {
        return -code error "$path holds no \[\[spec\]\] row"
    }
    return $rows
}

# GRID

proc alsize::sim::points {options} {
    set points {}
    foreach process [dict get $options corners] {
        foreach vdd [dict get $options vdd] {
            foreach temp [dict get $options temp] {
                lappend points [dict create name ${process}_${vdd}_$temp process $process vdd $vdd temp $temp]
            }
        }
    }
    return $points
}

# The deck with the header that signoff gives it after its title line
proc alsize::sim::deck_text {root template point} {
    set header [alsize::kit::model_lines [dict get $point process]]
    lappend header ".option seed=1" ".temp [dict get $point temp]" ".param vdd=[dict get $point vdd]"
    lappend header ".include [file join $root build vco_pair.spice]"
    set lines [split [string map [list {$ROOT} $root] $template] \n]
    return [join [linsert $lines 1 {*}$header] \n]
}

# FIGURES

# Values of NAMES in the lines "name = value" of TEXT, added to FIGURES
proc alsize::sim::read_figures {text names figures source} {
    set errors [alsize::deck::error_lines $text]
    if {[llength $errors] > 0} {
        return -code error "$source: [join $errors {; }]"
    }
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            return -code error "$source: $name is printed twice"
        }
        if {![alsize::deck::is_number $value]} {
            return -code error "$source: $name has the unreadable value '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures of one finished point: the log of ngspice, then the post's output
proc alsize::sim::point_figures {root job code} {
    set dir [dict get $job dir]
    set log [file join $dir run.log]
    set text ""
    catch {set text [alsize::deck::read_text $log]}
    if {$code ne "0"} {
        set errors [alsize::deck::error_lines $text]
        set detail [expr {[llength $errors] > 0 ? ": [join $errors {; }]" : ""}]
        return -code error "ngspice exited with code $code ($log)$detail"
    }
    set names [dict get $job names]
    set figures [read_figures $text $names [dict create] $log]

    set post [dict get $job post]
    if {$post ne ""} {
        set point [dict get $job point]
        set environment [list SIGNOFF_DIR=$dir SIGNOFF_CORNER=[dict get $point name] \
            SIGNOFF_PROCESS=[dict get $point process] SIGNOFF_VDD=[dict get $point vdd] \
            SIGNOFF_TEMP=[dict get $point temp]]
        set status [catch {
            exec env {*}$environment bash -c {cd "$0" || exit 126; exec bash -c "$1"} $root $post 2>@1
        } output]
        alsize::deck::write_text [file join $dir post.out] $output\n
        if {$status != 0} {
            set errors [alsize::deck::error_lines $output]
            set detail [expr {[llength $errors] > 0 ? ": [join $errors {; }]" : ""}]
            return -code error "post '$post' failed ([file join $dir post.out])$detail"
        }
        set figures [read_figures $output $names $figures "post '$post'"]
    }

    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        return -code error "no value of [join $missing {, }] ($log)"
    }
    return $figures
}

# RUNS

# Runs the jobs, at most WORKERS at once, and prints a line as each ends.
# Returns job index -> {figures DICT} or {error MESSAGE}.
proc alsize::sim::run_jobs {root jobs workers} {
    variable state
    array unset state
    set state(jobs) $jobs
    set state(done) 0
    set state(results) [dict create]
    set state(root) $root
    alsize::run::pool $jobs $workers alsize::sim::finish_point
    return $state(results)
}

proc alsize::sim::finish_point {index code seconds} {
    variable state
    set job [lindex $state(jobs) $index]
    if {[catch {point_figures $state(root) $job $code} figures]} {
        dict set state(results) $index [dict create error $figures]
        set verdict "failed, $figures"
    } else {
        dict set state(results) $index [dict create figures $figures]
        set verdict ok
    }
    incr state(done)
    puts "\[$state(done)/[llength $state(jobs)]\] [dict get $job bench] [dict get $job point name]: $verdict, [format %.1f $seconds] s"
    flush stdout
}

# REPORT

proc alsize::sim::number {value} {
    return [format %.4g $value]
}

proc alsize::sim::limit_text {limits unit} {
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    if {[dict exists $limits min] && [dict exists $limits max]} {
        return "[dict get $limits min] to [dict get $limits max]$suffix"
    }
    if {[dict exists $limits min]} {
        return "min [dict get $limits min]$suffix"
    }
    return "max [dict get $limits max]$suffix"
}

proc alsize::sim::miss_text {value limits} {
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return "below [dict get $limits min]"
    }
    return "above [dict get $limits max]"
}

# The report's text and the number of misses, from row -> point -> value over
# POINTS and the failures of the run
proc alsize::sim::report {command options rows values points failures} {
    set names [lmap point $points {dict get $point name}]
    set benches [dict get $options bench]
    lappend lines "# Corner grid of the VCO pair" ""
    lappend lines "Generated by `$command` on [clock format [clock seconds] -format %Y-%m-%d] with [alsize::deck::ngspice_version]. Do not edit." ""
    set subject [expr {[llength $benches] == 1 ? "The bench $benches" : "The benches [join [lrange $benches 0 end-1] {, }] and [lindex $benches end]"}]
    lappend lines "$subject ran on the pair's schematic (build/vco_pair.spice) at every combination of process ([join [dict get $options corners] {, }]), VDD ([join [dict get $options vdd] {, }] V) and temperature ([join [dict get $options temp] {, }] C), with the passives nominal. Each deck was given the header that signoff gives it, and each point ran in its own folder under [dict get $options out], named PROCESS_VDD_TEMP. The limits are those of signoff/vco_pair.limits.toml."
    lappend lines ""
    lappend lines "Rows with samples are judged here on the run without mismatch at each point, not on their sample statistic. Rows that signoff judges at named corners only are judged over the whole grid. Stretch rows gate nothing."
    lappend lines ""

    # Worst values
    lappend lines "## Worst values" ""
    lappend lines "| row | figure | limit | worst | at |"
    lappend lines "|---|---|---|---|---|"
    set misses {}
    set unjudged {}
    foreach row $rows {
        if {[dict get $row bench] ni $benches} {
            continue
        }
        set name [dict get $row name]
        set limits [dict get $row limits]
        set unit [dict get $row unit]
        set label $name
        if {[dict get $row stretch]} {
            append label " (stretch)"
        } elseif {[dict get $row samples] > 0} {
            append label " (samples at the nominal point)"
        }
        set figure [dict get $row bench].[dict get $row figure]
        set row_values [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        if {[catch {alsize::aggregate::worst $row_values $limits $names} worst]} {
            lappend lines "| $label | $figure | [limit_text $limits $unit] | not judged: $worst | |"
            lappend unjudged "$name: not judged, $worst"
        } else {
            lassign $worst value point
            lappend lines "| $label | $figure | [limit_text $limits $unit] | [number $value] | $point |"
        }

        # Misses among the points that hold a value
        foreach point [alsize::aggregate::misses $row_values $limits] {
            set value [dict get $row_values $point]
            set text "$name ($figure) at $point: [number $value][expr {$unit eq "" ? "" : " $unit"}], [miss_text $value $limits]"
            if {[dict get $row stretch]} {
                append text " (stretch)"
            }
            lappend misses $text
        }
    }
    set left_out {}
    foreach row $rows {
        if {[dict get $row bench] ni $benches} {
            lappend left_out [dict get $row name]
        }
    }
    lappend lines ""
    if {[llength $left_out] > 0} {
        lappend lines "The rows of benches not run here are left out: [join $left_out {, }]." ""
    }

    # Misses
    lappend lines "## Misses" ""
    if {[llength $misses] == 0 && [llength $unjudged] == 0} {
        lappend lines "Every point meets every row of the benches run."
    }
    foreach miss $misses {
        lappend lines "- $miss"
    }
    foreach text $unjudged {
        lappend lines "- $text"
    }
    lappend lines ""

    # Failed points
    if {[llength $failures] > 0} {
        lappend lines "## Failed points" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
        lappend lines ""
    }
    return [list [join $lines \n] [llength $misses]]
}

# MAIN

proc alsize::sim::command_line {arguments} {
    set words [lmap word $arguments {
        expr {[regexp {\s} $word] ? "\"$word\"" : $word}
    }]
    return [join [list alsize sim {*}$words]]
}

proc alsize::sim::main {root arguments} {
    variable usage
    if {[catch {parse_options $arguments} options]} {
        puts stderr "alsize sim: $options"
        puts stderr $usage
        return 2
    }
    if {[catch {run $root $arguments $options} code]} {
        puts stderr "alsize sim: $code"
        return 1
    }
    return $code
}

proc alsize::sim::run {root arguments options} {
    set config signoff/vco_pair.toml
    set limits_file signoff/vco_pair.limits.toml
    set benches [read_benches [file join $root $config]]
    set rows [read_rows [file join $root $limits_file]]

    # A bench that signoff does not run yet is found by its file names
    foreach bench [dict get $options bench] {
        set deck benches/$bench.spice
        if {![dict exists $benches $bench] && [file readable [file join $root $deck]]} {
            set post [expr {[file readable [file join $root benches ${bench}_post.tcl]] ? "tclsh benches/${bench}_post.tcl" : ""}]
            dict set benches $bench [dict create deck $deck post $post]
            puts "bench $bench is not in $config; alsize sim runs $deck[expr {$post eq "" ? "" : " with $post"}]"
        }
    }

    # Checks before any run
    set problems {}
    foreach bench [dict get $options bench] {
        if {![dict exists $benches $bench]} {
            lappend problems "bench $bench has no \[\[bench\]\] entry in $config"
        } elseif {[dict get $benches $bench deck] eq ""} {
            lappend problems "bench $bench has no deck in $config"
        } elseif {![file readable [file join $root [dict get $benches $bench deck]]]} {
            lappend problems "deck [dict get $benches $bench deck] of bench $bench not found"
        }
    }
    if {[llength $problems] > 0} {
        return -code error [join $problems "\n"]
    }
    set netlist [file join $root build vco_pair.spice]
    if {![file readable $netlist]} {
        return -code error "$netlist not found: run make netlists first"
    }
    alsize::run::require ngspice
    alsize::run::require bash

    # Jobs
    set out [dict get $options out]
    if {[file pathtype $out] ne "absolute"} {
        set out [file join $root $out]
    }
    set points [points $options]
    set jobs {}
    foreach bench [dict get $options bench] {
        set deck [dict get $benches $bench deck]
        set template [alsize::deck::read_text [file join $root $deck]]
        set names {}
        foreach row $rows {
            if {[dict get $row bench] eq $bench} {
                lappend names [dict get $row figure]
            }
        }
        set names [lsort -unique $names]
        if {[llength $names] == 0} {
            return -code error "no row of $limits_file binds a figure of bench $bench"
        }
        foreach point $points {
            set dir [file join $out $bench [dict get $point name]]
            file delete -force $dir
            set job [alsize::deck::prepare $dir $bench.spice [deck_text $root $template $point]]
            dict set job bench $bench
            dict set job point $point
            dict set job names $names
            dict set job post [dict get $benches $bench post]
            lappend jobs $job
        }
    }
    puts "alsize sim: [llength $jobs] runs, [dict get $options jobs] at once, in $out"
    flush stdout
    set results [run_jobs $root $jobs [dict get $options jobs]]

    # Values of each row
    set values [dict create]
    set failures {}
    set index 0
    foreach job $jobs {
        set result [dict get $results $index]
        incr index
        set bench [dict get $job bench]
        set point [dict get $job point name]
        if {[dict exists $result error]} {
            lappend failures "$bench at $point: [dict get $result error]"
            continue
        }
        foreach row $rows {
            if {[dict get $row bench] eq $bench} {
                dict set values [dict get $row name] $point [dict get $result figures [dict get $row figure]]
            }
        }
    }

    lassign [report [command_line $arguments] $options $rows $values $points $failures] text missed
    puts ""
    puts $text
    alsize::deck::write_text [file join $root reports sim.md] $text\n
    if {[llength $failures] > 0} {
        puts stderr "alsize sim: [llength $failures] of [llength $jobs] runs failed:"
        foreach failure $failures {
            puts stderr "  $failure"
        }
        return 1
    }
    if {$missed > 0} {
        puts stderr "alsize sim: $missed values miss their rows, listed in reports/sim.md"
    }
    return 0
}
