# ------------------------------------------------------------------------------
# calibration.tcl: bench figures against the sizing's predictions
# ------------------------------------------------------------------------------

package require csv

namespace eval gopsat::calibration {
    variable table   [file join $gopsat::root design int1.calibration.tsv]
    variable values  [file join $gopsat::root build signoff int1 spec values.csv]
    variable predict [file join $gopsat::root design int1.predict.tsv]
    variable limits  [file join $gopsat::root signoff int1.limits.toml]

    # Figures held in the table, each with the row that measures it in the
    # values file and predicts it in the predictions file
    variable entries {
        settle.ts_ns settle
    }

    variable header   {corner figure predicted measured unit netlist run}
    variable netlists {schematic layout}

    # A fresh figure, or the current prediction, may lie this far either
    # side of the table's.
    variable tolerance 0.05
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc gopsat::calibration::corners {limits} {
    lmap corner [gopsat::check::read_corners $limits] {dict get $corner name}
}

# {row corner} -> {value unit line} of the predicted rows that the table
# holds. A row must predict the figure that the table gives it.
proc gopsat::calibration::read_predictions {path} {
    variable entries
    set rows [dict create]
    foreach row [gopsat::ngspice::read_rows $path {kind name corner figure value unit} "predictions file"] {
        lassign $row number fields
        lassign $fields kind name corner figure value unit
        if {$kind ne "row" || $name ni [dict values $entries]} {
            continue
        }
        set wanted [lindex [dict keys $entries] [lsearch -exact [dict values $entries] $name]]
        if {$figure ne $wanted} {
            error "$path:$number: row $name predicts $figure, where the calibration takes $wanted"
        }
        if {![gopsat::ngspice::number $value]} {
            error "$path:$number: $name at $corner is '$value', not a number"
        }
        if {[dict exists $rows [list $name $corner]]} {
            error "$path:$number: $name is predicted twice at $corner"
        }
        dict set rows [list $name $corner] [list $value $unit $number]
    }
    return $rows
}

# The run as the table gives it, from a time in UTC or the whole phrase
proc gopsat::calibration::run_text {text} {
    if {[regexp {^\d{4}-\d\d-\d\d \d\d:\d\d$} $text]} {
        set text "sign-off run of $text UTC"
    }
    if {![regexp {^sign-off run of (\d{4}-\d\d-\d\d \d\d:\d\d) UTC$} $text -> time]
            || [catch {clock scan $time -format "%Y-%m-%d %H:%M" -gmt 1} seconds]
            || [clock format $seconds -format "%Y-%m-%d %H:%M" -gmt 1] ne $time} {
        error "run '$text' must read 'sign-off run of YYYY-MM-DD HH:MM UTC'"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# corner -> figure -> {predicted measured unit netlist run factor line}.
# Every figure in the table must have one entry at each corner of the
# limits file.
proc gopsat::calibration::read {path {limits ""}} {
    variable header
    variable netlists
    if {$limits eq ""} {
        set limits $gopsat::calibration::limits
    }
    set names [corners $limits]

    set table [dict create]
    set first [dict create]
    foreach row [gopsat::ngspice::read_rows $path $header "calibration table"] {
        lassign $row number fields
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: expected [llength $header] fields, found [llength $fields]"
        }
        lassign $fields corner figure predicted measured unit netlist run
        set where "$path:$number: $figure at $corner"
        if {$corner ni $names} {
            error "$path:$number: corner '$corner' is not a corner of $limits (has [join $names {, }])"
        }
        if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} $figure]} {
            error "$path:$number: figure '$figure' must read BENCH.NAME"
        }
        foreach {name value} [list predicted $predicted measured $measured] {
            if {![gopsat::ngspice::number $value]} {
                error "$where: $name is '$value', not a number"
            }
            if {!($value > 0)} {
                error "$where: $name is $value, not a positive number"
            }
        }
        if {$unit eq ""} {
            error "$where: no unit"
        }
        if {$netlist ni $netlists} {
            error "$where: netlist '$netlist' must be one of [join $netlists {, }]"
        }
        if {[catch {run_text $run} message]} {
            error "$where: $message"
        }
        if {[dict exists $table $corner $figure]} {
            error "$path:$number: $figure is given twice at $corner (first on line [dict get $table $corner $figure line])"
        }
        dict set table $corner $figure [dict create predicted [expr {double($predicted)}] \
            measured [expr {double($measured)}] unit $unit netlist $netlist run $run \
            factor [expr {double($measured) / $predicted}] line $number]
        if {![dict exists $first $figure]} {
            dict set first $figure $number
        }
    }

    if {![dict size $first]} {
        error "$path: no entries"
    }
    dict for {figure number} $first {
        foreach corner $names {
            if {![dict exists $table $corner $figure]} {
                error "$path:$number: $figure has no entry at $corner"
            }
        }
    }
    return $table
}

# Entries as {corner figure predicted measured unit netlist run}, every
# figure at every corner, and nothing else of the values file's rows
proc gopsat::calibration::collect {values_path predict_path names run} {
    variable entries
    set measured [gopsat::compare::read_values $values_path]
    set predicted [read_predictions $predict_path]

    set rows {}
    dict for {figure row} $entries {
        dict for {key value} $measured {
            lassign $key name where
            if {$name eq $row && $where ni $names} {
                error "$values_path:[lindex $value 3]: $row at '$where', which is not a corner of the limits file"
            }
        }
        foreach corner $names {
            if {![dict exists $measured [list $row $corner]]} {
                error "$values_path: no $row at $corner"
            }
            if {![dict exists $predicted [list $row $corner]]} {
                error "$predict_path: no $row at $corner"
            }
            lassign [dict get $measured [list $row $corner]] value unit netlist line
            lassign [dict get $predicted [list $row $corner]] prediction predicted_unit
            if {$unit ne $predicted_unit} {
                error "$values_path:$line: $row at $corner is in $unit, where $predict_path gives $predicted_unit"
            }
            lappend rows [list $corner $figure [gopsat::size::number $prediction] \
                [gopsat::size::number $value] $unit $netlist $run]
        }
    }
    return $rows
}

