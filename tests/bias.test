source [file join [file dirname [info script]] common.tcl]
source [file join $root benches bias.tcl]

proc sampled {from to per_decade} {
    set freqs {}
    set count [expr {round(log10($to / $from) * $per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$from * pow(10, double($i) / $per_decade)}]
    }
    return $freqs
}

# A0 / product of (1 + j f/fk) as {re im}
proc poles {a0 f corners} {
    set gain [list $a0 0.0]
    foreach corner $corners {
        set gain [bias::cdiv $gain [list 1.0 [expr {$f / $corner}]]]
    }
    return $gain
}

proc loop_of {a0 corners} {
    set freqs [sampled 10 1e9 40]
    return [list $freqs [lmap f $freqs {poles $a0 $f $corners}]]
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# MARGINS
# A0 = 1000 with poles at 1 kHz and 1 MHz: (1 + (fu/1k)^2)(1 + (fu/1M)^2) = 1e6 gives
# fu = 786.15 kHz, and PM = 180 - atan(786.15) - atan(0.78615) = 180 - 89.93 - 38.17 = 51.90
test bias-margins-two-poles {a loop of two poles has the margin worked out in the comment above} -body {
    lassign [loop_of 1000 {1e3 1e6}] freqs gains
    set figures [bias::margins $freqs $gains]
    list [close_to [dict get $figures t0_db] 60.0 0.01] [close_to [dict get $figures fu_hz] 786.15e3 2e3] \
        [close_to [dict get $figures pm_deg] 51.90 0.1] [dict get $figures gm_db]
} -result {1 1 1 {}}

# A third pole at 10 MHz: fu = 784.41 kHz, PM = 51.90 - atan(0.078441) = 47.48,
# the phase reaches -180 at 3.164 MHz where |T| = 0.0909, a gain margin of 20.84 dB
test bias-margins-three-poles {a third pole lowers the margin and gives a gain margin} -body {
    lassign [loop_of 1000 {1e3 1e6 1e7}] freqs gains
    set figures [bias::margins $freqs $gains]
    list [close_to [dict get $figures pm_deg] 47.48 0.1] [close_to [dict get $figures gm_db] 20.84 0.1]
} -result {1 1}

test bias-margins-inverted {a loop that starts at 180 degrees, positive feedback, fails} -body {
    lassign [loop_of 1000 {1e3 1e6}] freqs gains
    bias::margins $freqs [lmap gain $gains {bias::cneg $gain}]
} -returnCodes error -match glob -result {*starts at 179.4 degrees, not near zero*}

test bias-margins-low {a loop gain below 1 from the start fails} -body {
    lassign [loop_of 0.5 {1e3}] freqs gains
    bias::margins $freqs $gains
} -returnCodes error -match glob -result {*starts at 0.5, not above 1*}

test bias-margins-no-crossing {a loop gain that never falls through 1 in the sweep fails} -body {
    lassign [loop_of 1e9 {1e3}] freqs gains
    bias::margins $freqs $gains
} -returnCodes error -match glob -result {*does not fall through 1*}

test bias-margins-mismatch {frequencies and gains of unequal count fail} -body {
    bias::margins {1 2 3} {{2 0} {1 0}}
} -returnCodes error -match glob -result {*one per frequency*}

test bias-pm-past {44.99 degrees misses the 45 degree bound} -body {
    bias::pm_met 44.99
} -result 0

test bias-pm-limit {45 degrees meets the bound} -body {
    bias::pm_met 45.0
} -result 1

# MIDDLEBROOK
# loop_known.spice: gm = 100 uS into 1 Mohm || 1 pF, through 100 kohm into
# 200 kohm || 2 pF. At low frequency T = gm (1M || 300k) (200k / 300k)
# = 1e-4 * 230.77k * 0.6667 = 15.385, 23.74 dB. The whole T(f) is worked out
# below in closed form and its margins held against the two injections.
proc known_loop {f} {
    set omega [expr {2 * acos(-1) * $f}]
    set y_in [list [expr {1 / 200e3 + 1 / 1e9}] [expr {$omega * 2e-12}]]
    set z_in [bias::cdiv {1 0} $y_in]
    set branch [bias::cadd [list 100e3 0] $z_in]
    set y_out [bias::cadd [list 1e-6 [expr {$omega * 1e-12}]] [bias::cdiv {1 0} $branch]]
    set v_out [bias::cdiv {1e-4 0} $y_out]
    return [bias::cmul $v_out [bias::cdiv $z_in $branch]]
}

proc run_known {} {
    global cases root
    set dir [file join $root build tests bias-[pid] loop_known]
    file delete -force $dir
    set job [ring::prepare $dir loop_known.spice [ring::read_text [file join $cases loop_known.spice]]]
    set code [lindex [alsize::run::pool [list $job] 1] 0]
    ring::collect $dir $code {} loop_known
    return [list [bias::read_data [file join $dir loop_known_voltage] 3 3] \
        [bias::read_data [file join $dir loop_known_current] 3 3]]
}

test bias-middlebrook-known {the two injections give the closed-form loop's margins} -body {
    lassign [run_known] voltage current
    set measured [bias::loop_margins $voltage $current 0]
    set freqs [lmap row $voltage {lindex $row 0}]
    set expected [bias::margins $freqs [lmap f $freqs {known_loop $f}]]
    list [close_to [dict get $measured t0_db] 23.74 0.01] \
        [close_to [dict get $measured fu_hz] [dict get $expected fu_hz] [expr {0.002 * [dict get $expected fu_hz]}]] \
        [close_to [dict get $measured pm_deg] [dict get $expected pm_deg] 0.2]
} -result {1 1 1}

# With vx and vy swapped Tv is 1/15.4 and T starts far below 1
test bias-middlebrook-swapped {the voltage injection with its two sides swapped fails} -body {
    lassign [run_known] voltage current
    set swapped [lmap row $voltage {concat [lindex $row 0] [lrange $row 4 5] [lindex $row 3] [lrange $row 1 2] [lrange $row 6 8]}]
    bias::loop_margins $swapped $current 0
} -returnCodes error -match glob -result {*starts at 0.065, not above 1*}

# DATA FILES

test bias-data-missing {a data file that is not there fails} -body {
    bias::read_data [file join $cases no_such_loop] 3 3
} -returnCodes error -match glob -result {*not found*}

test bias-data-short {a row with too few columns fails} -body {
    bias::read_data [file join $cases loop_short_row.dat] 3 3
} -returnCodes error -match glob -result {*loop_short_row.dat:2: 6 columns, not 9*}

test bias-data-garbled {a value that is not a number fails} -body {
    bias::read_data [file join $cases loop_garbled.dat] 3 3
} -returnCodes error -match glob -result {*loop_garbled.dat:2: 'nan' is not a number*}

# WORST OF THE CORNERS

test bias-least-1 {the least margin is picked with the smaller one first} -body {
    bias::least {a {pm_deg 50.0} b {pm_deg 60.0}} pm_deg
} -result {a 50.0}

test bias-least-2 {the least margin is picked with the smaller one last} -body {
    bias::least {b {pm_deg 60.0} a {pm_deg 50.0}} pm_deg
} -result {a 50.0}

test bias-farthest-1 {a negative error farther from zero is picked first} -body {
    bias::farthest {a {x -1.5} b {x 1.2}} x
} -result {a -1.5}

test bias-farthest-2 {and last} -body {
    bias::farthest {b {x 1.2} a {x -1.5}} x
} -result {a -1.5}

test bias-least-empty {no results fail} -body {
    bias::least {} pm_deg
} -returnCodes error -match glob -result {*no results*}

# BOUNDS OF THE OPERATING POINTS

test bias-x-past {2.001 mV from 0.8 VDD misses the bound} -body {
    list [bias::x_met 2.001] [bias::x_met -2.001]
} -result {0 0}

test bias-x-limit {2 mV either way meets it} -body {
    list [bias::x_met 2.0] [bias::x_met -2.0]
} -result {1 1}

test bias-replica-past {5.001 mV from 0.7 VDD misses the bound} -body {
    list [bias::replica_met 5.001] [bias::replica_met -5.001]
} -result {0 0}

test bias-replica-limit {5 mV either way meets it} -body {
    list [bias::replica_met 5.0] [bias::replica_met -5.0]
} -result {1 1}

test bias-room-past {0.079 V of drain room misses the 0.08 V bound} -body {
    bias::room_met 0.079
} -result 0

test bias-room-limit {0.08 V meets it} -body {
    bias::room_met 0.08
} -result 1

test bias-supplies {every locked corner runs at 0.9 and 1.1 V under its own name} -body {
    set corners [bias::supply_corners $root]
    set first [lindex $corners 0]
    set last [lindex $corners end]
    list [llength $corners] [dict get $first name] [dict get $first vdd] [dict get $first temp] \
        [dict get $last name] [dict get $last vdd] [dict get $last res]
} -result {16 tt_at_0.9 0.9 27 ss_cold_high_at_1.1 1.1 low}

# X minus 0.8 VDD is printed by the deck from v(xsys.xci.x). At tt, 1.0 V and
# V_int = 0.45 V the committed run printed X = 0.800691 V, so the figure must
# be 1000 * (0.800691 - 0.8) = +0.69 mV, above the target and positive.
test bias-x-hand {the error of X in a committed bias_dc log follows from X and VDD} -body {
    set figures [ring::parse [ring::read_text [file join $cases bias_dc_tt.out]] {x_v_1 x_err_mv_1}]
    list [format %.2f [dict get $figures x_err_mv_1]] [format %.2f [expr {1000 * ([dict get $figures x_v_1] - 0.8)}]]
} -result {0.69 0.69}

# STEP
# A first-order step of time constant 100 ns reaches 1% of its change after
# 100 ns * ln(100) = 460.5 ns.
proc exponential {tau t_step final stop step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t <= $t_step ? 0.0 : $final * (1 - exp(-($t - $t_step) / $tau))}]
    }
    return [list $times $values]
}

