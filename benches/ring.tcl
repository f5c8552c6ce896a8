set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::kit
package require alsize::run

namespace eval ring {
    variable figures {
        f_mhz swing_v idd_ring_ua vbp_v a0
        f8_first_mhz f8_second_mhz window_rise steps_per_period
    }
    variable cap_figures {
        c_input_drain_ff c_diode_ff c_load_ff c_capacitor_ff c_next_gate_ff
        c_devices_ff balanced_v c_ac_ff g_ac_us probe_mhz
    }
    variable positive {f_mhz swing_v idd_ring_ua a0 c_ac_ff c_devices_ff}
    variable window_tolerance 2e-4     ;# two successive 8-period frequencies
    variable min_steps 150             ;# time steps per period
    variable stages 4
    variable tail_current 1.4e-6       ;# A, whole tail of one cell
    variable swing 0.3                 ;# target swing over VDD
    variable cap_tolerance 0.10        ;# AC against device sum
    variable workers 3

    # The kit's combined models are written for the HSPICE compatibility mode.
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set ngbehavior=hsa
    }
}

# TEMPLATES

proc ring::fill {template values} {
    foreach {key value} $values {
        set template [string map [list @$key@ $value] $template]
    }
    if {[regexp {@[A-Z_]+@} $template left]} {
        return -code error "template placeholder $left has no value"
    }
    return $template
}

# The decks are written as signoff reads them: the models, temperature, vdd
# and cells come from outside, so the runner puts them after the title line.
proc ring::standalone {deck} {
    set lines [split $deck \n]
    set header {
        ".lib @MODELS@ @PROCESS@"
        ".include @ROOT@/cells/vco_delay_cell.spice"
        ".temp @TEMP@"
        ".param vdd=@VDD@"
    }
    return [join [linsert $lines 1 {*}$header] \n]
}

