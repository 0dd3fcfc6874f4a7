# ------------------------------------------------------------------------------
# common.tcl: set-up shared by the test files
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] gopsat gopsat.tcl]

# scratch folders
# Each test file gets its own temporary folder, so files can run side by side
# and nothing lands in the work tree.
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopsat-test-[pid]]
file mkdir $tmp
configure -tmpdir $tmp

proc scratch {} {
    set folder [makeDirectory scratch[incr ::scratch_count]]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    return $folder
}

proc mags {folder} {
    lsort [lmap file [glob -nocomplain -directory $folder *.mag] {file tail $file}]
}