test bias-settle-hand {a first-order step settles to 1% in tau ln(100)} -body {
    lassign [exponential 100e-9 1e-6 -0.01 20e-6 1e-9] times values
    set figures [bias::settle_time $times $values 1e-6 0.01]
    list [close_to [dict get $figures t_settle_ns] 460.5 1.0] [format %.2f [dict get $figures change_mv]]
} -result {1 -10.00}

test bias-settle-unsettled {a waveform still moving in the later half of the record fails} -body {
    lassign [exponential 5e-6 1e-6 0.01 20e-6 1e-9] times values
    bias::settle_time $times $values 1e-6 0.01
} -returnCodes error -match glob -result {*in the later half of the record*}

test bias-settle-flat {a waveform that does not move fails} -body {
    bias::settle_time {0 1e-6 2e-6 3e-6} {0.5 0.5 0.5 0.5} 1e-6 0.01
} -returnCodes error -match glob -result {*does not move*}

test bias-settle-late {a record that starts after the step fails} -body {
    bias::settle_time {2e-6 3e-6 4e-6} {0.5 0.4 0.4} 1e-6 0.01
} -returnCodes error -match glob -result {*starts after the step*}

# LINE

test bias-line-straight {a straight line reads 0%} -body {
    format %.6f [bias::nonlinearity {0.45 0.475 0.5 0.525 0.55} {1.0 0.9 0.8 0.7 0.6}]
} -result 0.000000

