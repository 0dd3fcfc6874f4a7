# ------------------------------------------------------------------------------
# guard.test: guard segment parameter checks
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

test guard-1 {a side too small for a contact is refused} -body {
    draw_one guard {w 0.4}
} -result {{guard: parameter w = 0.4 um is outside the segment range of 0.41 to 5.00 um} {}}

test guard-2 {a missing parameter is refused} -body {
    draw_one guard {}
} -result {{guard: parameter w is missing (needs w)} {}}

test guard-3 {a non-number is refused} -body {
    draw_one guard {w 1um}
} -result {{guard: parameter w = "1um" is not a positive length in um} {}}

test guard-4 {an unknown parameter is refused} -body {
    draw_one guard {w 1.0 l 1.0}
} -result {{guard: parameter l is unknown (takes w)} {}}

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

# This stands in for signoff's lvs, which refuses a cell whose schematic holds
# no device. The segment must extract to its one port and nothing else.
proc subckt {path} {
    set lines [lmap line [split [gopsat::ngspice::read_file $path] \n] {
        if {[regexp {^\s*(\*|$)} $line]} continue
        regsub {^\.ends\s.*$} [string trim $line] .ends
    }]
    return $lines
}

test guard-extract {the segment extracts to one port and no device} -body {
    set folder [scratch]
    set mag [file join $gopsat::root mag guard.mag]
    gopsat::magic::run $folder [string map [list @MAG@ $mag] {
        load @MAG@
        extract path .
        extract all
        ext2spice lvs
        ext2spice -o guard.spice
    }]
    list [subckt [file join $folder guard.spice]] [subckt [file join $gopsat::root netlist guard.spice]]
} -result {{{.subckt guard vss} .ends} {{.subckt guard vss} .ends}}

test guard-extract-label {a segment without its label has no port} -body {
    set folder [scratch]
    set mag [file join $gopsat::root mag guard.mag]
    gopsat::magic::run $folder [string map [list @MAG@ $mag] {
        load @MAG@
        select top cell
        erase labels
        extract path .
        extract all
        ext2spice lvs
        ext2spice -o guard.spice
    }]
    subckt [file join $folder guard.spice]
} -result {.end}

cleanupTests
file delete -force $tmp
