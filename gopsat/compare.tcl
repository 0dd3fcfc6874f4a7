# ------------------------------------------------------------------------------
# compare.tcl: predicted rows against signoff's measured values
# ------------------------------------------------------------------------------

package require csv

namespace eval gopsat::compare {
    variable predict [file join $gopsat::root design int1.predict.tsv]

    # A measured value may lie this far either side of the prediction, as
    # in the prediction check where a kit device sets the value. Gains in
    # dB are compared as voltage ratios.
    variable tolerance 0.3
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# {row corner} -> {value unit} of the rows of the predictions file
proc gopsat::compare::read_predicted {path} {
    set rows [dict create]
    foreach row [gopsat::ngspice::read_rows $path {kind name corner figure value unit} "predictions file"] {
        lassign $row number fields
        lassign $fields kind name corner figure value unit
        if {$kind ne "row"} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path:$number: $name at $corner is '$value', not a number"
        }
        dict set rows [list $name $corner] [list $value $unit]
    }
    return $rows
}

# {row corner} -> {value unit netlist line} of signoff's spec/values.csv.
# A row measured twice at one corner is an error, because a comparison
# would pick one.
proc gopsat::compare::read_values {path} {
    if {![file readable $path]} {
        error "$path: no values file"
    }
    set lines [split [string trim [gopsat::ngspice::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: expected the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: expected five fields, found [llength $fields]"
        }
        lassign $fields row corner value unit netlist
        if {![gopsat::ngspice::number $value]} {
            error "$path:$number: $row at $corner is '$value', not a number"
        }
        if {[dict exists $values [list $row $corner]]} {
            error "$path:$number: $row is measured twice at $corner"
        }
        dict set values [list $row $corner] [list $value $unit $netlist $number]
    }
    return $values
}

# {row corner} -> value
proc gopsat::compare::read_measured {path} {
    dict map {key fields} [read_values $path] {lindex $fields 0}
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# measured over predicted, as a voltage ratio for a figure in dB
proc gopsat::compare::ratio {predicted measured unit} {
    if {$unit eq "dB"} {
        return [expr {pow(10, ($measured - $predicted) / 20.0)}]
    }
    if {$predicted == 0} {
        error "a prediction of 0 $unit has no ratio"
    }
    expr {double($measured) / $predicted}
}

proc gopsat::compare::within {ratio} {
    variable tolerance
    expr {$ratio <= 1 + $tolerance && $ratio >= 1 / (1 + $tolerance)}
}

# One line per predicted row and corner: row, corner, predicted, measured,
# unit, ratio and verdict. A row that was not measured says so.
proc gopsat::compare::judge {predicted measured} {
    set lines {}
    foreach key [lsort [dict keys $predicted]] {
        lassign $key row corner
        lassign [dict get $predicted $key] value unit
        if {![dict exists $measured $key]} {
            lappend lines [list $row $corner $value - $unit - "not measured"]
            continue
        }
        set found [dict get $measured $key]
        set ratio [ratio $value $found $unit]
        lappend lines [list $row $corner $value $found $unit $ratio \
            [expr {[within $ratio] ? "within" : "MISS"}]]
    }
    return $lines
}

proc gopsat::compare::run {args} {
    variable predict
    set options [dict merge [dict create -predict $predict -values ""] $args]
    if {[dict get $options -values] eq ""} {
        error "compare: no values file given"
    }
    judge [read_predicted [dict get $options -predict]] [read_measured [dict get $options -values]]
}
