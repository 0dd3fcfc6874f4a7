# ------------------------------------------------------------------------------
# guard.tcl: substrate guard-ring segment
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

# The smallest side holds one licon of 0.17 um with the 0.12 um tap overlap of
# licon.7 on both sides.
namespace eval leaf {
    # Guard segment rules in um
    variable guard_rule [dict create \
        grid        0.005 \
        side_min    0.41  \
        side_max    5.00  \
        inset       0.12  ]
}

# Tap, li and met1 fill the whole square, so segments join end to end and at
# corners. Contacts keep the inset from every edge, so cuts of neighbours stay
# apart.
proc leaf::guard {cell params} {
    variable guard_rule

    dict with guard_rule {}
    require $cell $params w
    set w [length $cell w [dict get $params w] $grid $side_min $side_max segment]
    new_cell $cell

    # Tap strip
    foreach layer {psd li m1} {
        paint_um $layer 0 0 $w $w
    }

    # Contacts
    foreach layer {psc mcon} {
        paint_um $layer $inset $inset [expr {$w - $inset}] [expr {$w - $inset}]
    }

    # Port
    port_um vss 1 m1 0 0 $w $w

    finish $cell guard.tcl
}
