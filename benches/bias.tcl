source [file join [file dirname [file normalize [info script]]] res_tc.tcl]

namespace eval bias {
    variable points {0.45 0.475 0.5 0.525 0.55}   ;# V, control input
    variable bounded_points {1 3 5}                ;# 0.45, 0.5 and 0.55 V
    variable dc_corners {sf_cold ss_cold fs_cold fs_hot}
    variable budget_corners {tt ff_hot}
    variable step_corners {tt ss_cold}
    variable x_bound_mv 2.0
    variable supplies {0.9 1.1}
    variable room_bound 0.08                       ;# V, drain to common source of a pair
    variable replica_bound_mv 5.0
    variable pm_bound 45.0
    variable settle_band 0.01                      ;# of the change of vbn
    variable step_times {T_STEP 1e-6 T_RISE 1.001e-6 T_PRINT 5e-9 T_STOP 21e-6 T_MAX 5e-9}
    variable workers 3

    # plan's budget per branch at tt and at ff, 85 C, 1.1 V (uA)
    variable budget {
        cells {5.6 9.5}
        half_cell {1.4 2.4}
        converters {4.2 7.1}
        amplifiers {6 10}
    }
    variable loops {converter_input converter_output replica_input replica_output}
}

# CELL COPIES

# The sized netlists of alsize size, or those of the folder that ALSIZE_NETLIST names
proc bias::netlist_dir {root} {
    global env
    if {[info exists env(ALSIZE_NETLIST)] && $env(ALSIZE_NETLIST) ne ""} {
        return $env(ALSIZE_NETLIST)
    }
    return [file join $root build netlist]
}

proc bias::cell_text {root cell} {
    return [ring::read_text [file join [netlist_dir $root] $cell.spice]]
}

# Every res_xhigh_po is lengthened by the card's factor at TEMP, because
# ngspice leaves its body coefficient out.
proc bias::xhigh_factor {temp} {
    set card [res_tc::card xhigh_po]
    return [res_tc::formula [dict get $card parts] 1.0 [expr {$temp - [dict get $card tnom]}]]
}

proc bias::scale_xhigh {text factor} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^(x\S+\s.*res_xhigh_po_0p35.*\ml=)([0-9.eE+-]+)(.*)$} $line -> head length tail]} {
            set line "$head[format %.6g [expr {$length * $factor}]]$tail"
            incr count
        }
        lappend lines $line
    }
    return [list [join $lines \n] $count]
}

proc bias::device_line {text device} {
    set found [regexp -all -line -indices "^$device\\s.*$" $text]
    if {$found != 1} {
        return -code error "the cell holds $found lines for device $device, not one"
    }
    regexp -line -indices "^$device\\s.*$" $text range
    return $range
}

proc bias::renamed {text cell name} {
    if {![regexp -line "^\\.subckt $cell\\s" $text] || ![regexp -line "^\\.ends $cell\\s*$" $text]} {
        return -code error "no subcircuit $cell in the cell text"
    }
    regsub -line "^\\.subckt $cell\\s" $text ".subckt $name " text
    regsub -line "^\\.ends $cell\\s*$" $text ".ends $name" text
    return $text
}

# The cell without the trim source of its output stage, as CELL_floor
proc bias::floor_copy {text cell device} {
    lassign [device_line $text $device] first last
    set text [string replace $text $first $last "* $device left out: output at its floor"]
    return [renamed $text $cell ${cell}_floor]
}

# The cell with the gate of DEVICE moved from NODE to GATE, a series source
# VSOURCE from GATE to NODE and a shunt source ISOURCE into GATE, both without AC
proc bias::opened_copy {text cell device node gate vsource isource} {
    lassign [device_line $text $device] first last
    set words [regexp -all -inline {\S+} [string range $text $first $last]]
    if {[lindex $words 2] ne $node} {
        return -code error "the gate of $device is [lindex $words 2], not $node"
    }
    set text [string replace $text $first $last [join [lreplace $words 2 2 $gate]]]
    set sources "$vsource $gate $node dc 0 ac 0\n$isource 0 $gate dc 0 ac 0\n"
    regsub -line "^\\.ends $cell\\s*$" $text "$sources.ends $cell" text
    return $text
}

# Both places where a cell's loops are opened: the input device's gate and the
# common-source stage's gate, which every loop of the cell passes through
proc bias::opened_cell {text cell node} {
    set text [opened_copy $text $cell xm1 $node ${node}a vlb ilb]
    return [opened_copy $text $cell xm6 o1 o1a vlo ilo]
}

