source [file join [file dirname [info script]] common.tcl]
set scratch [file join $root build tests layout-[pid]]
file delete -force $scratch
file mkdir $scratch

# A copy of bin/, lib/, layout/ and the sizes file in the scratch folder, where
# scripts and sizes may be added or changed
proc copy_root {name} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy [file join $copy build]
    foreach folder {bin lib layout} {
        file copy [file join $root $folder] $copy
    }
    file copy [file join $root build sizes.tcl] [file join $copy build sizes.tcl]
    return $copy
}

# Runs the copy's bin/alsize and returns {exit-code output}
proc alsize_in {copy args} {
    set status [catch {exec [info nameofexecutable] [file join $copy bin alsize] {*}$args 2>@1} output options]
    set code 0
    if {$status != 0} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : 1}]
    }
    return [list $code $output]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Replaces or drops the size of one device of a cell, the delay cell unless
# named, in the copy's sizes file; an absent device is an error
proc edit_size {copy device replacement {cell vco_delay_cell}} {
    set path [file join $copy build sizes.tcl]
    set text [read_file $path]
    if {![regexp -indices "set sizes\\($cell\\) \\{\\n.*?\\n\\}" $text block]} {
        error "no sizes of $cell in $path"
    }
    lassign $block first last
    set part [string range $text $first $last]
    set count [regsub -line "^\\s*$device \\{\[^\}\]*\\}\\n" $part $replacement part]
    if {$count != 1} {
        error "no size line for $device in $path"
    }
    write_file $path [string replace $text $first $last $part]
}

proc set_size {copy device value {cell vco_delay_cell}} {
    edit_size $copy $device "    $device {$value}\n" $cell
}

proc drop_size {copy device} {
    edit_size $copy $device ""
}

proc run_log {copy cell} {
    return [read_file [file join $copy build layout run $cell run.log]]
}

# Height of the delay cell in um, from the bounding box that its script prints
proc cell_height {copy} {
    if {![regexp {vco_delay_cell: (\S+) (\S+) (\S+) (\S+) um} [run_log $copy vco_delay_cell] -> x1 y1 x2 y2]} {
        error "no bounding box in the log of $copy"
    }
    return [expr {$y2 - $y1}]
}

# Builds a cell, the delay cell unless named, in a fresh copy with the given
# sizes of its devices and returns {exit-code copy}
proc build_with {name sizes {cell vco_delay_cell}} {
    set copy [copy_root $name]
    foreach {device value} $sizes {
        set_size $copy $device $value $cell
    }
    lassign [alsize_in $copy layout -cell $cell] code
    return [list $code $copy]
}

# Height of the delay cell as drawn with the sizes of alsize size, built once
proc base_height {} {
    global base_height
    if {![info exists base_height]} {
        lassign [build_with base {}] code copy
        if {$code != 0} {
            error "the delay cell does not build with its own sizes"
        }
        set base_height [cell_height $copy]
    }
    return $base_height
}

# COMMAND
test layout-missing-1 {a cell without a layout script fails and names the cell} -body {
    lassign [alsize layout -cell nosuchcell] code output
    list $code [string match "*alsize layout: no layout script for nosuchcell*" $output]
} -result {1 1}

