package provide alsize::fit 0.1
package require alsize::kit
package require alsize::run
package require alsize::table
package require alsize::deck
package require alsize::ring
package require alsize::netlist

# eta of the ring model and the resistance of both poly resistors per um, at
# one condition, stored with the device tables (review R1)
namespace eval alsize::fit {
    # The fit ring: the weak-diode delay cell of the load study, before alsize
    # size, with its tails at 1.19 uA
    variable reference {
        xm1 {w 4.5 l 1 nf 2}  xm2 {w 4.5 l 1 nf 2}
        xd1 {w 0.42 l 4 nf 1}  xd2 {w 0.42 l 4 nf 1}
        xb1 {w 2 l 1 nf 2}  xb2 {w 2 l 1 nf 2}
        xt1 {w 3.5 l 2 nf 2}  xt2 {w 3.5 l 2 nf 2}
        xc1 {w 4 l 3 nf 1}  xc2 {w 4 l 3 nf 1}
    }
    variable current 1.19e-6    ;# A, whole tail of one cell
    variable swing 0.3          ;# the ring deck's replica level, 1 - swing of VDD
    variable stages 4
    variable resistors {res_high_po_0p35 res_xhigh_po_0p35}
    variable resistor_lengths {50 200}   ;# um, two lengths give the slope and the ends
    variable resistor_volts 0.1
}

proc alsize::fit::name {process vdd temp {res nom}} {
    set text [format %s_%.2fV_%gC $process $vdd $temp]
    if {$res ne "nom"} {
        append text _res_$res
    }
    return $text
}

proc alsize::fit::path {folder process vdd temp {res nom}} {
    return [file join $folder fit_[name $process $vdd $temp $res].tcl]
}

proc alsize::fit::table_path {folder device process vdd temp} {
    return [file join $folder ${device}_[name $process $vdd $temp].tbl]
}

# Both device tables of one condition, or an error that says how to make them
proc alsize::fit::tables {folder process vdd temp} {
    set tables {}
    foreach device $alsize::kit::devices {
        set path [table_path $folder $device $process $vdd $temp]
        if {![file readable $path]} {
            return -code error "table $path not found: run alsize char -corner $process -vdd $vdd -temp $temp"
        }
        lappend tables [alsize::table::read $path]
    }
    return $tables
}

# DECKS

