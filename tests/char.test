source [file join [file dirname [info script]] common.tcl]
package require alsize::char
set scratch [file join $root build tests]
file mkdir $scratch

# Runs bin/alsize with FOLDER in front of PATH, or as the whole PATH
proc alsize_with_path {folder mode args} {
    global env
    set saved $env(PATH)
    set env(PATH) [expr {$mode eq "only" ? $folder : "$folder:$saved"}]
    try {
        return [alsize {*}$args]
    } finally {
        set env(PATH) $saved
    }
}

# A stand-in for ngspice in its own folder; BODY is a sh script run in the run folder
proc fake_ngspice {name body} {
    set folder [makeDirectory $name $::scratch]
    set path [file join $folder ngspice]
    set handle [open $path w]
    puts $handle "#!/bin/sh\n$body"
    close $handle
    file attributes $path -permissions 0755
    return $folder
}

# Writes sweep.dat with ROWS points and threshold.dat with ROWS_FINE points, as wrdata does.
# Every current is 1 uA/V times (vgs + 0.01), so the threshold current of 0.4 uA falls at 0.4 V.
set writer {
names=$(sed -n 's/^wrdata sweep.dat //p' "$2")
fine=$(sed -n 's/^wrdata threshold.dat //p' "$2")
awk -v names="$names" -v rows=ROWS 'BEGIN {
    count = split(names, list, " ")
    printf " v-sweep %s\n", names > "sweep.dat"
    for (i = 0; i < rows; i++) {
        line = sprintf(" %.7e", i * 0.01)
        for (j = 1; j <= count; j++) line = line sprintf(" %.7e", 1e-6 * (i * 0.01 + 0.01))
        print line > "sweep.dat"
    }
}'
awk -v name="$fine" -v rows=ROWS_FINE 'BEGIN {
    printf " v-sweep %s\n", name > "threshold.dat"
    for (i = 0; i < rows; i++) printf " %.7e %.7e\n", i * 0.001, 1e-6 * i * 0.001 > "threshold.dat"
}'
}

proc writer {rows fine {extra ""}} {
    global writer
    return "[string map [list ROWS_FINE $fine ROWS $rows] $writer]\n$extra"
}

set out [makeDirectory char_out $scratch]
set old_table [file join $out nfet_01v8_lvt_tt_1.00V_27C.tbl]

# ARGUMENTS

test char-corner-1 {an unknown corner fails with a message and exit 1} -body {
    alsize char -corner xx -out $out
} -match glob -result {1 {alsize char: unknown corner xx: expected one of tt ss ff sf fs*}}

test char-kit-1 {the kit nokit is refused} -body {
    alsize char -kit nokit -out $out
} -match glob -result {1 {alsize char: unknown kit nokit: only sky130A is supported*}}

test char-vdd-1 {a vdd off the 10 mV grid is refused} -body {
    alsize char -vdd 0.905 -out $out
} -match glob -result {1 {alsize char: vdd 0.905 is not on the 10 mV grid of the sweep*}}

test char-vdd-2 {a vdd that is not a number is refused} -body {
    alsize char -vdd one -out $out
} -match glob -result {1 {alsize char: vdd 'one' is not a number*}}

test char-temp-1 {a temperature past the range is refused} -body {
    alsize char -temp 151 -out $out
} -match glob -result {1 {alsize char: temp 151 is outside -55 to 150*}}

test char-jobs-1 {workers never exceed the cores} -body {
    list [alsize::char::workers 100 8] [alsize::char::workers 2 8] [alsize::char::workers 8 2]
} -result {8 2 2}

test char-jobs-2 {zero jobs are refused} -body {
    list [catch {alsize::char::workers 0 8} message] $message
} -result {1 {jobs '0' is not a positive whole number}}

test char-ngspice-1 {a PATH without ngspice fails before any run} -body {
    set empty [makeDirectory no_tools $scratch]
    lassign [alsize_with_path $empty only char -out $out] code output
    list $code $output [file exists [file join $out run]]
} -match glob -result {1 {alsize char: ngspice not found on PATH*} 0}

# DECK

test char-deck-1 {one model load, one thread, every L in one deck} -body {
    set deck [alsize::char::deck nfet_01v8_lvt ss 0.9 -40 /kit/sky130.lib.spice]
    list [regexp -all -line {^\.lib } $deck] [regexp -line {^\.lib "/kit/sky130.lib.spice" ss$} $deck] \
        [regexp -all -line {^set num_threads=1$} $deck] [regexp -line {^\.temp -40$} $deck] \
        [lsort -unique [regexp -all -inline {l=[0-9.]+} $deck]] \
        [regexp -line {^dc vgs 0 0.90 0.01$} $deck]
} -result {1 1 1 1 {l=0.35 l=0.5 l=1 l=10 l=12 l=2 l=3 l=4 l=5 l=6 l=8} 1}