# Cell files for one run: the replica with its res_xhigh_po scaled, and the
# opened or floor copies that the deck needs
proc bias::cell_files {root dir temp kind} {
    set control [cell_text $root vco_control]
    lassign [scale_xhigh [cell_text $root vco_replica_bias] [xhigh_factor $temp]] replica count
    if {$count == 0} {
        return -code error "vco_replica_bias holds no res_xhigh_po to scale"
    }
    switch -- $kind {
        dc {
            set texts [list $control $replica \
                [floor_copy $control vco_control xm7] [floor_copy $replica vco_replica_bias xm7]]
        }
        opened {
            set texts [list [opened_cell $control vco_control x] [opened_cell $replica vco_replica_bias rn]]
        }
        plain {
            set texts [list $control $replica]
        }
        default {
            return -code error "unknown cell set $kind"
        }
    }
    set files {}
    foreach text $texts index [lseq 1 [llength $texts]] {
        set path [file join $dir cell$index.spice]
        ring::write_text $path $text
        lappend files $path
    }
    return $files
}

proc bias::lseq {from to} {
    set values {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend values $i
    }
    return $values
}

# DECKS

proc bias::header {root corner files} {
    set lines [alsize::kit::model_lines [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    lappend lines ".include [file join [netlist_dir $root] vco_delay_cell.spice]"
    foreach path $files {
        lappend lines ".include $path"
    }
    lappend lines ".include [file join $root benches bias_system.spice]"
    return $lines
}

proc bias::deck {root name corner files {values {}}} {
    set lines [split [ring::read_text [file join $root benches $name.spice]] \n]
    set text [join [linsert $lines 1 {*}[header $root $corner $files]] \n]
    return [ring::fill $text $values]
}

proc bias::job {root name corner kind {values {}}} {
    set dir [file join $root build bias $name [dict get $corner name]]
    file mkdir $dir
    set files [cell_files $root $dir [dict get $corner temp] $kind]
    return [ring::prepare $dir $name.spice [deck $root $name $corner $files $values]]
}

# Runs one deck at the named corners and returns a dict of corner to {dir figures}
proc bias::run {root name kind corner_names names {values {}}} {
    set corners [alsize::kit::corners [file join $root signoff vco_pair.limits.toml]]
    set chosen [lmap corner_name $corner_names {ring::corner_named $corners $corner_name}]
    return [run_corners $root $name $kind $chosen $names $values]
}

# The same for corner dicts, each run in a folder of its own name
proc bias::run_corners {root name kind corners names {values {}}} {
    variable workers
    alsize::run::require ngspice
    set jobs {}
    foreach corner $corners {
        lappend jobs [job $root $name $corner $kind $values]
    }
    set codes [alsize::run::pool $jobs $workers]
    set failures {}
    set done {}
    set corner_names [lmap corner $corners {dict get $corner name}]
    foreach corner_name $corner_names job $jobs code $codes {
        set dir [dict get $job dir]
        if {[catch {ring::collect $dir $code $names "$name $corner_name"} figures]} {
            lappend failures $figures
        } else {
            lappend done $corner_name [dict create dir $dir figures $figures]
        }
    }
    if {[llength $failures] > 0} {
        return -code error "$name failed:\n  [join $failures "\n  "]"
    }
    return $done
}

# DATA FILES

# Rows of numbers of an ngspice wrdata file with COUNT vectors of WIDTH columns each
proc bias::read_data {path count width} {
    if {![file readable $path]} {
        return -code error "$path not found"
    }
    set rows {}
    set number 0
    foreach line [split [ring::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count * $width} {
            return -code error "$path:$number: [llength $fields] columns, not [expr {$count * $width}]"
        }
        foreach field $fields {
            if {![ring::is_number $field]} {
                return -code error "$path:$number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        return -code error "$path holds [llength $rows] rows"
    }
    return $rows
}

# Complex vector K of an AC row: {re im}
proc bias::phasor {row k} {
    return [list [lindex $row [expr {3 * $k + 1}]] [lindex $row [expr {3 * $k + 2}]]]
}

# COMPLEX ARITHMETIC

proc bias::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc bias::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc bias::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        return -code error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc bias::cneg {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}

proc bias::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# LOOP GAIN

# Middlebrook's combination of a voltage injection (vx on the forward side,
# vy on the return side of the series source) and a current injection of 1 A
# into the forward side (iy through the series source to the return side):
# Tv = -vy/vx, Ti = iy/(1 - iy), T = (Tv Ti - 1)/(Tv + Ti + 2)
proc bias::middlebrook {vx vy iy} {
    set tv [cneg [cdiv $vy $vx]]
    set ti [cdiv $iy [cadd {1 0} [cneg $iy]]]
    set numerator [cadd [cmul $tv $ti] {-1 0}]
    set denominator [cadd [cadd $tv $ti] {2 0}]
    return [cdiv $numerator $denominator]
}

proc bias::voltage_only {vx vy} {
    return [cneg [cdiv $vy $vx]]
}

# First fall of a magnitude through 1, as {index fraction frequency}: the
# crossing lies FRACTION of the way from point index-1 to point index, on a
# logarithmic scale of both magnitude and frequency
proc bias::unity_crossing {freqs mags} {
    for {set i 1} {$i < [llength $mags]} {incr i} {
        set low [lindex $mags [expr {$i - 1}]]
        set high [lindex $mags $i]
        if {$low >= 1 && $high < 1} {
            set fraction [expr {log($low) / (log($low) - log($high))}]
            set f1 [lindex $freqs [expr {$i - 1}]]
            set f2 [lindex $freqs $i]
            return [list $i $fraction [expr {exp(log($f1) + $fraction * log($f2 / $f1))}]]
        }
    }
    return -code error "does not fall through 1 between [lindex $freqs 0] and [lindex $freqs end] Hz"
}

# Low-frequency gain, unity-gain frequency, phase margin and gain margin of a
# loop gain sampled at rising frequencies. The phase is unwrapped from the
# first point, which must lie within 30 degrees of zero (negative feedback).
proc bias::margins {freqs gains} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 2} {
        return -code error "a loop gain needs two or more points, one per frequency"
    }
    set pi [expr {acos(-1)}]
    set phases {}
    set previous ""
    set offset 0.0
    foreach gain $gains {
        set phase [expr {atan2([lindex $gain 1], [lindex $gain 0])}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > $pi} {
                set offset [expr {$offset - 2 * $pi}]
            }
            while {$phase + $offset - $previous < -$pi} {
                set offset [expr {$offset + 2 * $pi}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend phases [expr {$previous * 180 / $pi}]
    }
    set first [lindex $phases 0]
    if {abs($first) > 30} {
        return -code error "the loop gain starts at [format %.1f $first] degrees, not near zero: no negative feedback at low frequency"
    }
    set mags [lmap gain $gains {magnitude $gain}]
    if {[lindex $mags 0] <= 1} {
        return -code error "the loop gain starts at [format %.3g [lindex $mags 0]], not above 1"
    }
    set result [dict create t0_db [expr {20 * log10([lindex $mags 0])}]]
    if {[catch {unity_crossing $freqs $mags} crossing]} {
        return -code error "the loop gain $crossing"
    }
    lassign $crossing i fraction fu
    set p1 [lindex $phases [expr {$i - 1}]]
    dict set result fu_hz $fu
    dict set result pm_deg [expr {180 + $p1 + $fraction * ([lindex $phases $i] - $p1)}]
    dict set result gm_db ""
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set p1 [lindex $phases [expr {$i - 1}]]
        set p2 [lindex $phases $i]
        if {$p1 > -180 && $p2 <= -180} {
            set fraction [expr {(-180 - $p1) / ($p2 - $p1)}]
            set m1 [lindex $mags [expr {$i - 1}]]
            set m2 [lindex $mags $i]
            dict set result gm_db [expr {-20 * log10($m1 * pow($m2 / $m1, $fraction))}]
            break
        }
    }
    return $result
}

# Margins of one loop from the voltage and current injection files of a run
proc bias::loop_margins {voltage_rows current_rows offset} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        return -code error "the two injections hold [llength $voltage_rows] and [llength $current_rows] points"
    }
    set freqs {}
    set combined {}
    set voltage {}
    foreach vrow $voltage_rows irow $current_rows {
        if {[lindex $vrow 0] != [lindex $irow 0]} {
            return -code error "the two injections are sampled at different frequencies"
        }
        lappend freqs [lindex $vrow 0]
        set vx [phasor $vrow $offset]
        set vy [phasor $vrow [expr {$offset + 1}]]
        lappend combined [middlebrook $vx $vy [phasor $irow [expr {$offset + 2}]]]
        lappend voltage [voltage_only $vx $vy]
    }
    set result [margins $freqs $combined]
    dict set result pm_voltage_deg [dict get [margins $freqs $voltage] pm_deg]
    return $result
}

proc bias::pm_met {pm} {
    variable pm_bound
    return [expr {$pm >= $pm_bound}]
}

# Least of a figure over named results, as {name value}
proc bias::least {results figure} {
    set best ""
    dict for {name figures} $results {
        set value [dict get $figures $figure]
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    if {$best eq ""} {
        return -code error "no results to pick the least $figure from"
    }
    return $best
}

# Greatest magnitude of a figure over named results, as {name value}
proc bias::farthest {results figure} {
    set best ""
    dict for {name figures} $results {
        set value [dict get $figures $figure]
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $name $value]
        }
    }
    if {$best eq ""} {
        return -code error "no results to pick the farthest $figure from"
    }
    return $best
}

