set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require alsize::kit
package require alsize::run
package require alsize::deck
package require alsize::ring
package require alsize::figures

namespace eval ring {}
foreach name {fill read_text write_text error_lines is_number parse prepare collect ngspice_version} {
    interp alias {} ring::$name {} alsize::deck::$name
}
foreach name {agree window_open check_ring check_positive} {
    interp alias {} ring::$name {} alsize::ring::$name
}

namespace eval ring {
    variable figures {
        f_mhz swing_v idd_ring_ua vbp_v a0
        f8_first_mhz f8_second_mhz window_rise steps_per_period
    }
    variable band_figures {
        band_low_offset_mv band_high_offset_mv band_low_swing_v band_high_swing_v
        band_low_ratio band_high_ratio band_ratio
    }
    variable cap_figures {
        c_input_drain_ff c_diode_ff c_load_ff c_capacitor_ff c_next_gate_ff
        c_devices_ff balanced_v c_ac_ff g_ac_us probe_mhz
    }
    variable positive {f_mhz swing_v idd_ring_ua a0 c_ac_ff c_devices_ff}
    variable stages 4
    variable tail_current 1.4e-6       ;# A, whole tail of one cell
    variable swing 0.3                 ;# target swing over VDD
    variable cap_tolerance 0.10        ;# AC against device sum
    variable band_row delay_cell_band
    variable ratio_tolerance 1e-6      ;# deck's ratios against the swings
    variable offset_tolerance 0.01     ;# measured offset against d
    variable stopped_ratio 0.01        ;# band ratio of a ring that has stopped
    variable tail_scales {0.886 1 1.114}   ;# V_int's +-11.4% at 0.9 V
    variable floor_corner sf_cold      ;# where vbp is least
    variable loads {
        {w 1 l 1 nf 2}
        {w 3 l 1.5 nf 2}
        {w 4 l 2 nf 2}
        {w 8 l 4 nf 2}
    }
    variable workers 3
    variable run_seconds {}            ;# study and seconds of each finished deck
}

# TEMPLATES

# The decks are written as signoff reads them: the models, temperature, vdd
# and cells come from outside, so the runner puts them after the title line.
proc ring::standalone {deck} {
    set lines [split $deck \n]
    set header {
        ".lib @MODELS@ @PROCESS@"
        ".include @ROOT@/build/netlist/vco_delay_cell.spice"
        ".temp @TEMP@"
        ".param vdd=@VDD@"
    }
    return [join [linsert $lines 1 {*}$header] \n]
}

# CHECKS

proc ring::cap_agree {ac devices} {
    variable cap_tolerance
    return [agree $ac $devices $cap_tolerance]
}

proc ring::check_cap {figures {source log}} {
    variable cap_tolerance
    variable positive
    check_positive $figures $source $positive
    set ac [dict get $figures c_ac_ff]
    set devices [dict get $figures c_devices_ff]
    if {![cap_agree $ac $devices]} {
        return -code error "$source: C from the AC injection ($ac fF) and the device sum ($devices fF) differ by more than [expr {round($cap_tolerance * 100)}]%"
    }
    return $figures
}

# ERROR BAND

# d in mV from the deck's parameter band_offset, given in V with an optional m or u
proc ring::band_offset_mv {deck} {
    set found [regexp -all -inline {\mband_offset=(\S*)} $deck]
    if {[llength $found] != 2} {
        return -code error "the ring deck sets band_offset [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(m|u)?$} $value -> number suffix]} {
        return -code error "band_offset '$value' is not a voltage"
    }
    set scale [dict get {"" 1e3 m 1 u 1e-3} $suffix]
    set offset [expr {double($number) * $scale}]
    if {$offset <= 0} {
        return -code error "band_offset '$value' is not above zero"
    }
    return $offset
}

# The band row's least ratio from signoff's configuration
proc ring::band_limit {root} {
    variable band_row
    return [alsize::kit::limit [file join $root signoff vco_pair.toml] $band_row min]
}

proc ring::band_least {low high} {
    return [expr {min($low, $high)}]
}

proc ring::band_meets {ratio least} {
    return [expr {$ratio >= $least}]
}