test bias-line-negative {a line of negative slope and one of positive slope read the same} -body {
    set falling [bias::nonlinearity {0.45 0.5 0.55} {1.0 0.79 0.6}]
    set rising [bias::nonlinearity {0.45 0.5 0.55} {0.6 0.81 1.0}]
    list [format %.3f $falling] [format %.3f $rising]
} -result {2.500 2.500}

# End points 1.0 and 0.6, span 0.4. The line gives 0.9, 0.8, 0.7 at the inner
# points, against 0.902, 0.803 and 0.701: the farthest is 0.003, 0.75% of the span.
test bias-line-bowed {a bowed set has the distance worked out in the comment above} -body {
    format %.3f [bias::nonlinearity {0.45 0.475 0.5 0.525 0.55} {1.0 0.902 0.803 0.701 0.6}]
} -result 0.750

test bias-line-order {the farthest point is found wherever it lies} -body {
    set first [bias::nonlinearity {1 2 3 4 5} {0 1.3 2 3 4}]
    set last [bias::nonlinearity {1 2 3 4 5} {0 1 2 3.3 4}]
    list [format %.2f $first] [format %.2f $last]
} -result {7.50 7.50}

test bias-line-garbled {a point that is not a number fails} -body {
    bias::nonlinearity {0.45 0.5 0.55} {1.0 x 0.6}
} -returnCodes error -match glob -result {*'x' is not a number*}

test bias-line-short {two points fail} -body {
    bias::nonlinearity {0.45 0.55} {1.0 0.6}
} -returnCodes error -match glob -result {*three or more points*}

test bias-line-flat {end points of equal current fail} -body {
    bias::nonlinearity {0.45 0.5 0.55} {1.0 0.9 1.0}
} -returnCodes error -match glob -result {*span nothing*}

