# ------------------------------------------------------------------------------
# mos.tcl: MOS parameter checks and drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] gopsat devices.tcl]
source [file join [file dirname [file normalize [info script]]] leaf.tcl]

# A length must sit on the 0.01 um grid, so that the generator's half
# widths land on the 5 nm manufacturing grid.
namespace eval leaf {
    variable grid 0.01
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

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

