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

cleanupTests
