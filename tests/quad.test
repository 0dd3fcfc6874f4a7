# ------------------------------------------------------------------------------
# quad.test: input quad parameter checks and redraw
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

# draw in batch Magic, return {result files}
proc draw {cell params} {
    global root env
    set folder [makeDirectory $cell-[incr ::draws]]
    set deck [string map [list \
        @FOLDER@ [list $folder] \
        @SCRIPT@ [list [file join $root mag quad.tcl]] \
        @CELL@   [list $cell] \
        @PARAMS@ [list $params]] {
            cd @FOLDER@
            source @SCRIPT@
            if {[catch {leaf::quad @CELL@ @PARAMS@} message]} {
                puts "RESULT $message"
            } else {
                puts "RESULT ok"
            }
            quit -noprompt
        }]
    set script [makeFile $deck $cell-$::draws.tcl]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $script 2>@1} log

    set result "no RESULT line from Magic: $log"
    regexp -line {^RESULT (.*)$} $log -> result
    set files [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]
    return [list $result $files]
}

# .mag body without timestamp
proc body {path} {
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    return [lsearch -all -inline -not -glob $lines timestamp*]
}

# ------------------------------------------------------------------------------
# Refused parameters
# ------------------------------------------------------------------------------

test quad-1.1 {W under 0.42 um is refused} -constraints magic -body {
    draw quad {w 0.3 l 0.5}
} -match glob -result {{quad: parameter w = 0.3 um is under*} {}}

test quad-1.2 {L under 0.35 um is refused} -constraints magic -body {
    draw quad {w 4 l 0.3}
} -match glob -result {{quad: parameter l = 0.3 um is under*} {}}

test quad-1.3 {a device parameter is refused} -constraints magic -body {
    draw quad {device nokit_pfet w 4 l 0.5}
} -match glob -result {{quad: parameter device is unknown*} {}}

test quad-1.4 {missing W is refused} -constraints magic -body {
    draw quad {l 0.5}
} -match glob -result {{quad: parameter w is missing*} {}}

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

test quad-2.1 {the committed quad is what the script draws} -constraints magic -body {
    set chan [open [file join $root mag cells.tsv] r]
    set rows [lrange [split [string trim [read $chan]] \n] 1 end]
    close $chan

    set differ {}
    foreach row $rows {
        lassign [split $row \t] cell script proc params
        if {$script ne "quad.tcl"} {
            continue
        }
        lassign [draw $cell $params] result files
        set drawn [file join [temporaryDirectory] $cell-$::draws $cell.mag]
        if {$result ne "ok" || $files ne "$cell.mag"
                || [body $drawn] ne [body [file join $root mag $cell.mag]]} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

cleanupTests
