set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::kit
package require alsize::run
package require alsize::deck

namespace eval pair_report {
    variable rows {f0_a f0_b current_a current_b nonlinearity_a nonlinearity_b gain_ratio_a gain_ratio_b}
    variable split_corners {tt ff_hot}
    variable split_figures {f_mhz ring_ua replica_ua converters_ua buffer_ua total_ua}
    variable split_cells {vco_delay_cell vco_control vco_replica_bias vco_buffer}
    variable split_tolerance 2.0                   ;# %, split total against current_a
    variable workers 2

    # Budget of one VCO at tt and at ff, 85 C, 1.1 V (uA), from the VCO pair
    # architecture, section Operating point and budgets
    variable budget {
        cells {5.6 9.5}
        half_cell {1.4 2.4}
        converters {4.2 7.1}
        amplifiers {6 10}
        buffer {4 6}
        total {21.2 35}
    }
}

# SIGNOFF VALUES

# Fields of one CSV line as Python's csv module writes them
proc pair_report::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } else {
            append field $char
        }
    }
    if {$quoted} {
        return -code error "unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Schematic values of the named rows at the named corners, as row -> corner -> value
proc pair_report::read_values {path rows corners} {
    if {![file readable $path]} {
        return -code error "signoff values $path not found: run `signoff run signoff/vco_pair.toml` first"
    }
    set lines [split [string map [list \r ""] [alsize::deck::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error "$path:1: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            return -code error "$path:$number: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row ni $rows || $where ni $corners || $netlist ne "schematic"} {
            continue
        }
        if {![alsize::deck::is_number $value]} {
            return -code error "$path:$number: $row at $where is '$value', not a number"
        }
        if {[dict exists $values $row $where]} {
            return -code error "$path:$number: $row at $where appears twice"
        }
        dict set values $row $where $value
    }
    set missing {}
    foreach row $rows {
        foreach corner $corners {
            if {![dict exists $values $row $corner]} {
                lappend missing "$row at $corner"
            }
        }
    }
    if {[llength $missing] > 0} {
        return -code error "$path holds no schematic value of [join $missing {, }]"
    }
    return $values
}

proc pair_report::read_verdict {path} {
    if {![file readable $path]} {
        return -code error "signoff report $path not found"
    }
    if {![regexp {"verdict":\s*"([^"]+)"} [alsize::deck::read_text $path] -> verdict]} {
        return -code error "signoff report $path holds no verdict"
    }
    return $verdict
}

# LIMITS

# The row's min and max that the limits file gives, as a dict
proc pair_report::limits {path row} {
    set found [dict create]
    foreach key {min max} {
        if {[catch {alsize::kit::limit $path $row $key} value]} {
            if {[string match "*row $row has no $key" $value]} {
                continue
            }
            return -code error $value
        }
        dict set found $key $value
    }
    if {[dict size $found] == 0} {
        return -code error "$path: row $row has neither min nor max"
    }
    return $found
}

# How far VALUE lies outside its limits, as {min|max excess}, or empty within them
proc pair_report::miss {value limits} {
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return [list max [expr {$value - [dict get $limits max]}]]
    }
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return [list min [expr {[dict get $limits min] - $value}]]
    }
    return {}
}

proc pair_report::mark {value limits digits} {
    set text [format "%.${digits}f" $value]
    if {[llength [miss $value $limits]] > 0} {
        append text " (miss)"
    }
    return $text
}

proc pair_report::limit_text {limits} {
    if {[dict exists $limits min] && [dict exists $limits max]} {
        return "[dict get $limits min] to [dict get $limits max]"
    }
    if {[dict exists $limits max]} {
        return "max [dict get $limits max]"
    }
    return "min [dict get $limits min]"
}

# PREDICTION

