# ------------------------------------------------------------------------------
# leafcells.test: committed leaf cells against their scripts
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set table [file join $gopsat::root mag cells.tsv]

test leaf-redraw {every committed leaf cell is what its script draws} -body {
    set folder [scratch]
    set rows [gopsat::leaf::read_table $table]
    gopsat::leaf::draw $table $folder
    set differ {}
    dict for {cell row} $rows {
        set committed [file join $gopsat::root mag $cell.mag]
        if {![file exists $committed] || ![gopsat::leaf::same $committed [file join $folder $cell.mag]]} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

test leaf-listed {every cell of the configuration has a row} -body {
    set text [gopsat::ngspice::read_file [file join $gopsat::root signoff int1.toml]]
    regexp {\ncells\s*=\s*\[([^\]]*)\]} $text -> list
    set missing {}
    set rows [gopsat::leaf::read_table $table]
    foreach cell [regexp -all -inline {[A-Za-z0-9_]+} $list] {
        if {![dict exists $rows $cell]} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

cleanupTests
file delete -force $tmp
