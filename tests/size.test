source [file join [file dirname [info script]] common.tcl]
package require alsize::size
set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch

set nfet [alsize::table::read [file join $cases size_nfet.tbl]]
set pfet [alsize::table::read [file join $cases size_pfet.tbl]]

# The two cold conditions of a test differ only in the ratio of their tail
# current to the sizing one, which the test passes to cell_widths
proc cell_spec {cold} {
    return [dict create pair {l 1 nf 2 gm_id 18} tail {l 2 nf 2 gm_id 22} diode {l 1 nf 1 share 0.1} \
        load {l 1 nf 2 margin 0.1} cap {w 4 l 3 nf 1} hot {fs 1.00 85} swing 0.3 cold $cold width_grid 0.5]
}

# Both made-up tables at every condition
proc cell_tables {count} {
    global nfet pfet
    return [dict create condition [list $nfet $pfet] hot [list $nfet $pfet] \
        cold [lrepeat $count [list $nfet $pfet]]]
}

# HELPERS

test size-grid-up {up takes the next step above} -body {
    list [alsize::size::grid_round 1.01 0.5 up] [alsize::size::grid_round 1.5 0.5 up]
} -result {1.5 1.5}

test size-grid-down {down takes the step below} -body {
    list [alsize::size::grid_round 1.49 0.5 down] [alsize::size::grid_round 1.5 0.5 down]
} -result {1.0 1.5}

test size-grid-nearest {nearest takes the closer step on either side} -body {
    list [alsize::size::grid_round 1.24 0.5 nearest] [alsize::size::grid_round 1.26 0.5 nearest]
} -result {1.0 1.5}

test size-least-first {the least margin in the first row is found} -body {
    alsize::size::least {{condition {ss 0.90 -40} pg_margin 0.02} {condition {sf 0.90 -40} pg_margin 0.05}} pg_margin
} -result {0.02 {ss 0.90 -40}}

test size-least-second {the least margin in the second row is found} -body {
    alsize::size::least {{condition {ss 0.90 -40} pg_margin 0.05} {condition {sf 0.90 -40} pg_margin 0.02}} pg_margin
} -result {0.02 {sf 0.90 -40}}

test size-least-none {no rows fail} -body {
    alsize::size::least {} pg_margin
} -returnCodes error -result {no rows to take the least pg_margin of}

# TABLES

test size-vgs-row {a target met on a row gives that row's vgs} -body {
    list [alsize::size::vgs_at_gm_id $nfet 2 22] [alsize::size::vgs_at_gm_id $nfet 1 10]
} -result {0.4 0.6}

test size-vgs-never {a gm/ID above the table's peak fails} -body {
    alsize::size::vgs_at_gm_id $nfet 1 30
} -returnCodes error -match glob -result {gm/ID never reaches 30 at L = 1 um (*size_nfet.tbl)}

# gm/ID 18 at L = 1 lies between 20 at 0.4 V and 15 at 0.5 V, so vgs = 0.44 V;
# id_w there is 1.0 + 0.4 (2.0 - 1.0) = 1.4 uA/um, and 2.8 uA needs 2 um
test size-width-hand {the width at gm/ID 18 and 2.8 uA is 2 um} -body {
    list [format %.4f [alsize::size::vgs_at_gm_id $nfet 1 18]] \
        [format %.4f [alsize::size::width_at_gm_id $nfet 1 18 2.8e-6]]
} -result {0.4400 2.0000}

# At VSG 0.4 V a 1 um pfet has VDSAT 0.08 V, so 0.3 V of swing leaves 0.22 V
# and 0.05 V of swing leaves the device 0.03 V short of saturation
test size-load-room {the vbp device's room above VDSAT is the swing less its VDSAT} -body {
    list [format %.3f [alsize::size::load_room $pfet {w 4 l 1 nf 2} 0.4 0.3]] \
        [format %.3f [alsize::size::load_room $pfet {w 4 l 1 nf 2} 0.4 0.05]]
} -result {0.220 -0.030}

# THE DELAY CELL

# The diode may carry 0.1 of the 0.5 uA tail times the hot ratio of 4, 0.2 uA,
# at VSG 0.3 V hot, 0.4 uA/um: 0.5 um.
test size-diode-share {the diode is the width that carries its share of the hot tail} -body {
    set widths [alsize::size::cell_widths [cell_spec {{ss 1.00 -40}}] [cell_tables 1] 0.5e-6 {2} 4]
    format %.4f [dict get $widths diode]
} -result 0.5000