proc pair_report::read_prediction {path tt} {
    set prediction [alsize::deck::read_dict $path prediction predictions]
    foreach key {condition f0_mhz f0_schematic_mhz window_f0_schematic_mhz} {
        if {![dict exists $prediction $key]} {
            return -code error "predictions $path have no $key"
        }
    }
    set window [dict get $prediction window_f0_schematic_mhz]
    if {[catch {dict size $window} count] || $count == 0} {
        return -code error "predictions $path: window_f0_schematic_mhz '$window' is not a list of corners and frequencies"
    }
    dict for {name value} $window {
        if {![alsize::deck::is_number $value] || $value <= 0} {
            return -code error "predictions $path: window_f0_schematic_mhz of $name '$value' is not a positive number"
        }
    }
    foreach key {f0_mhz f0_schematic_mhz} {
        set value [dict get $prediction $key]
        if {![alsize::deck::is_number $value] || $value <= 0} {
            return -code error "predictions $path: $key '$value' is not a positive number"
        }
    }
    lassign [dict get $prediction condition] process vdd temp
    if {$process ne [dict get $tt process] || ![alsize::deck::is_number $vdd] || ![alsize::deck::is_number $temp]
        || $vdd != [dict get $tt vdd] || $temp != [dict get $tt temp]} {
        return -code error "predictions $path are for [dict get $prediction condition], not for tt ([dict get $tt process] [dict get $tt vdd] [dict get $tt temp])"
    }
    return $prediction
}

# The locked corner that a window corner of alsize size names, as
# PROCESS_VDD_TEMP_PASSIVES (ff_0.90_85_high)
proc pair_report::window_corner {corners key} {
    lassign [split $key _] process vdd temp passives
    foreach corner $corners {
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
        if {[dict get $corner process] eq $process && [alsize::deck::is_number $vdd] && [alsize::deck::is_number $temp]
            && abs([dict get $corner vdd] - $vdd) < 1e-6 && abs([dict get $corner temp] - $temp) < 1e-6 && $res eq $passives} {
            return [dict get $corner name]
        }
    }
    return -code error "no locked corner is the window corner $key of the predictions"
}

# SPLIT

# The deck with the corner's models, temperature, supply and cells after its title line
proc pair_report::split_deck {template corner models netlist_dir root} {
    variable split_cells
    set header $models
    lappend header ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach cell $split_cells {
        lappend header ".include [file join $netlist_dir $cell.spice]"
    }
    set lines [split [string map [list {$ROOT} $root] $template] \n]
    return [join [linsert $lines 1 {*}$header] \n]
}

# Figures of one finished run in DIR; CODE is ngspice's exit code
proc pair_report::split_result {dir code source} {
    variable split_figures
    set figures [alsize::deck::collect $dir $code $split_figures $source]
    dict for {name value} $figures {
        if {$value <= 0} {
            return -code error "$source: $name is $value, not a positive figure"
        }
    }
    return $figures
}

# Figures of benches/split.spice at the named corners, as corner -> figures
proc pair_report::run_split {root corners} {
    variable split_cells
    variable workers
    alsize::run::require ngspice
    set template [alsize::deck::read_text [file join $root benches split.spice]]
    set netlist_dir [file join $root build netlist]
    foreach cell $split_cells {
        if {![file readable [file join $netlist_dir $cell.spice]]} {
            return -code error "[file join $netlist_dir $cell.spice] not found: run make netlists first"
        }
    }

    set jobs {}
    foreach corner $corners {
        set models [alsize::kit::model_lines [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
        set dir [file join $root build pair_report [dict get $corner name]]
        file delete -force $dir
        lappend jobs [alsize::deck::prepare $dir split.spice [split_deck $template $corner $models $netlist_dir $root]]
    }
    set codes [alsize::run::pool $jobs $workers]

    set results [dict create]
    set failures {}
    foreach corner $corners job $jobs code $codes {
        set source "split [dict get $corner name]"
        if {[catch {split_result [dict get $job dir] $code $source} figures]} {
            lappend failures $figures
        } else {
            dict set results [dict get $corner name] $figures
        }
    }
    if {[llength $failures] > 0} {
        return -code error "split failed:\n  [join $failures "\n  "]"
    }
    return $results
}

# The split's total against signoff's current_a, in percent of the latter
proc pair_report::split_difference {total current} {
    if {$current <= 0} {
        return -code error "current_a is $current uA, not a positive current"
    }
    return [expr {100.0 * ($total - $current) / $current}]
}

proc pair_report::split_agrees {total current} {
    variable split_tolerance
    return [expr {abs([split_difference $total $current]) <= $split_tolerance}]
}

# Split blocks beside the budget's branches: {label short figure budget-at-tt budget-at-ff}
proc pair_report::budget_rows {} {
    variable budget
    set bias_tt 0.0
    set bias_ff 0.0
    foreach branch {half_cell converters amplifiers} {
        lassign [dict get $budget $branch] tt ff
        set bias_tt [expr {$bias_tt + $tt}]
        set bias_ff [expr {$bias_ff + $ff}]
    }
    return [list \
        [list "ring (4 delay cells)" ring ring_ua {*}[dict get $budget cells]] \
        [list "replica bias and both converters" "replica bias with the converters" bias_ua $bias_tt $bias_ff] \
        [list "buffer" buffer buffer_ua {*}[dict get $budget buffer]] \
        [list "total" "whole VCO" total_ua {*}[dict get $budget total]]]
}

# RUN RECORD

proc pair_report::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        return -code error "git rev-parse failed: $head"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        return -code error "git status failed: $changes"
    }
    if {[string trim $changes] ne ""} {
        append head " with uncommitted changes"
    }
    return $head
}

