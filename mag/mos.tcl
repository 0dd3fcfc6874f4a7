# ------------------------------------------------------------------------------
# mos.tcl: MOS parameter checks and drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] gopsat devices.tcl]

namespace eval leaf {
    variable grid 0.01
}

# ------------------------------------------------------------------------------
# Parameter dictionary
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

# A length must sit on the 0.01 um grid, so that the generator's half
# widths land on the 5 nm manufacturing grid.
proc leaf::length {cell key value} {
    variable grid
    if {![string is double -strict $value] || $value <= 0} {
        error "$cell: parameter $key = \"$value\" is not a positive length in um"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$cell: parameter $key = $value um is not a multiple of $grid um"
    }
    return [expr {round($steps) * $grid}]
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# The cell is created before it is loaded, so that an older $cell.mag in
# the folder is overwritten rather than read in and drawn over.
proc leaf::new_cell {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "$cell: a cell of this name is already loaded"
    }
    cellname create $cell
    load $cell
    units internal
    box values 0 0 0 0
}

# kit generator, about the origin
proc leaf::draw_mos {device settings} {
    set parameters [dict merge [sky130::${device}_defaults] $settings]
    box values 0 0 0 0
    sky130::${device}_draw $parameters
    units internal
}

# move a window up
proc leaf::shift {window dy} {
    box values {*}$window
    select clear
    select area
    if {$dy > 0} {
        move n $dy
    } elseif {$dy < 0} {
        move s [expr {-$dy}]
    }
    select clear
}

# bounding box of a layer
proc leaf::layer_box {layer {window {}}} {
    if {$window eq {}} {
        select top cell
        set window [box values]
    }
    box values {*}$window
    select clear
    select area $layer
    set layers [lindex [what -list] 0]
    set found  [select bbox]
    select clear
    if {[llength $layers] == 0} {
        error "no $layer found in [join $window { }]"
    }
    return $found
}

# microns to internal units
proc leaf::internal {microns} {
    return [expr {round([magic::u2i $microns])}]
}

# paint a rectangle
proc leaf::paint_box {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# port label
proc leaf::port_label {name index layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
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
