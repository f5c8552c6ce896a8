package provide alsize::figures 0.1
package require alsize::deck
package require alsize::kit

namespace eval alsize::figures {
    variable vcos {a b}
    variable int_points 5
    variable prop_points 2
    variable point_pattern {^(vint|vprop|fint_[a-z]+|fprop_[a-z]+)_[0-9]+(_mhz)?$}
}

# NAMES

proc alsize::figures::names {} {
    variable vcos
    variable int_points
    variable prop_points
    set names {vprop_mid}
    for {set k 1} {$k <= $int_points} {incr k} {
        lappend names vint_$k
    }
    for {set k 1} {$k <= $prop_points} {incr k} {
        lappend names vprop_$k
    }
    foreach vco $vcos {
        for {set k 1} {$k <= $int_points} {incr k} {
            lappend names fint_${vco}_${k}_mhz
        }
        for {set k 1} {$k <= $prop_points} {incr k} {
            lappend names fprop_${vco}_${k}_mhz
        }
    }
    return $names
}

# LOG

# Lines of the form "name = number" for the tuning names and for anything that
# looks like a further tuning point, so that tune can refuse extra points.
# Other lines, such as meas results, are passed over.
proc alsize::figures::read_log {path} {
    variable point_pattern
    return [read_matching $path "^vprop_mid\$|$point_pattern"]
}

# Decimal numbers only, so nan, inf and values that overflow a double fail
proc alsize::figures::number {value} {
    if {![alsize::deck::is_number $value]} {
        return 0
    }
    set magnitude [expr {abs([scan $value %g])}]
    return [expr {$magnitude <= 1.7976931348623157e308}]
}

# Values go through scan, because expr reads a leading zero as octal
proc alsize::figures::decimals {values} {
    return [lmap value $values {scan $value %g}]
}

# CHECKS

# The points as decimal numbers, checked for a line through the end points
proc alsize::figures::points {volts freqs least} {
    if {[llength $volts] != [llength $freqs]} {
        return -code error "[llength $volts] voltages and [llength $freqs] frequencies"
    }
    if {[llength $volts] < $least} {
        return -code error "[llength $volts] points, fewer than $least"
    }
    foreach value [concat $volts $freqs] {
        if {![number $value]} {
            return -code error "'$value' is not a number"
        }
    }
    set volts [decimals $volts]
    set freqs [decimals $freqs]
    if {[lindex $volts 0] == [lindex $volts end]} {
        return -code error "the end voltages are both [lindex $volts 0] V"
    }
    if {[lindex $freqs 0] == [lindex $freqs end]} {
        return -code error "the end frequencies are both [lindex $freqs 0] MHz, so the span is zero"
    }
    return [list $volts $freqs]
}

proc alsize::figures::check_increasing {volts} {
    foreach low [lrange $volts 0 end-1] high [lrange $volts 1 end] {
        if {!($high > $low)} {
            return -code error "the voltages $volts are not strictly increasing"
        }
    }
}

# FIGURES

# Largest distance of a point from the line through the two end points, in
# percent of the end-point span. Magnitudes are used, so a falling line gives
# the same figure as its mirror image.
proc alsize::figures::nonlinearity {volts freqs} {
    lassign [points $volts $freqs 3] volts freqs
    check_increasing $volts
    set v1 [lindex $volts 0]
    set f1 [lindex $freqs 0]
    set slope [gain $volts $freqs]
    set span [expr {abs([lindex $freqs end] - $f1)}]
    set largest 0.0
    foreach volt $volts freq $freqs {
        set line [expr {$f1 + $slope * ($volt - $v1)}]
        set largest [expr {max($largest, abs($freq - $line))}]
    }
    return [expr {100.0 * $largest / $span}]
}

# Slope between the end points, signed
proc alsize::figures::gain {volts freqs} {
    lassign [points $volts $freqs 2] volts freqs
    set rise [expr {[lindex $freqs end] - [lindex $freqs 0]}]
    set run [expr {[lindex $volts end] - [lindex $volts 0]}]
    return [expr {$rise / $run}]
}

