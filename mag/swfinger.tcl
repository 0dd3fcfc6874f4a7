# ------------------------------------------------------------------------------
# swfinger.tcl: one switch finger with gate contact and taps
# ------------------------------------------------------------------------------
# Every variant is drawn at W = 2 um, so that one finger pitch serves all
# switches and the tiler sets a switch's width by its finger count. The tap
# ring's centre lines are kept as FIXED_BBOX, so neighbouring fingers abut on
# a shared ring side and their body straps overlap.

source [file join [file dirname [info script]] mos.tcl]

# The native device's HVNTM marker must stay 0.7 um from the next finger's,
# so its ring is drawn further out than the generator's default.
namespace eval leaf {
    variable finger_settings {
        sky130_fd_pr__nfet_01v8_lvt  {}
        sky130_fd_pr__pfet_01v8_lvt  {}
        sky130_fd_pr__nfet_03v3_nvt  {set_x_to_guard 0.86}
    }
}

proc leaf::swfinger {cell params} {
    variable finger_settings
    variable grid
    require $cell $params {device w l}
    set device [dict get $params device]
    set w      [length $cell w [dict get $params w] $grid]
    set l      [length $cell l [dict get $params l] $grid]
    gopsat::devices::check $cell $device $w $l

    # device and tap ring
    new_cell $cell
    draw_mos $device [concat [list w $w l $l] {nf 1 m 1 guard 1 topc 1 botc 0
        viasrc 100 viadrn 100 viagate 100 viagb 0} \
        [dict get $finger_settings $device]]

    # generator geometry
    lassign [layer_box polycont]      gate_x0 gate_y0 gate_x1 gate_y1
    lassign [layer_box ndc,pdc,mvndc] diff_x0 diff_y0 diff_x1 diff_y1
    lassign [property FIXED_BBOX]     ring_x0 ring_y0 ring_x1 ring_y1
    set cut    [internal 0.17]
    set strap  [internal 0.115]
    set edge   [internal 0.085]
    set inset  [internal 0.10]
    set over   [internal 0.03]

    # gate pad, widened to the met1 area rule
    paint_box metal1 $diff_x0 [expr {$gate_y0 - $over}] \
        $diff_x1 [expr {$gate_y1 + $over}]

    # Body strap over the bottom ring side. Its contacts stop short of the
    # corners, so that they keep mcon spacing from an abutted neighbour's.
    paint_box metal1 [expr {$ring_x0 - $edge}] [expr {$ring_y0 - $strap}] \
        [expr {$ring_x1 + $edge}] [expr {$ring_y0 + $strap}]
    paint_box viali [expr {$ring_x0 + $inset}] [expr {$ring_y0 - $edge}] \
        [expr {$ring_x1 - $inset}] [expr {$ring_y0 + $edge}]

    # ports
    port_label d 1 metal1 [expr {$diff_x1 - $cut}] $diff_y0 $diff_x1 $diff_y1
    port_label g 2 metal1 $gate_x0 $gate_y0 $gate_x1 $gate_y1
    port_label s 3 metal1 $diff_x0 $diff_y0 [expr {$diff_x0 + $cut}] $diff_y1
    port_label b 4 metal1 $ring_x0 [expr {$ring_y0 - $cut / 2}] \
        $ring_x1 [expr {$ring_y0 + $cut / 2}]

    finish $cell swfinger.tcl
}