# Written beside the target and read back before it is renamed, so a
# failure leaves the old table and no table is written that the reader
# refuses.
proc gopsat::calibration::write {path text limits} {
    set partial $path.partial[pid]
    if {[catch {
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        unset channel
        if {[catch {read $partial $limits} message]} {
            error [string map [list $partial $path] $message]
        }
        file rename -force $partial $path
    } message options]} {
        if {[info exists channel]} {
            catch {close $channel}
        }
        if {[file isfile $partial]} {
            file delete $partial
        }
        return -options $options $message
    }
    return $path
}

proc gopsat::calibration::calibrate {args} {
    variable table
    variable values
    variable predict
    variable limits
    variable header
    set options [dict merge [dict create -values $values -predict $predict -run "" \
        -out $table -limits $limits] $args]
    set values_path [dict get $options -values]
    set predict_path [dict get $options -predict]

    # The values file's time stands for the run when none is given.
    set run [dict get $options -run]
    if {$run eq ""} {
        if {![file readable $values_path]} {
            error "$values_path: no values file"
        }
        set run [clock format [file mtime $values_path] -format "%Y-%m-%d %H:%M" -gmt 1]
    }
    set run [run_text $run]

    set limits_path [dict get $options -limits]
    set rows [collect $values_path $predict_path [corners $limits_path] $run]
    set text "# generated by gopsat calibrate from [gopsat::size::relative $values_path]\
        and [gopsat::size::relative $predict_path]\n"
    append text [join $header \t]\n
    foreach row $rows {
        append text [join $row \t]\n
    }
    set path [write [dict get $options -out] $text $limits_path]
    list $path [read $path $limits_path]
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

proc gopsat::calibration::within {ratio} {
    variable tolerance
    expr {abs($ratio - 1) <= $tolerance}
}

# One dict per entry and per fresh figure: figure, corner, unit, the
# table's and the fresh measured figure and their ratio, the table's and
# the current prediction and their ratio, and the faults found. A figure
# that is missing reads -.
proc gopsat::calibration::check {args} {
    variable table
    variable values
    variable predict
    variable limits
    variable entries
    set options [dict merge [dict create -table $table -values $values -predict $predict \
        -limits $limits] $args]
    set names [corners [dict get $options -limits]]
    set held [read [dict get $options -table] [dict get $options -limits]]
    set measured [gopsat::compare::read_values [dict get $options -values]]
    set predicted [read_predictions [dict get $options -predict]]

    # every corner of each figure, then what only one side holds
    set keys {}
    dict for {figure row} $entries {
        foreach corner $names {
            lappend keys [list $figure $corner]
        }
        foreach key [lsort [dict keys $measured]] {
            lassign $key name where
            if {$name eq $row && $where ni $names} {
                lappend keys [list $figure $where]
            }
        }
    }
    dict for {corner figures} $held {
        foreach figure [dict keys $figures] {
            if {[list $figure $corner] ni $keys} {
                lappend keys [list $figure $corner]
            }
        }
    }

    set lines {}
    foreach key $keys {
        lassign $key figure corner
        set line [dict create figure $figure corner $corner unit - held - fresh - ratio - \
            predicted - current - drift - faults {}]
        set row [expr {[dict exists $entries $figure] ? [dict get $entries $figure] : ""}]
        set entry [expr {[dict exists $held $corner $figure] ? [dict get $held $corner $figure] : ""}]
        if {$entry eq ""} {
            dict lappend line faults "NO ENTRY"
        } else {
            dict set line unit [dict get $entry unit]
            dict set line held [dict get $entry measured]
            dict set line predicted [dict get $entry predicted]
        }

        # fresh measured figure
        if {$row ne "" && [dict exists $measured [list $row $corner]]} {
            lassign [dict get $measured [list $row $corner]] value unit netlist
            dict set line fresh $value
            if {$entry ne ""} {
                dict set line ratio [expr {double($value) / [dict get $entry measured]}]
                if {![within [dict get $line ratio]]} {
                    dict lappend line faults MISS
                }
                if {$unit ne [dict get $entry unit]} {
                    dict lappend line faults "UNIT $unit"
                }
                if {$netlist ne [dict get $entry netlist]} {
                    dict lappend line faults "NETLIST $netlist"
                }
            }
        } elseif {$entry ne ""} {
            dict lappend line faults "NO FRESH FIGURE"
        }

        # current prediction
        if {$entry ne ""} {
            if {$row ne "" && [dict exists $predicted [list $row $corner]]} {
                lassign [dict get $predicted [list $row $corner]] value unit
                dict set line current $value
                dict set line drift [expr {double($value) / [dict get $entry predicted]}]
                if {![within [dict get $line drift]]} {
                    dict lappend line faults STALE
                }
                if {$unit ne [dict get $entry unit]} {
                    dict lappend line faults "PREDICTED UNIT $unit"
                }
            } else {
                dict lappend line faults "NO PREDICTION"
            }
        }
        lappend lines $line
    }
    return $lines
}
