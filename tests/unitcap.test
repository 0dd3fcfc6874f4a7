# ------------------------------------------------------------------------------
# unitcap.test: unit capacitor parameter checks
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

test unitcap-1 {a side under the MIM minimum is refused} -body {
    draw_one unitcap {w 1.5 l 4.85}
} -result {{unitcap: parameter w = 1.5 um is outside the MIM range of 2.00 to 30.0 um} {}}

test unitcap-2 {a missing parameter is refused} -body {
    draw_one unitcap {w 4.85}
} -result {{unitcap: parameter l is missing (needs w, l)} {}}

test unitcap-3 {a non-number is refused} -body {
    draw_one unitcap {w 4.85 l five}
} -result {{unitcap: parameter l = "five" is not a positive length in um} {}}

test unitcap-4 {the dummy checks its parameters too} -body {
    draw_one unitcap_dummy {w 4.85 l 31}
} -result {{unitcap_dummy: parameter l = 31 um is outside the MIM range of 2.00 to 30.0 um} {}}

cleanupTests
file delete -force $tmp