# Swing at -d and at +d over the swing at the replica's own vbp, and the lesser
proc ring::band_ratios {nominal low high} {
    foreach {name value} [list "the swing at the replica's vbp" $nominal "the swing at -d" $low "the swing at +d" $high] {
        if {![is_number $value] || $value < 0} {
            return -code error "$name is '$value', not a swing"
        }
    }
    if {$nominal <= 0} {
        return -code error "the swing at the replica's vbp is $nominal V, so no ratio can be taken"
    }
    set low_ratio [expr {double($low) / $nominal}]
    set high_ratio [expr {double($high) / $nominal}]
    return [dict create low $low_ratio high $high_ratio least [band_least $low_ratio $high_ratio]]
}

# The deck's offsets must be -d and +d in that order, and its ratios those of its swings
proc ring::check_band {figures offset_mv {source log}} {
    variable ratio_tolerance
    variable offset_tolerance
    foreach {name sign} {band_low_offset_mv -1 band_high_offset_mv 1} {
        set value [dict get $figures $name]
        if {abs($value - $sign * $offset_mv) > $offset_tolerance * $offset_mv} {
            return -code error "$source: $name is $value mV, not [expr {$sign * $offset_mv}] mV"
        }
    }
    set ratios [band_ratios [dict get $figures swing_v] [dict get $figures band_low_swing_v] \
        [dict get $figures band_high_swing_v]]
    foreach {name key} {band_low_ratio low band_high_ratio high band_ratio least} {
        set printed [dict get $figures $name]
        set expected [dict get $ratios $key]
        if {abs($printed - $expected) > $ratio_tolerance * max(abs($expected), abs($printed))} {
            return -code error "$source: $name is $printed, but the swings give $expected"
        }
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

# FREQUENCY AGAINST THE TAIL CURRENT

# Signed distance of the middle point from the line through the end points,
# in percent of the end points' span, positive above the line
proc ring::tail_bow {scales freqs} {
    if {[llength $scales] != 3} {
        return -code error "the tail study has [llength $scales] points, not 3"
    }
    lassign [alsize::figures::points $scales $freqs 3] scales freqs
    alsize::figures::check_increasing $scales
    lassign $scales low middle high
    lassign $freqs f_low f_middle f_high
    set line [expr {$f_low + ($f_high - $f_low) * ($middle - $low) / ($high - $low)}]
    return [expr {100.0 * ($f_middle - $line) / abs($f_high - $f_low)}]
}

proc ring::tail_nonlinearity {scales freqs} {
    return [expr {abs([tail_bow $scales $freqs])}]
}

# STUDY NETLISTS

proc ring::load_name {size} {
    dict with size {
        return [string map {. p} "w[format %g $w]_l[format %g $l]"]
    }
}

proc ring::load_label {size} {
    dict with size {
        return "[format %g $w]/[format %g $l]"
    }
}

proc ring::tail_study {scale} {
    if {$scale == 1} {
        return main
    }
    return tail_$scale
}

proc ring::load_study {size sized} {
    if {$size eq $sized} {
        return main
    }
    return load_[load_name $size]
}

# Generated lines of a copied netlist give way to one naming SOURCE
proc ring::restamped {text source} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\* (Generated by|Template) }]
    return [join [linsert $lines 0 "* Generated by $source. Do not edit."] \n]
}

# The sized cell's netlist with xb1 and xb2 at SIZE
proc ring::load_netlist {text size} {
    dict with size {
        set device "w=[format %g $w] l=[format %g $l] nf=$nf"
    }
    foreach name {xb1 xb2} {
        set pattern [format {^(%s([ \t]+\S+){5}[ \t]+)w=\S+[ \t]+l=\S+[ \t]+nf=\S+[ \t]*$} $name]
        set count [regsub -all -line $pattern $text "\\1$device" text]
        if {$count != 1} {
            return -code error "the cell holds $count lines for $name with w, l and nf, not one"
        }
    }
    return [restamped $text "benches/ring.tcl from build/netlist/vco_delay_cell.spice, xb1 and xb2 at $device"]
}

