# ------------------------------------------------------------------------------
# leafdraw.tcl: leaf-cell drawing in a scratch Magic run
# ------------------------------------------------------------------------------

namespace eval leafdraw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc leafdraw::row {cell} {
    variable root
    set path [file join $root mag cells.tsv]
    set channel [open $path]
    set rows [split [read $channel] \n]
    close $channel
    foreach row $rows {
        lassign [split $row \t] name script procedure params
        if {$name eq $cell} {
            return [dict create script $script procedure $procedure params $params]
        }
    }
    error "$path: no row for cell $cell"
}

proc leafdraw::untimed {path} {
    set channel [open $path]
    set text [regsub -all -line {^timestamp .*\n} [read $channel] ""]
    close $channel
    return $text
}

# Returns the error message, the .mag files left behind and the text of the
# first one without its timestamp.
proc leafdraw::draw {cell params} {
    variable root
    set row [row $cell]
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder

    try {
        set script [open [file join $folder draw.tcl] w]
        puts $script [list source [file join $root mag [dict get $row script]]]
        puts $script [format {if {[catch {%s} message]} {puts "LEAF ERROR: $message"}} \
            [list leaf::[dict get $row procedure] $cell $params]]
        puts $script "quit -noprompt"
        close $script

        set output [exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" draw.tcl} \
            sh $folder $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc 2>@1]

        set message ""
        regexp -line {^LEAF ERROR: (.*)$} $output -> message
        set drawn [lsort [glob -nocomplain -tails -directory $folder *.mag]]
        set text ""
        if {$drawn ne ""} {
            set text [untimed [file join $folder [lindex $drawn 0]]]
        }
    } finally {
        file delete -force $folder
    }
    return [list $message $drawn $text]
}
