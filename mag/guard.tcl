# ------------------------------------------------------------------------------
# guard.tcl: substrate guard-ring segment
# ------------------------------------------------------------------------------

namespace eval leaf {
    # Guard segment rules in um
    variable guard_rule [dict create \
        grid        0.005 \
        side_min    0.41  \
        side_max    5.00  \
        inset       0.12  ]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# The smallest side holds one licon of 0.17 um with the 0.12 um tap overlap of
# licon.7 on both sides.
proc leaf::guard_check {cell params} {
    variable guard_rule
    dict with guard_rule {}

    if {[catch {dict size $params}]} {
        error "leaf cell $cell: parameters \"$params\" are not name and value pairs"
    }
    foreach name [dict keys $params] {
        if {$name ne "w"} {
            error "leaf cell $cell: unknown parameter $name"
        }
    }

    if {![dict exists $params w]} {
        error "leaf cell $cell: parameter w is missing"
    }
    set value [dict get $params w]
    if {![string is double -strict $value]} {
        error "leaf cell $cell: parameter w = \"$value\" is not a number"
    }
    if {!($value >= $side_min && $value <= $side_max)} {
        error "leaf cell $cell: parameter w = $value um is outside the segment range of $side_min to $side_max um"
    }
    if {abs($value / $grid - round($value / $grid)) > 1e-6} {
        error "leaf cell $cell: parameter w = $value um is off the $grid um grid"
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc leaf::guard_box {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

# Tap, li and met1 fill the whole square, so segments join end to end and at
# corners. Contacts keep the inset from every edge, so cuts of neighbours stay
# apart.
proc leaf::guard {cell params} {
    variable guard_rule
    set inset [dict get $guard_rule inset]

    guard_check $cell $params
    set w [dict get $params w]

    if {$cell in [cellname list allcells]} {
        error "leaf cell $cell: a cell of that name is already in memory"
    }
    cellname create $cell
    load $cell

    # Tap strip
    guard_box 0 0 $w $w
    paint psd
    paint li
    paint m1

    # Contacts
    guard_box $inset $inset [expr {$w - $inset}] [expr {$w - $inset}]
    paint psc
    paint mcon

    # Port
    guard_box 0 0 $w $w
    label vss c m1
    port make 1

    property generator "gopsat leaf, mag/guard.tcl"
    save $cell
}