# V_prop gain over V_int gain, both as magnitudes
proc alsize::figures::gain_ratio {kprop kint} {
    foreach value [list $kprop $kint] {
        if {![number $value]} {
            return -code error "gain '$value' is not a number"
        }
    }
    lassign [decimals [list $kprop $kint]] kprop kint
    if {$kint == 0 || $kprop == 0} {
        return -code error "a gain of zero gives no ratio (kprop $kprop, kint $kint)"
    }
    return [expr {abs($kprop) / abs($kint)}]
}

# TUNING FIGURES

proc alsize::figures::tune {values} {
    variable vcos
    variable int_points
    variable prop_points
    variable point_pattern

    # Names and values
    set wanted [names]
    foreach name $wanted {
        if {![dict exists $values $name]} {
            return -code error "$name is missing"
        }
        if {![number [dict get $values $name]]} {
            return -code error "$name has the unreadable value '[dict get $values $name]'"
        }
    }
    foreach name [dict keys $values] {
        if {$name ni $wanted && [regexp $point_pattern $name]} {
            return -code error "$name is not one of the $int_points V_int and $prop_points V_prop points of VCOs [join $vcos { and }]"
        }
    }
    foreach name $wanted {
        if {[string match f* $name] && !([scan [dict get $values $name] %g] > 0)} {
            return -code error "$name is [dict get $values $name], not a positive frequency"
        }
    }

    # Control points
    set int_volts {}
    for {set k 1} {$k <= $int_points} {incr k} {
        lappend int_volts [scan [dict get $values vint_$k] %g]
    }
    set prop_volts {}
    for {set k 1} {$k <= $prop_points} {incr k} {
        lappend prop_volts [scan [dict get $values vprop_$k] %g]
    }
    if {[catch {check_increasing $int_volts} message]} {
        return -code error "V_int: $message"
    }
    if {[lindex $prop_volts 0] == [lindex $prop_volts end]} {
        return -code error "vprop_1 and vprop_$prop_points are both [lindex $prop_volts 0] V"
    }

    # Figures of each VCO
    set figures [dict create]
    foreach vco $vcos {
        set int_freqs {}
        for {set k 1} {$k <= $int_points} {incr k} {
            lappend int_freqs [dict get $values fint_${vco}_${k}_mhz]
        }
        set prop_freqs {}
        for {set k 1} {$k <= $prop_points} {incr k} {
            lappend prop_freqs [dict get $values fprop_${vco}_${k}_mhz]
        }
        if {[catch {
            set kint [gain $int_volts $int_freqs]
            set nonlin [nonlinearity $int_volts $int_freqs]
        } message]} {
            return -code error "VCO $vco, V_int points: $message"
        }
        if {[catch {gain $prop_volts $prop_freqs} kprop]} {
            return -code error "VCO $vco, V_prop points: $kprop"
        }
        dict set figures nonlin_${vco}_pct $nonlin
        dict set figures kint_${vco}_mhz_per_v $kint
        dict set figures kprop_${vco}_mhz_per_v $kprop
        dict set figures kratio_${vco} [gain_ratio $kprop $kint]
    }
    return $figures
}

# SUPPLY AND START-UP LOGS

# Lines "name = number" whose name matches PATTERN, with any ngspice error,
# repeated name or unreadable value refused
proc alsize::figures::read_matching {path pattern} {
    set text [alsize::deck::read_text $path]
    set errors [alsize::deck::error_lines $text]
    if {[llength $errors] > 0} {
        return -code error "$path: ngspice error: [join $errors {; }]"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp $pattern $name]} {
            continue
        }
        if {[dict exists $values $name]} {
            return -code error "$path: $name is printed twice"
        }
        if {![number $value]} {
            return -code error "$path: $name has the unreadable value '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# The values of NAMES as decimal numbers, each of them required
proc alsize::figures::required {values names} {
    set found [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            return -code error "$name is missing"
        }
        set value [dict get $values $name]
        if {![number $value]} {
            return -code error "$name has the unreadable value '$value'"
        }
        dict set found $name [scan $value %g]
    }
    return $found
}

# SUPPLY FIGURES