test size-diode-share-hot {a hot ratio twice as large doubles the diode} -body {
    set widths [alsize::size::cell_widths [cell_spec {{ss 1.00 -40}}] [cell_tables 1] 0.5e-6 {2} 8]
    format %.4f [dict get $widths diode]
} -result 1.0000

# The sinks draw the 1.25 uA tail less its share lost below 4 UT, with
# UT = 20.09 mV at -40 C. One 0.5 um finger of the load meets them where
# 0.5 id_w(0.65 V - vbp) = 1.25 uA (1 - exp(-vbp / UT)), which bisection of
# the table line between 0.5 and 0.6 V puts at vbp = 56.4 mV; with sinks that
# stayed saturated it would sit at 0.65 - 0.55625 = 93.8 mV.
test size-preset-floor-triode {the sinks leaving saturation set the floor near ground} -body {
    format %.4f [alsize::size::preset_floor $pfet {w 1 l 1 nf 2} 1.25e-6 0.65 -40]
} -result 0.0564

# At 1.0 V the floor lies far above 4 UT, so the sinks draw the whole 1 uA:
# the 0.5 um finger carries 2 uA/um at VSG 0.55 V, vbp 0.45 V.
test size-preset-floor-saturated {with the sinks saturated the floor is the preset's VSG below VDD} -body {
    format %.4f [alsize::size::preset_floor $pfet {w 1 l 1 nf 2} 1e-6 1.0 -40]
} -result 0.4500

# Tail 1 uA at 1.0 V: the 0.5 um diode carries 0.2 uA at 0.3 V, so a 1 um load
# carries 0.8 uA at VSG 0.4 V, vbp 0.6 V, against the floor of 0.45 V above.
test size-vbp-room {needed vbp, floor and margin of a load at one cold condition} -body {
    set row [alsize::size::vbp_room [cell_spec {}] {ss 1.00 -40} $pfet {w 1 l 1 nf 2} 0.5 1e-6]
    list [format %.4f [dict get $row needed]] [format %.4f [dict get $row floor]] [format %.4f [dict get $row margin]]
} -result {0.6000 0.4500 0.1500}

test size-vbp-room-none {a load that cannot carry the tail at any gate voltage has no margin} -body {
    dict get [alsize::size::vbp_room [cell_spec {}] {ss 1.00 -40} $pfet {w 0.42 l 1 nf 2} 0.5 2e-6] margin
} -result -1.0

# Cold ratio 2 (tail 1 uA): the narrowest load on the grid, 1 um, keeps 0.15 V
# (above). Cold ratio 4 (tail 2 uA): 1 um carries 1.8 uA at VSG 0.525 V, vbp
# 0.475 V, while its 0.5 um finger cannot carry 2 uA within the table, so the
# floor stays at the table's edge, 0.4 V: 0.075 V, short of 0.1 V. 1.5 um
# carries 1.2 uA/um at 0.45 V, vbp 0.55 V, 0.15 V above the floor.
test size-load-first {the load meets the margin at the harder condition when it comes first} -body {
    set widths [alsize::size::cell_widths [cell_spec {{ss 1.00 -40} {sf 1.00 -40}}] [cell_tables 2] 0.5e-6 {4 2} 4]
    list [format %.4f [dict get $widths diode]] [format %.4f [dict get $widths load]]
} -result {0.5000 1.5000}

test size-load-second {the load meets the margin at the harder condition when it comes second} -body {
    set widths [alsize::size::cell_widths [cell_spec {{sf 1.00 -40} {ss 1.00 -40}}] [cell_tables 2] 0.5e-6 {2 4} 4]
    list [format %.4f [dict get $widths diode]] [format %.4f [dict get $widths load]]
} -result {0.5000 1.5000}

test size-load-single {each cold condition alone gives its own width} -body {
    set spec [cell_spec {{ss 1.00 -40}}]
    list [format %.4f [dict get [alsize::size::cell_widths $spec [cell_tables 1] 0.5e-6 {2} 4] load]] \
        [format %.4f [dict get [alsize::size::cell_widths $spec [cell_tables 1] 0.5e-6 {4} 4] load]]
} -result {1.0000 1.5000}

