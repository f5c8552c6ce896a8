# KIT FACTS
# The kit's MOS generator puts the centre of a device on its origin. Its
# diffusion contacts sit 0.145 um from each gate, and its metal1 gate pads
# are 0.23 um high, centred pad_offset beyond the diffusion's edge.
#
# Its poly resistor generator draws segments 0.35 um wide at a pitch of 0.83 um,
# centred on the origin. Each end carries metal1 0.25 um wide over its contacts,
# from 0.055 um inside the body to 2.05 um beyond it.
namespace eval draw {
    variable contact_pitch 0.29
    variable pad_offset {nfet 0.275 pfet 0.32}
    variable pad_half 0.115
    variable bus_offset 0.3             ;# source and drain buses from a device's centre
    variable middle_offset 0.51         ;# least bus offset that clears via1 in the middle of the strips
    variable space 0.15                 ;# metal spacing used throughout
    variable segment_pitch 0.83
    variable ports {}                   ;# port numbers follow this order
}

proc port_order {names} {
    set draw::ports $names
}

# SIZES
# alsize size writes the sizes of every cell to build/sizes.tcl, or to the
# file that ALSIZE_SIZES names; the file is read in a safe interpreter.
proc sizes_file {} {
    global env
    if {[info exists env(ALSIZE_SIZES)] && $env(ALSIZE_SIZES) ne ""} {
        return $env(ALSIZE_SIZES)
    }
    return [file join $env(ALSIZE_ROOT) build sizes.tcl]
}

# The array ARRAY(CELL) of the sizes file
proc sizes_of {array cell} {
    set path [sizes_file]
    if {![file readable $path]} {
        error "sizes file $path not found: run alsize size first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} message]} {
            error "sizes file $path does not read: $message"
        }
        if {![$interp eval [list info exists ${array}($cell)]]} {
            error "sizes file $path has no ${array}($cell)"
        }
        set value [$interp eval [list set ${array}($cell)]]
    } finally {
        interp delete $interp
    }
    return $value
}

# Sizes of the devices of a hand-written cell, cells/CELL.spice, as a dict of
# device -> {w W l L nf NF}. Every instance in the subcircuit must be a kit
# device that gives exactly w, l and nf as plain numbers, or the cell is refused.
proc spice_sizes {cell} {
    set path [file join $::env(ALSIZE_ROOT) cells $cell.spice]
    if {![file readable $path]} {
        error "schematic $path not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set inside 0
    set found 0
    set sizes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "+"} {
            error "$path:$number: continuation lines are not read"
        }
        if {[string index $first 0] ne "x"} {
            continue
        }
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        if {$model eq ""} {
            error "$path:$number: $first is not a kit device"
        }
        set parameters [lrange $words [expr {[lsearch -exact $words $model] + 1}] end]
        set size {}
        foreach parameter $parameters {
            if {![regexp {^(w|l)=([0-9]*\.?[0-9]+)$|^(nf)=([1-9][0-9]*)$} $parameter -> key value nf_key nf_value]} {
                error "$path:$number: $first has the parameter $parameter, where only w and l in um and a whole nf are read"
            }
            if {$key eq ""} {
                lassign [list $nf_key $nf_value] key value
            }
            if {$value <= 0} {
                error "$path:$number: $first has the parameter $parameter, where a size must be positive"
            }
            if {[dict exists $size $key]} {
                error "$path:$number: $first gives $key twice"
            }
            dict set size $key $value
        }
        if {[dict size $size] != 3} {
            error "$path:$number: $first needs w, l and nf"
        }
        if {[dict exists $sizes $first]} {
            error "$path:$number: $first is given twice"
        }
        dict set sizes $first [dict create w [dict get $size w] l [dict get $size l] nf [dict get $size nf]]
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    if {$inside} {
        error "$path: the subcircuit $cell has no .ends"
    }
    if {[dict size $sizes] == 0} {
        error "$path: the subcircuit $cell has no devices"
    }
    return $sizes
}

# SHAPES
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Contacts and vias centred on x y, with the enclosures of the kit's routines
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    switch -- $kind {
        mcon {sky130::mcon_draw}
        via1 {sky130::via1_draw}
        via2 {sky130::via2_draw}
    }
}

