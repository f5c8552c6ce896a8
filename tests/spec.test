source [file join [file dirname [info script]] common.tcl]
package require alsize::spec
set scratch [file join $root build tests spec]
file delete -force $scratch
file mkdir [file join $scratch no_tables]
set limits [file join $root signoff vco_pair.limits.toml]

set handle [open [file join $root spec pair.tcl] r]
set pair [read $handle]
close $handle

# A copy of spec/pair.tcl with FROM replaced by TO. FROM must occur exactly
# once, so that a changed spec/pair.tcl fails here instead of testing nothing.
proc variant {name from to} {
    global pair scratch
    set first [string first $from $pair]
    if {$first < 0 || $first != [string last $from $pair]} {
        return -code error "spec/pair.tcl does not hold '$from' exactly once"
    }
    set path [file join $scratch spec_$name.tcl]
    set handle [open $path w]
    puts -nonewline $handle [string replace $pair $first [expr {$first + [string length $from] - 1}] $to]
    close $handle
    return $path
}

# Reads PATH and runs alsize size on it, with no tables so that a spec that
# passes still stops: {read-code exit-code same-message message}
proc refusal {path} {
    global limits scratch
    set read [catch {alsize::spec::read $path $limits} message]
    lassign [alsize size $path -out [file join $scratch out vco_pair.spice] -tables [file join $scratch no_tables]] code output
    set same [expr {[string first "alsize size: $message\n" "$output\n"] == 0}]
    return [list $read $code $same [string map [list "spec $path: " ""] $message]]
}

proc refusal_of {name from to} {
    return [refusal [variant $name $from $to]]
}

# THE SPEC AS COMMITTED

test spec-pair-good {spec/pair.tcl reads and passes every check} -body {
    set spec [alsize::spec::read [file join $root spec pair.tcl] $limits]
    list [dict get $spec condition] [dict get $spec cold] [dict get $spec hot] [dict get $spec window] \
        [dict get $spec window_margin] [dict get $spec diode share] [dict get $spec fixed vco_control xfs]
} -result {{tt 1.00 27} {{ss 0.90 -40} {sf 0.90 -40}} {fs 1.10 85} {{ff 0.90 85 high} {ss 1.10 -40 low}} 0.1 0.05 {w 6 l 4 nf 1}}

test spec-missing-file {a spec that is not there fails} -body {
    refusal [file join $cases spec_absent.tcl]
} -match glob -result {1 1 1 {spec */spec_absent.tcl not found}}

# WHOLE FILES

test spec-garbled {a spec that is not Tcl fails} -body {
    refusal [file join $cases spec_garbled.tcl]
} -match glob -result {1 1 1 {spec */spec_garbled.tcl does not read as Tcl: missing close-brace}}

test spec-unknown-key {a key that alsize size does not know fails} -body {
    refusal [file join $cases spec_unknown_key.tcl]
} -result {1 1 1 {unknown key colour}}

test spec-missing-key {a spec without hot_scale fails} -body {
    refusal_of missing_key {set hot_scale 1.7} {}
} -result {1 1 1 {no value for hot_scale}}

test spec-kit-nokit {the kit nokit is refused} -body {
    refusal_of kit_nokit {set kit sky130A} {set kit nokit}
} -result {1 1 1 {unknown kit nokit: only sky130A is supported}}

# The fixed(vco_replica_bias) block turned into a list command that sets nothing
test spec-fixed-missing {fixed without vco_replica_bias fails} -body {
    refusal_of fixed_missing {set fixed(vco_replica_bias) } {list }
} -result {1 1 1 {fixed has no devices of vco_replica_bias}}

test spec-fixed-unknown {fixed naming a cell that is not sized fails} -body {
    refusal_of fixed_unknown {set divider } "set fixed(vco_other) {xm1 {w 1 l 1 nf 1}}\nset divider "
} -result {1 1 1 {fixed names the unknown cell vco_other}}

test spec-length-written {a pair length written 1.0 is the allowed length 1} -body {
    set spec [alsize::spec::read [variant length_written {set pair {l 1 nf 2 gm_id 23}} {set pair {l 1.0 nf 2 gm_id 23}}] $limits]
    dict get $spec pair gm_id
} -result 23

# JUST PAST EACH BOUND