# STEP

# Time from the step until vbn stays within BAND of its change around its
# final value. The final value is the last sample, so the waveform must have
# stayed inside the band over the later half of the record after the step.
proc bias::settle_time {times values t_step band} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        return -code error "a step record needs three or more samples"
    }
    set before ""
    foreach time $times value $values {
        if {$time <= $t_step} {
            set before $value
        }
    }
    if {$before eq ""} {
        return -code error "the record starts after the step at $t_step s"
    }
    set final [lindex $values end]
    set change [expr {$final - $before}]
    if {$change == 0} {
        return -code error "vbn does not move after the step"
    }
    set limit [expr {$band * abs($change)}]
    set last ""
    for {set i 0} {$i < [llength $times]} {incr i} {
        set time [lindex $times $i]
        if {$time > $t_step && abs([lindex $values $i] - $final) > $limit} {
            set last $i
        }
    }
    if {$last eq ""} {
        return -code error "vbn is inside the band from the first sample after the step"
    }
    set t1 [lindex $times $last]
    set t2 [lindex $times [expr {$last + 1}]]
    set e1 [expr {abs([lindex $values $last] - $final)}]
    set e2 [expr {abs([lindex $values [expr {$last + 1}]] - $final)}]
    set crossing [expr {$t1 + ($t2 - $t1) * ($e1 - $limit) / ($e1 - $e2)}]
    if {$crossing - $t_step > 0.5 * ([lindex $times end] - $t_step)} {
        return -code error "vbn settles only [format %.3g [expr {$crossing - $t_step}]] s after the step, in the later half of the record"
    }
    return [dict create t_settle_ns [expr {($crossing - $t_step) * 1e9}] change_mv [expr {$change * 1e3}]]
}

