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

# Replaces or drops the size of one device of the delay cell in the copy's
# sizes file; an absent device is an error
proc edit_size {copy device replacement} {
    set path [file join $copy build sizes.tcl]
    set text [read_file $path]
    if {![regexp -indices {set sizes\(vco_delay_cell\) \{\n.*?\n\}} $text block]} {
        error "no delay cell sizes in $path"
    }
    lassign $block first last
    set part [string range $text $first $last]
    set count [regsub -line "^\\s*$device \\{\[^\}\]*\\}\\n" $part $replacement part]
    if {$count != 1} {
        error "no size line for $device in $path"
    }
    write_file $path [string replace $text $first $last $part]
}

proc set_size {copy device value} {
    edit_size $copy $device "    $device {$value}\n"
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

# Builds the delay cell in a fresh copy with the given sizes and returns {exit-code copy}
proc build_with {name sizes} {
    set copy [copy_root $name]
    foreach {device value} $sizes {
        set_size $copy $device $value
    }
    lassign [alsize_in $copy layout -cell vco_delay_cell] code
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
    lassign [build_with pair_width {xm2 {w 5 l 1 nf 2}}] code copy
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
        [string match "*vco_buffer.spice:20: xm2 has the parameter nf=one*" [run_log $copy vco_buffer]]
} -result {1 1 1}

test layout-buffer-pair {input devices of unequal width stop the buffer's script} -body {
    set copy [copy_buffer buffer_pair layout_buffer_pair.spice]
    lassign [alsize_in $copy layout -cell vco_buffer] code output
    list $code [string match "*layout failed: vco_buffer (exit 1,*" $output] \
        [string match "*xm1 and xm2 are a matched pair and need the same w*" [run_log $copy vco_buffer]]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