proc ring::read_text {path} {
    if {![file readable $path]} {
        return -code error "$path not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ring::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# LOG PARSING

proc ring::error_lines {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {(^|\s)(error|fatal)\M|simulation\(s\) aborted|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ring::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Figures NAMES of an ngspice log as a dict; every other "name = value" line is ignored
proc ring::parse {text names {source log}} {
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

# CHECKS

# Two figures agree when they differ by at most TOLERANCE of the smaller
proc ring::agree {first second tolerance} {
    set low [expr {min($first, $second)}]
    if {$low <= 0} {
        return 0
    }
    return [expr {abs($second - $first) <= $tolerance * $low}]
}

proc ring::window_open {first second} {
    variable window_tolerance
    return [agree $first $second $window_tolerance]
}

proc ring::check_positive {figures source} {
    variable positive
    dict for {name value} $figures {
        if {$name in $positive && $value <= 0} {
            return -code error "$source: $name is $value, not a measured figure"
        }
    }
}

proc ring::check_ring {figures {source log}} {
    variable min_steps
    variable window_tolerance
    check_positive $figures $source
    set first [dict get $figures f8_first_mhz]
    set second [dict get $figures f8_second_mhz]
    if {![window_open $first $second]} {
        return -code error "$source: the window opened on 8-period frequencies $first and $second MHz, which differ by more than [expr {$window_tolerance * 100}]%"
    }
    if {[dict get $figures steps_per_period] < $min_steps} {
        return -code error "$source: [dict get $figures steps_per_period] time steps per period, fewer than $min_steps"
    }
    set rise [dict get $figures window_rise]
    if {$rise != round($rise) || $rise < 1} {
        return -code error "$source: window_rise $rise is not a period count"
    }
    return $figures
}

proc ring::cap_agree {ac devices} {
    variable cap_tolerance
    return [agree $ac $devices $cap_tolerance]
}

proc ring::check_cap {figures {source log}} {
    variable cap_tolerance
    check_positive $figures $source
    set ac [dict get $figures c_ac_ff]
    set devices [dict get $figures c_devices_ff]
    if {![cap_agree $ac $devices]} {
        return -code error "$source: C from the AC injection ($ac fF) and the device sum ($devices fF) differ by more than [expr {round($cap_tolerance * 100)}]%"
    }
    return $figures
}

# ETA

proc ring::delay {f_mhz} {
    variable stages
    return [expr {1.0 / (2 * $stages * $f_mhz * 1e6)}]
}

# eta = td I / (C Vsw) with Vsw the target swing, not the swing the ring reaches
proc ring::eta {f_mhz c_ff vdd} {
    variable tail_current
    variable swing
    if {$f_mhz <= 0 || $c_ff <= 0 || $vdd <= 0} {
        return -code error "eta needs positive f, C and VDD (got $f_mhz MHz, $c_ff fF, $vdd V)"
    }
    return [expr {[delay $f_mhz] * $tail_current / ($c_ff * 1e-15 * $swing * $vdd)}]
}

# REPORT

proc ring::format_number {value digits} {
    return [format "%.${digits}f" $value]
}

proc ring::report {corners results cap tt seconds version} {
    variable tail_current
    variable swing
    variable cap_tolerance
    variable window_tolerance
    variable min_steps

    set date [clock format [clock seconds] -format %Y-%m-%d]
    set f_tt [dict get $results $tt f_mhz]
    set vdd_tt [dict get [corner_named $corners $tt] vdd]
    set c_ac [dict get $cap c_ac_ff]
    set c_devices [dict get $cap c_devices_ff]
    set eta_value [eta $f_tt $c_ac $vdd_tt]
    set eta_devices [eta $f_tt $c_devices $vdd_tt]
    set gap [expr {100.0 * ($c_devices - $c_ac) / $c_ac}]

    lappend lines "# Schematic ring of vco_delay_cell"
    lappend lines ""
    lappend lines "Generated by benches/ring.tcl (`make ring`, or `tclsh benches/ring.tcl`) on $date. Do not edit."
    lappend lines ""
    lappend lines "We run four vco_delay_cell stages in a ring with one crossed connection, so that the ring inverts once. Each tail half mirrors an ideal 0.7 uA from a diode-connected copy of itself (nfet_01v8_lvt, W = 4 um, L = 2 um, 2 fingers), which sets every cell's tail to 1.4 uA at every corner. An ideal replica loop stands in for vco_replica_bias. A fifth cell has its inputs at the rails, and a behavioural amplifier, limited to the rails and low-passed, drives vbp so that the replica's low level sits at 0.7 VDD (s = 0.3). The bias and the replica have their own supply, so the ring current below is that of the four ring cells alone."
    lappend lines ""
    lappend lines "The bench holds MOS devices only, so the res and cap settings of a corner do not apply. Each corner loads its process section of the kit's combined model library and sets its temperature and VDD."
    lappend lines ""
    lappend lines "## Corners"
    lappend lines ""
    lappend lines "| corner | process | VDD (V) | temp (C) | f (MHz) | swing (V) | idd ring (uA) | vbp (V) | a0 |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set weak {}
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict get $results $name]
        lappend lines "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [format_number [dict get $figures f_mhz] 3] | [format_number [dict get $figures swing_v] 3] | [format_number [dict get $figures idd_ring_ua] 3] | [format_number [dict get $figures vbp_v] 3] | [format_number [dict get $figures a0] 2] |"
        if {[dict get $figures a0] <= sqrt(2)} {
            lappend weak $name
        }
    }
    lappend lines ""
    lappend lines "The swing is the single-ended peak-to-peak voltage of one output over the frequency window. The ring current is the mean supply current of the four ring cells over the same whole periods, and vbp is its mean over the window. The stage gain a0 is the low-frequency differential gain of one stage at its balanced point (all four signal pins at the level of a cell with them tied), with vbp at the replica's value, from a 1 kHz AC run in the same deck."
    lappend lines ""
    set ratios [lmap corner $corners {
        expr {[dict get $results [dict get $corner name] idd_ring_ua] * 1e-6 / (4 * $tail_current)}
    }]
    lappend lines "The ring current lies between [format %.1f [expr {100 * [tcl::mathfunc::min {*}$ratios]}]]% and [format %.1f [expr {100 * [tcl::mathfunc::max {*}$ratios]}]]% of 4 x [expr {$tail_current * 1e6}] uA, because a tail half works at a different VDS from its diode-connected reference."
    lappend lines ""
    if {[llength $weak] == 0} {
        lappend lines "A four-stage ring needs a stage gain above sqrt(2), and a0 is above it at every corner."
    } else {
        lappend lines "A four-stage ring needs a stage gain above sqrt(2), and a0 is at or below it at [join $weak {, }]."
    }
    lappend lines ""
    lappend lines "## Frequency window"
    lappend lines ""
    lappend lines "The ring starts from its DC solution with one stage held apart by .ic, at reltol 1e-4 and a maximum time step of 0.4 ns. The rising zero crossings of the first stage's differential input are counted in blocks of 8 periods. The window opens after the first two successive 8-period frequencies that agree within [expr {$window_tolerance * 100}]%, and the frequency is taken over the next 16 periods. A run whose window does not open, or with fewer than $min_steps time steps per period, fails."
    lappend lines ""
    lappend lines "| corner | 8-period f before (MHz) | 8-period f at opening (MHz) | window from period | steps per period |"
    lappend lines "|---|---|---|---|---|"
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict get $results $name]
        lappend lines "| $name | [format_number [dict get $figures f8_first_mhz] 5] | [format_number [dict get $figures f8_second_mhz] 5] | [expr {round([dict get $figures window_rise])}] | [expr {round([dict get $figures steps_per_period])}] |"
    }
    lappend lines ""
    lappend lines "## eta at tt"
    lappend lines ""
    lappend lines "The sizing model takes the stage delay as td = eta C Vsw / I. We fit eta from the tt ring with td = 1 / (2 N f), N = 4, I = [expr {$tail_current * 1e6}] uA (the whole tail current of one cell) and Vsw = $swing VDD, the target swing rather than the swing the ring reaches."
    lappend lines ""
    lappend lines "C is the capacitance of one output node as the ring loads it, from benches/ring_cap.spice at tt. The stage sits at its balanced point with its inputs at that level, its outputs drive the next stage's inputs, and the next stage drives a third. An AC current is injected differentially between the outputs at the tt ring frequency, and C = Im(Y)/omega with Y the admittance of one node. The second figure is the sum of the op-point capacitances of the devices on that node (cgg, cdd, cgd, cdg, capbd, plus the gate overlaps cgso, cgdo and cgbo, which the op-point values leave out). The sum holds the next stage's outputs still, so it lacks the Miller part that the AC figure contains. The two must agree within [expr {round($cap_tolerance * 100)}]%."
    lappend lines ""
    lappend lines "| quantity | value |"
    lappend lines "|---|---|"
    lappend lines "| f at tt | [format_number $f_tt 4] MHz |"
    lappend lines "| td | [format_number [expr {[delay $f_tt] * 1e9}] 3] ns |"
    lappend lines "| Vsw | [format_number [expr {$swing * $vdd_tt}] 3] V |"
    lappend lines "| probe frequency | [format_number [dict get $cap probe_mhz] 4] MHz |"
    lappend lines "| balanced output level | [format_number [dict get $cap balanced_v] 4] V |"
    lappend lines "| C from AC injection | [format_number $c_ac 2] fF |"
    lappend lines "| C from device sum | [format_number $c_devices 2] fF ([format %+.1f $gap]%) |"
    lappend lines "| eta (C from AC injection) | [format_number $eta_value 3] |"
    lappend lines "| eta (C from device sum) | [format_number $eta_devices 3] |"
    lappend lines ""
    lappend lines "| device on the node | C (fF) |"
    lappend lines "|---|---|"
    lappend lines "| input device drain (xm2) | [format_number [dict get $cap c_input_drain_ff] 2] |"
    lappend lines "| diode load (xd2) | [format_number [dict get $cap c_diode_ff] 2] |"
    lappend lines "| vbp load drain (xb2) | [format_number [dict get $cap c_load_ff] 2] |"
    lappend lines "| load capacitor (xc2) | [format_number [dict get $cap c_capacitor_ff] 2] |"
    lappend lines "| next stage input gate (xm1) | [format_number [dict get $cap c_next_gate_ff] 2] |"
    lappend lines ""
    lappend lines "## Run"
    lappend lines ""
    lappend lines "The 8 ring decks and then the capacitance deck ran in $version, one process per deck with one thread, at most 3 at once, each in its own folder under build/ring. The whole run took [format %.0f $seconds] s of wall time."
    return [join $lines \n]\n
}

# RUN

proc ring::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error "the limits file has no corner named $name"
}

