# ------------------------------------------------------------------------------
# magic.tcl: Magic batch runs and leaf-cell drawing
# ------------------------------------------------------------------------------

namespace eval gopsat::magic {
    variable timeout 300
}

# kit rcfile
proc gopsat::magic::rcfile {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the sky130A Magic rcfile cannot be found"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        error "no Magic rcfile at $rc"
    }
    return $rc
}

# batch run
# The body runs inside a catch, so a Tcl error ends Magic with a marked line
# instead of leaving it at its prompt. Standard input is closed for the same reason.
proc gopsat::magic::run {folder body} {
    variable timeout
    set rc [rcfile]
    file mkdir $folder
    set script [file join $folder run.tcl]
    set log    [file join $folder magic.log]

    gopsat::ngspice::write_file $script [string map [list @BODY@ $body] {if {[catch {
@BODY@
} message]} {
    puts "GOPSAT ERROR: $message"
} else {
    puts "GOPSAT DONE"
}
quit -noprompt
}]

    set command [list timeout $timeout magic -dnull -noconsole -rcfile $rc run.tcl]
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command < /dev/null > magic.log 2>@1} result]
    cd $here

    set text ""
    if {[file readable $log]} {
        set text [gopsat::ngspice::read_file $log]
    }
    if {[regexp -line {^GOPSAT ERROR: (.*)$} $text -> message]} {
        error "Magic run in $folder failed: $message (log $log)"
    }
    if {![regexp -line {^GOPSAT DONE$} $text]} {
        set first [lindex [split [string trim $result] \n] 0]
        error "Magic run in $folder did not finish: $first (log $log)"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

namespace eval gopsat::leaf {}

# cell table
proc gopsat::leaf::read_table {path} {
    if {![file readable $path]} {
        error "$path: no such cell table"
    }
    set lines [split [gopsat::ngspice::read_file $path] \n]

    set header [lindex $lines 0]
    if {$header ne "cell\tscript\tproc\tparams"} {
        error "$path:1: header must be cell, script, proc, params (tab separated)"
    }

    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 4} {
            error "$path:$number: expected 4 tab-separated fields, found [llength $fields]"
        }
        lassign $fields cell script procname params
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            error "$path:$number: bad cell name '$cell'"
        }
        if {[dict exists $rows $cell]} {
            error "$path:$number: cell $cell is listed twice"
        }
        if {[catch {dict size $params}]} {
            error "$path:$number: params of $cell are not name-value pairs"
        }
        if {![regexp {^[A-Za-z0-9_]+\.tcl$} $script]} {
            error "$path:$number: bad script name '$script'"
        }
        dict set rows $cell [dict create script $script proc $procname params $params]
    }
    if {[dict size $rows] == 0} {
        error "$path: no cell is listed"
    }
    return $rows
}

# draw cells
# Cells are drawn in a staging folder and moved out only when every one of them
# came out, so a failed run leaves the output folder as it was. A redrawn cell
# that differs from the old one only in its timestamps is not rewritten.
proc gopsat::leaf::draw {table outdir {cells {}}} {
    set rows [read_table $table]
    set source [file dirname [file normalize $table]]
    return [draw_rows $rows $source $table $outdir $cells]
}

proc gopsat::leaf::draw_rows {rows source table outdir cells} {
    if {[llength $cells] == 0} {
        set cells [dict keys $rows]
    }

    set body ""
    foreach cell $cells {
        if {![dict exists $rows $cell]} {
            error "$table: no row for cell $cell"
        }
        set row [dict get $rows $cell]
        set script [file join $source [dict get $row script]]
        if {![file readable $script]} {
            error "$table: script $script of cell $cell is missing"
        }
        append body [list source $script] \n
        append body [list leaf::[dict get $row proc] $cell [dict get $row params]] \n
    }

    file mkdir $outdir
    set stage [file join $outdir .stage[pid]]
    file delete -force $stage
    try {
        gopsat::magic::run $stage $body
        foreach cell $cells {
            if {![file exists [file join $stage $cell.mag]]} {
                error "Magic drew no $cell.mag (log [file join $stage magic.log])"
            }
        }
        foreach file [glob -nocomplain -directory $stage *.mag] {
            set name [file rootname [file tail $file]]
            if {$name ni $cells} {
                error "Magic wrote $name.mag, which is no listed cell; flatten generated devices"
            }
        }
        set written {}
        foreach cell $cells {
            set new [file join $stage $cell.mag]
            set old [file join $outdir $cell.mag]
            if {[file exists $old] && [same $old $new]} {
                continue
            }
            file rename -force $new $old
            lappend written $cell
        }
    } finally {
        file delete -force $stage
    }
    return $written
}

# compare views
proc gopsat::leaf::same {first second} {
    return [expr {[body $first] eq [body $second]}]
}

proc gopsat::leaf::body {path} {
    set kept {}
    foreach line [split [gopsat::ngspice::read_file $path] \n] {
        if {[string match "timestamp *" $line]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}