# ring_bias.spice with the half tail current times SCALE
proc ring::scaled_bias {text scale} {
    set found [regexp -all -line -inline {^\.param ring_ihalf=(\S+)[ \t]*$} $text]
    if {[llength $found] != 2 || ![is_number [lindex $found 1]]} {
        return -code error "the tail reference sets ring_ihalf [expr {[llength $found] / 2}] times or not as a number"
    }
    set current [format %.6g [expr {[lindex $found 1] * $scale}]]
    regsub -line {^\.param ring_ihalf=\S+[ \t]*$} $text ".param ring_ihalf=$current" text
    return [restamped $text "benches/ring.tcl from build/netlist/ring_bias.spice, ring_ihalf times $scale"]
}

# The floor deck with one preset for each load, sinks of TAIL's W and L in one finger
proc ring::floor_deck {template sizes tail} {
    set presets {}
    set figures {}
    dict with tail {
        set sink "w=[format %g $w] l=[format %g $l] nf=1"
    }
    foreach size $sizes {
        set name [load_name $size]
        dict with size {
            set finger "w=[format %g [expr {double($w) / $nf}]] l=[format %g $l] nf=1"
        }
        lappend presets "xpre_$name floor_$name floor_$name vdd vdd sky130_fd_pr__pfet_01v8_lvt $finger"
        lappend presets "xsi_$name floor_$name vbn_int 0 0 sky130_fd_pr__nfet_01v8_lvt $sink"
        lappend presets "xsp_$name floor_$name vbn_prop 0 0 sky130_fd_pr__nfet_01v8_lvt $sink"
        lappend figures "let floor_${name}_v = v(floor_$name)" "print floor_${name}_v"
    }
    return [fill $template [list PRESETS [join $presets \n] FIGURES [join $figures \n]]]
}

proc ring::floor_figures {sizes} {
    return [lmap size $sizes {string cat floor_ [load_name $size] _v}]
}

# REPORT

proc ring::format_number {value digits} {
    return [format "%.${digits}f" $value]
}

# Least or greatest FIGURE of STUDY over the corners, with the corner
proc ring::extreme {corners results study figure which} {
    set best ""
    foreach corner $corners {
        set name [dict get $corner name]
        set value [dict get $results $study $name $figure]
        if {$best eq "" || ($which eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $name]
        }
    }
    return $best
}

# Greatest f of the sized ring over its least
proc ring::spread {corners results} {
    set low [lindex [extreme $corners $results main f_mhz least] 0]
    set high [lindex [extreme $corners $results main f_mhz greatest] 0]
    if {$low <= 0} {
        return -code error "the least f over the corners is $low MHz, so there is no spread"
    }
    return [expr {double($high) / $low}]
}

proc ring::band_state {ratio least} {
    variable stopped_ratio
    if {[band_meets $ratio $least]} {
        return meets
    }
    if {$ratio < $stopped_ratio} {
        return "fails, stopped"
    }
    return fails
}

proc ring::report_corners {corners results context} {
    set tail_current [dict get $context tail_current]
    lappend lines "## Corners"
    lappend lines ""
    lappend lines "| corner | process | VDD (V) | temp (C) | f (MHz) | swing (V) | idd ring (uA) | vbp (V) | a0 |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set weak {}
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict get $results main $name]
        lappend lines "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [format_number [dict get $figures f_mhz] 3] | [format_number [dict get $figures swing_v] 3] | [format_number [dict get $figures idd_ring_ua] 3] | [format_number [dict get $figures vbp_v] 3] | [format_number [dict get $figures a0] 2] |"
        if {[dict get $figures a0] <= sqrt(2)} {
            lappend weak $name
        }
    }
    lappend lines ""
    lappend lines "The swing is the single-ended peak-to-peak voltage of one output over the frequency window. The ring current is the mean supply current of the four ring cells over the same whole periods, and vbp is the replica's mean over the window. The stage gain a0 is the low-frequency differential gain of one stage at its balanced point (all four signal pins at the level of a cell with them tied), with vbp at the replica's value, from a 1 kHz AC run in the same deck."
    lappend lines ""
    lassign [extreme $corners $results main f_mhz least] f_low low_name
    lassign [extreme $corners $results main f_mhz greatest] f_high high_name
    lappend lines "f spans [format_number $f_low 3] MHz ($low_name) to [format_number $f_high 3] MHz ($high_name) at the fixed tail current, so the spread over the corners, the greatest over the least, is [format_number [spread $corners $results] 3]."
    lappend lines ""
    set ratios [lmap corner $corners {
        expr {[dict get $results main [dict get $corner name] idd_ring_ua] * 1e-6 / (4 * $tail_current)}
    }]
    lappend lines "The ring current lies between [format %.1f [expr {100 * [tcl::mathfunc::min {*}$ratios]}]]% and [format %.1f [expr {100 * [tcl::mathfunc::max {*}$ratios]}]]% of 4 x [expr {$tail_current * 1e6}] uA, because a tail half works at a different VDS from its diode-connected reference."
    lappend lines ""
    if {[llength $weak] == 0} {
        lappend lines "A four-stage ring needs a stage gain above sqrt(2), and a0 is above it at every corner."
    } else {
        lappend lines "A four-stage ring needs a stage gain above sqrt(2), and a0 is at or below it at [join $weak {, }]."
    }
    return $lines
}