# LINE

# Largest distance from the straight line through the end points, in percent
# of the magnitude of the span between them
proc bias::nonlinearity {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        return -code error "the line needs three or more points, one y for each x"
    }
    foreach value [concat $xs $ys] {
        if {![ring::is_number $value]} {
            return -code error "'$value' is not a number"
        }
    }
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    set y0 [lindex $ys 0]
    set y1 [lindex $ys end]
    if {$x1 == $x0 || $y1 == $y0} {
        return -code error "the end points span nothing"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set line [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        set worst [expr {max($worst, abs($y - $line))}]
    }
    return [expr {100.0 * $worst / abs($y1 - $y0)}]
}

# DC FIGURES

proc bias::dc_names {} {
    variable points
    set names {}
    foreach k [lseq 1 [llength $points]] {
        foreach figure {x_v x_err_mv rep_err_mv pg_v pg_floor_v vbp_v vbp_floor_v tail_ua} {
            lappend names ${figure}_$k
        }
    }
    lappend names replica_ua converter_int_ua converter_prop_ua cells_ua half_cell_ua pass_copy_int_ua pass_copy_prop_ua \
        converter_ta_v replica_ta_v converter_d1_room_v converter_o1_room_v replica_d1_room_v replica_o1_room_v
    return $names
}

proc bias::x_met {error_mv} {
    variable x_bound_mv
    return [expr {abs($error_mv) <= $x_bound_mv}]
}

proc bias::replica_met {error_mv} {
    variable replica_bound_mv
    return [expr {abs($error_mv) <= $replica_bound_mv}]
}

# Budget branches of one VCO's bias blocks and cells from a dc run (uA)
proc bias::branches {figures} {
    set amplifiers [expr {[dict get $figures replica_ua] - [dict get $figures half_cell_ua] \
        + [dict get $figures converter_int_ua] - [dict get $figures pass_copy_int_ua] \
        + [dict get $figures converter_prop_ua] - [dict get $figures pass_copy_prop_ua]}]
    return [dict create \
        cells [dict get $figures cells_ua] \
        half_cell [dict get $figures half_cell_ua] \
        converters [expr {[dict get $figures pass_copy_int_ua] + [dict get $figures pass_copy_prop_ua]}] \
        amplifiers $amplifiers]
}

# REPORTS

proc bias::stamp {command} {
    return "Generated by benches/bias.tcl (`$command`) on [clock format [clock seconds] -format %Y-%m-%d] with [ring::ngspice_version]. Do not edit."
}

proc bias::fmt {value digits} {
    return [format "%.${digits}f" $value]
}

proc bias::corner_line {corners name} {
    set corner [ring::corner_named $corners $name]
    set passives ""
    if {[dict get $corner res] ne "nom"} {
        set passives ", res and cap [dict get $corner res]"
    }
    return "$name ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C$passives)"
}

proc bias::write_report {root name text} {
    ring::write_text [file join $root reports $name.md] $text
    puts -nonewline $text
}

proc bias::limits_corners {root} {
    return [alsize::kit::corners [file join $root signoff vco_pair.limits.toml]]
}

proc bias::corner_names {root} {
    return [lmap corner [limits_corners $root] {dict get $corner name}]
}

# BIAS_DC

# Every locked corner at 0.9 and at 1.1 V, whatever its own supply, as the
# supply bench steps it, named CORNER_at_VDD
proc bias::supply_corners {root} {
    variable supplies
    set found {}
    foreach corner [limits_corners $root] {
        foreach vdd $supplies {
            lappend found [dict merge $corner [dict create name [dict get $corner name]_at_$vdd vdd $vdd]]
        }
    }
    return $found
}