proc alsize::figures::supply_names {} {
    variable vcos
    set names {vdd_low vdd_high}
    foreach vco $vcos {
        foreach k {1 2} {
            lappend names vint_${vco}_$k fint_${vco}_${k}_hz
        }
        foreach point {low high half} {
            lappend names fsup_${vco}_${point}_hz
        }
    }
    return $names
}

proc alsize::figures::supply_log {path} {
    return [read_matching $path {^(vdd_low|vdd_high|vint_[a-z]+_[0-9]+|fint_[a-z]+_[0-9]+_hz|fsup_[a-z]+_[a-z]+_hz)$}]
}

# Kvco from the two V_int points in MHz/V, signed
proc alsize::figures::kvco {vint_1 vint_2 freq_1 freq_2} {
    if {$vint_1 == $vint_2} {
        return -code error "both V_int points are at $vint_1 V"
    }
    set gain [expr {($freq_2 - $freq_1) / ($vint_2 - $vint_1) / 1e6}]
    if {$gain == 0} {
        return -code error "Kvco is zero ($freq_1 Hz at both V_int points)"
    }
    return $gain
}

# psr from the supply points. abs(delta) is floored at the resolution, the
# larger change of either VCO's frequency at half the time step, and the figure
# is then marked resolution-limited.
proc alsize::figures::supply {values psr_min} {
    variable vcos
    if {![number $psr_min]} {
        return -code error "psr limit '$psr_min' is not a number"
    }
    set psr_min [scan $psr_min %g]
    foreach name [dict keys $values] {
        if {$name ni [supply_names]} {
            return -code error "$name is not one of the supply bench's values"
        }
    }
    set found [required $values [supply_names]]
    dict with found {}

    # Running VCOs
    foreach name [supply_names] {
        if {[string match f* $name] && !([dict get $found $name] > 0)} {
            return -code error "$name is [dict get $values $name], so a VCO stopped"
        }
    }

    # Kvco
    set figures [dict create]
    set magnitudes 0.0
    foreach vco $vcos {
        if {[catch {
            kvco [dict get $found vint_${vco}_1] [dict get $found vint_${vco}_2] \
                [dict get $found fint_${vco}_1_hz] [dict get $found fint_${vco}_2_hz]
        } gain]} {
            return -code error "VCO $vco: $gain"
        }
        dict set figures kvco_${vco}_mhz_per_v $gain
        set magnitudes [expr {$magnitudes + abs($gain)}]
    }
    set kvco_mhz [expr {$magnitudes / [llength $vcos]}]

    # Supply step and resolution
    set step [expr {$vdd_high - $vdd_low}]
    if {!($step > 0)} {
        return -code error "the supply points $vdd_low and $vdd_high V are not rising"
    }
    set delta [expr {($fsup_a_high_hz - $fsup_b_high_hz) - ($fsup_a_low_hz - $fsup_b_low_hz)}]
    set resolution [expr {max(abs($fsup_a_high_hz - $fsup_a_half_hz), abs($fsup_b_high_hz - $fsup_b_half_hz))}]
    set limited [expr {abs($delta) <= $resolution}]
    set floored [expr {max(abs($delta), $resolution)}]
    if {$floored == 0} {
        return -code error "delta and resolution are both zero, so psr has no value"
    }

    set psr [expr {20.0 * log10($step / ($floored / ($kvco_mhz * 1e6)))}]
    return [dict merge [dict create psr_db $psr psr_pass [expr {$psr >= $psr_min}] psr_limited $limited \
        delta_hz $delta resolution_hz $resolution] $figures]
}

# START-UP FIGURES

proc alsize::figures::start_log {path} {
    return [read_matching $path {^(t_vdd90|t_stop|(rises|falls|end_high)_[a-z]+|edge_(rise|fall)_[a-z]+_[0-9]+)$}]
}

# The COUNT edge times of one kind, strictly increasing
proc alsize::figures::edges {values vco kind count} {
    set times {}
    for {set k 1} {$k <= $count} {incr k} {
        set name edge_${kind}_${vco}_$k
        if {![dict exists $values $name]} {
            return -code error "$name is missing"
        }
        set value [dict get $values $name]
        if {![number $value]} {
            return -code error "$name has the unreadable value '$value'"
        }
        set time [scan $value %g]
        if {$k > 1 && !($time > [lindex $times end])} {
            return -code error "$name at $value s does not follow edge_${kind}_${vco}_[expr {$k - 1}]"
        }
        lappend times $time
    }
    if {[dict exists $values edge_${kind}_${vco}_[expr {$count + 1}]]} {
        return -code error "edge_${kind}_${vco}_[expr {$count + 1}] is past the $count edges of rises_$vco or falls_$vco"
    }
    return $times
}