# REPORT

proc pair_report::fmt {value digits} {
    return [format "%.${digits}f" $value]
}

proc pair_report::corner_text {corner} {
    set text "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    if {[dict get $corner res] ne "nom" || [dict get $corner cap] ne "nom"} {
        append text ", res [dict get $corner res], cap [dict get $corner cap]"
    }
    return $text
}

# One table of rows {row label unit digits} over the corners, with the misses it finds appended to MISSES
proc pair_report::corner_table {corners values limits columns misses_name} {
    upvar 1 $misses_name misses
    set header "| corner |"
    set rule "|---|"
    foreach column $columns {
        lassign $column row label unit
        set unit_text [expr {$unit eq "" ? "" : "$unit, "}]
        append header " $label ($unit_text[limit_text [dict get $limits $row]]) |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach corner $corners {
        set name [dict get $corner name]
        set line "| $name |"
        foreach column $columns {
            lassign $column row label unit digits
            set value [dict get $values $row $name]
            set row_limits [dict get $limits $row]
            append line " [mark $value $row_limits $digits] |"
            set found [miss $value $row_limits]
            if {[llength $found] > 0} {
                lassign $found side excess
                set word [expr {$side eq "max" ? "above its maximum" : "below its minimum"}]
                set unit_text [expr {$unit in {"" %} ? $unit : " $unit"}]
                lappend misses "$label at $name is [fmt $value $digits]$unit_text, [fmt $excess $digits]$unit_text $word of [dict get $row_limits $side]$unit_text"
            }
        }
        lappend lines $line
    }
    return $lines
}

proc pair_report::misses_text {misses} {
    if {[llength $misses] == 0} {
        return [list "Every value of these rows lies within its limit."]
    }
    set lines [list "[llength $misses] values miss their limits and are marked (miss):" ""]
    foreach miss $misses {
        lappend lines "- $miss"
    }
    return $lines
}

