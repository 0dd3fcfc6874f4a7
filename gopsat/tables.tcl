# ------------------------------------------------------------------------------
# tables.tcl: device tables per corner and their lookup
# ------------------------------------------------------------------------------

namespace eval gopsat::tables {
    variable header {device l_um quantity vgs vds vsb value unit}
    variable biases {vgs vds vsb}

    # Currents are interpolated in log, because below threshold they rise
    # exponentially with VGS and a straight line reads them high.
    variable currents {id_w id_w_body ioff ioff_body}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc gopsat::tables::path {corner {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $gopsat::root tables]
    }
    return [file join $folder $corner.tsv]
}

# A table is a dict: file, corner, and rows keyed by device, L and quantity,
# each a list of {vgs vds vsb value unit}.
proc gopsat::tables::read {corner {folder ""}} {
    variable header
    set file [path $corner $folder]
    if {![file readable $file]} {
        error "$file: no table for corner $corner (gopsat extract --corner $corner writes it)"
    }
    set lines [split [gopsat::ngspice::read_file $file] \n]

    set rows [dict create]
    set seen [dict create]
    set number 0
    set started 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {!$started} {
            if {$fields ne $header} {
                error "$file:$number: header must be [join $header {, }] (tab separated)"
            }
            set started 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$file:$number: expected [llength $header] tab-separated fields, found [llength $fields]"
        }
        lassign $fields device l quantity vgs vds vsb value unit
        foreach name {device quantity unit} {
            if {[set $name] eq ""} {
                error "$file:$number: $name is empty"
            }
        }
        foreach name {l_um vgs vds vsb} field [list $l $vgs $vds $vsb] {
            if {$field ne "-" && ![gopsat::ngspice::number $field]} {
                error "$file:$number: $name is '$field', neither a number nor -"
            }
        }
        if {![gopsat::ngspice::number $value]} {
            error "$file:$number: value is '$value', not a number"
        }
        set key [list $device [length $l] $quantity]
        set point [list [bias $vgs] [bias $vds] [bias $vsb]]
        if {[dict exists $seen [list $key $point]]} {
            error "$file:$number: $device $quantity at L = $l is listed twice at the same bias"
        }
        dict set seen [list $key $point] 1
        dict lappend rows $key [list {*}$point [expr {double($value)}] $unit]
    }
    if {!$started} {
        error "$file: no header line"
    }
    if {[dict size $rows] == 0} {
        error "$file: no data rows"
    }
    dict create file $file corner $corner rows $rows
}

proc gopsat::tables::length {value} {
    expr {$value eq "-" ? "-" : [format %.6g $value]}
}

proc gopsat::tables::bias {value} {
    expr {$value eq "-" ? "-" : double($value)}
}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

# value table device l quantity ?vgs V? ?vds V? ?vsb V?
# VDS and VSB must match a tabulated bias. VGS is interpolated between
# tabulated points, in log for the currents and linearly for the rest, and
# never extrapolated.
proc gopsat::tables::value {table device l quantity args} {
    variable biases
    variable currents
    set file [dict get $table file]
    if {[llength $args] % 2} {
        error "$file: biases must be given as name value pairs, got '$args'"
    }
    foreach {name level} $args {
        if {$name ni $biases} {
            error "$file: unknown bias $name (takes [join $biases {, }])"
        }
        if {![gopsat::ngspice::number $level]} {
            error "$file: bias $name = '$level' is not a number"
        }
    }

    set key [list $device [length $l] $quantity]
    if {![dict exists $table rows $key]} {
        error "$file: no $quantity for $device at L = $l"
    }
    set rows [dict get $table rows $key]

    # fixed biases
    foreach name {vds vsb} column {1 2} {
        set levels [lsort -unique [lmap row $rows {lindex $row $column}]]
        if {[dict exists $args $name]} {
            set level [dict get $args $name]
            set rows [lmap row $rows {
                set here [lindex $row $column]
                if {$here eq "-" || abs($here - $level) > 1e-6} continue
                set row
            }]
            if {![llength $rows]} {
                error "$file: $quantity of $device at L = $l is not tabulated at\
                    $name = $level V (only at [join $levels {, }])"
            }
        } elseif {[llength $levels] > 1} {
            error "$file: $quantity of $device at L = $l needs $name (one of [join $levels {, }])"
        }
    }

    # gate bias
    set points [lsort -real -index 0 [lmap row $rows {
        if {[lindex $row 0] eq "-"} continue
        set row
    }]]
    if {![llength $points]} {
        if {[dict exists $args vgs]} {
            error "$file: $quantity of $device at L = $l does not depend on vgs"
        }
        return [lindex $rows 0 3]
    }
    if {![dict exists $args vgs]} {
        if {[llength $points] == 1} {
            return [lindex $points 0 3]
        }
        error "$file: $quantity of $device at L = $l needs vgs"
    }
    set vgs [dict get $args vgs]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$vgs < $low - 1e-9 || $vgs > $high + 1e-9} {
        error "$file: vgs = $vgs V is outside the $quantity table of $device at\
            L = $l ($low to $high V)"
    }
    set previous [lindex $points 0]
    foreach point $points {
        set x [lindex $point 0]
        if {abs($x - $vgs) < 1e-9} {
            return [lindex $point 3]
        }
        if {$x > $vgs} {
            set x0 [lindex $previous 0]
            set y0 [lindex $previous 3]
            set y1 [lindex $point 3]
            set fraction [expr {($vgs - $x0) / ($x - $x0)}]
            if {$quantity ni $currents} {
                return [expr {$y0 + ($y1 - $y0) * $fraction}]
            }
            foreach level [list $x0 $x] current [list $y0 $y1] {
                if {$current <= 0} {
                    error "$file: $quantity of $device at L = $l is $current at vgs = $level V,\
                        so vgs = $vgs V cannot be interpolated in log"
                }
            }
            return [expr {$y0 * pow($y1 / $y0, $fraction)}]
        }
        set previous $point
    }
}

# unit of a quantity
proc gopsat::tables::unit {table device l quantity} {
    set key [list $device [length $l] $quantity]
    if {![dict exists $table rows $key]} {
        error "[dict get $table file]: no $quantity for $device at L = $l"
    }
    lindex [dict get $table rows $key] 0 4
}

# tabulated lengths of a quantity, in um
proc gopsat::tables::lengths {table device quantity} {
    set found {}
    foreach key [dict keys [dict get $table rows]] {
        lassign $key name l what
        if {$name eq $device && $what eq $quantity && $l ne "-"} {
            lappend found $l
        }
    }
    if {![llength $found]} {
        error "[dict get $table file]: no $quantity for $device at any L"
    }
    lsort -real $found
}

# tabulated levels of one bias (vgs, vds or vsb) of a quantity
proc gopsat::tables::levels {table device l quantity name} {
    variable biases
    set column [lsearch -exact $biases $name]
    if {$column < 0} {
        error "[dict get $table file]: unknown bias $name (takes [join $biases {, }])"
    }
    set key [list $device [length $l] $quantity]
    if {![dict exists $table rows $key]} {
        error "[dict get $table file]: no $quantity for $device at L = $l"
    }
    lsort -real -unique [lmap row [dict get $table rows $key] {
        if {[lindex $row $column] eq "-"} continue
        lindex $row $column
    }]
}