# Start-up time and duty cycle of one VCO from its edges. The settled period is
# the mean of the last 8 periods, t_start runs from t_vdd90 to the first rising
# edge after which every period is within 5% of it, and the duty cycle is the
# share of those 8 periods spent high. A VCO with fewer than 12 rising edges or
# no such edge gives t_stop - t_vdd90 and the level it ends at (0 or 100%).
proc alsize::figures::start_vco {rises falls end_high t_vdd90 t_stop} {
    set settled_count 8
    set least_rises 12
    set tolerance 0.05

    # Edges alternate
    set merged [lsort -real -index 0 [concat [lmap time $rises {list $time rise}] [lmap time $falls {list $time fall}]]]
    foreach this [lrange $merged 0 end-1] next [lrange $merged 1 end] {
        if {[lindex $this 1] eq [lindex $next 1]} {
            return -code error "two [lindex $this 1] edges at [lindex $this 0] and [lindex $next 0] s without the other between them"
        }
        if {[lindex $this 0] == [lindex $next 0]} {
            return -code error "a rising and a falling edge both at [lindex $this 0] s"
        }
    }
    if {[llength $merged] > 0 && ([lindex $merged end 1] eq "rise") != $end_high} {
        return -code error "the last edge is a [lindex $merged end 1] but end_high is $end_high"
    }
    set stopped [list [expr {($t_stop - $t_vdd90) * 1e6}] [expr {100.0 * $end_high}]]

    set count [llength $rises]
    if {$count < $least_rises} {
        return $stopped
    }
    set periods [lmap early [lrange $rises 0 end-1] late [lrange $rises 1 end] {expr {$late - $early}}]
    set settled [expr {[tcl::mathop::+ {*}[lrange $periods end-[expr {$settled_count - 1}] end]] / $settled_count}]

    # First edge after VDD reaches 90% with every later period within 5%
    set first $count
    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $periods $index] - $settled) > $tolerance * $settled} {
            break
        }
        if {[lindex $rises $index] >= $t_vdd90} {
            set first $index
        }
    }
    if {$first > $count - 1 - $settled_count} {
        return $stopped
    }

    # Duty over the settled periods
    set window_start [expr {$count - 1 - $settled_count}]
    set high 0.0
    for {set index $window_start} {$index < $count - 1} {incr index} {
        set rise [lindex $rises $index]
        set next [lindex $rises [expr {$index + 1}]]
        set fall ""
        foreach time $falls {
            if {$time > $rise} {
                set fall $time
                break
            }
        }
        if {$fall eq "" || !($fall < $next)} {
            return -code error "no falling edge between the rising edges at $rise and $next s"
        }
        set high [expr {$high + $fall - $rise}]
    }
    set duty [expr {100.0 * $high / ([lindex $rises end] - [lindex $rises $window_start])}]
    return [list [expr {([lindex $rises $first] - $t_vdd90) * 1e6}] $duty]
}