proc pair_report::report {stamp corners values limits prediction split version} {
    variable split_corners
    variable split_tolerance

    lappend lines "# Schematic figures of the VCO pair" ""
    lappend lines $stamp ""
    lappend lines "These are schematic figures. The pair has no layout yet, so signoff simulated the netlists of alsize size, which hold no wiring. In every bench the control inputs V_int and V_prop come from ideal sources, not from the loop that will drive them. VCO A and VCO B are instances of the same cell."
    lappend lines ""
    lappend lines "We took the rows f0, current, nonlinearity and gain ratio of both VCOs at the 8 corners of the pair's limits, from the values of the signoff run named above. A value marked (miss) lies outside its row's limit, which the column's header gives."
    lappend lines ""

    # CORNERS
    lappend lines "## Corners" ""
    lappend lines "| corner | process, VDD, temperature, passives |" "|---|---|"
    foreach corner $corners {
        lappend lines "| [dict get $corner name] | [corner_text $corner] |"
    }
    lappend lines ""
    lappend lines "Passives are nominal where no res and cap are named."
    lappend lines ""

    # ROWS
    set misses {}
    lappend lines "## Frequency and supply current" ""
    lappend lines "The frequency is at V_int = V_prop = 0.5 V, and the supply current of each VCO includes its bias and its buffer."
    lappend lines ""
    lappend lines {*}[corner_table $corners $values $limits {
        {f0_a "f0 A" MHz 3} {f0_b "f0 B" MHz 3} {current_a "current A" uA 2} {current_b "current B" uA 2}
    } misses]
    lappend lines ""
    lappend lines "## Tuning" ""
    lappend lines "The nonlinearity is the largest distance of f from the end-point line over V_int from 0.45 to 0.55 V, in percent of the span. kratio is the gain from V_prop over the gain from V_int."
    lappend lines ""
    lappend lines {*}[corner_table $corners $values $limits {
        {nonlinearity_a "nonlinearity A" % 3} {nonlinearity_b "nonlinearity B" % 3} {gain_ratio_a "kratio A" "" 3} {gain_ratio_b "kratio B" "" 3}
    } misses]
    lappend lines ""
    lappend lines {*}[misses_text $misses]
    lappend lines ""

    # PREDICTION
    set simulated [dict get $values f0_a tt]
    set predicted [dict get $prediction f0_schematic_mhz]
    set gap [expr {100.0 * ($simulated - $predicted) / $predicted}]
    lappend lines "## f0 against the sizing prediction" ""
    lappend lines "alsize size predicts f0 at tt from its tables (build/predictions.tcl). Its schematic figure leaves the wiring out, as the netlists of this run do."
    lappend lines ""
    lappend lines "| figure | f0 at tt (MHz) |" "|---|---|"
    lappend lines "| VCO A, signoff schematic run | [fmt $simulated 3] |"
    lappend lines "| alsize size, without wiring (f0_schematic_mhz) | [fmt $predicted 3] |"
    lappend lines "| alsize size, with the wiring estimate (f0_mhz) | [fmt [dict get $prediction f0_mhz] 3] |"
    lappend lines ""
    lappend lines "The schematic run lies [format %+.1f $gap]% from the prediction without wiring. With its wiring estimate alsize size predicts [fmt [dict get $prediction f0_mhz] 2] MHz (f0_mhz), which this run cannot show because its netlists hold no wiring."
    lappend lines ""
    lappend lines "alsize size sets the tail current between the window corners from eta fitted at each of them (window_f0_schematic_mhz, without wiring):"
    lappend lines ""
    lappend lines "| corner | VCO A, signoff schematic run (MHz) | alsize size, without wiring (MHz) | gap |" "|---|---|---|---|"
    dict for {key predicted} [dict get $prediction window_f0_schematic_mhz] {
        set name [window_corner $corners $key]
        set simulated [dict get $values f0_a $name]
        lappend lines "| $name | [fmt $simulated 3] | [fmt $predicted 3] | [format %+.1f [expr {100.0 * ($simulated - $predicted) / $predicted}]]% |"
    }
    lappend lines ""

    # SPLIT
    lappend lines "## Current split of one VCO" ""
    lappend lines "The signoff run measures each VCO's supply current as a whole. The deck benches/split.spice runs one VCO with its blocks on separate supply pins at the same voltage, with both control inputs at 0.5 V from ideal sources and 10 fF on the buffer's output, and averages each pin's current over 16 periods. It ran in $version at tt and ff_hot, one process per corner with one thread, each in its own folder under build/pair_report."
    lappend lines ""
    lappend lines "The budget is that of one VCO in the VCO pair architecture, section Operating point and budgets, whose second column is for ff at 85 C and 1.1 V (ff_hot, which also has its passives low). The split measures the replica bias (vco_replica_bias) as one block, which holds the replica half-cell, its amplifier, the preset, the divider and the bias branch, and the two vco_control cells as another, which hold the converters with their copies, their amplifiers and the fixed sinks. Both blocks together are therefore set against the budget's replica half-cell, converters and amplifiers with the rest of the bias."
    lappend lines ""
    set header "| block |"
    set rule "|---|"
    foreach name $split_corners {
        append header " $name (uA) | budget (uA) |"
        append rule "---|---|"
    }
    lappend lines $header $rule
    set over {}
    foreach budget_row [budget_rows] {
        lassign $budget_row label short figure budget_tt budget_ff
        set line "| $label |"
        foreach name $split_corners budget_value [list $budget_tt $budget_ff] {
            set figures [dict get $split $name]
            if {$figure eq "bias_ua"} {
                set value [expr {[dict get $figures replica_ua] + [dict get $figures converters_ua]}]
            } else {
                set value [dict get $figures $figure]
            }
            append line " [fmt $value 2] | [format %g $budget_value] |"
            if {$value > $budget_value} {
                lappend over "the $short draws [fmt $value 2] uA at $name against [format %g $budget_value] uA"
            }
        }
        lappend lines $line
    }
    lappend lines ""
    if {[llength $over] == 0} {
        lappend lines "Every block lies within its budget at both corners."
    } else {
        lappend lines "Above the budget: [join $over {, }]."
    }
    lappend lines ""
    lappend lines "The split's total is a second simulation of the same VCO as signoff's current_a. It must agree within [format %g $split_tolerance]%, and it does at both corners."
    lappend lines ""
    lappend lines "| corner | split total (uA) | signoff current_a (uA) | difference | split f (MHz) | signoff f0_a (MHz) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach name $split_corners {
        set total [dict get $split $name total_ua]
        set current [dict get $values current_a $name]
        lappend lines "| $name | [fmt $total 2] | [fmt $current 2] | [format %+.3f [split_difference $total $current]]% | [fmt [dict get $split $name f_mhz] 3] | [fmt [dict get $values f0_a $name] 3] |"
    }
    lappend lines ""
    return [join $lines \n]\n
}

