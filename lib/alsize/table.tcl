package provide alsize::table 0.1
package require alsize::kit

namespace eval alsize::table {
    variable tolerance 1e-9 ;# grid match in um and V
}

# READ

# A table is a dict: path, meta (the "# key value" lines), columns, lengths
# (ascending), vgs (ascending, shared by every L) and rows, one dict of
# column lists per length in the order of lengths.
proc alsize::table::read {path} {
    if {![file readable $path]} {
        return -code error "table $path not found"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set meta [dict create]
    set columns {}
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq ""} {
            continue
        }
        if {[string index $text 0] eq "#"} {
            set text [string trim [string range $text 1 end]]
            if {[regexp {^(\S+)\s*(.*)$} $text -> key value]} {
                dict set meta $key $value
            }
            continue
        }
        if {[llength $columns] == 0} {
            set columns [header $path $number $text]
            continue
        }
        lappend points [row $path $number $text [llength $columns]] $number
    }
    if {[llength $columns] == 0} {
        return -code error "$path: no column names"
    }
    if {[llength $points] == 0} {
        return -code error "$path: no rows"
    }
    return [arrange $path $meta $columns $points]
}

proc alsize::table::header {path number text} {
    set columns [regexp -all -inline {\S+} $text]
    foreach name $columns {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            return -code error "$path:$number: '$name' is not a column name"
        }
    }
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        return -code error "$path:$number: a column name repeats"
    }
    foreach name {l vgs} {
        if {$name ni $columns} {
            return -code error "$path:$number: no column $name"
        }
    }
    return $columns
}

proc alsize::table::row {path number text count} {
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != $count} {
        return -code error "$path:$number: expected $count numbers, found [llength $fields]"
    }
    foreach field $fields {
        if {![string is double -strict $field] || [string match -nocase *n* $field]} {
            return -code error "$path:$number: '$field' is not a number"
        }
    }
    return $fields
}

# Rows are grouped by L and sorted, so the order of the file does not matter
proc alsize::table::arrange {path meta columns points} {
    variable tolerance
    set lcolumn [lsearch -exact $columns l]
    set xcolumn [lsearch -exact $columns vgs]

    set groups [dict create]
    foreach {fields number} $points {
        set length [lindex $fields $lcolumn]
        set key [format %.6f $length]
        dict lappend groups $key [list [lindex $fields $xcolumn] $number $fields]
    }

    set lengths {}
    set rows {}
    set grid {}
    foreach key [lsort -real [dict keys $groups]] {
        set sorted [lsort -real -index 0 [dict get $groups $key]]
        set xs [lmap point $sorted {lindex $point 0}]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            if {[lindex $xs $i] - [lindex $xs $i-1] <= $tolerance} {
                set number [lindex $sorted $i 1]
                return -code error "$path:$number: vgs [lindex $xs $i] repeats at L = [expr {double($key)}] um"
            }
        }
        if {[llength $xs] < 2} {
            return -code error "$path: L = [expr {double($key)}] um has fewer than two rows"
        }
        if {$grid eq ""} {
            set grid $xs
        } elseif {![same_grid $grid $xs]} {
            return -code error "$path: L = [expr {double($key)}] um has another vgs grid than L = [lindex $lengths 0] um"
        }

        set data [dict create]
        foreach name $columns index [lseq [llength $columns]] {
            dict set data $name [lmap point $sorted {lindex $point 2 $index}]
        }
        lappend lengths [expr {double($key)}]
        lappend rows $data
    }
    return [dict create path $path meta $meta columns $columns \
        lengths $lengths vgs $grid rows $rows]
}

proc alsize::table::same_grid {first second} {
    variable tolerance
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > $tolerance} {
            return 0
        }
    }
    return 1
}

proc alsize::table::lseq {count} {
    set indices {}
    for {set i 0} {$i < $count} {incr i} {
        lappend indices $i
    }
    return $indices
}

# LOOK-UP

# Value of COLUMN at (L, vgs), linear in vgs and in L between bounding rows
proc alsize::table::value {table column length vgs} {
    check_column $table $column
    alsize::kit::check_length $length
    alsize::kit::check_number vgs $vgs
    set xs [dict get $table vgs]
    lassign [bracket $xs $vgs "vgs = $vgs V" V [dict get $table path]] low high fraction

    set values {}
    foreach row [rows_at $table $length] {
        set ys [dict get $row $column]
        lappend values [expr {[lindex $ys $low] + $fraction * ([lindex $ys $high] - [lindex $ys $low])}]
    }
    return [blend $table $length $values]
}

# The lowest vgs at which COLUMN reaches TARGET at L
proc alsize::table::solve {table column length target} {
    check_column $table $column
    alsize::kit::check_length $length
    alsize::kit::check_number target $target

    set curves {}
    foreach row [rows_at $table $length] {
        lappend curves [dict get $row $column]
    }
    if {[llength $curves] == 1} {
        set ys [lindex $curves 0]
    } else {
        set ys [lmap a [lindex $curves 0] b [lindex $curves 1] {blend $table $length [list $a $b]}]
    }

    set xs [dict get $table vgs]
    if {[catch {crossing $xs $ys $target} x]} {
        return -code error "$column never reaches $target at L = $length um\
            between vgs [lindex $xs 0] and [lindex $xs end] V ([dict get $table path])"
    }
    return $x
}

# First x, in ascending order, where the piecewise-linear curve meets TARGET
proc alsize::table::crossing {xs ys target} {
    if {[llength $xs] != [llength $ys] || [llength $xs] == 0} {
        return -code error "crossing needs two lists of equal length"
    }
    set order [lsort -real -indices $xs]
    set previous ""
    foreach index $order {
        set x [lindex $xs $index]
        set y [expr {[lindex $ys $index] - $target}]
        if {$y == 0} {
            return $x
        }
        if {$previous ne "" && ($y > 0) != ([lindex $previous 1] > 0)} {
            lassign $previous x0 y0
            return [expr {$x0 + ($x - $x0) * double($y0) / ($y0 - $y)}]
        }
        set previous [list $x $y]
    }
    return -code error "no crossing of $target"
}

proc alsize::table::check_column {table column} {
    if {$column ni [dict get $table columns]} {
        return -code error "no column $column in [dict get $table path]"
    }
}

# Index of the grid point at or below X, the one above, and the fraction between them
proc alsize::table::bracket {grid x label unit path} {
    variable tolerance
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        return -code error "$label is outside the table's $first to $last $unit ($path)"
    }
    set low 0
    set high [expr {[llength $grid] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $grid $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set span [expr {[lindex $grid $high] - [lindex $grid $low]}]
    set fraction [expr {($x - [lindex $grid $low]) / double($span)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [list $low $high $fraction]
}

# The one row on L, or the two rows that bound it
proc alsize::table::rows_at {table length} {
    variable tolerance
    set lengths [dict get $table lengths]
    set rows [dict get $table rows]
    foreach candidate $lengths row $rows {
        if {abs($candidate - $length) <= $tolerance} {
            return [list $row]
        }
    }
    if {[llength $lengths] == 1} {
        return -code error "L = $length um is not the table's only L of [lindex $lengths 0] um ([dict get $table path])"
    }
    lassign [bracket $lengths $length "L = $length um" um [dict get $table path]] low high
    return [list [lindex $rows $low] [lindex $rows $high]]
}

# Linear blend in L of the values taken on the rows from rows_at
proc alsize::table::blend {table length values} {
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    set lengths [dict get $table lengths]
    lassign [bracket $lengths $length "L = $length um" um [dict get $table path]] low high fraction
    lassign $values a b
    return [expr {$a + $fraction * ($b - $a)}]
}
