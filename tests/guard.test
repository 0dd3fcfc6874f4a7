# ------------------------------------------------------------------------------
# guard.test: guard segment parameter checks
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] leafdraw.tcl]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

test guard-1 {a side too small for a contact is refused} -constraints magic -body {
    lrange [leafdraw::draw guard {w 0.4}] 0 1
} -result {{leaf cell guard: parameter w = 0.4 um is outside the segment range of 0.41 to 5.00 um} {}}

test guard-2 {a missing parameter is refused} -constraints magic -body {
    lrange [leafdraw::draw guard {}] 0 1
} -result {{leaf cell guard: parameter w is missing} {}}

test guard-3 {a non-number is refused} -constraints magic -body {
    lrange [leafdraw::draw guard {w 1um}] 0 1
} -result {{leaf cell guard: parameter w = "1um" is not a number} {}}

test guard-4 {an unknown parameter is refused} -constraints magic -body {
    lrange [leafdraw::draw guard {w 1.0 l 1.0}] 0 1
} -result {{leaf cell guard: unknown parameter l} {}}

test guard-5 {the committed segment is what the script draws} -constraints magic -body {
    lassign [leafdraw::draw guard [dict get [leafdraw::row guard] params]] message drawn text
    list $message $drawn [expr {$text eq [leafdraw::untimed [file join $leafdraw::root mag guard.mag]]}]
} -result {{} guard.mag 1}

cleanupTests