# BUDGET
# replica 3.8 - half-cell 1.5 + converters (3.2 - 2.2) twice = 2.3 + 2.0 = 4.3 uA
test bias-branches-hand {the amplifiers' share is what the blocks draw beyond their signal branches} -body {
    set branches [bias::branches {replica_ua 3.8 half_cell_ua 1.5 converter_int_ua 3.2 pass_copy_int_ua 2.2
        converter_prop_ua 3.2 pass_copy_prop_ua 2.2 cells_ua 6.0}]
    list [format %.2f [dict get $branches amplifiers]] [format %.2f [dict get $branches converters]] \
        [dict get $branches cells] [dict get $branches half_cell]
} -result {4.30 4.40 6.0 1.5}

# AMP
# A single pole: 1000 / (1 + j f / 1 kHz) falls through 1 at 1 MHz, 60 dB at low frequency
test bias-amp-hand {one pole at 1 kHz and a gain of 1000 give 60 dB and 1 MHz} -body {
    lassign [loop_of 1000 {1e3}] freqs gains
    set figures [bias::amp_figures $freqs $gains]
    list [close_to [dict get $figures gain_db] 60.0 0.01] [close_to [dict get $figures ugf_hz] 1e6 3e3]
} -result {1 1}

# CELL COPIES

test bias-open-missing {opening a device that the cell lacks fails} -body {
    bias::opened_copy [bias::cell_text $root vco_control] vco_control xm99 x xa vlb ilb
} -returnCodes error -match glob -result {*holds 0 lines for device xm99*}

test bias-open-gate {opening a device at a node that is not its gate fails} -body {
    bias::opened_copy [bias::cell_text $root vco_control] vco_control xm1 o1 o1a vlb ilb
} -returnCodes error -match glob -result {*the gate of xm1 is x, not o1*}

test bias-open-control {the converter is opened at both places} -body {
    set text [bias::opened_cell [bias::cell_text $root vco_control] vco_control x]
    list [regexp -line {^xm1 d1 xa ta vss } $text] [regexp -line {^xm6 pd o1a vss vss } $text] \
        [regexp -line {^vlb xa x dc 0 ac 0$} $text] [regexp -line {^ilo 0 o1a dc 0 ac 0$} $text]
} -result {1 1 1 1}

test bias-floor-control {the floor copy leaves out the trim source and is renamed} -body {
    set text [bias::floor_copy [bias::cell_text $root vco_control] vco_control xm7]
    list [regexp -line {^xm7 } $text] [regexp -line {^\.subckt vco_control_floor } $text] \
        [regexp -line {^\.ends vco_control_floor$} $text]
} -result {0 1 1}

# res_xhigh_po body: tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, tc2 = 2.7e-6, tnom 25.
# At -40 C: 1 + 2.47e-3 * 65 + 2.7e-6 * 65^2 = 1.17196 for the body alone. The
# heads (tc1 = -4.3e-4, tc2 = -1.3e-5) scale by 0.9730 and carry 0.06% of a
# 50 um segment, which pulls the whole to 1.17184.
test bias-xhigh-cold {the replica's res_xhigh_po are lengthened by the card's factor at -40 C} -body {
    lassign [bias::scale_xhigh [bias::cell_text $root vco_replica_bias] [bias::xhigh_factor -40]] text count
    list $count [regexp -line {^xd1 vdd dv1 vss sky130_fd_pr__res_xhigh_po_0p35 l=58.59\d*$} $text] \
        [format %.4f [bias::xhigh_factor -40]]
} -result {11 1 1.1718}

test bias-xhigh-none {a cell without res_xhigh_po scales nothing} -body {
    lindex [bias::scale_xhigh [bias::cell_text $root vco_control] 1.17] 1
} -result 0

# LOOPS OF THE CELLS
# The corners where the plan asks for the margin: the replica stage's gain is
# highest at the cold corners and lowest at the hot ones.
test bias-loops-margin {every loop of both cells keeps 45 degrees at the plan's corners} -body {
    set results [bias::loop_results $root {ss_cold ss_cold_high sf_cold fs_hot ff_hot_low}]
    set missed {}
    dict for {loop by_corner} $results {
        dict for {corner figures} $by_corner {
            if {![bias::pm_met [dict get $figures pm_deg]]} {
                lappend missed "$loop $corner [format %.1f [dict get $figures pm_deg]]"
            }
        }
    }
    list [dict size $results] [dict size [dict get $results replica_output]] $missed
} -result {4 5 {}}

file delete -force [file join $root build tests bias-[pid]]
cleanupTests