# MAIN

# The split alone, printed
proc pair_report::split_main {root} {
    variable split_corners
    set limits_path [file join $root signoff vco_pair.limits.toml]
    set corners [corners_named $limits_path $split_corners]
    set split [run_split $root $corners]
    foreach name $split_corners {
        puts "$name: [join [lmap {key value} [dict get $split $name] {format "%s = %.4f" $key $value}] {, }]"
    }
    return 0
}

proc pair_report::corners_named {path names} {
    set all [alsize::kit::corners $path]
    set chosen {}
    foreach name $names {
        set match {}
        foreach corner $all {
            if {[dict get $corner name] eq $name} {
                set match $corner
            }
        }
        if {$match eq ""} {
            return -code error "$path has no corner $name"
        }
        lappend chosen $match
    }
    return $chosen
}

proc pair_report::main {root} {
    variable rows
    variable split_corners
    variable split_tolerance
    set limits_path [file join $root signoff vco_pair.limits.toml]
    set run_dir [file join $root build signoff vco_pair]

    # SIGNOFF RUN
    set corners [alsize::kit::corners $limits_path]
    set names [lmap corner $corners {dict get $corner name}]
    set values [read_values [file join $run_dir spec values.csv] $rows $names]
    set report_path [file join $run_dir report.json]
    set verdict [read_verdict $report_path]
    set limits [dict create]
    foreach row $rows {
        dict set limits $row [limits $limits_path $row]
    }
    set tt [lindex [corners_named $limits_path tt] 0]
    set prediction [read_prediction [file join $root build predictions.tcl] $tt]

    # SPLIT
    set split [run_split $root [corners_named $limits_path $split_corners]]
    foreach name $split_corners {
        set total [dict get $split $name total_ua]
        set current [dict get $values current_a $name]
        if {![split_agrees $total $current]} {
            return -code error "split total [fmt $total 3] uA at $name differs from signoff's current_a [fmt $current 3] uA by [format %+.2f [split_difference $total $current]]%, more than $split_tolerance%"
        }
    }

    # REPORT
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set time [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set stamp "Generated by benches/pair_report.tcl (`make pair-report`) on $date from `signoff run signoff/vco_pair.toml` of [commit $root] (report of $time, verdict $verdict). Do not edit."
    set text [report $stamp $corners $values $limits $prediction $split [alsize::deck::ngspice_version]]
    alsize::deck::write_text [file join $root reports pair_schematic.md] $text
    puts -nonewline $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set commands {"" pair_report::main split pair_report::split_main}
    if {[llength $argv] > 1 || ![dict exists $commands [lindex $argv 0]]} {
        puts stderr "usage: tclsh benches/pair_report.tcl \[split\]"
        exit 2
    }
    if {[catch {[dict get $commands [lindex $argv 0]] $root} message]} {
        puts stderr "pair-report: $message"
        exit 1
    }
    exit 0
}
