# ------------------------------------------------------------------------------
# ngspice.tcl: batch ngspice runs and their outputs
# ------------------------------------------------------------------------------

namespace eval gopsat::ngspice {
    variable timeout 1200
    variable marker  "GOPSAT DONE"

    # ngspice reports many faults as warnings and still exits 0, so these lines
    # void a run as well as a non-zero exit.
    variable faults {
        {(?i)\merror\M}
        {(?i)could not find}
        {(?i)not available or has zero length}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)no such (vector|device|parameter)}
        {(?i)unknown (model|subckt|parameter)}
        {(?i)simulation\(s\) aborted}
        {(?i)\mfatal\M}
    }
}

# kit library
proc gopsat::ngspice::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the sky130A models cannot be found"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no model library at $path"
    }
    return $path
}

# run one deck
# The deck goes into its own folder with a .spiceinit that holds ngspice to one
# thread. The deck must echo the marker last, so a run cut short is caught.
proc gopsat::ngspice::run {folder name deck} {
    variable timeout
    variable marker
    variable faults

    file mkdir $folder
    set path [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    file delete -force $log
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    write_file $path $deck

    set here [pwd]
    cd $folder
    set failed [catch {
        exec timeout --kill-after=10 $timeout ngspice -b -o $name.log $name.sp < /dev/null 2>@1
    } result options]
    cd $here

    # timeout exits 124 when it stopped the run, 137 when it had to kill it
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
            error "ngspice deck $path in $folder timed out after $timeout s"
        }
    }

    set text ""
    if {[file readable $log]} {
        set text [read_file $log]
    }
    foreach line [split $text \n] {
        foreach pattern $faults {
            if {[regexp $pattern $line]} {
                error "ngspice deck $path failed in $folder: [string trim $line]"
            }
        }
    }
    if {$failed} {
        set first [lindex [split [string trim $result] \n] 0]
        error "ngspice deck $path failed in $folder: $first"
    }
    if {![regexp -line "^$marker\$" $text]} {
        error "ngspice deck $path in $folder stopped before its end (no '$marker' in $log)"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# wrdata table
# Written with wr_singlescale and wr_vecnames: one header line of names, then
# rows of numbers. Returns a dict of column name to list of values. A name
# written twice (wrdata all repeats the sweep variable) keeps its first
# column.
proc gopsat::ngspice::read_data {path {columns {}}} {
    if {![file readable $path]} {
        error "$path: no such ngspice output"
    }
    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] < 2} {
        error "$path: ngspice output has no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach column $columns {
        if {$column ni $names} {
            error "$path: ngspice output has no column $column"
        }
    }

    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path:$number: expected [llength $names] values, found [llength $values]"
        }
        set seen {}
        foreach name $names value $values {
            if {![number $value]} {
                error "$path:$number: $name is '$value', not a number"
            }
            if {$name ni $seen} {
                lappend seen $name
                dict lappend data $name [expr {double($value)}]
            }
        }
    }
    return $data
}

# printed values
# Lines of the form 'name = value'. A name printed twice or a value that is
# not a finite number is an error.
proc gopsat::ngspice::read_values {text source} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![number $value]} {
            error "$source: $name is '$value', not a number"
        }
        if {[dict exists $values $name]} {
            error "$source: $name is printed twice"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc gopsat::ngspice::number {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} value]} {
        return 0
    }
    return [expr {abs($value) < 1e300}]
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc gopsat::ngspice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Written beside the target and renamed, so a reader never sees half a file.
proc gopsat::ngspice::write_file {path text} {
    set partial $path.partial[pid]
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}

# Files (names and texts) into a folder, all or none. Every file is
# written under a temporary name before any is renamed.
proc gopsat::ngspice::write_files {folder files} {
    file mkdir $folder
    if {[catch {
        foreach {name text} $files {
            write_file [file join $folder $name.new] $text
        }
    } message]} {
        foreach {name text} $files {
            file delete -force [file join $folder $name.new]
        }
        error $message
    }
    set written {}
    foreach {name text} $files {
        file rename -force [file join $folder $name.new] [file join $folder $name]
        lappend written [file join $folder $name]
    }
    return $written
}

# Tab-separated table whose first line that is not blank or a comment is
# the header, as {line fields} pairs of the lines after it. what names the
# file in the error when it is missing.
proc gopsat::ngspice::read_rows {path header what} {
    if {![file readable $path]} {
        error "$path: no $what"
    }
    set rows {}
    set found 0
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {!$found} {
            if {[lrange $fields 0 [llength $header]-1] ne $header} {
                error "$path:$number: expected the header [join $header]"
            }
            set found 1
            continue
        }
        lappend rows [list $number $fields]
    }
    if {!$found} {
        error "$path: no header line"
    }
    return $rows
}
