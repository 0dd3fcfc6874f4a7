# ------------------------------------------------------------------------------
# supply.tcl: int1 supply current over whole clock cycles
# ------------------------------------------------------------------------------

namespace eval gopsat::bench::supply {
    # Cycles run before the window, for the CMFB, and cycles averaged. The
    # count is even, so both decisions weigh alike.
    variable cycles {
        short {settle 10 count 8}
        long  {settle 20 count 40}
    }

    # The CMFB node starts near the sink bias, which it then corrects by
    # about 40 % a cycle.
    variable vcmfb 0.65
}

gopsat::bench::register supply

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# Decisions alternate from d high, as the loop does at zero input, and the
# output starts at a1 FS/2 so that it swings evenly about zero. int2's DAC
# level in cycle k is opposite to the output that p2 of cycle k leaves.
# Returns the ideal differential outputs before each cycle, the decisions
# and int2's sign on the p side.
proc gopsat::bench::supply::pattern {context total} {
    set step [expr {[dict get $context a1] * [dict get $context full_scale]}]
    set output [expr {$step / 2}]
    set outputs {}
    set decisions {}
    set signs {}
    for {set k 0} {$k < $total} {incr k} {
        set high [expr {$k % 2 == 0}]
        lappend outputs $output
        lappend decisions $high
        set output [expr {$output - ($high ? $step : -$step)}]
        lappend signs [expr {$output < 0 ? 1 : -1}]
    }
    list $outputs $decisions $signs
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc gopsat::bench::supply::deck {context form} {
    variable cycles
    variable vcmfb
    set settle [dict get $cycles $form settle]
    set count [dict get $cycles $form count]
    if {![string is integer -strict $settle] || $settle < 0} {
        error "supply: the $form form's settling count $settle is not a whole number"
    }
    if {![string is integer -strict $count] || $count < 2 || $count % 2} {
        error "supply: the $form form's cycle count $count is not an even number of two or more"
    }
    set total [expr {$settle + $count}]

    # The staircases run one cycle past the window, so that each end of the
    # window falls on one of their corners. ngspice ends a measure on the
    # first time point at or after its end time.
    lassign [pattern $context [expr {$total + 1}]] outputs decisions signs

    set lines [gopsat::bench::title supply \
        "int1 supply and bias current over whole cycles, $form form" $context]
    lappend lines {*}[gopsat::bench::parameters $context]

    lappend lines "" {*}[gopsat::bench::rule "Sources"] {*}[gopsat::bench::supplies] \
        {*}[gopsat::bench::clocks]

    # Inputs change only in p2 and decisions only in p1. Both sides of the
    # input rest at mid-rail.
    lappend lines "* input at zero" "vvinp vinp 0 {vdd/2}" "vvinn vinn 0 {vdd/2}"
    set d [lmap high $decisions {expr {$high ? "{vdd}" : 0}}]
    set db [lmap high $decisions {expr {$high ? 0 : "{vdd}"}}]
    set int2p [lmap sign $signs {expr {$sign > 0 ? "{vdd/2+fullscale/2}" : "{vdd/2-fullscale/2}"}}]
    set int2n [lmap sign $signs {expr {$sign > 0 ? "{vdd/2-fullscale/2}" : "{vdd/2+fullscale/2}"}}]
    lappend lines "* decisions and int2's DAC level" \
        [gopsat::bench::staircase vd d $d 0.5] \
        [gopsat::bench::staircase vdb db $db 0.5] \
        [gopsat::bench::staircase vint2dacp int2dacp $int2p 0.5] \
        [gopsat::bench::staircase vint2dacn int2dacn $int2n 0.5]

    lappend lines "" {*}[gopsat::bench::int2_load $context]
    lappend lines "" {*}[gopsat::bench::rule "Integrator"] {*}[gopsat::bench::dut]
    set start [gopsat::bench::number [expr {[lindex $outputs 0] / 2}]]
    lappend lines \
        ".ic v(xdut.vcmfb)=$vcmfb v(xdut.sump)={vcmi} v(xdut.sumn)={vcmi}" \
        ".ic v(outp)={vcmo*vdd+$start} v(outn)={vcmo*vdd-$start}"

    # The window opens and closes halfway through p1, away from the
    # switching edges, and holds whole cycles. The mean is the charge over
    # the window's length, because avg read 0.017 % low on the test's
    # stand-in, where integ gave the exact charge.
    lappend lines "" {*}[gopsat::bench::rule "Analysis"] \
        ".option method=gear" \
        ".tran 0.1n {[gopsat::bench::at $total 1]}" \
        ".meas tran charge integ i(vvdd) from={[gopsat::bench::at $settle 0.5]} to={[gopsat::bench::at $total 0.5]}" \
        ".meas tran ivdd_ua param='-charge/([expr {2 * $count}]*half)*1e6'" \
        ".meas tran ibias_ua param='ibias*1e6'" \
        ".meas tran idd_ua param='ivdd_ua + ibias_ua'"
    return [join $lines \n]\n
}

proc gopsat::bench::supply::decks {context} {
    list supply_short.spice [deck $context short] supply_long.spice [deck $context long]
}
