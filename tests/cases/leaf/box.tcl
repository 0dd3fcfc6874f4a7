# ------------------------------------------------------------------------------
# box.tcl: metal boxes for the leaf-runner tests
# ------------------------------------------------------------------------------

namespace eval leaf {}

proc leaf::metalbox {cell params} {
    if {![dict exists $params side]} {
        error "$cell: parameter side is missing"
    }
    set side [dict get $params side]
    if {![string is double -strict $side] || $side <= 0} {
        error "$cell: side must be a positive length in um, not '$side'"
    }
    load $cell -silent
    box 0um 0um ${side}um ${side}um
    paint metal1
    label a c metal1
    property generator "gopsat leaf, tests/cases/leaf/box.tcl"
    save $cell
}

# draws a second cell, which the runner must refuse
proc leaf::stray {cell params} {
    leaf::metalbox $cell $params
    leaf::metalbox ${cell}_extra $params
}
