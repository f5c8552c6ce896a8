source [file join [file dirname [info script]] common.tcl]
source [file join $root benches ring.tcl]

proc read_case {name} {
    global cases
    return [ring::read_text [file join $cases $name]]
}

proc good_figures {} {
    return [ring::parse [read_case ring_good.out] $ring::figures]
}

proc good_cap {} {
    return [ring::parse [read_case ring_cap_good.out] $ring::cap_figures]
}

# LOG PARSING

test ring-parse-good {every figure of a good log is read and passes the checks} -body {
    set figures [ring::check_ring [good_figures]]
    list [dict size $figures] [dict get $figures f_mhz] [dict get $figures swing_v] \
        [dict get $figures idd_ring_ua] [dict get $figures vbp_v] [dict get $figures a0]
} -result {9 1.0001206396e+01 1.2582600000e-01 5.5559770000e+00 4.7426510000e-01 1.8723860039e+00}

test ring-parse-missing {a log without a0 fails} -body {
    ring::parse [read_case ring_missing.out] $ring::figures
} -returnCodes error -match glob -result {*figure a0 is missing*}

test ring-parse-error {a log with an ngspice error line fails although every figure is there} -body {
    ring::parse [read_case ring_error.out] $ring::figures
} -returnCodes error -match glob -result {*ngspice error*Error: RHS*}

test ring-parse-garbled {a complex value printed for swing_v fails} -body {
    ring::parse [read_case ring_garbled.out] $ring::figures
} -returnCodes error -match glob -result {*swing_v has the unreadable value*}

test ring-parse-nan {a nan figure fails} -body {
    ring::parse "f_mhz = nan\n" {f_mhz}
} -returnCodes error -match glob -result {*f_mhz has the unreadable value 'nan'*}

test ring-parse-blank {a blank figure fails} -body {
    ring::parse "f_mhz = \n" {f_mhz}
} -returnCodes error -match glob -result {*f_mhz has the unreadable value ''*}

test ring-parse-twice {a figure printed twice fails} -body {
    ring::parse "f_mhz = 1.0e+01\nf_mhz = 1.1e+01\n" {f_mhz}
} -returnCodes error -match glob -result {*f_mhz is printed twice*}

test ring-parse-notes {notes and warnings are not errors} -body {
    ring::error_lines "Note: Starting dynamic gmin stepping\nWarning: vector is not available\nf_mhz = 1\n"
} -result {}

test ring-log-absent {a log that is not there fails} -body {
    ring::read_text [file join $cases ring_absent.out]
} -returnCodes error -match glob -result {*ring_absent.out not found*}