proc ring::ngspice_version {} {
    if {[catch {exec ngspice --version} text]} {
        return ngspice
    }
    if {[regexp {ngspice-[0-9A-Za-z.+]+} $text version]} {
        return $version
    }
    return ngspice
}

proc ring::prepare {dir deck text} {
    variable spiceinit
    file mkdir $dir
    file delete -force [file join $dir run.log]
    write_text [file join $dir $deck] $text
    set lines [lmap line [split [string trim $spiceinit] \n] {string trim $line}]
    write_text [file join $dir .spiceinit] [join $lines \n]\n
    return [dict create dir $dir cmd [list ngspice -b $deck]]
}

proc ring::collect {dir code names source} {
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

proc ring::main {root} {
    variable figures
    variable cap_figures
    variable workers

    set start [clock milliseconds]
    alsize::run::require ngspice
    set models [alsize::kit::models]
    set corners [alsize::kit::corners [file join $root signoff vco_pair.limits.toml]]
    set template [read_text [file join $root benches ring.spice]]
    set cap_template [read_text [file join $root benches ring_cap.spice]]
    set build [file join $root build ring]

    # RING DECKS
    set jobs {}
    foreach corner $corners {
        set values [list MODELS $models PROCESS [dict get $corner process] ROOT $root \
            TEMP [dict get $corner temp] VDD [dict get $corner vdd]]
        set dir [file join $build [dict get $corner name]]
        lappend jobs [prepare $dir ring.spice [fill [standalone $template] $values]]
    }
    set codes [alsize::run::pool $jobs $workers]

    set results [dict create]
    set failures {}
    foreach corner $corners job $jobs code $codes {
        set name [dict get $corner name]
        if {[catch {check_ring [collect [dict get $job dir] $code $figures "ring $name"] "ring $name"} result]} {
            lappend failures $result
        } else {
            dict set results $name $result
        }
    }
    if {[llength $failures] > 0} {
        return -code error "ring bench failed:\n  [join $failures "\n  "]"
    }

    # CAPACITANCE DECK AT TT
    set tt [corner_named $corners tt]
    set frequency [expr {[dict get $results tt f_mhz] * 1e6}]
    set values [list MODELS $models PROCESS [dict get $tt process] ROOT $root \
        TEMP [dict get $tt temp] VDD [dict get $tt vdd] FREQ $frequency]
    set job [prepare [file join $build tt_cap] ring_cap.spice [fill [standalone $cap_template] $values]]
    set code [lindex [alsize::run::pool [list $job] 1] 0]
    set cap [check_cap [collect [dict get $job dir] $code $cap_figures "ring_cap tt"] "ring_cap tt"]

    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [report $corners $results $cap tt $seconds [ngspice_version]]
    write_text [file join $root reports ring.md] $text
    puts -nonewline $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring::main $root} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