proc bias::room_met {room} {
    variable room_bound
    return [expr {$room >= $room_bound}]
}


proc bias::dc_main {root} {
    variable points
    variable bounded_points
    variable dc_corners
    variable budget_corners
    variable budget
    variable x_bound_mv
    variable replica_bound_mv
    variable room_bound

    set corners [limits_corners $root]
    set names [corner_names $root]
    set runs [run $root bias_dc dc $names [dc_names]]
    set results [dict map {corner run} $runs {dict get $run figures}]

    lappend lines "# Operating points of the converter and the replica bias" ""
    lappend lines [stamp "make bias-dc"] ""
    lappend lines "The deck benches/bias_dc.spice holds the bias blocks of one VCO (vco_replica_bias and the two vco_control converters) with the vbp gates and eight tail halves of four delay cells on their lines, as benches/bias_system.spice wires them. The control inputs come from ideal sources. Each res_xhigh_po of the replica bias is lengthened by the factor that its model card's body coefficient gives at the corner's temperature, because ngspice leaves that coefficient out. The same copies without the output stage's trim source give the floor of each output, the lowest level its amplifier can drive it to. Each corner is one ngspice process with one thread."
    lappend lines ""

    # OPERATING POINTS
    lappend lines "## Operating points" ""
    lappend lines "X is held at 0.8 VDD within $x_bound_mv mV and the replica's low level at 0.7 VDD within $replica_bound_mv mV, with V_int (and V_prop) at 0.45, 0.5 and 0.55 V."
    lappend lines ""
    lappend lines "| corner | V_int (V) | X - 0.8 VDD (mV) | replica low - 0.7 VDD (mV) | pass gate (V) | its floor (V) | vbp (V) | its floor (V) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set misses {}
    set bounded [dict create]
    foreach corner $dc_corners {
        set figures [dict get $results $corner]
        foreach k $bounded_points {
            set vin [lindex $points [expr {$k - 1}]]
            set x [dict get $figures x_err_mv_$k]
            set replica [dict get $figures rep_err_mv_$k]
            dict set bounded "$corner at $vin V" [dict create x $x replica $replica]
            lappend lines "| $corner | $vin | [fmt $x 3] | [fmt $replica 3] | [fmt [dict get $figures pg_v_$k] 3] | [fmt [dict get $figures pg_floor_v_$k] 3] | [fmt [dict get $figures vbp_v_$k] 3] | [fmt [dict get $figures vbp_floor_v_$k] 3] |"
            if {![x_met $x]} {
                lappend misses "X is [fmt $x 3] mV from 0.8 VDD at $corner, V_int = $vin V"
            }
            if {![replica_met $replica]} {
                lappend misses "the replica's low level is [fmt $replica 3] mV from 0.7 VDD at $corner, V_int = $vin V"
            }
            foreach {output floor label} {pg_v pg_floor_v "the pass gate" vbp_v vbp_floor_v vbp} {
                if {[dict get $figures ${output}_$k] <= [dict get $figures ${floor}_$k]} {
                    lappend misses "$label sits at its floor at $corner, V_int = $vin V"
                }
            }
        }
    }
    lappend lines ""
    lassign [farthest $bounded x] x_where x_worst
    lassign [farthest $bounded replica] replica_where replica_worst
    lappend lines "The farthest X lies from its target is [fmt $x_worst 3] mV ($x_where), and the farthest the replica's low level lies is [fmt $replica_worst 3] mV ($replica_where)."
    lappend lines ""
    lappend lines "The common source of each amplifier's input pair (ta) must leave its tail device some drain voltage, about 4 UT or more (0.08 V at -40 C), with both control inputs at 0.5 V:"
    lappend lines ""
    lappend lines "| corner | converter ta (V) | replica ta (V) |"
    lappend lines "|---|---|---|"
    foreach corner $dc_corners {
        set figures [dict get $results $corner]
        lappend lines "| $corner | [fmt [dict get $figures converter_ta_v] 3] | [fmt [dict get $figures replica_ta_v] 3] |"
    }
    lappend lines ""

    # SUPPLY STEP
    set stepped [run_corners $root bias_dc dc [supply_corners $root] [dc_names]]
    lappend lines "## Both supplies at every corner" ""
    lappend lines "The supply bench steps VDD from 0.9 to 1.1 V at every corner, so each locked corner runs here at both supplies, with both control inputs at 0.5 V. The drain room is the lesser of the two drain voltages of an input pair above its common source, which must stay at $room_bound V or more to keep the pair out of triode. The supply term is e(1.1 V)/1.1 - e(0.9 V)/0.9 of the error e of X, which is what a change of VDD adds to the converter's input through X when V_int follows VDD/2."
    lappend lines ""
    lappend lines "| corner | X - 0.8 VDD at 0.9 V (mV) | at 1.1 V (mV) | supply term (mV) | converter drain room, least (V) | replica drain room, least (V) |"
    lappend lines "|---|---|---|---|---|---|"
    set rooms [dict create]
    set terms [dict create]
    foreach corner $names {
        set low [dict get $stepped ${corner}_at_0.9 figures]
        set high [dict get $stepped ${corner}_at_1.1 figures]
        set term [expr {[dict get $high x_err_mv_3] / 1.1 - [dict get $low x_err_mv_3] / 0.9}]
        dict set terms $corner [dict create term $term]
        set converter_room [expr {min([dict get $low converter_d1_room_v], [dict get $low converter_o1_room_v], \
            [dict get $high converter_d1_room_v], [dict get $high converter_o1_room_v])}]
        set replica_room [expr {min([dict get $low replica_d1_room_v], [dict get $low replica_o1_room_v], \
            [dict get $high replica_d1_room_v], [dict get $high replica_o1_room_v])}]
        dict set rooms $corner [dict create converter $converter_room replica $replica_room]
        lappend lines "| $corner | [fmt [dict get $low x_err_mv_3] 3] | [fmt [dict get $high x_err_mv_3] 3] | [fmt $term 3] | [fmt $converter_room 3] | [fmt $replica_room 3] |"
        foreach {block room} [list converter $converter_room replica $replica_room] {
            if {![room_met $room]} {
                lappend misses "the $block's input pair has [fmt $room 3] V of drain room at $corner with VDD at 0.9 or 1.1 V"
            }
        }
    }
    lappend lines ""
    set least_converter [lindex [least $rooms converter] 1]
    set least_replica [lindex [least $rooms replica] 1]
    lassign [farthest $terms term] where worst
    lappend lines "The least drain room is [fmt $least_converter 3] V in the converter and [fmt $least_replica 3] V in the replica bias. The largest supply term is [fmt $worst 3] mV, at $where, for identical cells without mismatch."
    lappend lines ""

    # LINE
    lappend lines "## Converter line" ""
    lappend lines "The tail current of one half of a delay cell on vbn_int, with V_int stepped from 0.45 to 0.55 V and V_prop at 0.5 V. The nonlinearity is the largest distance from the straight line through the end points, in percent of the magnitude of the span."
    lappend lines ""
    lappend lines "| corner | [join [lmap vin $points {format "%s V (uA)" $vin}] { | }] | nonlinearity (%) |"
    lappend lines "|---|[string repeat ---| [llength $points]]---|"
    set lines_by_corner [dict create]
    foreach corner $names {
        set figures [dict get $results $corner]
        set currents [lmap k [lseq 1 [llength $points]] {dict get $figures tail_ua_$k}]
        set value [nonlinearity $points $currents]
        dict set lines_by_corner $corner [dict create nonlin $value]
        lappend lines "| $corner | [join [lmap current $currents {fmt $current 4}] { | }] | [fmt $value 3] |"
    }
    lassign [farthest $lines_by_corner nonlin] where worst
    lappend lines ""
    lappend lines "The largest nonlinearity is [fmt $worst 3]% at $where."
    lappend lines ""

    # BUDGET
    lappend lines "## Current budget" ""
    lappend lines "Supply currents with both control inputs at 0.5 V, against the plan's budget for one VCO. The bias blocks and the cells each have their own supply pin in the bench. The replica half-cell is its two loads, the converters are their pass and copy devices, and the rest of both bias blocks (amplifiers, output stages, preset, divider and bias branch) is counted as amplifiers and dividers. The buffer is not built yet."
    lappend lines ""
    lappend lines "| branch | [join [lmap corner $budget_corners {format "%s (uA)" $corner}] { | }] | budget at tt (uA) | budget at ff, 85 C, 1.1 V (uA) |"
    lappend lines "|---|[string repeat ---| [llength $budget_corners]]---|---|"
    set totals [lrepeat [expr {[llength $budget_corners] + 2}] 0.0]
    foreach {branch label} {cells "4 delay cells" half_cell "replica half-cell" converters "two control converters with their copies" amplifiers "amplifiers, preset, divider and bias"} {
        set values [lmap corner $budget_corners {dict get [branches [dict get $results $corner]] $branch}]
        lappend values {*}[dict get $budget $branch]
        set totals [lmap total $totals value $values {expr {$total + $value}}]
        lappend lines "| $label | [join [lmap value $values {fmt $value 2}] { | }] |"
    }
    lappend lines "| total without the buffer | [join [lmap value $totals {fmt $value 2}] { | }] |"
    lappend lines ""
    foreach corner $budget_corners {
        lappend lines "- [corner_line $corners $corner]: the tail half of a cell carries [fmt [dict get $results $corner tail_ua_3] 3] uA."
    }
    lappend lines ""
    lappend lines "## Bounds" ""
    if {[llength $misses] == 0} {
        lappend lines "Every operating point is within its bound, each output sits above its floor, and every input pair keeps its drain room."
    } else {
        lappend lines "Misses:" ""
        foreach miss $misses {
            lappend lines "- $miss"
        }
    }
    lappend lines ""
    write_report $root bias_dc [join $lines \n]\n
    return [llength $misses]
}