proc ring::report_window {corners results} {
    set window_tolerance $alsize::ring::window_tolerance
    set min_steps $alsize::ring::min_steps
    lappend lines "## Frequency window"
    lappend lines ""
    lappend lines "The ring starts from its DC solution with one stage held apart by .ic, at reltol 1e-4 and a maximum time step of 0.4 ns. The rising zero crossings of the first stage's differential input are counted in blocks of 8 periods. The window opens after the first two successive 8-period frequencies that agree within [expr {$window_tolerance * 100}]%, and the frequency is taken over the next 16 periods. A run whose window does not open, or with fewer than $min_steps time steps per period, fails."
    lappend lines ""
    lappend lines "| corner | 8-period f before (MHz) | 8-period f at opening (MHz) | window from period | steps per period |"
    lappend lines "|---|---|---|---|---|"
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict get $results main $name]
        lappend lines "| $name | [format_number [dict get $figures f8_first_mhz] 5] | [format_number [dict get $figures f8_second_mhz] 5] | [expr {round([dict get $figures window_rise])}] | [expr {round([dict get $figures steps_per_period])}] |"
    }
    return $lines
}

proc ring::report_band {corners results context} {
    variable band_row
    variable stopped_ratio
    set offset_mv [dict get $context offset_mv]
    set least [dict get $context band_min]
    set d "[format %g $offset_mv] mV"
    lappend lines "## Error band"
    lappend lines ""
    lappend lines "In a VCO the replica loop's vbp is off by its mismatch, and the ring cells take it as it is. The ring cells take vbp through a series source from the replica's own vbp, which is at 0 V for the figures above. After the run at the replica's vbp and the AC run, the deck steps the source to -d and then to +d with d = $d, four times the largest standard deviation of vbp under mismatch (8.91 mV at tt with both controls at 0.5 V, from the vbp_error study of signoff/bias_study.toml over 20 samples at tt and at sf_cold). Each offset runs 3 us from the same start with a maximum time step of 1 ns, and the swing is the single-ended peak-to-peak voltage of one output over the last 1 us. Each ratio is that swing over the swing at the replica's vbp (section Corners), and the band ratio is the lesser of the two. A ring that stops at an offset reads a ratio near 0, and one below $stopped_ratio is marked as stopped."
    lappend lines ""
    lappend lines "signoff judges the band ratio against $least at every corner on the extracted cells (row $band_row of signoff/vco_pair.toml, a stretch row while it misses). The last column holds this schematic run against that bar."
    lappend lines ""
    lappend lines "| corner | vbp (V) | swing (V) | swing at -d (V) | swing at +d (V) | ratio at -d | ratio at +d | band ratio | against $least |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set failed {}
    foreach corner $corners {
        set name [dict get $corner name]
        set figures [dict get $results main $name]
        set state [band_state [dict get $figures band_ratio] $least]
        if {$state ne "meets"} {
            lappend failed $name
        }
        lappend lines "| $name | [format_number [dict get $figures vbp_v] 3] | [format_number [dict get $figures swing_v] 3] | [format_number [dict get $figures band_low_swing_v] 3] | [format_number [dict get $figures band_high_swing_v] 3] | [format_number [dict get $figures band_low_ratio] 3] | [format_number [dict get $figures band_high_ratio] 3] | [format_number [dict get $figures band_ratio] 3] | $state |"
    }
    lappend lines ""
    if {[llength $failed] == 0} {
        lappend lines "The band ratio is $least or more at every corner, so the row is met on the schematic."
    } else {
        lappend lines "The band ratio is below $least at [join $failed {, }], so the row fails on the schematic at [llength $failed] of [llength $corners] corners. This is a result of the cell's design, and the load study below records the attempts to meet it."
    }
    return $lines
}

