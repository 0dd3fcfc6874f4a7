# ------------------------------------------------------------------------------
# quad.test: input quad parameter checks
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Refused parameters
# ------------------------------------------------------------------------------

test quad-1.1 {W under 0.42 um is refused} -body {
    draw_one quad {w 0.3 l 0.5}
} -match glob -result {{quad: parameter w = 0.3 um is under*} {}}

test quad-1.2 {L under 0.35 um is refused} -body {
    draw_one quad {w 4 l 0.3}
} -match glob -result {{quad: parameter l = 0.3 um is under*} {}}

test quad-1.3 {a device parameter is refused} -body {
    draw_one quad {device nokit_pfet w 4 l 0.5}
} -match glob -result {{quad: parameter device is unknown*} {}}

test quad-1.4 {missing W is refused} -body {
    draw_one quad {l 0.5}
} -match glob -result {{quad: parameter w is missing*} {}}

cleanupTests
file delete -force $tmp
