# ------------------------------------------------------------------------------
# unitcap.tcl: MIM unit capacitor and its dummy
# ------------------------------------------------------------------------------
# The unit is a 4.85 um square of 50.0 fF at tt (2.00 fF/um2 on sides grown by
# 0.15 um in the kit's model), so Cs of 0.30 to 0.60 pF takes 6 to 12 units and
# Ci = Cs/a1 for a1 of 0.25 to 0.5 takes 12 to 48. At this size the mismatch is
# 0.09 % per unit and the met3 bottom plate adds 1.2 fF (2.4 %) to substrate,
# while 120 units of 6.33 um by 6.69 um stay near 5100 um2.

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval leaf {
    # Unit capacitor rules in um
    variable unitcap_rule [dict create \
        grid        0.005 \
        surround    0.14  \
        margin      0.60  \
        tab         0.50  \
        tab_gap     0.16  \
        via         0.32  \
        via_inset   0.20  \
        via_m4      0.01  \
        top_m4      0.005 ]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# sides inside the generator's MIM range
proc leaf::unitcap_check {cell params} {
    variable unitcap_rule
    if {[info commands ::sky130::sky130_fd_pr__cap_mim_m3_1_defaults] eq ""} {
        error "$cell: the sky130 device generators are not loaded"
    }
    set kit  [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set grid [dict get $unitcap_rule grid]

    require $cell $params {w l}
    foreach key {w l} {
        length $cell $key [dict get $params $key] $grid \
            [dict get $kit ${key}min] [dict get $kit ${key}max] MIM
    }
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# The bottom plate stops half the 1.2 um plate spacing (capm.2b) short of every
# cell edge, so units of different nets abut without a gap. Magic's bounding box
# leaves out this margin, so arrays are placed at the pitch given here.
proc leaf::unitcap_outline {params} {
    variable unitcap_rule
    dict with unitcap_rule {}
    set width  [expr {[dict get $params w] + 2 * ($surround + $margin)}]
    set height [expr {[dict get $params l] + $tab + $surround + 2 * $margin}]
    return [list $width $height]
}

# The south side of the bottom plate carries a met3 tab, which holds the bot
# label of the unit and the via3 row that ties the plates of the dummy.
proc leaf::unitcap_body {params} {
    variable unitcap_rule
    dict with unitcap_rule {}
    lassign [unitcap_outline $params] width height

    # Capacitor outline
    set x1 [expr {$margin + $surround}]
    set x2 [expr {$x1 + [dict get $params w]}]
    set y1 [expr {$margin + $tab}]
    set y2 [expr {$y1 + [dict get $params l]}]

    # Bottom plate and tab
    paint_um m3 $margin $margin [expr {$width - $margin}] [expr {$height - $margin}]

    # Capacitor and top contact
    paint_um mimcap $x1 $y1 $x2 $y2
    paint_um mimcc [expr {$x1 + $via_inset}] [expr {$y1 + $via_inset}] \
        [expr {$x2 - $via_inset}] [expr {$y2 - $via_inset}]
    set top [list [expr {$x1 + $via_inset - $top_m4}] [expr {$y1 + $via_inset - $top_m4}] \
        [expr {$x2 - $via_inset + $top_m4}] [expr {$y2 - $via_inset + $top_m4}]]
    paint_um m4 {*}$top

    # Tab via row
    set via_row [list [expr {$x1 + $via_inset}] [expr {$y1 - $tab_gap - $via}] \
        [expr {$x2 - $via_inset}] [expr {$y1 - $tab_gap}]]

    return [dict create width $width height $height top $top via_row $via_row \
        tab [list $margin $margin [expr {$width - $margin}] $y1]]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc leaf::unitcap {cell params} {
    unitcap_check $cell $params
    new_cell $cell
    set geometry [unitcap_body $params]

    # Ports
    port_um top 1 m4 {*}[dict get $geometry top]
    port_um bot 2 m3 {*}[dict get $geometry tab]

    finish $cell unitcap.tcl
}

proc leaf::unitcap_dummy {cell params} {
    variable unitcap_rule
    set via_m4 [dict get $unitcap_rule via_m4]

    unitcap_check $cell $params
    new_cell $cell
    set geometry [unitcap_body $params]

    # Plate tie
    lassign [dict get $geometry via_row] x1 y1 x2 y2
    paint_um via3 $x1 $y1 $x2 $y2
    lassign [dict get $geometry top] top_x1 top_y1 top_x2 top_y2
    paint_um m4 $top_x1 [expr {$y1 - $via_m4}] $top_x2 $top_y1

    # Port
    port_um dummy 1 m4 {*}[dict get $geometry top]

    finish $cell unitcap.tcl
}