proc ring::report_tail {corners results context} {
    set scales [dict get $context tail_scales]
    lassign $scales low middle high
    lappend lines "## Frequency against the tail current"
    lappend lines ""
    lappend lines "At each corner the ring deck runs with every tail, the replica's included, at $low, $middle and $high times the sized current (the 11.4% either way that V_int gives at 0.9 V), from a copy of ring_bias.spice with ring_ihalf scaled. The nonlinearity is the distance of the middle point from the line through the end points, in percent of the span abs(f($high) - f($low)). These runs are not part of signoff."
    lappend lines ""
    lappend lines "| corner | f at $low I (MHz) | f at I (MHz) | f at $high I (MHz) | span (MHz) | middle point | nonlinearity (%) |"
    lappend lines "|---|---|---|---|---|---|---|"
    set bows [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set freqs [lmap scale $scales {dict get $results [tail_study $scale] $name f_mhz}]
        set bow [tail_bow $scales $freqs]
        dict set bows $name nonlinearity [expr {abs($bow)}]
        set side [expr {$bow >= 0 ? "above the line" : "below the line"}]
        lassign $freqs f_low f_middle f_high
        lappend lines "| $name | [format_number $f_low 3] | [format_number $f_middle 3] | [format_number $f_high 3] | [format_number [expr {abs($f_high - $f_low)}] 3] | $side | [format_number [expr {abs($bow)}] 2] |"
    }
    lassign [extreme $corners [dict create tail $bows] tail nonlinearity greatest] worst worst_name
    lappend lines ""
    lappend lines "The nonlinearity is at most [format_number $worst 2]% of the span, at $worst_name."
    return $lines
}

