# ------------------------------------------------------------------------------
# quad.tcl: common-centroid input-pair quad of the OTA
# ------------------------------------------------------------------------------
# The quad is drawn with units of W = 4 um and L = 0.5 um, so each side of
# the pair is 16/0.5. L is kept above the 0.35 um minimum to lower mismatch
# and flicker. The pair is PMOS because the summing node's common mode sits
# low when the supply is at 1.08 V.

source [file join [file dirname [info script]] mos.tcl]

namespace eval leaf {
    variable quad_device sky130_fd_pr__pfet_01v8_lvt
}

# via1 with pads
proc leaf::via1_at {x y pad} {
    set via  [internal 0.26]
    set half [expr {$pad / 2}]
    paint_box metal1 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    paint_box metal2 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    paint_box via1 [expr {$x - $via / 2}] [expr {$y - $via / 2}] \
        [expr {$x + $via / 2}] [expr {$y + $via / 2}]
}

# met2 tracks by centre line
proc leaf::track_x {x0 x1 y width} {
    set half [expr {$width / 2}]
    paint_box metal2 [expr {$x0 - $half}] [expr {$y - $half}] \
        [expr {$x1 + $half}] [expr {$y + $half}]
}

proc leaf::track_y {x y0 y1 width} {
    set half [expr {$width / 2}]
    paint_box metal2 [expr {$x - $half}] [expr {$y0 - $half}] \
        [expr {$x + $half}] [expr {$y1 + $half}]
}

# tracks of one kind, drains or gates
# The upper outer track and the lower inner track join at -x_out and carry one
# side of the pair. The other two join at +x_out and carry the other side.
proc leaf::cross_tracks {x_out outer_left outer_right inner_upper inner_lower y_outer y_inner track} {
    track_x [expr {-$x_out}] $outer_right $y_outer $track
    track_x $outer_left $x_out [expr {-$y_outer}] $track
    track_x $inner_upper $x_out $y_inner $track
    track_x [expr {-$x_out}] $inner_lower [expr {-$y_inner}] $track
    track_y [expr {-$x_out}] [expr {-$y_inner}] $y_outer $track
    track_y $x_out [expr {-$y_outer}] $y_inner $track
}