test layout-error-1 {a script that stops on a Tcl error fails the command} -body {
    set copy [copy_root error]
    write_file [file join $copy layout broken.tcl] {
if {[catch {no_such_command} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
}
    lassign [alsize_in $copy layout -cell broken] code output
    list $code [string match "*layout failed: broken (exit 1,*" $output] \
        [string match "*invalid command name*" [run_log $copy broken]]
} -result {1 1 1}

test layout-error-2 {a script that ends without writing its GDS fails the command} -body {
    set copy [copy_root silent]
    write_file [file join $copy layout silent.tcl] "quit -noprompt\n"
    lassign [alsize_in $copy layout -cell silent] code output
    list $code [string match "*layout failed: silent (exit 0,*" $output]
} -result {1 1}

# DELAY CELL
test layout-cell-1 {the delay cell's script writes its GDS into the -out folder} -body {
    set out [file join $scratch out]
    lassign [alsize layout -cell vco_delay_cell -out $out] code output
    list $code [file exists [file join $out vco_delay_cell.gds]] \
        [regexp {vco_delay_cell: \S+ \S+ \S+ \S+ um} [read_file [file join $out run vco_delay_cell run.log]]]
} -result {0 1 1}

test layout-sizes-file {a missing sizes file stops the script and says to run alsize size} -body {
    set copy [copy_root no_sizes]
    file delete [file join $copy build sizes.tcl]
    lassign [alsize_in $copy layout -cell vco_delay_cell] code
    list $code [string match "*sizes.tcl not found: run alsize size first*" [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-cell {a sizes file without the cell stops the script} -body {
    set copy [copy_root no_cell]
    write_file [file join $copy build sizes.tcl] "set sizes(vco_control) {}\n"
    lassign [alsize_in $copy layout -cell vco_delay_cell] code
    list $code [string match "*has no sizes(vco_delay_cell)*" [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-1 {a device without a size stops the script} -body {
    set copy [copy_root missing_size]
    drop_size $copy xc2
    lassign [alsize_in $copy layout -cell vco_delay_cell] code
    list $code [string match "*no size for xc2*" [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-2 {input devices of unequal width stop the script} -body {
    # One step wider than the built xm1, whatever width the sizer gave it
    set handle [open [file join $root build sizes.tcl] r]
    set text [read $handle]
    close $handle
    regexp {xm1 \{w ([0-9.]+) l} $text -> built
    lassign [build_with pair_width [list xm2 [list w [expr {$built + 0.5}] l 1 nf 2]]] code copy
    list $code [string match "*xm1 and xm2 share a diffusion and need the same w*" [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-3 {an odd finger count in an interdigitated pair stops the script} -body {
    lassign [build_with odd_fingers {xb1 {w 6 l 1 nf 3} xb2 {w 6 l 1 nf 3}}] code copy
    list $code [string match "*xb1 needs an even nf*" [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-4 {a diode load of two fingers stops the script} -body {
    lassign [build_with diode_fingers {xd1 {w 2 l 1 nf 2}}] code copy
    list $code [string match "*xd1 is drawn as one finger*" [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-5 {vbp loads of more than two fingers each stop the script} -body {
    lassign [build_with load_fingers {xb1 {w 4 l 1 nf 4} xb2 {w 4 l 1 nf 4}}] code copy
    list $code [string match "*xb1 and xb2 are drawn as two fingers each*nf = 4 does not fit*" \
        [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-6 {load fingers narrower than the kit's least pfet stop the script} -body {
    lassign [build_with thin_loads {xb1 {w 0.7 l 1 nf 2} xb2 {w 0.7 l 1 nf 2}}] code copy
    list $code [string match "*xb1 has fingers of 0.35 um, narrower than the kit's least pfet of 0.42 um*" \
        [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-7 {vbp loads too short for the outp landing between their vdd strips stop the script} -body {
    lassign [build_with short_loads {xb1 {w 2 l 0.5 nf 2} xb2 {w 2 l 0.5 nf 2}}] code copy
    list $code [string match "*xb1 has l = 0.5 um, shorter than the 0.64 um that the outp landing*" \
        [run_log $copy vco_delay_cell]]
} -result {1 1}

test layout-sizes-8 {input fingers too narrow for the buses of their row stop the script} -body {
    lassign [build_with thin_pair {xm1 {w 2.5 l 1 nf 2} xm2 {w 2.5 l 1 nf 2}}] code copy
    list $code [string match "*xm1 has fingers of 1.25 um, narrower than the 1.44 um that its row's buses need*" \
        [run_log $copy vco_delay_cell]]
} -result {1 1}

# Both loads that alsize size may pick, with the weak diode, draw; the
# narrower fingers make a lower cell of the same width
test layout-loads-1 {0.42/4 diodes with vbp loads of 2/1 or of 1/1, two fingers each, draw} -body {
    set diodes {xd1 {w 0.42 l 4 nf 1} xd2 {w 0.42 l 4 nf 1}}
    lassign [build_with loads_2 [concat $diodes {xb1 {w 2 l 1 nf 2} xb2 {w 2 l 1 nf 2}}]] wide_code wide
    lassign [build_with loads_1 [concat $diodes {xb1 {w 1 l 1 nf 2} xb2 {w 1 l 1 nf 2}}]] narrow_code narrow
    list $wide_code $narrow_code [expr {[cell_height $narrow] < [cell_height $wide]}]
} -result {0 0 1}

test layout-loads-2 {the input pair and the tails draw across the widths that the tail current may give them} -body {
    set loads {xd1 {w 0.42 l 4 nf 1} xd2 {w 0.42 l 4 nf 1} xb1 {w 1 l 1 nf 2} xb2 {w 1 l 1 nf 2}}
    set codes {}
    foreach {name pair tails} {least 4 3 most 6 5} {
        lassign [build_with range_$name [concat $loads \
            [list xm1 "w $pair l 1 nf 2" xm2 "w $pair l 1 nf 2" xt1 "w $tails l 2 nf 2" xt2 "w $tails l 2 nf 2"]]] code
        lappend codes $code
    }
    set codes
} -result {0 0}

# The rows are spaced for the wider device of each pair, whichever it is
test layout-rows-1 {a wider xc1 or a wider xc2 raises the cell by the same amount} -body {
    lassign [build_with wide_xc1 {xc1 {w 5 l 3 nf 1}}] first_code first
    lassign [build_with wide_xc2 {xc2 {w 5 l 3 nf 1}}] second_code second
    list $first_code $second_code [expr {[cell_height $first] > [base_height]}] \
        [expr {abs([cell_height $first] - [cell_height $second]) < 0.001}]
} -result {0 0 1 1}

test layout-rows-2 {a wider xd1 or a wider xd2 raises the cell by the same amount} -body {
    lassign [build_with wide_xd1 {xd1 {w 3 l 1 nf 1}}] first_code first
    lassign [build_with wide_xd2 {xd2 {w 3 l 1 nf 1}}] second_code second
    list $first_code $second_code [expr {[cell_height $first] > [base_height]}] \
        [expr {abs([cell_height $first] - [cell_height $second]) < 0.001}]
} -result {0 0 1 1}

# REPLICA BIAS
# Its replica half-cell copies the delay cell, and xpre is one finger of xrl
test layout-replica-1 {the replica bias draws with either load of the delay cell and its preset} -body {
    set codes {}
    foreach {name load preset} {loads_2 {w 2 l 1 nf 2} {w 1 l 1 nf 1} loads_1 {w 1 l 1 nf 2} {w 0.5 l 1 nf 1}} {
        lassign [build_with replica_$name [list xrd {w 0.42 l 4 nf 1} xrl $load xpre $preset] \
            vco_replica_bias] code
        lappend codes $code
    }
    set codes
} -result {0 0}

test layout-replica-2 {a preset of another finger width than xrl stops the script} -body {
    lassign [build_with replica_preset {xrl {w 2 l 1 nf 2} xpre {w 2 l 1 nf 1}} vco_replica_bias] code copy
    list $code [string match "*xpre needs the finger width of xrl, 1.0 um*" [run_log $copy vco_replica_bias]]
} -result {1 1}

test layout-replica-3 {lower pfets narrower than the kit's least pfet stop the script} -body {
    lassign [build_with replica_thin {xrl {w 0.7 l 1 nf 2} xpre {w 0.35 l 1 nf 1}} vco_replica_bias] code copy
    list $code [string match "*xrl has fingers of 0.35 um, narrower than the kit's least pfet of 0.42 um*" \
        [run_log $copy vco_replica_bias]]
} -result {1 1}

# BUFFER
# A copy of the project whose cells/vco_buffer.spice is the given case, or absent
proc copy_buffer {name case} {
    global cases
    set copy [copy_root $name]
    file mkdir [file join $copy cells]
    if {$case ne ""} {
        file copy [file join $cases $case] [file join $copy cells vco_buffer.spice]
    }
    return $copy
}

test layout-buffer-1 {the buffer's script writes its GDS with the sizes of its schematic} -body {
    set out [file join $scratch buffer_out]
    lassign [alsize layout -cell vco_buffer -out $out] code output
    list $code [file exists [file join $out vco_buffer.gds]] \
        [regexp {vco_buffer: \S+ \S+ \S+ \S+ um} [read_file [file join $out run vco_buffer run.log]]]
} -result {0 1 1}

test layout-buffer-missing {a missing schematic stops the buffer's script} -body {
    set copy [copy_buffer buffer_missing {}]
    lassign [alsize_in $copy layout -cell vco_buffer] code output
    list $code [string match "*layout failed: vco_buffer (exit 1,*" $output] \
        [string match "*cells/vco_buffer.spice not found*" [run_log $copy vco_buffer]]
} -result {1 1 1}

test layout-buffer-no-cell {a schematic without the subcircuit stops the buffer's script} -body {
    set copy [copy_buffer buffer_no_cell layout_buffer_no_cell.spice]
    lassign [alsize_in $copy layout -cell vco_buffer] code output
    list $code [string match "*layout failed: vco_buffer (exit 1,*" $output] \
        [string match "*has no subcircuit vco_buffer*" [run_log $copy vco_buffer]]
} -result {1 1 1}

test layout-buffer-garbled {a device line that does not read stops the buffer's script} -body {
    set copy [copy_buffer buffer_garbled layout_buffer_garbled.spice]
    lassign [alsize_in $copy layout -cell vco_buffer] code output
    list $code [string match "*layout failed: vco_buffer (exit 1,*" $output] \
        [string match "*vco_buffer.spice:23: xm2 has the parameter nf=one*" [run_log $copy vco_buffer]]
} -result {1 1 1}

test layout-buffer-pair {input devices of unequal width stop the buffer's script} -body {
    set copy [copy_buffer buffer_pair layout_buffer_pair.spice]
    lassign [alsize_in $copy layout -cell vco_buffer] code output
    list $code [string match "*layout failed: vco_buffer (exit 1,*" $output] \
        [string match "*xm1 and xm2 are a matched pair and need the same w*" [run_log $copy vco_buffer]]
} -result {1 1 1}

test layout-buffer-mirror {mirror devices of unequal length stop the buffer's script} -body {
    set copy [copy_buffer buffer_mirror layout_buffer_mirror.spice]
    lassign [alsize_in $copy layout -cell vco_buffer] code output
    list $code [string match "*xn1 and xn2 are a matched pair and need the same l*" [run_log $copy vco_buffer]]
} -result {1 1}

test layout-buffer-load-fingers {loads of an odd finger count stop the buffer's script} -body {
    set copy [copy_buffer buffer_load_fingers layout_buffer_load_fingers.spice]
    lassign [alsize_in $copy layout -cell vco_buffer] code output
    list $code [string match "*xl1 needs an even nf, half of it in each load row*" [run_log $copy vco_buffer]]
} -result {1 1}

test layout-buffer-sources {an xbp wider than xsc stops the buffer's script} -body {
    set copy [copy_buffer buffer_sources layout_buffer_sources.spice]
    lassign [alsize_in $copy layout -cell vco_buffer] code output
    list $code [string match "*xsc and xbp share their gate pads and need the same w*" [run_log $copy vco_buffer]]
} -result {1 1}

file delete -force $scratch
cleanupTests