test char-deck-2 {the NMOS sits on ground, the PMOS on the rail with its sources turned round} -body {
    set n [alsize::char::deck nfet_01v8_lvt tt 1.0 27 /kit/sky130.lib.spice]
    set p [alsize::char::deck pfet_01v8_lvt tt 1.0 27 /kit/sky130.lib.spice]
    list [regexp -line {^vrail rail 0 0$} $n] [regexp -line {^vgs g rail 0$} $n] \
        [regexp -line {^vsat dsat rail 0.500$} $n] [regexp -line {^vlin dlin rail 0.05$} $n] \
        [regexp -line {^vrail rail 0 1.00$} $p] [regexp -line {^vgs rail g 0$} $p] \
        [regexp -line {^vsat rail dsat 0.500$} $p] [regexp -line {^vlin rail dlin 0.05$} $p] \
        [regexp -line {^xs1 dsat g rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35$} $p]
} -result {1 1 1 1 1 1 1 1 1}

# FAILED RUNS (a stand-in ngspice)

test char-deck-3 {the second saturated point sits at 0.2 VDD for every L} -body {
    set nfet [alsize::char::deck nfet_01v8_lvt ss 0.9 -40 /kit/sky130.lib.spice]
    set pfet [alsize::char::deck pfet_01v8_lvt ss 0.9 -40 /kit/sky130.lib.spice]
    list [regexp -line {^vlow dlow rail 0.180$} $nfet] [regexp -line {^vlow rail dlow 0.180$} $pfet] \
        [regexp -all -line {^xw[0-9]+ dlow g rail rail } $nfet]
} -result {1 1 11}

test char-run-1 {an ngspice exit code fails the command and writes no table} -setup {
    close [open $old_table w]
} -body {
    set fake [fake_ngspice exit_code {exit 3}]
    lassign [alsize_with_path $fake front char -out $out -jobs 2] code output
    list $code [string match "alsize char: ngspice run failed, no table written: nfet_01v8_lvt: ngspice exit 3*" $output] \
        [file exists $old_table] [glob -nocomplain -directory $out *.tbl *.part]
} -result {1 1 0 {}}

test char-run-2 {a run without output fails the command} -body {
    set fake [fake_ngspice no_output {exit 0}]
    lassign [alsize_with_path $fake front char -out $out -jobs 2] code output
    list $code [string match "*nfet_01v8_lvt: no output */sweep.dat*" $output] \
        [glob -nocomplain -directory $out *.tbl *.part]
} -result {1 1 {}}

test char-run-3 {a short sweep fails the command} -body {
    set fake [fake_ngspice short [writer 60 1001]]
    lassign [alsize_with_path $fake front char -out $out -jobs 2] code output
    list $code [string match "*sweep.dat holds 60 points, expected 101*" $output] \
        [glob -nocomplain -directory $out *.tbl *.part]
} -result {1 1 {}}

test char-run-4 {a garbled output line fails the command and names the line} -body {
    set fake [fake_ngspice garbled [writer 101 1001 {sed -i '4s/^\( [^ ]*\) [^ ]*/\1 oops/' sweep.dat}]]
    lassign [alsize_with_path $fake front char -out $out -jobs 2] code output
    list $code [string match "*sweep.dat:4: 'oops' is not a number*" $output] \
        [glob -nocomplain -directory $out *.tbl *.part]
} -result {1 1 {}}

test char-run-5 {a short threshold sweep fails the command} -body {
    set fake [fake_ngspice short_fine [writer 101 500]]
    lassign [alsize_with_path $fake front char -out $out -jobs 2] code output
    list $code [string match "*threshold.dat holds 500 points, expected 1001*" $output] \
        [glob -nocomplain -directory $out *.tbl *.part]
} -result {1 1 {}}

test char-run-6 {complete output gives both tables and the threshold} -body {
    set fake [fake_ngspice complete [writer 101 1001]]
    lassign [alsize_with_path $fake front char -out $out -jobs 2] code output
    set table [alsize::table::read [file join $out nfet_01v8_lvt_tt_1.00V_27C.tbl]]
    list $code [lsort [glob -nocomplain -tails -directory $out *.tbl *.part]] \
        [regexp -line {^vt nfet_01v8_lvt = 0.4000 V$} $output] \
        [dict get $table lengths] [llength [dict get $table vgs]] [dict get $table meta vt] \
        [dict get $table meta generated]
} -result {0 {nfet_01v8_lvt_tt_1.00V_27C.tbl pfet_01v8_lvt_tt_1.00V_27C.tbl} 1 {0.35 0.5 1.0 2.0 3.0 4.0 5.0 6.0 8.0 10.0 12.0} 101 0.4000 {by alsize char (alsize char -corner tt -vdd 1.0 -temp 27)}}

# A RUN OF NGSPICE

test char-ngspice-2 {a run at tt, 1.0 V, 27 C gives readable tables and thresholds} -body {
    lassign [alsize char -out $out -jobs 2] code output
    set checks {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        set table [alsize::table::read [file join $out ${device}_tt_1.00V_27C.tbl]]
        set vt [dict get $table meta vt]
        set rising 1
        foreach row [dict get $table rows] {
            set ids [dict get $row id_w]
            foreach a [lrange $ids 0 end-1] b [lrange $ids 1 end] {
                if {$b <= $a} {
                    set rising 0
                }
            }
        }
        lappend checks [llength [dict get $table vgs]] $rising [expr {$vt > 0.3 && $vt < 0.7}] \
            [regexp -line "^vt $device = $vt V\$" $output]
    }
    list $code {*}$checks
} -result {0 101 1 1 1 101 1 1 1}

removeDirectory char_out $scratch
cleanupTests