proc leaf::quad {cell params} {
    variable quad_device
    variable grid
    require $cell $params {w l}
    set w [length $cell w [dict get $params w] $grid]
    set l [length $cell l [dict get $params l] $grid]
    gopsat::devices::check $cell $quad_device $w $l

    # spacings
    set channel  [internal 0.60]
    set bar      [internal 0.30]
    set track    [internal 0.32]
    set pitch    [internal 0.50]
    set stripe   [internal 0.23]
    set clear    [internal 0.30]
    set cut      [internal 0.17]
    set far      [internal 1000]
    set upper    [list [expr {-$far}] 0 $far $far]

    new_cell $cell
    set row [list w $w l $l nf 4 m 1 guard 0 viasrc 100 viadrn 100 viagate 100]

    # The generator always draws about the origin, so the upper row is parked
    # far above while the lower row is drawn, and both are then moved in.
    draw_mos $quad_device [concat $row {topc 1 botc 0}]
    set low    [lindex [layer_box pdiff,pdc,pfetlvt] 1]
    set centre [expr {$channel / 2 - $low}]
    shift [list -$far -$far $far $far] $far
    draw_mos $quad_device [concat $row {topc 0 botc 1}]
    shift [list -$far -$far $far [expr {$far / 2}]] [expr {-$centre}]
    shift [list -$far [expr {$far / 2}] $far [expr {2 * $far}]] \
        [expr {$centre - $far}]

    # upper row columns and gates
    lassign [layer_box pdc $upper]              col_x0 - col_x1 -
    lassign [layer_box pdiff,pdc,pfetlvt $upper] - diff_y0 - diff_y1
    lassign [layer_box pc $upper]               - pad_y0 - pad_y1
    set step  [expr {($col_x1 - $col_x0 - $cut) / 4}]
    set pad_y [expr {($pad_y0 + $pad_y1) / 2}]
    for {set k 0} {$k <= 4} {incr k} {
        set column($k) [expr {$col_x0 + $cut / 2 + $k * $step}]
    }
    for {set k 0} {$k < 4} {incr k} {
        set gate($k) [expr {($column($k) + $column([expr {$k + 1}])) / 2}]
    }

    # n-well tap ring
    lassign [layer_box pdiff,pdc,pfetlvt,poly,pc,li] dev_x0 dev_y0 dev_x1 dev_y1
    set ring_x [expr {max(-$dev_x0, $dev_x1) + $clear + $cut / 2}]
    set ring_y [expr {max(-$dev_y0, $dev_y1) + $clear + $cut / 2}]
    set ring [dict merge $sky130::ruleset {
        plus_diff_type nsd  plus_contact_type nsc  sub_type nwell
        full_metal 1  viagl 100  viagr 100  viagt 0  viagb 0
    }]
    box values 0 0 0 0
    sky130::guard_ring [magic::i2u [expr {2 * $ring_x}]] \
        [magic::i2u [expr {2 * $ring_y}]] $ring
    units internal

    # The ring's boundary property is dropped, because it would hide the
    # outer tracks from the tiler.
    property FIXED_BBOX {}

    # track positions
    set x_drain  [expr {$ring_x + $pitch}]
    set x_gate   [expr {$ring_x + 2 * $pitch}]
    set y_a      [expr {$diff_y0 + 2 * ($diff_y1 - $diff_y0) / 3}]
    set y_b      [expr {$diff_y0 + ($diff_y1 - $diff_y0) / 3}]
    set y_gate   [expr {$pad_y + $pitch}]

    # common source across the channel
    foreach k {1 3} {
        paint_box metal1 [expr {$column($k) - $stripe / 2}] \
            [expr {-$diff_y0 - $stripe}] \
            [expr {$column($k) + $stripe / 2}] [expr {$diff_y0 + $stripe}]
    }
    paint_box metal1 [expr {$column(1) - $stripe / 2}] [expr {-$bar / 2}] \
        [expr {$column(3) + $stripe / 2}] [expr {$bar / 2}]

    # drains, columns A S B S A over B S A S B
    foreach x [list $column(0) $column(4)] {
        via1_at $x $y_a $track
        via1_at $x [expr {-$y_a}] $track
    }
    via1_at $column(2) $y_b $track
    via1_at $column(2) [expr {-$y_b}] $track
    cross_tracks $x_drain $column(0) $column(4) $column(2) $column(2) $y_a $y_b $track

    # gates, A B B A over B A A B
    foreach k {0 3} {
        set half [expr {$track / 2}]
        paint_box metal1 [expr {$gate($k) - $half}] $pad_y \
            [expr {$gate($k) + $half}] $y_gate
        paint_box metal1 [expr {$gate($k) - $half}] [expr {-$y_gate}] \
            [expr {$gate($k) + $half}] [expr {-$pad_y}]
        via1_at $gate($k) $y_gate $track
        via1_at $gate($k) [expr {-$y_gate}] $track
    }
    foreach k {1 2} {
        via1_at $gate($k) $pad_y $track
        via1_at $gate($k) [expr {-$pad_y}] $track
    }
    cross_tracks $x_gate $gate(0) $gate(3) $gate(1) $gate(2) $y_gate $pad_y $track

    # ports on plain met1
    set half  [expr {$cut / 2}]
    set y_tap [expr {($pad_y + $y_gate) / 2}]
    foreach {name index x y} [list \
        da 1 $column(0) $y_b \
        db 2 $column(4) [expr {-$y_b}] \
        ga 3 $gate(0)   $y_tap \
        gb 4 $gate(0)   [expr {-$y_tap}] \
        s  5 $column(2) 0 \
        nw 6 [expr {-$ring_x}] 0] {
        port_label $name $index metal1 [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }

    finish $cell quad.tcl
}
