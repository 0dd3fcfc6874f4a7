# ------------------------------------------------------------------------------
# leaf.tcl: parameter checks and cell handling for leaf cells
# ------------------------------------------------------------------------------

namespace eval leaf {}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# keys present and known
proc leaf::require {cell params keys} {
    if {[catch {dict size $params}]} {
        error "$cell: parameters \"$params\" are not a list of name value pairs"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "$cell: parameter $key is missing (needs [join $keys {, }])"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "$cell: parameter $key is unknown (takes [join $keys {, }])"
        }
    }
    return $params
}

# length in um, on a grid and inside a range
proc leaf::length {cell key value grid {low 0} {high Inf} {range ""}} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$cell: parameter $key = \"$value\" is not a positive length in um"
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$cell: parameter $key = $value um is outside the $range range of $low to $high um"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$cell: parameter $key = $value um is not a multiple of $grid um"
    }
    return [expr {round($steps) * $grid}]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# The cell is created before it is loaded, so that an older $cell.mag in
# the folder is overwritten rather than read in and drawn over.
proc leaf::new_cell {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "$cell: a cell of this name is already loaded"
    }
    cellname create $cell
    load $cell
    box values 0 0 0 0
}

# rectangle in um
proc leaf::paint_um {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# port label in um
proc leaf::port_um {name index layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make $index
}

# property and save
proc leaf::finish {cell script} {
    select top cell
    property generator "gopsat leaf, mag/$script"

    # Pending DRC areas are saved with the cell and differ from one session
    # to the next, so they are checked off first.
    set state [drc status]
    drc on
    drc catchup
    if {!$state} {
        drc off
    }
    save $cell
}
