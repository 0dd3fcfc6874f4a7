# ------------------------------------------------------------------------------
# unitcap.test: unit capacitor parameter checks
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] leafdraw.tcl]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

test unitcap-1 {a side under the MIM minimum is refused} -constraints magic -body {
    lrange [leafdraw::draw unitcap {w 1.5 l 4.85}] 0 1
} -result {{leaf cell unitcap: parameter w = 1.5 um is outside the MIM range of 2.00 to 30.0 um} {}}

test unitcap-2 {a missing parameter is refused} -constraints magic -body {
    lrange [leafdraw::draw unitcap {w 4.85}] 0 1
} -result {{leaf cell unitcap: parameter l is missing} {}}

test unitcap-3 {a non-number is refused} -constraints magic -body {
    lrange [leafdraw::draw unitcap {w 4.85 l five}] 0 1
} -result {{leaf cell unitcap: parameter l = "five" is not a number} {}}

test unitcap-4 {the dummy checks its parameters too} -constraints magic -body {
    lrange [leafdraw::draw unitcap_dummy {w 4.85 l 31}] 0 1
} -result {{leaf cell unitcap_dummy: parameter l = 31 um is outside the MIM range of 2.00 to 30.0 um} {}}

test unitcap-5 {the committed unit is what the script draws} -constraints magic -body {
    lassign [leafdraw::draw unitcap [dict get [leafdraw::row unitcap] params]] message drawn text
    list $message $drawn [expr {$text eq [leafdraw::untimed [file join $leafdraw::root mag unitcap.mag]]}]
} -result {{} unitcap.mag 1}

test unitcap-6 {the committed dummy is what the script draws} -constraints magic -body {
    lassign [leafdraw::draw unitcap_dummy [dict get [leafdraw::row unitcap_dummy] params]] message drawn text
    list $message $drawn [expr {$text eq [leafdraw::untimed [file join $leafdraw::root mag unitcap_dummy.mag]]}]
} -result {{} unitcap_dummy.mag 1}

cleanupTests