proc via_stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# Metal2 bus at y reaching every x in ends and taps, with via1 down to each tap
proc bus {y ends taps} {
    set low [tcl::mathfunc::min {*}$ends {*}$taps]
    set high [tcl::mathfunc::max {*}$ends {*}$taps]
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.19}] [expr {$high + 0.2}] [expr {$y + 0.19}]
    foreach x $taps {
        via via1 $x $y
    }
}

proc pin {name layer x1 y1 x2 y2 {use signal}} {
    set number [expr {[lsearch -exact $draw::ports $name] + 1}]
    if {$number == 0} {
        error "$name is not in the port order"
    }
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $number
    port use $use
}

# Pin or plain label on a square 0.3 um wide at a point {x y layer}
proc pin_at {name point {use signal}} {
    lassign $point x y layer
    if {[lsearch -exact $draw::ports $name] >= 0} {
        pin $name $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $use
    } else {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $name FreeSans 0.3um 0 0 0 c $layer
    }
}

# Contacts and vias at x y from one layer up or down to another
proc drop {x y from to} {
    set layers {locali metal1 metal2 metal3}
    set low [lsearch -exact $layers $from]
    set high [lsearch -exact $layers $to]
    if {$low < 0 || $high < 0} {
        error "no via between $from and $to"
    }
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    for {set level $low} {$level < $high} {incr level} {
        via [lindex {mcon via1 via2} $level] $x $y
    }
}

# Wire on a layer from point a across to the x of point b, then up or down to
# b, with vias at both ends from each point's own layer
proc strap {layer a b} {
    lassign $a x1 y1 from
    lassign $b x2 y2 to
    set half [dict get {metal1 0.15 metal2 0.15 metal3 0.2} $layer]
    drop $x1 $y1 $from $layer
    drop $x2 $y2 $to $layer
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    rect $layer [expr {$x2 - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
}

# Diffusion, contacts and metal1 of a tap whose diffusion spans x1 y1 x2 y2.
# It needs 0.34 um of height and 0.97 um of length for its contacts.
proc tap {kind x1 y1 x2 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    rect [dict get {p psd n nsd} $kind] $x1 $y1 $x2 $y2
    rect [dict get {p psc n nsc} $kind] [expr {$x1 + 0.15}] [expr {$middle - 0.085}] \
        [expr {$x2 - 0.15}] [expr {$middle + 0.085}]
    rect locali $x1 [expr {$middle - 0.125}] $x2 [expr {$middle + 0.125}]
    rect mcon [expr {$x1 + 0.4}] [expr {$middle - 0.085}] [expr {$x2 - 0.4}] [expr {$middle + 0.085}]
    rect metal1 [expr {$x1 + 0.34}] [expr {$middle - 0.115}] [expr {$x2 - 0.34}] [expr {$middle + 0.115}]
}

# Tap row between y1 and y2 across a cell centred on x = 0, 0.3 um in from its sides
proc tap_row {kind half y1 y2} {
    tap $kind [expr {0.3 - $half}] $y1 [expr {$half - 0.3}] $y2
}

# DEVICES
# A generated cell with its origin on x y, as instance name
proc place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select cell $name
    if {[box width] == 0 || [box height] == 0} {
        error "the generator drew nothing for $name"
    }
    select clear
}

# Every gate pad is widened by 0.05 um a side, so that an unused pad of a
# short gate keeps the metal1 minimum area
proc device {kind name x y width length fingers} {
    set pad_half $draw::pad_half
    place [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8_lvt \
        w $width l $length nf $fingers guard 0] $name $x $y
    foreach gate [gates $x $length $fingers] {
        foreach side {-1 1} {
            set pad [pad_y $kind $y $width $side]
            rect metal1 [expr {$gate - $length / 2.0 - 0.03}] [expr {$pad - $pad_half}] \
                [expr {$gate + $length / 2.0 + 0.03}] [expr {$pad + $pad_half}]
        }
    }
}

proc pitch {length} {
    return [expr {$length + $draw::contact_pitch}]
}

# Centres of the diffusion strips and of the gates of a device
proc strips {x length fingers} {
    set xs {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend xs [grid [expr {$x + ($i - $fingers / 2.0) * [pitch $length]}]]
    }
    return $xs
}

proc gates {x length fingers} {
    set xs {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend xs [grid [expr {$x + ($i - ($fingers - 1) / 2.0) * [pitch $length]}]]
    }
    return $xs
}

# Half the diffusion's width, and the reach of the gate pads from the centre
proc half_width {length fingers} {
    return [expr {$fingers * [pitch $length] / 2.0 + 0.145}]
}

proc reach {kind width} {
    return [expr {$width / 2.0 + [dict get $draw::pad_offset $kind] + $draw::pad_half}]
}

proc pad_y {kind y width side} {
    return [expr {$y + $side * ($width / 2.0 + [dict get $draw::pad_offset $kind])}]
}

# Metal1 from the gate pad at side of a device of one finger centred on x y
# to its contact strip at strip, which makes it a diode. The metal1 reaches
# 0.1 um into the diffusion, or on to the via1 landing in the middle of a
# narrow finger where it would stop short of it by less than a metal1 space.
proc tie_gate {kind x y width side strip} {
    set depth [expr {$width / 2.0 - 0.1}]
    if {$depth < 0.13 + $draw::space} {
        set depth 0.13
    }
    set inner [expr {$y + $side * $depth}]
    set outer [expr {[pad_y $kind $y $width $side] + $side * $draw::pad_half}]
    set edge [expr {$strip + ($strip > $x ? 0.115 : -0.115)}]
    rect metal1 [expr {min($x, $edge)}] [expr {min($inner, $outer)}] [expr {max($x, $edge)}] [expr {max($inner, $outer)}]
}

# Metal1 from each gate pad at xs to the near edge of a bar
proc join_pads {xs length pad edge} {
    set pad_half $draw::pad_half
    set half [expr {$length / 2.0 - 0.02}]
    foreach x $xs {
        if {$edge > $pad} {
            rect metal1 [expr {$x - $half}] [expr {$pad - $pad_half}] [expr {$x + $half}] $edge
        } else {
            rect metal1 [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$pad + $pad_half}]
        }
    }
}