proc alsize::fit::resistor_deck {models process temp {res nom} {kit sky130A}} {
    variable resistors
    variable resistor_lengths
    variable resistor_volts
    if {$res eq "nom"} {
        set library [list ".lib \"$models\" $process"]
    } else {
        # The kit pairs its resistor and capacitor corners, so both move together
        set library [alsize::kit::model_lines $process $res $res $kit]
    }
    set lines [list "* alsize fit: poly resistors at $process, $temp C, passives $res" {*}$library ".temp $temp" ""]
    set figures {}
    foreach device $resistors {
        foreach length $resistor_lengths {
            set node ${device}_$length
            lappend lines "v$node n$node 0 $resistor_volts"
            lappend lines "x$node n$node 0 0 sky130_fd_pr__$device l=$length"
            lappend figures $node
        }
    }
    lappend lines "" ".control" "set num_threads=1" "set numdgt=10" "op"
    foreach node $figures {
        lappend lines "let r_$node = $resistor_volts / abs(i(v$node))" "echo \"r_$node = \$&r_$node\""
    }
    lappend lines "quit 0" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc alsize::fit::resistor_figures {} {
    variable resistors
    variable resistor_lengths
    set names {}
    foreach device $resistors {
        foreach length $resistor_lengths {
            lappend names r_${device}_$length
        }
    }
    return $names
}

# Ohm per um and ohm of the ends, from the two lengths
proc alsize::fit::resistor_line {figures device} {
    variable resistor_lengths
    lassign $resistor_lengths short long
    set r_short [dict get $figures r_${device}_$short]
    set r_long [dict get $figures r_${device}_$long]
    if {$r_short <= 0 || $r_long <= $r_short} {
        return -code error "$device: $r_long ohm at $long um is not more than $r_short ohm at $short um"
    }
    set slope [expr {($r_long - $r_short) / double($long - $short)}]
    return [dict create ohm_per_um $slope ohm_ends [expr {$r_short - $slope * $short}]]
}

# MAIN

proc alsize::fit::main {root options} {
    variable reference
    variable current
    variable swing
    variable stages
    variable resistors

    set process [alsize::kit::check_process [option $options corner tt]]
    set vdd [alsize::kit::check_number vdd [option $options vdd 1.0] 0.5 2.0]
    set temp [alsize::kit::check_number temp [option $options temp 27] -55 150]
    set res [option $options res nom]
    if {$res ni {nom low high}} {
        return -code error "-res must be nom, low or high, not $res"
    }
    set kit [option $options kit sky130A]
    set models [alsize::kit::models $kit]
    set spinit [file join [alsize::kit::root $kit] libs.tech combined spinit]
    alsize::run::require ngspice
    set out [file normalize [option $options out [file join $root build char]]]
    lassign [tables $out $process $vdd $temp] nfet pfet
    set vdd [format %.2f $vdd]
    set command [list alsize fit -corner $process -vdd $vdd -temp $temp]
    if {$res ne "nom"} {
        lappend command -res $res
    }

    # RUNS
    set run [file join $out run fit_[name $process $vdd $temp $res]]
    file delete -force $run [path $out $process $vdd $temp $res]
    set cell [file join $run vco_delay_cell.spice]
    alsize::deck::write_text $cell [alsize::netlist::fill vco_delay_cell \
        [alsize::netlist::template $root vco_delay_cell] $reference]
    set bias [file join $run ring_bias.spice]
    alsize::deck::write_text $bias [alsize::ring::bias_text [dict get $reference xt1] \
        [expr {$current / 2.0}] "alsize fit, the fit ring's tails"]
    set template [alsize::deck::read_text [file join $root benches ring.spice]]
    set jobs [list \
        [alsize::deck::prepare [file join $run resistors] resistors.spice [resistor_deck $models $process $temp $res $kit]] \
        [alsize::deck::prepare [file join $run ring] ring.spice \
            [alsize::ring::deck $template $models $process $vdd $temp $cell $bias]]]
    set workers [expr {min(2, [alsize::run::cores])}]
    lassign [alsize::run::pool $jobs $workers] resistor_code ring_code

    # RESULTS
    set values [alsize::deck::collect [file join $run resistors] $resistor_code [resistor_figures] "fit resistors"]
    set lines {}
    foreach device $resistors {
        dict set lines $device [resistor_line $values $device]
    }
    set ring [alsize::ring::check_ring [alsize::deck::collect [file join $run ring] $ring_code \
        $alsize::ring::figures "fit ring"] "fit ring"]
    set cap [alsize::ring::node_cap $nfet $pfet $reference $vdd $swing $current]
    set eta [alsize::ring::eta [expr {[dict get $ring f_mhz] * 1e6}] $stages $current \
        [expr {[dict get $cap total_ff] * 1e-15}] [expr {$swing * $vdd}]]

    set fit [dict create condition [list $process $vdd $temp] res $res eta $eta \
        ring [dict create f_mhz [dict get $ring f_mhz] swing_v [dict get $ring swing_v] \
            a0 [dict get $ring a0] current_ua [expr {$current * 1e6}] c_model_ff [dict get $cap total_ff]] \
        resistors $lines]
    set path [path $out $process $vdd $temp $res]
    write $path $fit $command
    puts "fit: $path"
    puts [format "eta = %.4f (f %.4f MHz, C %.2f fF from the tables)" $eta [dict get $ring f_mhz] [dict get $cap total_ff]]
    foreach device $resistors {
        puts [format "%s: %.2f ohm/um, ends %.0f ohm" $device [dict get $lines $device ohm_per_um] [dict get $lines $device ohm_ends]]
    }
}

proc alsize::fit::option {options name default} {
    if {[dict exists $options $name]} {
        return [dict get $options $name]
    }
    return $default
}

proc alsize::fit::write {path fit command} {
    set lines [list "# Fit of the ring model and the poly resistors at one condition." \
        "# Generated by alsize fit ($command) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Do not edit." \
        "# eta = td I / (C Vsw), td = 1 / (2 N f) of the fit ring, C from the tables (alsize::ring::node_cap)," \
        "# Vsw = 0.3 VDD; a resistor of length l um reads ohm_ends + ohm_per_um l in ngspice." \
        "set fit \{"]
    dict for {key value} $fit {
        lappend lines "    $key [list $value]"
    }
    lappend lines "\}"
    alsize::deck::write_text $path "[join $lines \n]\n"
}

# The fit of one condition as a dict
proc alsize::fit::read {folder process vdd temp {res nom}} {
    set path [path $folder $process $vdd $temp $res]
    if {![file readable $path]} {
        set hint [expr {$res eq "nom" ? "" : " -res $res"}]
        return -code error "fit $path not found: run alsize fit -corner $process -vdd $vdd -temp $temp$hint"
    }
    set fit [alsize::deck::read_dict $path fit fit]
    foreach key {eta resistors} {
        if {![dict exists $fit $key]} {
            return -code error "fit $path has no $key"
        }
    }
    set eta [dict get $fit eta]
    if {![string is double -strict $eta] || $eta <= 0 || $eta > 5} {
        return -code error "fit $path: eta '$eta' is not a positive number below 5"
    }
    return $fit
}