# LOOP

# Margins of every loop at the named corners, as loop -> corner -> figures
proc bias::loop_results {root names} {
    variable loops
    set runs [run $root loop opened $names {x_v rn_v}]
    set results [dict create]
    foreach corner $names {
        set dir [dict get $runs $corner dir]
        foreach loop $loops {
            set voltage [read_data [file join $dir loop_${loop}_voltage] 3 3]
            set current [read_data [file join $dir loop_${loop}_current] 3 3]
            dict set results $loop $corner [loop_margins $voltage $current 0]
        }
    }
    return $results
}

proc bias::loop_main {root} {
    variable loops
    variable pm_bound
    set corners [limits_corners $root]
    set names [corner_names $root]
    set results [loop_results $root $names]

    lappend lines "# Loop gain of the converter and replica loops" ""
    lappend lines [stamp "make loop"] ""
    lappend lines "Both loops hold three gain stages: the folded first stage of the amplifier (output o1), its NMOS common-source stage xm6 with the PMOS mirror that trims the current of the output's diode, and the pass device into R (converter) or the replica half-cell (replica). The outer Miller capacitor xc runs from the loop's output (X or the replica's low level rn) to o1, and the nested one xcn from that output to the diode node (the pass gate or vbp). The deck benches/loop.spice runs the bias blocks of one VCO with the vbp gates and eight tail halves of four delay cells on their lines, as in benches/bias_dc.spice, with the control inputs at 0.5 V from ideal sources. The replica bias's res_xhigh_po are lengthened by the card's body coefficient as in the bias_dc bench."
    lappend lines ""
    lappend lines "Each cell is opened in a copy at two places. At the gate of the input device xm1 the outer loop through the amplifier's input is opened while the Miller loops stay closed. At the gate of the common-source stage xm6 every loop of the cell is opened, the Miller loops too, so its margin is the one that tells whether the cell is stable. At each place a series voltage source and a shunt current source inject one at a time, and the loop gain is Middlebrook's combination of the two runs, Tv = -vy/vx, Ti = iy/(1 - iy) and T = (Tv Ti - 1)/(Tv + Ti + 2). The bound is $pm_bound degrees of phase margin at both places."
    lappend lines ""
    foreach {loop title} {
        converter_output "Converter (vco_control on V_int), opened at the common-source stage"
        converter_input "Converter (vco_control on V_int), opened at the amplifier's input"
        replica_output "Replica bias (vco_replica_bias), opened at the common-source stage"
        replica_input "Replica bias (vco_replica_bias), opened at the amplifier's input"
    } {
        lappend lines "## $title" ""
        set input [string match *_input $loop]
        set header "| corner | T at 10 Hz (dB) | unity gain (kHz) | phase margin (deg) | gain margin (dB) |"
        set rule "|---|---|---|---|---|"
        if {$input} {
            append header " phase margin from Tv alone (deg) |"
            append rule "---|"
        }
        lappend lines $header $rule
        foreach corner $names {
            set figures [dict get $results $loop $corner]
            set gm [dict get $figures gm_db]
            set gm_text [expr {$gm eq "" ? "no -180 crossing up to 100 MHz" : [fmt $gm 1]}]
            set row "| $corner | [fmt [dict get $figures t0_db] 1] | [fmt [expr {[dict get $figures fu_hz] / 1e3}] 0] | [fmt [dict get $figures pm_deg] 1] | $gm_text |"
            if {$input} {
                append row " [fmt [dict get $figures pm_voltage_deg] 1] |"
            }
            lappend lines $row
        }
        lassign [least [dict get $results $loop] pm_deg] where worst
        lappend lines ""
        if {[pm_met $worst]} {
            lappend lines "The least phase margin is [fmt $worst 1] degrees, at [corner_line $corners $where], within the bound."
        } else {
            lappend lines "The least phase margin is [fmt $worst 1] degrees, at [corner_line $corners $where], which misses the bound of $pm_bound degrees."
        }
        lappend lines ""
    }
    set gap 0.0
    foreach loop {converter_input replica_input} {
        dict for {corner figures} [dict get $results $loop] {
            set gap [expr {max($gap, abs([dict get $figures pm_voltage_deg] - [dict get $figures pm_deg]))}]
        }
    }
    lappend lines "At the input device's gate, the voltage injection alone (Tv) is a second estimate of the same margin, because the gate it drives is a far higher impedance than the node before the break. It lies within [fmt $gap 2] degrees of Middlebrook's over both cells and all corners of this run. At the common-source stage both sides of the break are high impedances, so Tv alone does not apply there."
    lappend lines ""
    write_report $root loop [join $lines \n]\n
    set missed 0
    foreach loop $loops {
        if {![pm_met [lindex [least [dict get $results $loop] pm_deg] 1]]} {
            incr missed
        }
    }
    return $missed
}