proc alsize::figures::start {values startup_max} {
    variable vcos
    if {![number $startup_max]} {
        return -code error "start-up limit '$startup_max' is not a number"
    }
    set names {t_vdd90 t_stop}
    foreach vco $vcos {
        lappend names rises_$vco falls_$vco end_high_$vco
    }
    set found [required $values $names]
    set t_vdd90 [dict get $found t_vdd90]
    set t_stop [dict get $found t_stop]
    if {!(($t_stop - $t_vdd90) * 1e6 > $startup_max)} {
        return -code error "t_stop - t_vdd90 is [format %.6g [expr {($t_stop - $t_vdd90) * 1e6}]] us, not past the start-up limit of $startup_max us"
    }
    foreach name [dict keys $values] {
        if {$name in $names} {
            continue
        }
        if {![regexp {^edge_(?:rise|fall)_([a-z]+)_[0-9]+$} $name -> vco] || $vco ni $vcos} {
            return -code error "$name is not one of the start bench's values"
        }
    }

    set times [dict create]
    set duties [dict create]
    foreach vco $vcos {
        foreach kind {rise fall} counter {rises falls} {
            set count [dict get $found ${counter}_$vco]
            if {$count < 0 || $count != round($count)} {
                return -code error "${counter}_$vco is [dict get $values ${counter}_$vco], not a count"
            }
            set $counter [edges $values $vco $kind [expr {int($count)}]]
        }
        set end_high [dict get $found end_high_$vco]
        if {$end_high != 0 && $end_high != 1} {
            return -code error "end_high_$vco is [dict get $values end_high_$vco], not 0 or 1"
        }
        if {[catch {start_vco $rises $falls [expr {int($end_high)}] $t_vdd90 $t_stop} result]} {
            return -code error "VCO $vco: $result"
        }
        lassign $result t_start duty
        dict set times t_start_${vco}_us $t_start
        dict set duties duty_${vco}_pct $duty
    }
    return [dict merge $times $duties]
}

# The larger max of the two start-up rows, which a VCO that never starts must pass
proc alsize::figures::start_limit {path} {
    return [expr {max([alsize::kit::limit $path startup_a max], [alsize::kit::limit $path startup_b max])}]
}

# POST SCRIPTS