proc ring::report_loads {corners results context} {
    set least [dict get $context band_min]
    set sized [dict get $context sized_load]
    set sizes [dict get $context study_loads]
    set cold [dict get $context floor_corner]
    lappend lines "## Load study"
    lappend lines ""
    lappend lines "The same ring runs with other vbp loads in place of the sized [load_label $sized] in xb1 and xb2, one at a time and all else as sized. The replica cell of the bench takes the same load, so vbp follows it. benches/ring.tcl writes each load's copy of the sized cell netlist into build/ring/cells, and every load has two fingers. These are the attempts recorded for the error band row, with the same d of [format %g [dict get $context offset_mv]] mV, which was found for the sized load only. These runs are not part of signoff."
    lappend lines ""
    lappend lines "| vbp load W/L (um) | corner | f (MHz) | swing (V) | vbp (V) | a0 | ratio at -d | ratio at +d |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach size $sizes {
        set study [load_study $size $sized]
        set label [load_label $size]
        if {$size eq $sized} {
            append label " (sized)"
        }
        foreach corner $corners {
            set name [dict get $corner name]
            set figures [dict get $results $study $name]
            lappend lines "| $label | $name | [format_number [dict get $figures f_mhz] 3] | [format_number [dict get $figures swing_v] 3] | [format_number [dict get $figures vbp_v] 3] | [format_number [dict get $figures a0] 2] | [format_number [dict get $figures band_low_ratio] 3] | [format_number [dict get $figures band_high_ratio] 3] |"
        }
    }
    lappend lines ""
    lappend lines "The replica's floor is the vbp that its preset diode reaches with the amplifier's output stage off. benches/ring_floor.spice gives it for each load: one finger of the load, diode-connected, carries the current of two sinks of the tail half's W and L in one finger, fed from the ideal tail reference of the ring deck at the sized current, as vco_replica_bias builds its preset from the vbp device. The table below takes vbp and the floor at $cold, where vbp is least."
    lappend lines ""
    lappend lines "| vbp load W/L (um) | least ratio at -d | least ratio at +d | $least at both ends, every corner | vbp at $cold (V) | floor at $cold (V) | vbp above the floor (mV) | least a0 |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set keeping {}
    set best ""
    set margins [dict create]
    foreach size $sizes {
        set study [load_study $size $sized]
        set label [load_label $size]
        if {$size eq $sized} {
            append label " (sized)"
        }
        lassign [extreme $corners $results $study band_low_ratio least] low low_name
        lassign [extreme $corners $results $study band_high_ratio least] high high_name
        lassign [extreme $corners $results $study a0 least] gain gain_name
        set keeps [expr {[band_meets $low $least] && [band_meets $high $least]}]
        if {$keeps} {
            lappend keeping [load_label $size]
        }
        if {$best eq "" || $low > [lindex $best 1]} {
            set best [list $size $low $low_name $gain]
        }
        set vbp [dict get $results $study $cold vbp_v]
        set floor [dict get $results floor $cold floor_[load_name $size]_v]
        dict set margins $size [expr {1e3 * ($vbp - $floor)}]
        lappend lines "| $label | [format_number $low 3] ($low_name) | [format_number $high 3] ($high_name) | [expr {$keeps ? "yes" : "no"}] | [format_number $vbp 3] | [format_number $floor 3] | [format_number [expr {1e3 * ($vbp - $floor)}] 1] | [format_number $gain 2] ($gain_name) |"
    }
    lappend lines ""
    if {[llength $keeping] == 0} {
        lappend lines "No load of the study keeps $least of the swing at both ends of the band at every corner."
    } else {
        lappend lines "The loads that keep $least of the swing at both ends of the band at every corner are [join $keeping {, }]."
    }
    lassign $best best_size best_low best_name best_gain
    lappend lines ""
    lappend lines "The [load_label $best_size] load keeps the most swing at -d, a ratio of [format_number $best_low 3] at its worst corner ($best_name). Its vbp at $cold lies [format_number [dict get $margins $best_size] 1] mV above its preset's floor, against [format_number [dict get $margins $sized] 1] mV for the sized [load_label $sized], and its least a0 is [format_number $best_gain 2]."
    return $lines
}

proc ring::report_eta {cap f_tt vdd_tt} {
    variable tail_current
    variable swing
    variable cap_tolerance
    set c_ac [dict get $cap c_ac_ff]
    set c_devices [dict get $cap c_devices_ff]
    set eta_value [eta $f_tt $c_ac $vdd_tt]
    set eta_devices [eta $f_tt $c_devices $vdd_tt]
    set gap [expr {100.0 * ($c_devices - $c_ac) / $c_ac}]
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
    return $lines
}

proc ring::report_run {context} {
    set count [dict get $context corner_count]
    set seconds [dict get $context main_seconds]
    set others [expr {[llength [dict get $context study_loads]] - 1}]
    lappend lines "## Run"
    lappend lines ""
    lappend lines "The ring decks ran at the $count corners for the sized cell, twice more for the tail study and $others times more for the load study, then the floor deck at each corner and the capacitance deck at tt: [dict get $context deck_count] decks in [dict get $context version], one process per deck with one thread, at most [dict get $context workers] at once, each in its own folder under build/ring. The ring decks of the sized cell took [format %.0f [tcl::mathfunc::min {*}$seconds]] to [format %.0f [tcl::mathfunc::max {*}$seconds]] s each, the band runs included, and the whole run took [format %.0f [dict get $context seconds]] s of wall time."
    return $lines
}