# AMP

# The amplifier's open-loop figures at tt
proc bias::amp_run {root} {
    set runs [run $root amp opened {tt} {}]
    set rows [read_data [file join [dict get $runs tt dir] amp.dat] 2 3]
    set freqs {}
    set gains {}
    foreach row $rows {
        lappend freqs [lindex $row 0]
        lappend gains [cdiv [phasor $row 1] [phasor $row 0]]
    }
    return [amp_figures $freqs $gains]
}

# The figures alone, for alsize verify
proc bias::amp_gain_main {root} {
    set figures [amp_run $root]
    puts "gain_db = [format %.4f [dict get $figures gain_db]]"
    puts "ugf_hz = [format %.6g [dict get $figures ugf_hz]]"
    return 0
}

proc bias::amp_main {root} {
    set figures [amp_run $root]

    lappend lines "# Replica-bias amplifier open loop" ""
    lappend lines [stamp "make amp"] ""
    lappend lines "The deck benches/amp.spice runs the bias blocks of one VCO at tt as benches/loop.spice does, with the replica loop opened at the gate of the amplifier's input device xm1 and 1 V of AC on the series source there, so that the loop is closed for the operating point. The gain is from that gate to vbp, through the folded first stage, the common-source stage and the PMOS mirror into the preset diode, with the four cells' vbp gates as load."
    lappend lines ""
    lappend lines "gain_db = [fmt [dict get $figures gain_db] 2]"
    lappend lines "ugf_hz = [format %.4g [dict get $figures ugf_hz]]"
    lappend lines ""
    write_report $root amp [join $lines \n]\n
    return 0
}