# Finger order A B B A, repeated, of two devices in one diffusion
proc abba {fingers} {
    set order {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend order [lindex {a b b a} [expr {$i % 4}]]
    }
    return $order
}

proc pick {items order side} {
    set picked {}
    foreach item $items which $order {
        if {$which eq $side} {
            lappend picked $item
        }
    }
    return $picked
}

# Strips of an A B B A row: those only A touches, those only B touches, shared ones
proc split_strips {xs} {
    set a {}
    set b {}
    set shared {}
    for {set i 0} {$i < [llength $xs]} {incr i} {
        if {$i % 2} {
            lappend shared [lindex $xs $i]
        } elseif {$i % 4 == 0} {
            lappend a [lindex $xs $i]
        } else {
            lappend b [lindex $xs $i]
        }
    }
    return [list $a $b $shared]
}

# JOINED DEVICES
# Points are {x y layer}, where a strap, a via or a pin can land.

# Reach of the gate bars from a device's centre
proc bar_reach {kind width} {
    return [expr {$width / 2.0 + [dict get $draw::pad_offset $kind] + 0.25}]
}

# Metal1 bars over the gate pads on both sides of a device, out to bar_reach.
# Both are drawn because a lone short gate's pad alone is below the metal1
# minimum area. Returns the point on the bar at side (1 above, -1 below)
# whose via1 clears the contact strips.
proc gate_bars {kind x y width length fingers side} {
    set xs [gates $x $length $fingers]
    set left [expr {[lindex $xs 0] - $length / 2.0 - 0.03}]
    set right [expr {[lindex $xs end] + $length / 2.0 + 0.03}]
    foreach way {-1 1} {
        set inner [expr {[pad_y $kind $y $width $way] - $way * $draw::pad_half}]
        set outer [expr {$y + $way * [bar_reach $kind $width]}]
        rect metal1 $left [expr {min($inner, $outer)}] $right [expr {max($inner, $outer)}]
    }
    return [list $x [expr {[pad_y $kind $y $width $side] + $side * 0.1}] metal1]
}