# From 1 um (0.15 V, above) the margin falls as the load widens in these tables
test size-load-none {no load up to the search's end keeps the margin} -setup {
    set alsize::size::widest_load 3
} -body {
    set spec [cell_spec {{ss 1.00 -40}}]
    dict set spec load margin 0.3
    alsize::size::cell_widths $spec [cell_tables 1] 0.5e-6 {2} 4
} -cleanup {
    set alsize::size::widest_load 40
} -returnCodes error -result {no vbp device up to 3 um keeps vbp 0.3 V above the preset's floor at the cold conditions; the best, 1.0 um, keeps 0.150 V}

# Half of 2 uA at gm/ID 22 and L = 2 is vgs 0.4 V, 0.5 uA/um: 2 um
test size-tail-hand {the tail half at gm/ID 22 is 2 um} -body {
    format %.4f [dict get [alsize::size::cell_widths [cell_spec {{ss 1.00 -40}}] [cell_tables 1] 2e-6 {0.5} 1] tail]
} -result 2.0000

test size-cell-grid {pair to the nearest step, diode down, load up, tail no narrower than 0.42 um} -body {
    set sizes [alsize::size::cell_sizes [cell_spec {}] {pair 1.26 tail 0.1 diode 2.99 load 3.01}]
    list [dict get $sizes xm2] [dict get $sizes xt1] [dict get $sizes xd2] [dict get $sizes xb1] [dict get $sizes xc2]
} -result {{w 1.5 l 1 nf 2} {w 0.42 l 2 nf 2} {w 2.5 l 1 nf 1} {w 3.5 l 1 nf 2} {w 4 l 3 nf 1}}

test size-cell-diode {a diode that rounds below 0.42 um fails} -body {
    alsize::size::cell_sizes [cell_spec {}] {pair 1 tail 1 diode 0.49 load 1}
} -returnCodes error -match glob -result {the diode load would need W = 0.490 um or less*below the least width of 0.42 um}

# THE FREQUENCY WINDOW

proc window_spec {} {
    global root
    return [dict create condition {tt 1.00 27} controls {0.45 0.5 0.55} reference 0.8 \
        converter_resistor {device res_high_po_0p35 segments 7} window_margin 0.1 \
        limits [file join $root signoff vco_pair.limits.toml]]
}

# (0.8 x 0.9 - 0.5) / (0.8 x 1.0 - 0.5) = 0.7333, and 200 um of resistor reads
# 201 kohm at tt against 251 kohm at the other corner: 0.7333 x 0.8008 = 0.5873
test size-converter-ratio {the converter's current at a hot low corner over tt} -body {
    set fits {condition {resistors {res_high_po_0p35 {ohm_per_um 1000 ohm_ends 1000}}}}
    set other {resistors {res_high_po_0p35 {ohm_per_um 1250 ohm_ends 1000}}}
    format %.4f [alsize::size::converter_ratio [window_spec] $fits $other {ff 0.90 85} 0.5]
} -result 0.5873

# 4 MHz and 16 MHz less 10% each: 4.4 to 14.4 MHz
foreach {name about value code} {
    low-inside {just above 4.4 MHz passes} 4.401 0
    low-past {just below 4.4 MHz fails} 4.399 1
    high-inside {just below 14.4 MHz passes} 14.399 0
    high-past {just above 14.4 MHz fails} 14.401 1
} {
    test size-window-$name $about -body [list apply {{value} {
        set rows [list [dict create corner {ff 0.90 85 high} f_mhz 8] [dict create corner {ss 1.10 -40 low} f_mhz $value]]
        catch {alsize::size::check_window [window_spec] $rows}
    }} $value] -result $code
}

test size-window-message {a miss names its corner, its figure and the span} -body {
    set rows [list [dict create corner {ff 0.90 85 high} f_mhz 4.2] [dict create corner {ss 1.10 -40 low} f_mhz 14]]
    alsize::size::check_window [window_spec] $rows
} -returnCodes error -result {f0 at ff_0.90_85_high is 4.200 MHz, outside 4.40 to 14.40 MHz (the f0 row's limits less the window margin of 0.1); the window corners span 3.33 times against the 3.27 that the margin allows}

test size-window-span-order {the span is the same with either corner first} -body {
    list [format %.4f [alsize::size::window_span {{f_mhz 5} {f_mhz 12}}]] [format %.4f [alsize::size::window_span {{f_mhz 12} {f_mhz 5}}]]
} -result {2.4000 2.4000}

# THE CONVERTER AND THE REPLICA BIAS

proc converter_spec {copy} {
    return [dict create condition {tt 1.00 27} controls {0.45 0.5 0.55} reference 0.8 swing 0.3 copy $copy \
        pass_diode 0.125 pass {l 1 nf 2 gm_id 18} converter_resistor {device res_high_po_0p35 segments 7} \
        fixed {vco_control {xms {w 1 l 4 nf 1}}}]
}

set line_fits {condition {resistors {res_high_po_0p35 {ohm_per_um 1000 ohm_ends 1000}}}}
set converter_cell {xm1 {w 4 l 1 nf 2} xt1 {w 8 l 2 nf 2}}

# The made-up tables hold id_w_low_vds equal to id_w, so the copy gain is 1.
# 8 uA of tail over 2 and over copy 0.5 is 8 uA in the pass device. Resistor:
# (0.8 V - 0.5 V) / 8 uA = 37.5 kohm, (37500 - 1000) / 1000 = 36.5 um, on the
# 7 x 0.05 um step 36.4 um. Pass device: gm/ID 18 at VSG 0.4 V, 0.8 uA/um,
# 10 um; its diode 10 / 8 = 1.25 um, the copy 10 x 0.5 = 5 um.
test size-converter-hand {the converter's resistor and pass devices at 8 uA of tail} -body {
    set result [alsize::size::converter [converter_spec 0.5] [cell_tables 0] $line_fits $converter_cell 8e-6]
    set sizes [dict get $result sizes]
    list [dict get $sizes xmp] [dict get $sizes xmc] [dict get $sizes xpd] [dict get $sizes xr] [dict get $sizes xmn] \
        [dict get $sizes xms] [dict get $result resistor] [format %.1f [dict get $result ohm]] [dict get $result copy_gain]
} -result {{w 10 l 1 nf 2} {w 5 l 1 nf 1} {w 1.25 l 1 nf 1} {l 36.4} {w 8 l 2 nf 2} {w 1 l 4 nf 1} {l 36.4 segments 7} 37400.0 1.0}

test size-converter-copy {a copy ratio that is not one over a whole number fails} -body {
    alsize::size::converter [converter_spec 0.3] [cell_tables 0] $line_fits $converter_cell 8e-6
} -returnCodes error -result {copy 0.3 is not one over a whole number}

proc replica_spec {count} {
    return [dict create divider [list device res_xhigh_po_0p35 l 50 count $count] reference 0.8 swing 0.3 \
        bias_resistor {device res_xhigh_po_0p35 l 200 segments 4} fixed {vco_replica_bias {xmb {w 4 l 4 nf 1}}}]
}

test size-replica-copies {the replica copies the cell and carries the divider and bias resistor} -body {
    set cell [alsize::size::cell_sizes [cell_spec {}] {pair 2 tail 3 diode 5 load 7.5}]
    set result [alsize::size::replica [replica_spec 10] $cell]
    set sizes [dict get $result sizes]
    list [dict get $sizes xrl] [dict get $sizes xpre] [dict get $sizes xri] [dict get $sizes xf2] \
        [dict get $sizes xd10] [dict get $sizes xrb] [dict get $sizes xmb] [dict get $result resistors]
} -result {{w 7.5 l 1 nf 2} {w 3.75 l 1 nf 1} {w 2 l 1 nf 2} {w 3 l 2 nf 1} {l 50} {l 200} {w 4 l 4 nf 1} {xd {l 500 segments 10} xrb {l 200 segments 4}}}

test size-replica-count {a divider of 8 resistors does not fit the template's taps} -body {
    alsize::size::replica [replica_spec 8] {}
} -returnCodes error -match glob -result {the replica bias's template taps vref*count 10*}

# MATCHING

# xm1 of 1 um2 and xm2 of 2 um2: 10 mV um sqrt(1 + 1/2) = 12.247 mV.
# xm3, xm4 of 4 um2: 20 mV um sqrt(1/2) = 14.142 mV, times gm4 / gm1 = 0.5.
# xm9, xm10 of 4 um2: 10 mV um sqrt(1/2) = 7.071 mV, times gm10 / gm1 = 2.
# Root sum of squares: sqrt(150 + 50 + 200) = 20 mV.
test size-offset-hand {the amplifier's offset is 20 mV} -body {
    set sizes {xm1 {w 1 l 1} xm2 {w 1 l 2} xm3 {w 2 l 2} xm4 {w 2 l 2} xm9 {w 1 l 4} xm10 {w 2 l 2}}
    set result [alsize::size::offset $sizes {gm1 1e-5 gm4 5e-6 gm10 2e-5} {0.01 0.02}]
    list [lmap {name value} [dict get $result parts] {format "%s %.3f" $name [expr {$value * 1e3}]}] \
        [format %.3f [expr {[dict get $result sigma] * 1e3}]]
} -result {{{xm1 12.247} {xm3 7.071} {xm9 14.142}} 20.000}

# sigma of delta = sqrt(4 x 5^2) = 10 mV, bound 10^(-36/20) V = 15.849 mV,
# yield erf(1.5849 / sqrt 2) = 0.887
test size-psr-control {5 mV of converter offset alone gives a yield of 0.887} -body {
    set result [alsize::size::psr_yield 0.005 0 36 1.0]
    list [format %.3f [expr {[dict get $result sigma] * 1e3}]] [format %.3f [expr {[dict get $result bound] * 1e3}]] \
        [format %.3f [dict get $result yield]]
} -result {10.000 15.849 0.887}

# sqrt(4 x 3^2 + 8 x 2^2) = sqrt(68) = 8.246 mV, erf(15.849 / 8.246 / sqrt 2) = erf(1.359) = 0.945
test size-psr-both {3 mV of converter and 2 mV of replica offset give a yield of 0.945} -body {
    set result [alsize::size::psr_yield 0.003 0.002 36 1.0]
    list [format %.3f [expr {[dict get $result sigma] * 1e3}]] [format %.3f [dict get $result yield]]
} -result {8.246 0.945}

# sqrt(8 x 5^2) = 14.142 mV, erf(15.849 / 14.142 / sqrt 2) = erf(0.792) = 0.738
test size-psr-replica {the replica's offset counts twice as much in variance as the converter's} -body {
    list [format %.3f [expr {[dict get [alsize::size::psr_yield 0 0.005 36 1.0] sigma] * 1e3}]] \
        [format %.3f [dict get [alsize::size::psr_yield 0 0.005 36 1.0] yield]]
} -result {14.142 0.738}

test size-psr-negative {a negative offset fails} -body {
    alsize::size::psr_yield -0.001 0 36 1.0
} -returnCodes error -result {offsets must not be negative}

# erf(2 / sqrt 2) = 0.9545: the bound is two standard deviations
test size-sigma-two {a yield of 0.9545 against 10 mV needs 5 mV} -body {
    format %.4f [expr {[alsize::size::sigma_for_yield 0.01 0.954499736] * 1e3}]
} -result 5.0000

test size-sigma-inverse {sigma_for_yield undoes psr_yield} -body {
    set result [alsize::size::psr_yield 0.005 0 36 1.0]
    format %.4f [expr {[alsize::size::sigma_for_yield [dict get $result bound] [dict get $result yield]] * 1e3}]
} -result 10.0000

# RING MODEL

# td = 1 / (2 x 4 x 10 MHz) = 12.5 ns, eta = 12.5 ns x 1.4 uA / (125 fF x 0.3 V) = 0.4667
test size-eta-hand {eta at 10 MHz, 1.4 uA, 125 fF and 0.3 V is 0.4667} -body {
    format %.4f [alsize::ring::eta 10e6 4 1.4e-6 125e-15 0.3]
} -result 0.4667

# f = 1.2 uA / (2 x 4 x 0.5 x 100 fF x 0.3 V) = 10 MHz, and 20 MHz with two stages
test size-frequency-hand {the ring model gives 10 MHz with four stages and 20 MHz with two} -body {
    list [format %.4f [expr {[alsize::ring::frequency 0.5 4 1.2e-6 100e-15 0.3] / 1e6}]] \
        [format %.4f [expr {[alsize::ring::frequency 0.5 2 1.2e-6 100e-15 0.3] / 1e6}]]
} -result {10.0000 20.0000}

test size-frequency-zero {the ring model refuses a zero eta} -body {
    alsize::ring::frequency 0 4 1.2e-6 100e-15 0.3
} -returnCodes error -result {the ring model needs a positive eta, not '0'}

# AREA

# (4 / 2 + 0.5) x (2 (1 + 0.5) + 0.5) = 2.5 x 3.5; (0.42 + 0.5) x (10.5 + 0.5) = 0.92 x 11
test size-footprint-transistor {footprints of a two-finger and a long narrow device} -body {
    list [format %.4f [alsize::size::footprint {w 4 l 1 nf 2}]] [format %.4f [alsize::size::footprint {w 0.42 l 10 nf 1}]]
} -result {8.7500 10.1200}

# 0.83 x (200 + 4 x 4.1) = 179.612; one segment: 0.83 x (36.4 + 4.1) = 33.615
test size-footprint-resistor {footprints of a resistor in four segments and in one} -body {
    list [format %.4f [alsize::size::footprint {l 200 segments 4}]] [format %.4f [alsize::size::footprint {l 36.4}]]
} -result {179.6120 33.6150}

# 8.75 + 0.83 x (36.4 + 7 x 4.1) = 8.75 + 54.033; the resistor in SIZES is not counted twice
test size-cell-area {a cell's area counts its transistors and its resistors once} -body {
    set area [alsize::size::cell_area {xm1 {w 4 l 1 nf 2} xr {l 36.4}} {xr {l 36.4 segments 7}} 2.0]
    list [format %.2f [dict get $area footprint_um2]] [format %.2f [dict get $area estimate_um2]]
} -result {62.78 125.57}

# RESISTOR CARDS

test size-card-high {res_high_po is taken as ngspice gives it} -body {
    list [alsize::size::card_factor res_high_po_0p35 -40] [alsize::size::card_factor res_high_po_0p35 85]
} -result {1.0 1.0}

test size-card-xhigh-tnom {res_xhigh_po at the card's 25 C is not scaled} -body {
    format %.6f [alsize::size::card_factor res_xhigh_po_0p35 25]
} -result 1.000000

# The 368 kohm body of 50 um has tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 and
# tc2 = 2.7e-6: at -65 C from tnom, 1 + 0.1606 + 0.0114 = 1.1720. The heads,
# 224 ohm, move it to 1.1718.
test size-card-xhigh-cold {res_xhigh_po at -40 C grows by the card's formula} -body {
    set card [alsize::res::xhigh_po_card 0.35 50 2000]
    set factor [alsize::size::card_factor res_xhigh_po_0p35 -40]
    list [format %.4f $factor] [expr {abs($factor - [alsize::res::formula [dict get $card parts] 1.0 -65]) < 1e-12}]
} -result {1.1718 1}

# NETLIST

set template "* cell\nxm1 d g s b sky130_fd_pr__nfet_01v8_lvt @xm1@\nxr a b sky130_fd_pr__res_high_po_0p35 @xr@\n"

test size-fill-good {a transistor and a resistor are filled} -body {
    alsize::netlist::fill cell $template {xm1 {w 2.5 l 1 nf 2} xr {l 36.4}}
} -result "* cell\nxm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=2\nxr a b sky130_fd_pr__res_high_po_0p35 l=36.4\n"

test size-fill-missing {a template device without a size fails} -body {
    alsize::netlist::fill cell $template {xm1 {w 2.5 l 1 nf 2}}
} -returnCodes error -result {cell: the template's device xr has no size}

test size-fill-extra {a size without a template device fails} -body {
    alsize::netlist::fill cell $template {xm1 {w 2.5 l 1 nf 2} xr {l 36.4} xm9 {w 1 l 1 nf 1}}
} -returnCodes error -result {cell: xm9 is sized but not in the template}

test size-fill-zero {a zero width fails} -body {
    alsize::netlist::fill cell $template {xm1 {w 0 l 1 nf 2} xr {l 36.4}}
} -returnCodes error -result {cell: xm1: '0' is not a positive size}

test size-fill-keys {a transistor without its length fails} -body {
    alsize::netlist::fill cell $template {xm1 {w 2.5 nf 2} xr {l 36.4}}
} -returnCodes error -result {cell: xm1: size 'w 2.5 nf 2' is neither {w l nf} nor {l}}

test size-fill-nf {a transistor of no fingers fails} -body {
    alsize::netlist::fill cell $template {xm1 {w 2.5 l 1 nf 0} xr {l 36.4}}
} -returnCodes error -match glob -result {cell: xm1: *}

test size-hand-written-good {the buffer is read as it stands} -body {
    set text [alsize::netlist::hand_written $root vco_buffer]
    list [regexp -line {^\.subckt vco_buffer inp inn out vbn_int vbn_prop vdd vss$} $text] [regexp {@} $text]
} -result {1 0}

test size-hand-written-field {a hand-written cell that holds a field fails} -body {
    set copy [file join $scratch hand_field]
    file mkdir [file join $copy cells]
    alsize::deck::write_text [file join $copy cells vco_buffer.spice] ".subckt vco_buffer a b\nxm1 a b b b sky130_fd_pr__nfet_01v8_lvt @xm1@\n.ends\n"
    alsize::netlist::hand_written $copy vco_buffer
} -returnCodes error -result {cells/vco_buffer.spice is hand-written but holds the field @xm1@}

test size-hand-written-other {a hand-written file of another subcircuit fails} -body {
    set copy [file join $scratch hand_other]
    file mkdir [file join $copy cells]
    alsize::deck::write_text [file join $copy cells vco_buffer.spice] ".subckt vco_buffer_old a b\n.ends\n"
    alsize::netlist::hand_written $copy vco_buffer
} -returnCodes error -result {cells/vco_buffer.spice does not define the subcircuit vco_buffer}

test size-hand-written-missing {a missing hand-written cell fails} -body {
    alsize::netlist::hand_written [file join $scratch nowhere] vco_buffer
} -returnCodes error -match glob -result {*vco_buffer.spice*}

test size-hierarchy-order {the pair's netlist defines every cell before vco_pair, which comes last} -body {
    set text [alsize::deck::read_text [file join $root build vco_pair.spice]]
    set names [regexp -all -inline -line {^\.subckt (\S+)} $text]
    set names [lmap {line name} $names {set name}]
    list $names [regexp -line {^xbuf p1 n1 out vbn_int vbn_prop vdd vss vco_buffer$} $text]
} -result {{vco_delay_cell vco_control vco_replica_bias vco_buffer vco_core vco_pair} 1}

# KIT

set limits [file join $root signoff vco_pair.limits.toml]

test size-limit-row {the psr row's minimum and the f0_a window are read} -body {
    list [alsize::kit::limit $limits psr min] [alsize::kit::limit $limits f0_a min] [alsize::kit::limit $limits f0_a max]
} -result {36 4 16}

test size-limit-no-row {a row that is not there fails} -body {
    alsize::kit::limit $limits f0_c min
} -returnCodes error -match glob -result {*vco_pair.limits.toml has no row f0_c}

test size-limit-no-key {a key that the row lacks fails} -body {
    alsize::kit::limit $limits psr max
} -returnCodes error -match glob -result {*vco_pair.limits.toml: row psr has no max}

test size-limit-word {a limit given as a word fails} -body {
    alsize::kit::limit [file join $cases size_limits.toml] f0_a min
} -returnCodes error -match glob -result {*size_limits.toml: min of row f0_a is 'four', not a number}

test size-limit-no-file {a limits file that is not there fails} -body {
    alsize::kit::limit [file join $cases size_absent.toml] psr min
} -returnCodes error -match glob -result {limits file *size_absent.toml not found}

test size-mismatch-kit {the mismatch coefficients of the kit nokit are refused} -body {
    alsize::kit::mismatch nfet_01v8_lvt nokit
} -returnCodes error -result {unknown kit nokit: only sky130A is supported}

test size-mismatch-device {a device other than the two sized ones is refused} -body {
    alsize::kit::mismatch nfet_01v8
} -returnCodes error -match glob -result {no mismatch coefficient for nfet_01v8*}

test size-mismatch-read {both coefficients are read from the kit} -body {
    list [alsize::kit::mismatch nfet_01v8_lvt] [alsize::kit::mismatch pfet_01v8_lvt]
} -result {5.456e-03 1.089e-02}

# FITS

proc fit_folder {name text} {
    global scratch
    set folder [file join $scratch $name]
    alsize::deck::write_text [alsize::fit::path $folder tt 1.0 27] $text
    return $folder
}

proc fit_case {name} {
    global cases
    return [alsize::deck::read_text [file join $cases $name]]
}

test size-resistor-line {50 963 ohm at 50 um and 200 963 ohm at 200 um give 1000 ohm/um and 963 ohm of ends} -body {
    set line [alsize::fit::resistor_line {r_res_high_po_0p35_50 50963 r_res_high_po_0p35_200 200963} res_high_po_0p35]
    list [format %.3f [dict get $line ohm_per_um]] [format %.3f [dict get $line ohm_ends]]
} -result {1000.000 963.000}

test size-resistor-equal {a long resistor of no more ohms than the short one fails} -body {
    alsize::fit::resistor_line {r_res_xhigh_po_0p35_50 370000 r_res_xhigh_po_0p35_200 370000} res_xhigh_po_0p35
} -returnCodes error -result {res_xhigh_po_0p35: 370000 ohm at 200 um is not more than 370000 ohm at 50 um}

test size-resistor-shorter {a long resistor of fewer ohms than the short one fails} -body {
    alsize::fit::resistor_line {r_res_xhigh_po_0p35_50 370000 r_res_xhigh_po_0p35_200 369000} res_xhigh_po_0p35
} -returnCodes error -result {res_xhigh_po_0p35: 369000 ohm at 200 um is not more than 370000 ohm at 50 um}

test size-fit-path {a fit is named by its condition} -body {
    file tail [alsize::fit::path $scratch ss 0.9 -40]
} -result {fit_ss_0.90V_-40C.tcl}

test size-fit-good {a good fit reads} -body {
    set fit [alsize::fit::read [fit_folder fit_good [fit_case size_fit.tcl]] tt 1.0 27]
    list [dict get $fit eta] [dict get $fit resistors res_high_po_0p35 ohm_per_um]
} -result {0.56 1000}

test size-fit-missing {a fit that is not there fails and names alsize fit} -body {
    alsize::fit::read [file join $scratch fit_none] tt 1.0 27
} -returnCodes error -match glob -result {fit */fit_tt_1.00V_27C.tcl not found: run alsize fit -corner tt -vdd 1.0 -temp 27}

test size-fit-garbled {a fit that is not Tcl fails} -body {
    alsize::fit::read [fit_folder fit_garbled [fit_case size_fit_garbled.tcl]] tt 1.0 27
} -returnCodes error -match glob -result {fit */fit_tt_1.00V_27C.tcl does not read: missing close-brace}

test size-fit-eta-zero {a fit of eta 0 fails} -body {
    alsize::fit::read [fit_folder fit_eta_zero [string map {{eta 0.56} {eta 0}} [fit_case size_fit.tcl]]] tt 1.0 27
} -returnCodes error -match glob -result {fit *: eta '0' is not a positive number below 5}

test size-fit-eta-word {a fit of eta x fails} -body {
    alsize::fit::read [fit_folder fit_eta_word [string map {{eta 0.56} {eta x}} [fit_case size_fit.tcl]]] tt 1.0 27
} -returnCodes error -match glob -result {fit *: eta 'x' is not a positive number below 5}

test size-fit-no-eta {a fit without eta fails} -body {
    alsize::fit::read [fit_folder fit_no_eta [string map {{eta 0.56} {}} [fit_case size_fit.tcl]]] tt 1.0 27
} -returnCodes error -match glob -result {fit * has no eta}

# THE COMMAND

test size-tables-missing {alsize size without tables fails and names alsize char} -body {
    set empty [file join $scratch no_tables]
    file mkdir $empty
    lassign [alsize size [file join $root spec pair.tcl] -out [file join $scratch out vco_pair.spice] -tables $empty] code output
    list $code [string match "alsize size: table */nfet_01v8_lvt_tt_1.00V_27C.tbl not found: run alsize char -corner tt -vdd 1.00 -temp 27*" $output] \
        [file exists [file join $scratch out]]
} -result {1 1 0}

test size-usage {alsize size without a spec fails with its usage} -body {
    alsize size
} -match glob -result {1 {alsize size: usage: alsize size SPEC*}}

cleanupTests