proc ring::report {corners results cap context} {
    variable tail_current
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set tt [corner_named $corners tt]

    lappend lines "# Schematic ring of vco_delay_cell"
    lappend lines ""
    lappend lines "Generated by benches/ring.tcl (`make ring`, or `tclsh benches/ring.tcl`) on $date. Do not edit. Every figure below comes from this run."
    lappend lines ""
    lappend lines "We run four vco_delay_cell stages in a ring with one crossed connection, so that the ring inverts once. The cells and the tail reference come from alsize size (build/netlist/vco_delay_cell.spice and ring_bias.spice). Each tail half mirrors an ideal [format %.4g [expr {$tail_current * 5e5}]] uA from a diode-connected copy of itself, which sets every cell's tail to the sized [format %.4g [expr {$tail_current * 1e6}]] uA at every corner. An ideal replica loop stands in for vco_replica_bias. A fifth cell has its inputs at the rails, and a behavioural amplifier, limited to the rails and low-passed, drives vbp so that the replica's low level sits at 0.7 VDD (s = 0.3). The ring cells take vbp through a series source, which offsets it for the error band. The bias and the replica have their own supply, so the ring current below is that of the four ring cells alone."
    lappend lines ""
    lappend lines "The bench holds MOS devices only, so the res and cap settings of a corner do not apply. Each corner loads its process section of the kit's combined model library and sets its temperature and VDD."
    lappend lines ""
    foreach section [list \
        [report_corners $corners $results $context] \
        [report_window $corners $results] \
        [report_band $corners $results $context] \
        [report_tail $corners $results $context] \
        [report_loads $corners $results $context] \
        [report_eta $cap [dict get $results main tt f_mhz] [dict get $tt vdd]] \
        [report_run $context]] {
        lappend lines {*}$section ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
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

# Variable NAME of alsize size's sizes file, read in a safe interpreter
proc ring::sizes_value {root name} {
    set path [file join $root build sizes.tcl]
    if {![file readable $path]} {
        return -code error "$path not found: run alsize size first"
    }
    set interp [interp create -safe]
    try {
        if {[catch {$interp eval [read_text $path]} message] || [catch {$interp eval [list set $name]} value]} {
            return -code error "$path gives no $name"
        }
    } finally {
        interp delete $interp
    }
    return $value
}

# The whole tail current of one cell in uA
proc ring::sized_tail_ua {root} {
    set value [sizes_value $root tail_ua]
    if {![is_number $value] || $value <= 0} {
        return -code error "[file join $root build sizes.tcl]: tail_ua '$value' is not a positive number"
    }
    return $value
}

# Sizes of DEVICE in the delay cell as {w l nf}
proc ring::sized_device {root device} {
    set cell [sizes_value $root sizes(vco_delay_cell)]
    if {[catch {dict get $cell $device} size]} {
        return -code error "[file join $root build sizes.tcl]: the delay cell has no $device"
    }
    foreach key {w l nf} {
        if {[catch {dict get $size $key} value] || ![is_number $value] || $value <= 0} {
            return -code error "[file join $root build sizes.tcl]: $device has no positive $key"
        }
    }
    return [dict create w [dict get $size w] l [dict get $size l] nf [dict get $size nf]]
}

proc ring::timed {runs index code seconds} {
    variable run_seconds
    lappend run_seconds [list [lindex $runs $index 0] $seconds]
}

proc ring::collect_ring {dir code offset_mv source} {
    variable figures
    variable band_figures
    set nominal [check_ring [collect $dir $code $figures $source] $source]
    set band [parse [read_text [file join $dir run.log]] $band_figures $source]
    return [check_band [dict merge $nominal $band] $offset_mv $source]
}

proc ring::main {root} {
    variable workers
    variable tail_current
    variable tail_scales
    variable loads
    variable floor_corner
    variable cap_figures
    variable run_seconds

    set start [clock milliseconds]
    alsize::run::require ngspice
    set tail_current [expr {[sized_tail_ua $root] * 1e-6}]
    set sized [sized_device $root xb1]
    set tail [sized_device $root xt1]
    set band_min [band_limit $root]
    set models [alsize::kit::models]
    set corners [alsize::kit::corners [file join $root signoff vco_pair.limits.toml]]
    corner_named $corners tt
    corner_named $corners $floor_corner
    set template [read_text [file join $root benches ring.spice]]
    set offset_mv [band_offset_mv $template]
    set cap_template [read_text [file join $root benches ring_cap.spice]]
    set floor_template [read_text [file join $root benches ring_floor.spice]]
    set build [file join $root build ring]
    set netlists [file join $root build netlist]

    # STUDY NETLISTS
    set cells [file join $build cells]
    set study_loads [list $sized {*}[lsearch -all -inline -not -exact $loads $sized]]
    set netlist [dict create main [file join $netlists vco_delay_cell.spice]]
    set bias [dict create main [file join $netlists ring_bias.spice]]
    set cell_text [read_text [dict get $netlist main]]
    set bias_text [read_text [dict get $bias main]]
    foreach scale $tail_scales {
        if {$scale != 1} {
            set path [file join $cells ring_bias_$scale.spice]
            write_text $path [scaled_bias $bias_text $scale]
            dict set netlist [tail_study $scale] [dict get $netlist main]
            dict set bias [tail_study $scale] $path
        }
    }
    foreach size $study_loads {
        if {$size ne $sized} {
            set study [load_study $size $sized]
            set path [file join $cells vco_delay_cell_[load_name $size].spice]
            write_text $path [load_netlist $cell_text $size]
            dict set netlist $study $path
            dict set bias $study [dict get $bias main]
        }
    }

    # DECKS
    set jobs {}
    set runs {}
    set floor_deck [standalone [floor_deck $floor_template $study_loads $tail]]
    foreach corner $corners {
        set name [dict get $corner name]
        set values [list MODELS $models PROCESS [dict get $corner process] ROOT $root \
            TEMP [dict get $corner temp] VDD [dict get $corner vdd]]
        lappend jobs [prepare [file join $build $name] ring.spice \
            [string map [list {$ROOT} $root] [fill [standalone $template] $values]]]
        lappend runs [list main $name]
        foreach study [dict keys $netlist] {
            if {$study ne "main"} {
                lappend jobs [prepare [file join $build $study $name] ring.spice \
                    [alsize::ring::deck $template $models [dict get $corner process] [dict get $corner vdd] \
                        [dict get $corner temp] [dict get $netlist $study] [dict get $bias $study]]]
                lappend runs [list $study $name]
            }
        }
        lappend jobs [prepare [file join $build floor $name] ring_floor.spice \
            [string map [list {$ROOT} $root] [fill $floor_deck $values]]]
        lappend runs [list floor $name]
    }
    set run_seconds {}
    set codes [alsize::run::pool $jobs $workers [list ring::timed $runs]]

    set results [dict create]
    set failures {}
    foreach run $runs job $jobs code $codes {
        lassign $run study name
        set source "ring $study $name"
        if {$study eq "floor"} {
            set status [catch {collect [dict get $job dir] $code [floor_figures $study_loads] $source} result]
        } else {
            set status [catch {collect_ring [dict get $job dir] $code $offset_mv $source} result]
        }
        if {$status} {
            lappend failures $result
        } else {
            dict set results $study $name $result
        }
    }
    if {[llength $failures] > 0} {
        return -code error "ring bench failed:\n  [join $failures "\n  "]"
    }

    # CAPACITANCE DECK AT TT
    set tt [corner_named $corners tt]
    set frequency [expr {[dict get $results main tt f_mhz] * 1e6}]
    set values [list MODELS $models PROCESS [dict get $tt process] ROOT $root \
        TEMP [dict get $tt temp] VDD [dict get $tt vdd] FREQ $frequency]
    set job [prepare [file join $build tt_cap] ring_cap.spice [string map [list {$ROOT} $root] [fill [standalone $cap_template] $values]]]
    set code [lindex [alsize::run::pool [list $job] 1] 0]
    set cap [check_cap [collect [dict get $job dir] $code $cap_figures "ring_cap tt"] "ring_cap tt"]

    set main_seconds {}
    foreach entry $run_seconds {
        if {[lindex $entry 0] eq "main"} {
            lappend main_seconds [lindex $entry 1]
        }
    }
    set context [dict create tail_current $tail_current offset_mv $offset_mv band_min $band_min \
        sized_load $sized study_loads $study_loads tail_scales $tail_scales floor_corner $floor_corner \
        corner_count [llength $corners] deck_count [expr {[llength $jobs] + 1}] workers $workers \
        main_seconds $main_seconds version [ngspice_version] \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
    set text [report $corners $results $cap $context]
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