# Metal1 from x1 to x2 at the height of the gate bar at side of a device of
# width centred on y, to join that bar to the bar of a neighbour on one net
proc bar_bridge {kind x1 x2 y width side} {
    set inner [expr {[pad_y $kind $y $width $side] - $side * $draw::pad_half}]
    set outer [expr {$y + $side * [bar_reach $kind $width]}]
    rect metal1 $x1 [expr {min($inner, $outer)}] $x2 [expr {max($inner, $outer)}]
}

# Middle of the metal2 bus that bus draws over strips xs
proc bus_point {xs y} {
    return [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] $y metal2]
}

# Device of width per finger with its gates joined on both bars, its drains
# (odd strips from the left) on a metal2 bus offset from its centre towards
# the bar at side, and its sources (even strips) on a bus offset on the other
# half (bus_offset unless given). Returns a dict of the points gate, drain and
# source.
#
# Where the fingers are too narrow for via1 at the buses, and the buses lie at
# least middle_offset from the centre, each strip takes its via1 in its middle
# instead, with metal2 from there to its bus; the buses then pass over the
# gate pads, clear of the middle landings.
proc transistor {kind name x y width length fingers {side 1} {offset ""}} {
    if {$offset eq ""} {
        set offset $draw::bus_offset
    }
    set least [expr {2 * ($offset + 0.13 + $draw::space - [dict get $draw::pad_offset $kind] + $draw::pad_half)}]
    set middle [expr {$width < $least - 0.001}]
    if {$middle && $offset < $draw::middle_offset - 0.001} {
        error "$name has fingers of $width um, narrower than the $least um that its buses need"
    }
    device $kind $name $x $y $width $length $fingers

    set sources {}
    set drains {}
    set xs [strips $x $length $fingers]
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2} {
            lappend drains [lindex $xs $i]
        } else {
            lappend sources [lindex $xs $i]
        }
    }
    set drain_y [expr {$y + $side * $offset}]
    set source_y [expr {$y - $side * $offset}]
    if {$middle} {
        foreach xs [list $drains $sources] to [list $drain_y $source_y] {
            bus $to $xs {}
            foreach strip $xs {
                via via1 $strip $y
                rect metal2 [expr {$strip - 0.15}] [expr {min($y, $to)}] [expr {$strip + 0.15}] [expr {max($y, $to)}]
            }
        }
    } else {
        bus $drain_y {} $drains
        bus $source_y {} $sources
    }
    return [dict create gate [gate_bars $kind $x $y $width $length $fingers $side] \
        drain [bus_point $drains $drain_y] source [bus_point $sources $source_y]]
}

# Device of one finger, too narrow for the buses of transistor. A via1 on a
# contact strip at the device's centre clears the gate pads down to 0.42 um, so
# its source (left strip) and drain (right strip) are points there on metal1.
# Returns the same dict as transistor.
proc narrow_transistor {kind name x y width length {side 1}} {
    device $kind $name $x $y $width $length 1
    lassign [strips $x $length 1] source drain
    return [dict create gate [gate_bars $kind $x $y $width $length 1 $side] \
        drain [list $drain $y metal1] source [list $source $y metal1]]
}

# MOS capacitor with its gates on both bars and every strip on one metal2 bus
# through its centre. A pfet gets its own n-well with a tap beyond the bar on
# the far side, joined to that bus, so that source, drain and well can sit on
# a signal net. An nfet's body is the substrate, so its plate belongs on vss.
# Returns a dict of the points gate (on the bar at side) and plate.
proc mos_cap {kind name x y width length fingers {side 1}} {
    device $kind $name $x $y $width $length $fingers
    set xs [strips $x $length $fingers]
    bus $y {} $xs
    set plate [bus_point $xs $y]

    # Well tap, joined to the bus on metal2 at the centre
    if {$kind eq "pfet"} {
        set half [expr {max([half_width $length $fingers], 0.5)}]
        set near [expr {$y - $side * ([bar_reach pfet $width] + 0.2)}]
        set far [expr {$near - $side * 0.36}]
        tap n [expr {$x - $half}] [expr {min($near, $far)}] [expr {$x + $half}] [expr {max($near, $far)}]
        strap metal2 [list $x [expr {($near + $far) / 2.0}] metal1] $plate
        set top [expr {$y + $side * ($width / 2.0 + 0.5)}]
        set bottom [expr {$far - $side * 0.18}]
        rect nwell [expr {$x - $half - 0.18}] [expr {min($top, $bottom)}] \
            [expr {$x + $half + 0.18}] [expr {max($top, $bottom)}]
    }
    return [dict create gate [gate_bars $kind $x $y $width $length $fingers $side] plate $plate]
}

