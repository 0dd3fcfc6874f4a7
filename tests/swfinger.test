# ------------------------------------------------------------------------------
# swfinger.test: switch finger parameter checks and redraw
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
        @SCRIPT@ [list [file join $root mag swfinger.tcl]] \
        @CELL@   [list $cell] \
        @PARAMS@ [list $params]] {
            cd @FOLDER@
            source @SCRIPT@
            if {[catch {leaf::swfinger @CELL@ @PARAMS@} message]} {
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

test swfinger-1.1 {W under 0.42 um is refused} -constraints magic -body {
    draw swfinger_nlvt {device sky130_fd_pr__nfet_01v8_lvt w 0.3 l 0.35}
} -match glob -result {{swfinger_nlvt: parameter w = 0.3 um is under*} {}}

test swfinger-1.2 {lvt L under 0.35 um is refused} -constraints magic -body {
    draw swfinger_plvt {device sky130_fd_pr__pfet_01v8_lvt w 2 l 0.3}
} -match glob -result {{swfinger_plvt: parameter l = 0.3 um is under*} {}}

test swfinger-1.3 {native L above its model bins is refused} -constraints magic -body {
    draw swfinger_nvt {device sky130_fd_pr__nfet_03v3_nvt w 2 l 1}
} -match glob -result {{swfinger_nvt: parameter l = 1.0 um is outside the model bins*(0.5 to 0.908 um*} {}}

test swfinger-1.4 {native L below its model bins is refused} -constraints magic -body {
    draw swfinger_nvt {device sky130_fd_pr__nfet_03v3_nvt w 2 l 0.45}
} -match glob -result {{swfinger_nvt: parameter l = 0.45 um is outside the model bins*} {}}

test swfinger-1.5 {unknown device is refused} -constraints magic -body {
    draw swfinger_nlvt {device nokit_nfet w 2 l 0.35}
} -match glob -result {{swfinger_nlvt: parameter device = "nokit_nfet" is not one of*} {}}

test swfinger-1.6 {missing L is refused} -constraints magic -body {
    draw swfinger_nvt {device sky130_fd_pr__nfet_03v3_nvt w 2}
} -match glob -result {{swfinger_nvt: parameter l is missing*} {}}

test swfinger-1.7 {W off the 0.01 um grid is refused} -constraints magic -body {
    draw swfinger_nlvt {device sky130_fd_pr__nfet_01v8_lvt w 2.005 l 0.35}
} -match glob -result {{swfinger_nlvt: parameter w = 2.005 um is not a multiple*} {}}

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

test swfinger-2.1 {every committed finger is what the script draws} -constraints magic -body {
    set chan [open [file join $root mag cells.tsv] r]
    set rows [lrange [split [string trim [read $chan]] \n] 1 end]
    close $chan

    set differ {}
    foreach row $rows {
        lassign [split $row \t] cell script proc params
        if {$script ne "swfinger.tcl"} {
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