test ring-exit-code {a non-zero exit fails although the log is good} -setup {
    set dir [file join [temporaryDirectory] ring_exit]
    file mkdir $dir
    file copy -force [file join $cases ring_good.out] [file join $dir run.log]
} -body {
    ring::collect $dir 1 $ring::figures "ring tt"
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {ring tt: ngspice exited with code 1*}

# WINDOW RULE

test ring-window-past-1 {8-period frequencies 0.021% apart do not open the window} -body {
    ring::window_open 10.0 10.0021
} -result 0

test ring-window-past-2 {the same pair in the other order does not open it} -body {
    ring::window_open 10.0021 10.0
} -result 0

test ring-window-within-1 {8-period frequencies 0.019% apart open the window} -body {
    ring::window_open 10.0 10.0019
} -result 1

test ring-window-within-2 {the same pair in the other order opens it} -body {
    ring::window_open 10.0019 10.0
} -result 1

test ring-window-zero {a zero frequency never opens the window} -body {
    ring::window_open 0 0
} -result 0

test ring-window-log {a log whose window opened on a pair 0.021% apart fails} -body {
    set figures [good_figures]
    dict set figures f8_second_mhz [expr {[dict get $figures f8_first_mhz] * 1.00021}]
    ring::check_ring $figures
} -returnCodes error -match glob -result {*differ by more than 0.02%*}

test ring-steps-past {149.9 time steps per period fail} -body {
    set figures [good_figures]
    dict set figures steps_per_period 149.9
    ring::check_ring $figures
} -returnCodes error -match glob -result {*fewer than 150*}

test ring-steps-limit {150 time steps per period pass} -body {
    set figures [good_figures]
    dict set figures steps_per_period 150
    dict get [ring::check_ring $figures] steps_per_period
} -result 150

test ring-zero-figure {a zero frequency fails} -body {
    set figures [good_figures]
    dict set figures f_mhz 0.0
    ring::check_ring $figures
} -returnCodes error -match glob -result {*f_mhz is 0.0, not a measured figure*}

test ring-window-count {a window start that is not a period count fails} -body {
    set figures [good_figures]
    dict set figures window_rise 24.5
    ring::check_ring $figures
} -returnCodes error -match glob -result {*not a period count*}

# ETA

# td = 1 / (2 * 4 * 10 MHz) = 12.5 ns, eta = 12.5 ns * 1.4 uA / (125 fF * 0.3 V) = 1.75e-14 / 3.75e-14
test ring-eta-hand-1 {eta at 10 MHz, 125 fF and 1.0 V is 0.4667} -body {
    format %.4f [ring::eta 10 125 1.0]
} -result 0.4667

# td = 1 / (2 * 4 * 8 MHz) = 15.625 ns, eta = 2.1875e-14 / (100 fF * 0.27 V) = 2.1875e-14 / 2.7e-14
test ring-eta-hand-2 {eta at 8 MHz, 100 fF and 0.9 V is 0.8102} -body {
    format %.4f [ring::eta 8 100 0.9]
} -result 0.8102

# td = 1 / (8 * 10.001206396 MHz) = 12.49849 ns, eta = 1.749789e-14 / (127.70723 fF * 0.3 V)
test ring-eta-logs {eta from the committed tt logs is 0.4567} -body {
    format %.4f [ring::eta [dict get [good_figures] f_mhz] [dict get [good_cap] c_ac_ff] 1.0]
} -result 0.4567

test ring-eta-zero {eta of a zero capacitance fails} -body {
    ring::eta 10 0 1.0
} -returnCodes error -match glob -result {eta needs positive*}

# CAPACITANCE

test ring-cap-good {the capacitance log is read and both figures agree} -body {
    set cap [ring::check_cap [good_cap]]
    list [dict get $cap c_ac_ff] [dict get $cap c_devices_ff]
} -result {1.2770722842e+02 1.2616971303e+02}

test ring-cap-past-1 {110.1 fF against 100 fF is past the 10% tolerance} -body {
    ring::cap_agree 100 110.1
} -result 0

test ring-cap-past-2 {the same pair in the other order is past it} -body {
    ring::cap_agree 110.1 100
} -result 0

test ring-cap-within-1 {109.9 fF against 100 fF agrees} -body {
    ring::cap_agree 100 109.9
} -result 1

test ring-cap-within-2 {the same pair in the other order agrees} -body {
    ring::cap_agree 109.9 100
} -result 1

test ring-cap-double {a device sum twice the AC figure fails the check} -body {
    set cap [good_cap]
    dict set cap c_devices_ff [expr {2 * [dict get $cap c_ac_ff]}]
    ring::check_cap $cap
} -returnCodes error -match glob -result {*differ by more than 10%*}

test ring-cap-missing {a capacitance log without c_ac_ff fails} -body {
    ring::parse [regsub -line {^c_ac_ff = .*$} [read_case ring_cap_good.out] ""] $ring::cap_figures
} -returnCodes error -match glob -result {*figure c_ac_ff is missing*}

# TEMPLATES

test ring-fill-left {a placeholder without a value fails} -body {
    ring::fill ".temp @TEMP@\n.param vsup=@VDD@\n" {TEMP 27}
} -returnCodes error -match glob -result {*@VDD@ has no value*}

test ring-fill-decks {both decks are filled completely from the runner's keys} -body {
    set values {MODELS models PROCESS tt ROOT root TEMP 27 VDD 1.0 FREQ 1e7}
    set ring [ring::fill [ring::standalone [ring::read_text [file join $root benches ring.spice]]] $values]
    set cap [ring::fill [ring::standalone [ring::read_text [file join $root benches ring_cap.spice]]] $values]
    list [regexp -line {^\.lib models tt$} $ring] [regexp -line {^\.param vdd=1.0$} $ring] \
        [string match "\* ring:*" $ring] [regexp -line {^ac lin 1 1e7 1e7$} $cap]
} -result {1 1 1 1}

test ring-signoff-form {the ring deck names no models, temperature or supply value of its own, and includes only the sized tail reference} -body {
    set deck [ring::read_text [file join $root benches ring.spice]]
    list [regexp -line {^\.(lib|temp)} $deck] [regexp {@[A-Z]+@} $deck] [regexp {\{vdd\}} $deck] \
        [regexp -all -line -inline {^\.include .*$} $deck]
} -result {0 0 1 {{.include $ROOT/build/netlist/ring_bias.spice}}}

# ERROR BAND FIGURES

proc band_figures {name} {
    set text [read_case $name]
    return [dict merge [ring::parse $text $ring::figures] [ring::parse $text $ring::band_figures]]
}

# sf_cold: band_low_ratio = 4.006518e-08 V / 0.12240 V = 3.2733e-07, the ring
# stopped at -36 mV; band_high_ratio = 0.8102009 V / 0.12240 V = 6.6193
test ring-band-parse-good {the band figures of an sf_cold log are read, and a stopped ring reads a ratio near 0} -body {
    set figures [ring::check_band [band_figures ring_band_good.out] 36.0]
    list [format %.4e [dict get $figures band_low_ratio]] [format %.4f [dict get $figures band_high_ratio]] \
        [format %.4e [dict get $figures band_ratio]]
} -result {3.2733e-07 6.6193 3.2733e-07}

test ring-band-parse-missing {a log without band_ratio fails} -body {
    ring::parse [read_case ring_band_missing.out] $ring::band_figures
} -returnCodes error -match glob -result {*figure band_ratio is missing*}

test ring-band-parse-garbled {a complex value printed for band_low_ratio fails} -body {
    ring::parse [read_case ring_band_garbled.out] $ring::band_figures
} -returnCodes error -match glob -result {*band_low_ratio has the unreadable value*}

test ring-band-parse-twice {band_ratio printed twice fails} -body {
    ring::parse [read_case ring_band_twice.out] $ring::band_figures
} -returnCodes error -match glob -result {*band_ratio is printed twice*}

test ring-band-parse-old {a log of the deck without the band runs fails} -body {
    ring::parse [read_case ring_good.out] $ring::band_figures
} -returnCodes error -match glob -result {*figure band_low_offset_mv is missing*}

test ring-band-swapped {offsets of +d before -d fail} -body {
    set figures [band_figures ring_band_good.out]
    dict set figures band_low_offset_mv 36.0
    dict set figures band_high_offset_mv -36.0
    ring::check_band $figures 36.0
} -returnCodes error -match glob -result {*band_low_offset_mv is 36.0 mV, not -36.0 mV}

test ring-band-offset-half {an offset of half of d fails} -body {
    set figures [band_figures ring_band_good.out]
    dict set figures band_high_offset_mv 18.0
    ring::check_band $figures 36.0
} -returnCodes error -match glob -result {*band_high_offset_mv is 18.0 mV, not 36.0 mV}

test ring-band-ratio-double {a printed ratio twice that of the swings fails} -body {
    set figures [band_figures ring_band_good.out]
    dict set figures band_high_ratio [expr {2 * [dict get $figures band_high_ratio]}]
    ring::check_band $figures 36.0
} -returnCodes error -match glob -result {*band_high_ratio is * but the swings give*}

test ring-band-ratio-greater {a band ratio printed as the greater of the two fails} -body {
    set figures [band_figures ring_band_good.out]
    dict set figures band_ratio [dict get $figures band_high_ratio]
    ring::check_band $figures 36.0
} -returnCodes error -match glob -result {*band_ratio is * but the swings give*}

# RATIO ARITHMETIC

# 0.030 V / 0.120 V = 0.25 at -d, 0.300 V / 0.120 V = 2.5 at +d, the lesser 0.25
test ring-band-ratios-hand {swings of 0.12, 0.03 and 0.3 V give 0.25, 2.5 and 0.25} -body {
    set ratios [ring::band_ratios 0.12 0.03 0.3]
    lmap key {low high least} {format %.4f [dict get $ratios $key]}
} -result {0.2500 2.5000 0.2500}

# 0.0401 V / 0.1 V = 0.401, at or above 0.4
test ring-band-inside-1 {0.401 at -d and 2.0 at +d meet 0.4} -body {
    set least [dict get [ring::band_ratios 0.1 0.0401 0.2] least]
    list [format %.3f $least] [ring::band_meets $least 0.4]
} -result {0.401 1}

test ring-band-inside-2 {2.0 at -d and 0.401 at +d meet 0.4} -body {
    set least [dict get [ring::band_ratios 0.1 0.2 0.0401] least]
    list [format %.3f $least] [ring::band_meets $least 0.4]
} -result {0.401 1}

# 0.0399 V / 0.1 V = 0.399, below 0.4
test ring-band-past-1 {0.399 at -d and 2.0 at +d fail 0.4} -body {
    set least [dict get [ring::band_ratios 0.1 0.0399 0.2] least]
    list [format %.3f $least] [ring::band_meets $least 0.4]
} -result {0.399 0}

test ring-band-past-2 {2.0 at -d and 0.399 at +d fail 0.4} -body {
    set least [dict get [ring::band_ratios 0.1 0.2 0.0399] least]
    list [format %.3f $least] [ring::band_meets $least 0.4]
} -result {0.399 0}

test ring-band-least-order {the lesser ratio is picked in both orders} -body {
    list [ring::band_least 0.3 0.7] [ring::band_least 0.7 0.3]
} -result {0.3 0.3}

test ring-band-no-swing {a zero swing at the replica's vbp fails} -body {
    ring::band_ratios 0.0 0.03 0.3
} -returnCodes error -match glob -result {*swing at the replica's vbp is 0.0 V*}

test ring-band-negative {a negative swing fails} -body {
    ring::band_ratios 0.12 -0.03 0.3
} -returnCodes error -match glob -result {the swing at -d is '-0.03', not a swing}

test ring-band-state {a ratio below 0.01 reads as stopped} -body {
    list [ring::band_state 0.4 0.4] [ring::band_state 0.399 0.4] [ring::band_state 0.0099 0.4]
} -result {meets fails {fails, stopped}}

# BAND OFFSET AND LIMIT

test ring-band-offset-deck {the committed deck sets d to 36 mV} -body {
    ring::band_offset_mv [ring::read_text [file join $root benches ring.spice]]
} -result 36.0

test ring-band-offset-volts {d given in V reads in mV} -body {
    format %.1f [ring::band_offset_mv ".param band_offset=0.036 band_sign=0\n"]
} -result 36.0

test ring-band-offset-missing {a deck without band_offset fails} -body {
    ring::band_offset_mv ".param band_sign=0\n"
} -returnCodes error -match glob -result {*sets band_offset 0 times, not once}

test ring-band-offset-twice {a deck that sets band_offset twice fails} -body {
    ring::band_offset_mv ".param band_offset=36m\n.param band_offset=25m\n"
} -returnCodes error -match glob -result {*sets band_offset 2 times, not once}

test ring-band-offset-garbled {a band_offset with an unknown suffix fails} -body {
    ring::band_offset_mv ".param band_offset=36x\n"
} -returnCodes error -match glob -result {band_offset '36x' is not a voltage}

test ring-band-limit {the band row's least ratio is read from signoff's configuration} -body {
    ring::band_limit $root
} -result 0.4

# FREQUENCY AGAINST THE TAIL CURRENT

# The line through (0.886, 8) and (1.114, 11) gives 8 + 3 * 0.114 / 0.228 = 9.5
# at 1; 10 lies 0.5 above it, 0.5 / 3 = 16.67% of the span
test ring-tail-above {a middle point above the line gives +16.67%} -body {
    set freqs {8 10 11}
    list [format %.2f [ring::tail_bow $ring::tail_scales $freqs]] \
        [format %.2f [ring::tail_nonlinearity $ring::tail_scales $freqs]]
} -result {16.67 16.67}

# 9 lies 0.5 below the same line
test ring-tail-below {a middle point below the line gives -16.67%} -body {
    set freqs {8 9 11}
    list [format %.2f [ring::tail_bow $ring::tail_scales $freqs]] \
        [format %.2f [ring::tail_nonlinearity $ring::tail_scales $freqs]]
} -result {-16.67 16.67}

# Line at 1: 8.2 + 2.1 / 2 = 9.25; 9.2 - 9.25 = -0.05, -0.05 / 2.1 = -2.381%
test ring-tail-hand {f of 8.2, 9.2 and 10.3 MHz bow 2.381% below the line} -body {
    format %.3f [ring::tail_bow $ring::tail_scales {8.2 9.2 10.3}]
} -result -2.381

# Line at 1: 11 - 3 / 2 = 9.5; 10 lies 0.5 above, over a span of abs(8 - 11) = 3
test ring-tail-falling {a falling f gives the same magnitude} -body {
    format %.2f [ring::tail_bow $ring::tail_scales {11 10 8}]
} -result 16.67

# Line at 1.0: 8 + 3 * 0.114 / 0.328 = 9.0427; 10 - 9.0427 = 0.9573, 31.91%
test ring-tail-uneven {the line is taken at the middle point's own current} -body {
    format %.2f [ring::tail_bow {0.886 1.0 1.214} {8 10 11}]
} -result 31.91

test ring-tail-straight {points on a line give 0} -body {
    format %.4f [ring::tail_nonlinearity $ring::tail_scales {8 9.5 11}]
} -result 0.0000

test ring-tail-flat {equal end frequencies fail} -body {
    ring::tail_bow $ring::tail_scales {9 10 9}
} -returnCodes error -match glob -result {*span is zero}

test ring-tail-count {two points fail} -body {
    ring::tail_bow {0.886 1.114} {8 11}
} -returnCodes error -match glob -result {the tail study has 2 points, not 3}

test ring-tail-garbled {a frequency that is not a number fails} -body {
    ring::tail_bow $ring::tail_scales {8 nan 11}
} -returnCodes error -match glob -result {'nan' is not a number}

# CORNER EXTREMES

proc two_corners {first second} {
    set corners [list [dict create name a] [dict create name b]]
    set results [dict create main [dict create a [dict create f_mhz $first] b [dict create f_mhz $second]]]
    return [list $corners $results]
}

test ring-extreme-1 {the least and greatest f are picked with 5 MHz first} -body {
    lassign [two_corners 5 12] corners results
    list [ring::extreme $corners $results main f_mhz least] [ring::extreme $corners $results main f_mhz greatest]
} -result {{5 a} {12 b}}

test ring-extreme-2 {the least and greatest f are picked with 12 MHz first} -body {
    lassign [two_corners 12 5] corners results
    list [ring::extreme $corners $results main f_mhz least] [ring::extreme $corners $results main f_mhz greatest]
} -result {{5 b} {12 a}}

# 10.206 / 8.206 = 1.2437
test ring-spread-hand {f of 8.206 and 10.206 MHz spread by 1.2437} -body {
    lassign [two_corners 10.206 8.206] corners results
    format %.4f [ring::spread $corners $results]
} -result 1.2437

# STUDY NETLISTS

test ring-load-netlist {the copy has xb1 and xb2 at 8/4 and every other line as sized} -body {
    set sized [read_case ring_cell.spice]
    set copy [ring::load_netlist $sized {w 8 l 4 nf 2}]
    set changed {}
    foreach line [lrange [split $copy \n] 1 end] {
        if {$line ni [split $sized \n]} {
            lappend changed $line
        }
    }
    list [string match "* Generated by benches/ring.tcl *" $copy] [llength [split $copy \n]] \
        [llength [split $sized \n]] $changed
} -result {1 25 26 {{xb1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2} {xb2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2}}}

test ring-load-netlist-missing {a cell without xb2 fails} -body {
    ring::load_netlist [regsub -line {^xb2 .*$} [read_case ring_cell.spice] ""] {w 8 l 4 nf 2}
} -returnCodes error -match glob -result {the cell holds 0 lines for xb2 *}

test ring-load-name {names and labels of a load} -body {
    list [ring::load_name {w 3 l 1.5 nf 2}] [ring::load_label {w 3 l 1.5 nf 2}]
} -result {w3_l1p5 3/1.5}

# 6.49829e-07 A * 0.886 = 5.757485e-07 A
test ring-scaled-bias {ring_ihalf is scaled by 0.886} -body {
    regexp -line -inline {^\.param ring_ihalf=.*$} [ring::scaled_bias [read_case ring_bias.spice] 0.886]
} -result {{.param ring_ihalf=5.75748e-07}}

test ring-scaled-bias-missing {a tail reference without ring_ihalf fails} -body {
    ring::scaled_bias [regsub -line {^\.param .*$} [read_case ring_bias.spice] ""] 0.886
} -returnCodes error -match glob -result {*sets ring_ihalf 0 times*}

test ring-floor-deck {a preset is one finger of its load and the sinks one finger of the tail half} -body {
    set deck [ring::floor_deck [ring::read_text [file join $root benches ring_floor.spice]] \
        {{w 8 l 4 nf 2}} {w 4 l 2 nf 2}]
    regexp -all -line -inline {^(xpre|xsi|xsp|print).*$} $deck
} -result {{xpre_w8_l4 floor_w8_l4 floor_w8_l4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1} xpre {xsi_w8_l4 floor_w8_l4 vbn_int 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1} xsi {xsp_w8_l4 floor_w8_l4 vbn_prop 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1} xsp {print floor_w8_l4_v} print}

test ring-floor-parse {the floor log gives one figure for each load} -body {
    set sizes {{w 2 l 1 nf 2} {w 1 l 1 nf 2} {w 3 l 1.5 nf 2} {w 4 l 2 nf 2} {w 8 l 4 nf 2}}
    dict get [ring::parse [read_case ring_floor_good.out] [ring::floor_figures $sizes]] floor_w2_l1_v
} -result 4.7036213830e-02

test ring-floor-missing {a floor log without the 8/4 load's figure fails} -body {
    set sizes {{w 2 l 1 nf 2} {w 8 l 4 nf 2}}
    ring::parse [read_case ring_floor_missing.out] [ring::floor_figures $sizes]
} -returnCodes error -match glob -result {*figure floor_w8_l4_v is missing*}

# SIZED TAIL CURRENT

proc sizes_root {name text} {
    set dir [file join $::root build tests ring_sizes $name]
    file delete -force $dir
    file mkdir [file join $dir build]
    if {$text ne ""} {
        ring::write_text [file join $dir build sizes.tcl] $text
    }
    return $dir
}

test ring-tail-read {the tail current is read from the sizes file} -body {
    ring::sized_tail_ua [sizes_root good "set sizes(vco_delay_cell) {}\nset tail_ua 1.19033\n"]
} -result 1.19033

test ring-tail-missing {no sizes file fails} -body {
    ring::sized_tail_ua [sizes_root missing ""]
} -returnCodes error -match glob -result {*sizes.tcl not found: run alsize size first}

test ring-tail-garbled {a sizes file without tail_ua fails} -body {
    ring::sized_tail_ua [sizes_root garbled "set sizes(vco_delay_cell) \{\n"]
} -returnCodes error -match glob -result {*gives no tail_ua}

test ring-tail-negative {a tail current that is not positive fails} -body {
    ring::sized_tail_ua [sizes_root negative "set tail_ua -1.2\n"]
} -returnCodes error -match glob -result {*tail_ua '-1.2' is not a positive number}

test ring-device-read {the load and tail sizes are read from the sizes file} -body {
    set dir [sizes_root device "set sizes(vco_delay_cell) {\n    xb1 {w 2 l 1 nf 2}\n    xt1 {w 4 l 2 nf 2}\n}\nset tail_ua 1.29966\n"]
    list [ring::sized_device $dir xb1] [ring::sized_device $dir xt1]
} -result {{w 2 l 1 nf 2} {w 4 l 2 nf 2}}

test ring-device-missing {a sizes file without xb1 fails} -body {
    ring::sized_device [sizes_root no_device "set sizes(vco_delay_cell) {xt1 {w 4 l 2 nf 2}}\n"] xb1
} -returnCodes error -match glob -result {*the delay cell has no xb1}

test ring-device-garbled {a device without a width fails} -body {
    ring::sized_device [sizes_root no_width "set sizes(vco_delay_cell) {xb1 {l 1 nf 2}}\n"] xb1
} -returnCodes error -match glob -result {*xb1 has no positive w}

cleanupTests
