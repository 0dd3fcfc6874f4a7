# ------------------------------------------------------------------------------
# setup.test: tool checks and the command line
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set setup  [file join $gopsat::root .ci setup]
set gopsat [file join $gopsat::root bin gopsat]

# reduced PATH
# A folder of links to the basic tools, plus any EDA tools asked for, stands in
# for a machine that lacks the others.
proc toolpath {tools} {
    set folder [scratch]
    foreach tool [concat {bash env make patch rsync tclsh mkdir id cat} $tools] {
        set path [auto_execok $tool]
        if {$path eq ""} {
            error "test set-up: $tool is not on PATH"
        }
        file link -symbolic [file join $folder $tool] [lindex $path 0]
    }
    return $folder
}

proc run_setup {path {pdk ""}} {
    if {$pdk eq ""} {
        set pdk $::env(PDK_ROOT)
    }
    set code [catch {exec env PATH=$path PDK_ROOT=$pdk HOME=[scratch] bash $::setup 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $code [string trim $output]
}

test setup-all {every tool present} -body {
    run_setup [toolpath {magic netgen ngspice klayout signoff}]
} -result {0 {}}

foreach tool {magic netgen ngspice klayout signoff} {
    set others [lsearch -all -inline -not -exact {magic netgen ngspice klayout signoff} $tool]
    test setup-no-$tool "missing $tool is named" -body {
        run_setup [toolpath $others]
    } -result [list 1 "setup: $tool is not on PATH; GOPSAT needs it"]
}

test setup-nokit {a PDK_ROOT without sky130A fails} -body {
    run_setup [toolpath {magic netgen ngspice klayout signoff}] /nonexistent/nokit
} -result {1 {setup: PDK_ROOT must point at a folder holding sky130A}}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc run_gopsat {args} {
    set code [catch {exec [info nameofexecutable] $::gopsat {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $code [lindex [split [string trim $output] \n] 0]
}

test cli-unknown {an unknown command prints the usage} -body {
    run_gopsat frobnicate
} -match glob -result {1 {usage: gopsat leaf*}}

test cli-out {--out needs a folder} -body {
    run_gopsat leaf --out
} -match glob -result {1 {usage: gopsat leaf*}}

test cli-unknown-cell {a cell with no row fails} -body {
    run_gopsat leaf --out [scratch] nocell
} -match glob -result {1 {gopsat: *no row for cell nocell}}

cleanupTests
file delete -force $tmp
