# ------------------------------------------------------------------------------
# gopsat.tcl: loads the GOPSAT stages
# ------------------------------------------------------------------------------

namespace eval gopsat {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach stage {devices magic ngspice fit extract tables equations check size netlist bench compare calibration} {
    source [file join $gopsat::root gopsat $stage.tcl]
}