foreach {name about from to message} {
    window-margin-low {a negative window margin}
        {set window_margin 0.1} {set window_margin -0.01} {window_margin -0.01 is outside 0 to 0.3}
    window-margin-high {a window margin just above 0.3}
        {set window_margin 0.1} {set window_margin 0.301} {window_margin 0.301 is outside 0 to 0.3}
    window-one {a window of one corner}
        {set window {{ff 0.9 85 high} {ss 1.1 -40 low}}} {set window {{ff 0.9 85 high}}}
        {window names 1 corners, not the two or more that bound f0}
    window-passives {a window corner with passives of no kind}
        {{ff 0.9 85 high} {ss 1.1 -40 low}} {{ff 0.9 85 hot} {ss 1.1 -40 low}}
        {window passives 'hot' must be nom, low or high}
    window-short {a window corner without its passives}
        {{ff 0.9 85 high} {ss 1.1 -40 low}} {{ff 0.9 85} {ss 1.1 -40 low}}
        {window 'ff 0.9 85' is not process, VDD, temperature and passives}
    window-process {a window corner of an unknown process}
        {{ff 0.9 85 high} {ss 1.1 -40 low}} {{xx 0.9 85 high} {ss 1.1 -40 low}}
        {window: unknown corner xx: expected one of tt ss ff sf fs}
    diode-share-low {a diode share just below 0.001}
        {share 0.05} {share 0.0009} {diode share 0.0009 is outside 0.001 to 0.5}
    diode-share-high {a diode share just above 0.5}
        {share 0.05} {share 0.501} {diode share 0.501 is outside 0.001 to 0.5}
    stages-low {one stage}
        {set stages 4} {set stages 1} {stages 1 is outside 2 to 8}
    stages-high {nine stages}
        {set stages 4} {set stages 9} {stages 9 is outside 2 to 8}
    stages-whole {a stage count that is not whole}
        {set stages 4} {set stages 4.5} {stages '4.5' is not a whole number}
    swing-low {swing just below 0.1 of VDD}
        {set swing 0.3} {set swing 0.099} {swing 0.099 is outside 0.1 to 0.5}
    swing-high {swing just above 0.5 of VDD}
        {set swing 0.3} {set swing 0.501} {swing 0.501 is outside 0.1 to 0.5}
    wire-low {negative wiring}
        {set wire_ff 13.7} {set wire_ff -0.1} {wire_ff -0.1 is outside 0 to 200}
    wire-high {wiring just above 200 fF}
        {set wire_ff 13.7} {set wire_ff 200.1} {wire_ff 200.1 is outside 0 to 200}
    controls-order {the lowest and middle controls swapped}
        {set controls {0.45 0.5 0.55}} {set controls {0.5 0.45 0.55}}
        {controls must rise from the lowest to the highest: 0.5 0.45 0.55}
    controls-equal {two equal controls}
        {set controls {0.45 0.5 0.55}} {set controls {0.45 0.55 0.55}}
        {controls must rise from the lowest to the highest: 0.45 0.55 0.55}
    controls-negative {a control below 0 V}
        {set controls {0.45 0.5 0.55}} {set controls {-0.01 0.5 0.55}} {controls -0.01 is outside 0 to 1.00}
    controls-above {a control above VDD}
        {set controls {0.45 0.5 0.55}} {set controls {0.45 0.5 1.01}} {controls 1.01 is outside 0 to 1.00}
    controls-count {two controls}
        {set controls {0.45 0.5 0.55}} {set controls {0.45 0.55}}
        {controls '0.45 0.55' is not the lowest, middle and highest control input}
    reference-control {vref at the highest control}
        {set reference 0.8} {set reference 0.55}
        {reference 0.55 VDD lies at or below the highest control input 0.55 V}
    reference-low {reference just below 0.5}
        {set reference 0.8} {set reference 0.49} {reference 0.49 is outside 0.5 to 0.95}
    reference-high {reference just above 0.95}
        {set reference 0.8} {set reference 0.96} {reference 0.96 is outside 0.5 to 0.95}
    grid-off {a width grid off the 5 nm grid}
        {set width_grid 0.5} {set width_grid 0.502} {width_grid 0.502 is not on the 5 nm grid}
    grid-low {a width grid below 5 nm}
        {set width_grid 0.5} {set width_grid 0.004} {width_grid 0.004 is outside 0.005 to 2}
    lengths-fall {lengths that fall}
        {{0.35 0.5 1 2 3 4 5 6 8 10 12}} {{0.35 1 0.5 2 3 4 5 6 8 10 12}} {lengths must rise: 0.5 after 1}
    lengths-repeat {a length given twice}
        {{0.35 0.5 1 2 3 4 5 6 8 10 12}} {{0.35 0.5 0.5 1 2 3 4 5 6 8 10 12}} {lengths must rise: 0.5 after 0.5}
    lengths-short {a length below 0.35 um}
        {{0.35 0.5 1 2 3 4 5 6 8 10 12}} {{0.3 0.5 1 2 3 4 5 6 8 10 12}} {lengths: L = 0.3 um is below the minimum of 0.35 um}
    lengths-grid {a length off the 5 nm grid}
        {{0.35 0.5 1 2 3 4 5 6 8 10 12}} {{0.352 0.5 1 2 3 4 5 6 8 10 12}} {lengths: L = 0.352 um is not on the 5 nm grid}
    pair-length {a pair length not in lengths}
        {{l 1 nf 2 gm_id 23}} {{l 1.5 nf 2 gm_id 23}}
        {pair l L = 1.5 um is not one of the lengths allowed (0.35 0.5 1 2 3 4 5 6 8 10 12)}
    pass-length {a pass length not in lengths}
        {{l 2 nf 2 gm_id 12}} {{l 7 nf 2 gm_id 12}}
        {pass l L = 7 um is not one of the lengths allowed (0.35 0.5 1 2 3 4 5 6 8 10 12)}
    cap-length {a capacitor length not in lengths}
        {{w 4 l 3 nf 1}} {{w 4 l 2.5 nf 1}}
        {cap l L = 2.5 um is not one of the lengths allowed (0.35 0.5 1 2 3 4 5 6 8 10 12)}
    pair-nf-odd {an odd pair finger count}
        {{l 1 nf 2 gm_id 23}} {{l 1 nf 3 gm_id 23}} {pair nf 3 must be even: the pair is drawn in A B B A order}
    tail-nf-odd {an odd tail finger count}
        {{l 2 nf 2 gm_id 21}} {{l 2 nf 3 gm_id 21}} {tail nf 3 must be even: the pair is drawn in A B B A order}
    load-nf-odd {an odd load finger count}
        {{l 1 nf 2 margin 0.03}} {{l 1 nf 3 margin 0.03}} {load nf 3 must be even: the pair is drawn in A B B A order}
    pair-unknown {a pair record with a key of no use}
        {{l 1 nf 2 gm_id 23}} {{l 1 nf 2 gm_id 23 colour red}} {pair has the unknown key colour}
    pair-gm-low {pair gm/ID just below 2}
        {{l 1 nf 2 gm_id 23}} {{l 1 nf 2 gm_id 1.9}} {pair gm_id 1.9 is outside 2 to 35}
    tail-gm-high {tail gm/ID just above 35}
        {{l 2 nf 2 gm_id 21}} {{l 2 nf 2 gm_id 35.1}} {tail gm_id 35.1 is outside 2 to 35}
    pass-gm-high {pass gm/ID just above 35}
        {{l 2 nf 2 gm_id 12}} {{l 2 nf 2 gm_id 35.1}} {pass gm_id 35.1 is outside 2 to 35}
    load-margin {a load margin just above 0.3 V}
        {nf 2 margin 0.03} {nf 2 margin 0.301} {load margin 0.301 is outside 0 to 0.3}
    copy-low {copy just below 0.05}
        {set copy 0.5} {set copy 0.049} {copy 0.049 is outside 0.05 to 1}
    copy-high {copy just above 1}
        {set copy 0.5} {set copy 1.01} {copy 1.01 is outside 0.05 to 1}
    pass-diode-low {pass_diode just below 0.05}
        {set pass_diode 0.125} {set pass_diode 0.049} {pass_diode 0.049 is outside 0.05 to 1}
    pass-diode-high {pass_diode just above 1}
        {set pass_diode 0.125} {set pass_diode 1.01} {pass_diode 1.01 is outside 0.05 to 1}
    pass-margin-low {a negative pass margin}
        {set pass_margin 0.03} {set pass_margin -0.01} {pass_margin -0.01 is outside 0 to 0.3}
    pass-margin-high {a pass margin just above 0.3 V}
        {set pass_margin 0.03} {set pass_margin 0.301} {pass_margin 0.301 is outside 0 to 0.3}
    psr-yield-low {a yield just below one half}
        {set psr_yield 0.9} {set psr_yield 0.499} {psr_yield 0.499 is outside 0.5 to 0.999}
    psr-yield-high {a yield just above 0.999}
        {set psr_yield 0.9} {set psr_yield 0.9991} {psr_yield 0.9991 is outside 0.5 to 0.999}
    budget-missing {a budget without the buffer}
        {{ring 5.6 replica 1.4 converters 4.2 amplifiers 6 buffer 4}} {{ring 5.6 replica 1.4 converters 4.2 amplifiers 6}} {budget has no buffer}
    budget-zero {a ring budget of zero}
        {{ring 5.6 replica 1.4 converters 4.2 amplifiers 6 buffer 4}} {{ring 0 replica 1.4 converters 4.2 amplifiers 6 buffer 4}} {budget ring 0 is outside 1e-9 to 1e9}
    budget-negative {a negative replica budget}
        {{ring 5.6 replica 1.4 converters 4.2 amplifiers 6 buffer 4}} {{ring 5.6 replica -1.4 converters 4.2 amplifiers 6 buffer 4}} {budget replica -1.4 is outside 1e-9 to 1e9}
    hot-scale-low {hot_scale just below 1}
        {set hot_scale 1.7} {set hot_scale 0.99} {hot_scale 0.99 is outside 1 to 3}
    hot-scale-high {hot_scale just above 3}
        {set hot_scale 1.7} {set hot_scale 3.01} {hot_scale 3.01 is outside 1 to 3}
    fixed-width {a fixed device below the least width}
        {xfs {w 6 l 4 nf 1}} {xfs {w 0.41 l 4 nf 1}} {fixed(vco_control) xfs w 0.41 is outside 0.42 to 100}
    fixed-length {a fixed device length not in lengths}
        {xmb {w 4 l 4 nf 1}} {xmb {w 4 l 7 nf 1}}
        {fixed(vco_replica_bias) xmb l L = 7 um is not one of the lengths allowed (0.35 0.5 1 2 3 4 5 6 8 10 12)}
    fixed-nf {a fixed device without fingers}
        {xfs {w 6 l 4 nf 1}} {xfs {w 6 l 4 nf 0}} {fixed(vco_control) xfs nf 0 is outside 1 to 64}
    fixed-size {a fixed device without its width}
        {xfs {w 6 l 4 nf 1}} {xfs {l 4 nf 1}} {fixed(vco_control) xfs has no w}
    divider-count-low {a divider of two resistors}
        {{device res_xhigh_po_0p35 l 50 count 10}} {{device res_xhigh_po_0p35 l 50 count 2}} {divider count 2 is outside 3 to 64}
    divider-count-high {a divider of 65 resistors}
        {{device res_xhigh_po_0p35 l 50 count 10}} {{device res_xhigh_po_0p35 l 50 count 65}}
        {divider count 65 is outside 3 to 64}
    converter-device {a converter resistor of another device}
        {{device res_high_po_0p35 segments 7}} {{device res_generic_po segments 7}}
        {converter_resistor device res_generic_po is not one of res_high_po_0p35 res_xhigh_po_0p35}
    divider-device {a divider of another device}
        {{device res_xhigh_po_0p35 l 50 count 10}} {{device res_generic_po l 50 count 10}}
        {divider device res_generic_po is not one of res_high_po_0p35 res_xhigh_po_0p35}
    cold-none {no cold condition}
        {set cold {{ss 0.9 -40} {sf 0.9 -40}}} {set cold {}} {cold names no condition}
    condition-vdd {a sizing VDD off the 10 mV grid}
        {set condition {tt 1.0 27}} {set condition {tt 1.005 27}}
        {condition VDD 1.005 is not on the 10 mV grid of the tables}
} {
    test spec-$name $about -body [list refusal_of [string map {- _} $name] $from $to] -result [list 1 1 1 $message]
}

# RESISTOR MODELS AGAINST THE TEMPLATES

test spec-template-converter {a converter resistor other than the template's stops alsize size} -body {
    set path [variant template_converter "converter_resistor \{device res_high_po_0p35" "converter_resistor \{device res_xhigh_po_0p35"]
    lassign [alsize size $path -out [file join $scratch out vco_pair.spice]] code output
    list $code [string match "*converter_resistor names res_xhigh_po_0p35, but xr of cells/vco_control.spice.in is res_high_po_0p35*" $output]
} -result {1 1}

test spec-template-bias {a bias resistor other than the template's stops alsize size} -body {
    set path [variant template_bias "bias_resistor \{device res_xhigh_po_0p35" "bias_resistor \{device res_high_po_0p35"]
    lassign [alsize size $path -out [file join $scratch out vco_pair.spice]] code output
    list $code [string match "*bias_resistor names res_high_po_0p35, but xrb of cells/vco_replica_bias.spice.in is res_xhigh_po_0p35*" $output]
} -result {1 1}

cleanupTests