# The run log a post script reads: its one argument, or run.log in SIGNOFF_DIR
proc alsize::figures::log_path {script arguments} {
    global env
    if {[llength $arguments] > 1} {
        return -code error "usage: tclsh $script ?run.log?"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        return -code error "no log given and SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) run.log]
}

# Prints the figures that BODY returns as name = value and exits 0, or an
# Error line and exits 1
proc alsize::figures::post {body} {
    if {[catch {uplevel #0 $body} figures]} {
        puts "Error: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.10g $value]"
    }
    exit 0
}

# OSCILLATION FIGURES

# benches/osc.spice runs one VCO at four points and prints for each, named by
# its tag, the supply (supply_TAG_v), the ring's differential swing p1 - n1 peak
# to peak over the late and the early window (swing_TAG_mv, swing_early_TAG_mv),
# the buffered output's rising and falling edges at VDD/2 in the late window
# (rises_TAG, falls_TAG) and its frequency over the rising edges from the early
# window on (f_TAG_mhz, 0 with fewer than two).
#
# A point runs when all of these hold:
# - the late swing is at least osc_least_swing of VDD, half the smallest
#   running swing of the nominal corners (0.21 VDD at ss_cold, 0.9 V, 0.55 V);
# - the late swing is not smaller than the early one by more than a factor of
#   osc_most_decay, so a ring that decays reads as stopped before it is small;
# - the output rises and falls at least once in the late window, and rises at
#   least twice from the early window on, so that its frequency reads.
namespace eval alsize::figures {
    variable osc_points {vdd090_ctl045 vdd090_ctl055 vdd110_ctl045 vdd110_ctl055}
    variable osc_least_swing 0.1
    variable osc_most_decay 1.2
    variable osc_point_pattern {^(supply|f|swing|swing_early|rises|falls)_(vdd[0-9]+_ctl[0-9]+)(_v|_mhz|_mv)?$}
}

proc alsize::figures::osc_log {path} {
    variable osc_point_pattern
    return [read_matching $path "^(t_stop|t_early|t_late)\$|$osc_point_pattern"]
}

# The criterion in words, as the bench's report prints it
proc alsize::figures::osc_criterion {t_early t_late t_stop} {
    variable osc_least_swing
    variable osc_most_decay
    set window [format "%.3g to %.3g us" [expr {$t_late * 1e6}] [expr {$t_stop * 1e6}]]
    set before [format "%.3g to %.3g us" [expr {$t_early * 1e6}] [expr {$t_late * 1e6}]]
    return "osc criterion: a point runs when, over the late window ($window), the swing of p1 - n1\
        is at least [format %g [expr {100.0 * $osc_least_swing}]]% of VDD (half a running ring's 0.2 VDD) and at least 1/[format %g $osc_most_decay]\
        of its swing over the early window ($before), and the buffered output rises and falls in the late\
        window and rises at least twice from [format %.3g [expr {$t_early * 1e6}]] us on"
}

# Whether one point runs, as {runs swings reasons}: runs is 1 when every
# part of the criterion holds, swings is 1 when the two swing parts hold
# (the ring swings, whether or not the output toggles), and reasons is ""
# or says what failed
proc alsize::figures::osc_point {vdd swing early rises falls f} {
    variable osc_least_swing
    variable osc_most_decay
    set reasons {}
    set least [expr {1000.0 * $osc_least_swing * $vdd}]
    if {!($swing >= $least)} {
        lappend reasons [format "late swing %.6g mV, below %.6g mV" $swing $least]
    }
    if {!($swing * $osc_most_decay >= $early)} {
        lappend reasons [format "late swing %.6g mV, below 1/%g of the early %.6g mV" $swing $osc_most_decay $early]
    }
    set swings [expr {[llength $reasons] == 0}]
    if {$rises < 1 || $falls < 1} {
        lappend reasons [format "%d rising and %d falling edges of the output in the late window" $rises $falls]
    }
    if {!($f > 0)} {
        lappend reasons "fewer than two rising edges from the early window on"
    }
    return [list [expr {[llength $reasons] == 0}] $swings [join $reasons "; "]]
}

# {figures {running_TAG 0|1 ... points_running N rings_swinging N}
#  stopped {TAG {swings reasons} ...} criterion TEXT}
# rings_swinging counts the points whose ring meets the swing parts alone, so
# that a ring that swings behind an output that does not toggle shows.
proc alsize::figures::osc {values} {
    variable osc_points
    variable osc_point_pattern
    set times [required $values {t_early t_late t_stop}]
    dict with times {}
    if {!(0 < $t_early && $t_early < $t_late && $t_late < $t_stop)} {
        return -code error "the windows [dict get $values t_early], [dict get $values t_late] and [dict get $values t_stop] s are not in order"
    }
    foreach name [dict keys $values] {
        if {[regexp $osc_point_pattern $name -> kind tag] && $tag ni $osc_points} {
            return -code error "$name is not one of the points [join $osc_points {, }]"
        }
    }

    set figures [dict create]
    set stopped [dict create]
    set running 0
    set swinging 0
    foreach tag $osc_points {
        set found [required $values [list supply_${tag}_v swing_${tag}_mv swing_early_${tag}_mv rises_$tag falls_$tag f_${tag}_mhz]]
        lassign [dict values $found] vdd swing early rises falls f
        if {!($vdd > 0)} {
            return -code error "supply_${tag}_v is [dict get $values supply_${tag}_v], not a supply"
        }
        foreach name [list swing_${tag}_mv swing_early_${tag}_mv f_${tag}_mhz] {
            if {[dict get $found $name] < 0} {
                return -code error "$name is [dict get $values $name], below zero"
            }
        }
        foreach name [list rises_$tag falls_$tag] {
            set count [dict get $found $name]
            if {$count < 0 || $count != round($count)} {
                return -code error "$name is [dict get $values $name], not a count"
            }
        }
        lassign [osc_point $vdd $swing $early [expr {int($rises)}] [expr {int($falls)}] $f] runs swings reasons
        dict set figures running_$tag $runs
        incr running $runs
        incr swinging $swings
        if {!$runs} {
            dict set stopped $tag [list $swings $reasons]
        }
    }
    dict set figures points_running $running
    dict set figures rings_swinging $swinging
    return [dict create figures $figures stopped $stopped criterion [osc_criterion $t_early $t_late $t_stop]]
}

# The report lines of osc's result: the criterion, then a line for each point
# that stops, or one saying that all run
proc alsize::figures::osc_report {result} {
    set lines [list [dict get $result criterion]]
    dict for {tag stop} [dict get $result stopped] {
        lassign $stop swings reasons
        set what [expr {$swings ? "the ring swings, but the output does not toggle" : "the ring does not keep its swing"}]
        lappend lines "osc stops at point $tag, $what: $reasons"
    }
    if {[dict size [dict get $result stopped]] == 0} {
        lappend lines "osc: every point runs"
    }
    return $lines
}