# Gain at the first frequency in dB, and the frequency where the gain falls through 1
proc bias::amp_figures {freqs gains} {
    set mags [lmap gain $gains {magnitude $gain}]
    if {[lindex $mags 0] <= 1} {
        return -code error "the amplifier's gain starts at [format %.3g [lindex $mags 0]], not above 1"
    }
    if {[catch {unity_crossing $freqs $mags} crossing]} {
        return -code error "the amplifier's gain $crossing"
    }
    return [dict create gain_db [expr {20 * log10([lindex $mags 0])}] ugf_hz [lindex $crossing 2]]
}

# STEP

proc bias::step_main {root} {
    variable step_corners
    variable step_times
    variable settle_band
    set corners [limits_corners $root]
    set runs [run $root step plain $step_corners {} $step_times]
    set t_step [dict get $step_times T_STEP]

    lappend lines "# Speed of the control converter" ""
    lappend lines [stamp "make step"] ""
    lappend lines "The deck benches/step.spice runs the bias blocks of one VCO with the loads of four delay cells, as benches/bias_dc.spice does. V_prop steps from 0.5 to 0.55 V in 1 ns at [expr {$t_step * 1e6}] us, and the settling time runs from the step until vbn_prop stays within [expr {$settle_band * 100}]% of its change around its final value, the value at the end of a 20 us record. The time step is at most 5 ns. The figure is reported, not bounded. The proportional path of the next release flips V_prop once every 125 ns reference period."
    lappend lines ""
    lappend lines "| corner | change of vbn_prop (mV) | t_settle (ns) | reference periods |"
    lappend lines "|---|---|---|---|"
    foreach corner $step_corners {
        set rows [read_data [file join [dict get $runs $corner dir] step.dat] 2 2]
        set times [lmap row $rows {lindex $row 0}]
        set values [lmap row $rows {lindex $row 1}]
        set figures [settle_time $times $values $t_step $settle_band]
        set settle [dict get $figures t_settle_ns]
        lappend lines "| [corner_line $corners $corner] | [fmt [dict get $figures change_mv] 2] | [fmt $settle 0] | [fmt [expr {$settle / 125.0}] 1] |"
    }
    lappend lines ""
    write_report $root step [join $lines \n]\n
    return 0
}

# MAIN

proc bias::main {root arguments} {
    set benches {dc dc_main loop loop_main amp amp_main amp-gain amp_gain_main step step_main}
    if {[llength $arguments] != 1 || ![dict exists $benches [lindex $arguments 0]]} {
        puts stderr "usage: tclsh benches/bias.tcl dc|loop|amp|amp-gain|step"
        return 2
    }
    if {[catch {[dict get $benches [lindex $arguments 0]] $root} missed]} {
        puts stderr $missed
        return 1
    }
    if {$missed > 0} {
        puts stderr "bias: $missed figures miss their bounds, listed in the report"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [bias::main $root $argv]
}