# RESISTORS
# Poly resistor of kind high or xhigh (res_high_po_0p35, res_xhigh_po_0p35),
# centred on x y, its length split into equal segments side by side and joined
# in series on metal1, alternately at the top and the bottom. Returns the
# points of its nodes in series order: the first end at the bottom left, the
# joints, and the last end. The ends are pads 0.4 um wide.
#
# LVS merges the segments of an untapped string, so a schematic can give it as
# one device of the whole length, for example 210 um in 10 segments:
#   xr1 a b vss sky130_fd_pr__res_high_po_0p35 l=210
# Ten series devices of l=21 match as well. The third terminal is the body,
# the substrate under the string.
proc resistor {kind name x y length segments} {
    set piece [expr {double($length) / $segments}]
    if {abs($piece * 100 - round($piece * 100)) > 1e-6} {
        error "$name has segments of $piece um, off the 0.01 um grid"
    }
    place [magic::gencell_makecell sky130::sky130_fd_pr__res_${kind}_po_0p35 \
        w 0.35 l $piece nx $segments guard 0] $name $x $y

    set xs {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend xs [grid [expr {$x + ($i - ($segments - 1) / 2.0) * $draw::segment_pitch}]]
    }
    set near [expr {$piece / 2.0 - 0.055}]
    set far [expr {$piece / 2.0 + 2.05}]
    set nodes {}
    for {set i 0} {$i <= $segments} {incr i} {
        set side [expr {$i % 2 ? 1 : -1}]
        if {$i == 0} {
            set left [expr {[lindex $xs 0] - 0.2}]
            set right [expr {[lindex $xs 0] + 0.2}]
        } elseif {$i == $segments} {
            set left [expr {[lindex $xs end] - 0.2}]
            set right [expr {[lindex $xs end] + 0.2}]
        } else {
            set left [expr {[lindex $xs [expr {$i - 1}]] - 0.125}]
            set right [expr {[lindex $xs $i] + 0.125}]
        }
        rect metal1 $left [expr {$y + min($side * $near, $side * $far)}] \
            $right [expr {$y + max($side * $near, $side * $far)}]
        lappend nodes [list [expr {($left + $right) / 2.0}] [expr {$y + $side * ($near + $far) / 2.0}] metal1]
    }
    return $nodes
}

# Half the width and half the height of a string's poly, from its centre
proc resistor_half {length segments} {
    return [list [expr {($segments - 1) / 2.0 * $draw::segment_pitch + 0.175}] \
        [expr {double($length) / $segments / 2.0 + 2.08}]]
}

# Resistor string tapped at every joint, with one net name for each node in
# series order: a name in the port order becomes a pin there, any other a label.
# LVS keeps a tapped string as one device for each segment:
#   xd1 top t1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
proc divider {kind name x y length names} {
    set nodes [resistor $kind $name $x $y $length [expr {[llength $names] - 1}]]
    foreach net $names node $nodes {
        pin_at $net $node
    }
    return $nodes
}

# CELL
# Prints the cell's bounding box in um and writes CELL.gds into ALSIZE_LAYOUT_OUT
proc write_cell {cell} {
    select top cell
    puts "$cell: [lmap value [box values] {format %.3f [magic::i2u $value]}] um"
    set out $::env(ALSIZE_LAYOUT_OUT)
    file mkdir $out
    gds write [file join $out $cell.gds]
}

# Runs the script's draw proc and leaves Magic, with exit code 1 and the trace on an error
proc run_cell {cell} {
    if {[catch draw message]} {
        puts stderr "$cell: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
