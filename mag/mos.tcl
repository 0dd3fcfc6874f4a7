# ------------------------------------------------------------------------------
# mos.tcl: MOS parameter checks and drawing helpers
# ------------------------------------------------------------------------------

namespace eval leaf {
    variable model_file  sky130A/libs.tech/combined/continuous/models_fet.spice
    variable grid        0.01
    variable wmin        0.42
    variable bins        [dict create]

    # Devices the leaf cells draw, with the project's least L. The native
    # device has none of its own, so its model bins alone limit L.
    variable lmin_project {
        sky130_fd_pr__nfet_01v8_lvt  0.35
        sky130_fd_pr__pfet_01v8_lvt  0.35
        sky130_fd_pr__nfet_03v3_nvt  0
    }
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
# Model bins
# ------------------------------------------------------------------------------

# bins as {lmin lmax wmin wmax} in um
proc leaf::model_bins {device} {
    variable model_file
    variable bins
    if {[dict exists $bins $device]} {
        return [dict get $bins $device]
    }

    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the model bins of $device cannot be read"
    }
    set path [file join $::env(PDK_ROOT) $model_file]
    if {[catch {open $path r} chan]} {
        error "cannot read model file $path: $chan"
    }
    set text [read $chan]
    close $chan

    # subcircuit body
    if {![regexp -indices -- "\n\\.subckt\\s+$device\\s" $text head]} {
        error "model file $path has no subcircuit $device"
    }
    set tail [string first "\n.ends $device" $text [lindex $head 1]]
    if {$tail < 0} {
        error "model file $path has no .ends for $device"
    }
    set body [string range $text [lindex $head 0] $tail]
    regsub -all {\n\+} $body " " body

    # one bin per .model card
    set found {}
    foreach line [split $body \n] {
        if {![regexp {^\.model\s} $line]} {
            continue
        }
        set bin {}
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $line -> value]} {
                error "model file $path: a $device bin has no $key"
            }
            lappend bin [expr {$value * 1e6}]
        }
        lappend found $bin
    }
    if {[llength $found] == 0} {
        error "model file $path has no model bins for $device"
    }

    dict set bins $device $found
    return $found
}

# device, W and L
proc leaf::check_mos {cell device w l} {
    variable wmin
    variable lmin_project

    if {![dict exists $lmin_project $device]} {
        error "$cell: parameter device = \"$device\" is not one of\
            [join [dict keys $lmin_project] {, }]"
    }
    if {$w < $wmin - 1e-9} {
        error "$cell: parameter w = $w um is under the $wmin um minimum"
    }
    set lmin [dict get $lmin_project $device]
    if {$l < $lmin - 1e-9} {
        error "$cell: parameter l = $l um is under the $lmin um minimum\
            for $device"
    }

    # bins that hold this W
    set eps    1e-6
    set lows   {}
    set highs  {}
    set inside 0
    foreach bin [model_bins $device] {
        lassign $bin bin_lmin bin_lmax bin_wmin bin_wmax
        if {$w < $bin_wmin - $eps || $w > $bin_wmax + $eps} {
            continue
        }
        lappend lows  $bin_lmin
        lappend highs $bin_lmax
        if {$l >= $bin_lmin - $eps && $l <= $bin_lmax + $eps} {
            set inside 1
        }
    }
    if {[llength $lows] == 0} {
        error "$cell: parameter w = $w um is outside the model bins of $device"
    }
    if {!$inside} {
        set low  [format %.3g [tcl::mathfunc::min {*}$lows]]
        set high [format %.3g [tcl::mathfunc::max {*}$highs]]
        error "$cell: parameter l = $l um is outside the model bins of\
            $device ($low to $high um at w = $w um)"
    }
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
