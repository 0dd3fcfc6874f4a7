# ------------------------------------------------------------------------------
# settle.tcl: largest-step settling bench of int1
# ------------------------------------------------------------------------------

namespace eval gopsat::bench::settle {
    # Cycles before the measured one hold the negative peak state with the
    # input at the DAC level (-FS), so the last of them leaves the bottom
    # plates of Cs at -FS. Only the measured cycle is stretched in the
    # reference run, so both runs reach it from the same state. Both forms
    # share the sequence, so the post needs no form.
    variable measured  2

    # half period of the reference run
    variable stretched 500e-9

    # transient steps, clocked run and stretched run
    variable steps {
        short {0.05e-9  1e-9}
        long  {0.025e-9 0.5e-9}
    }

    variable files {clocked settle_clocked.txt stretched settle_stretched.txt}

    # settling band as a fraction of the full-scale output step
    variable band 1e-3
}
gopsat::bench::register settle

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc gopsat::bench::settle::decks {context} {
    variable steps
    set decks {}
    foreach form {short long} {
        lappend decks settle_$form.spice [deck $context $form {*}[dict get $steps $form]]
    }
    return $decks
}

proc gopsat::bench::settle::deck {context form step stretched_step} {
    variable measured
    variable stretched
    variable files
    set half [expr {[dict get $context period] / 2}]
    set lines [gopsat::bench::title settle_$form \
        "largest step at fs from the peak state, against a run with stretched phases" $context]
    lappend lines {*}[gopsat::bench::parameters $context]
    foreach {name value} [list peak [dict get $context peak] sink 0.6 lasthalf $half] {
        lappend lines [format ".param %-10s = %s" $name [gopsat::bench::number $value]]
    }
    lappend lines ""

    lappend lines {*}[gopsat::bench::rule "Sources"]
    lappend lines {*}[gopsat::bench::supplies] {*}[gopsat::bench::clocks_to $measured]

    # The input moves from -FS to +FS in the p2 before the measured cycle,
    # while S1 is open. d stays low, so the DAC level is -FS throughout.
    set change [gopsat::bench::at $measured -0.5]
    lappend lines "* input and decision" \
        "vvinp vinp 0 pwl(0 {vdd/2-fullscale/2} {$change} {vdd/2-fullscale/2} {$change+edge} {vdd/2+fullscale/2})" \
        "vvinn vinn 0 pwl(0 {vdd/2+fullscale/2} {$change} {vdd/2+fullscale/2} {$change+edge} {vdd/2-fullscale/2})" \
        "vd    d    0 0" \
        "vdb   db   0 {vdd}"

    # int1's differential output stays negative through the run, so int2's
    # DAC level is the positive one.
    lappend lines "* int2 DAC level, opposite to int1's output" \
        "vint2dacp int2dacp 0 {vdd/2+fullscale/2}" \
        "vint2dacn int2dacn 0 {vdd/2-fullscale/2}" ""

    lappend lines {*}[gopsat::bench::rule "Integrator and load"]
    lappend lines {*}[gopsat::bench::dut] {*}[gopsat::bench::int2_load $context] ""

    # vcmfb starts at the sink bias of the corner, which the operating point
    # gives before the transient, so the SC CMFB starts near its own level.
    # reltol is set 100 times under its default, which moved the held
    # output by up to 0.3 mV between steps of 0.05 ns and 0.025 ns, more
    # than the band.
    lappend lines {*}[gopsat::bench::rule "Runs"]
    lappend lines "* negative peak state" \
        ".ic v(outp)={vdd/2-peak/2} v(outn)={vdd/2+peak/2} v(xdut.sump)={vcmi} v(xdut.sumn)={vcmi} v(xdut.vcmfb)={sink}" \
        ".option method=gear klu reltol=1e-5" \
        ".save v(outp) v(outn) v(ibias)"

    set stop [expr {$gopsat::bench::start + (2 * $measured + 2) * $half}]
    set stretched_stop [expr {$gopsat::bench::start + 2 * $measured * $half + 2 * $stretched}]
    lappend lines ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "op" \
        "let sink = v(ibias)" \
        "alterparam sink = \$&sink" \
        "reset" \
        "" \
        "* clocked at fs" \
        "tran [gopsat::bench::number $step] [gopsat::bench::number $stop]" \
        "let vout = v(outp) - v(outn)" \
        "wrdata [dict get $files clocked] vout" \
        "" \
        "* both phases of the measured cycle stretched" \
        "alterparam lasthalf = [gopsat::bench::number $stretched]" \
        "reset" \
        "tran [gopsat::bench::number $stretched_step] [gopsat::bench::number $stretched_stop]" \
        "let vout = v(outp) - v(outn)" \
        "wrdata [dict get $files stretched] vout" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

# Edges and window ends of the measured cycle in both runs, in seconds, and
# the band in volts. A window ends one edge before p2e falls (p2) or
# int2's p1e falls (p1), at the same distance from the end of its phase in
# the stretched run.
proc gopsat::bench::settle::timing {context} {
    variable measured
    variable stretched
    variable band
    set half [expr {[dict get $context period] / 2}]
    set start $gopsat::bench::start
    set timing [dict create period [dict get $context period] \
        band [expr {$band * [dict get $context a1] * 2 * [dict get $context full_scale]}]]
    foreach phase {p1 p2} offset {0 1} {
        set window [dict get $context window_$phase]
        set rise [expr {$start + (2 * $measured + $offset) * $half}]
        set stretched_rise [expr {$start + 2 * $measured * $half + $offset * $stretched}]
        dict set timing $phase $rise
        dict set timing ${phase}_end [expr {$rise + $window}]
        dict set timing stretched_$phase $stretched_rise
        dict set timing stretched_${phase}_end [expr {$stretched_rise + $stretched - ($half - $window)}]
    }
    return $timing
}

# time and vout columns of a wrdata file, time rising, reaching at least end
proc gopsat::bench::settle::read_wave {path end} {
    set data [gopsat::ngspice::read_data $path {time vout}]
    set times [dict get $data time]
    set previous -Inf
    set row 1
    foreach time $times {
        incr row
        if {!($time > $previous)} {
            error [format "%s:%d: time %.3f ns does not rise" $path $row [expr {$time * 1e9}]]
        }
        set previous $time
    }
    if {[lindex $times 0] > 0 || $previous < $end} {
        error [format "%s: the waveform runs from %.3f ns to %.3f ns and does not cover 0 to %.3f ns" \
            $path [expr {[lindex $times 0] * 1e9}] [expr {$previous * 1e9}] [expr {$end * 1e9}]]
    }
    list $times [dict get $data vout]
}

# index of the last sample at or before time, by bisection
proc gopsat::bench::settle::before {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc gopsat::bench::settle::value_at {times values time} {
    set i [before $times $time]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$time <= $t0 || $i == [llength $times] - 1} {
        return $v0
    }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Time from the window start after which the output stays within band of
# reference up to the window end, by linear interpolation between samples.
# An output outside the band at the window end gives an empty result.
proc gopsat::bench::settle::settle_time {times values from to reference band} {
    set inside_time $to
    set inside_value [value_at $times $values $to]
    if {abs($inside_value - $reference) > $band} {
        return ""
    }

    # Walk back from the window end to the last sample outside the band.
    set i [before $times $to]
    while {$i >= 0 && [lindex $times $i] >= $to} {
        incr i -1
    }
    for {} {$i >= -1} {incr i -1} {
        if {$i >= 0 && [lindex $times $i] > $from} {
            set time [lindex $times $i]
            set value [lindex $values $i]
        } else {
            set time $from
            set value [value_at $times $values $from]
        }
        set outside [expr {$value - $reference}]
        if {abs($outside) > $band} {
            set edge [expr {$outside > 0 ? $band : -$band}]
            set inside [expr {$inside_value - $reference}]
            set crossing [expr {$time + ($inside_time - $time) * ($outside - $edge) / ($outside - $inside)}]
            return [expr {$crossing - $from}]
        }
        if {$time == $from} {
            return 0.0
        }
        set inside_time $time
        set inside_value $value
    }
}

# figures of a run folder, times in ns and levels in mV
proc gopsat::bench::settle::measure {context folder} {
    variable files
    set timing [timing $context]
    lassign [read_wave [file join $folder [dict get $files clocked]] [dict get $timing p2_end]] times values
    lassign [read_wave [file join $folder [dict get $files stretched]] [dict get $timing stretched_p2_end]] \
        stretched_times stretched_values

    set figures [dict create]
    set band [dict get $timing band]
    set later 0.0
    foreach phase {p1 p2} {
        set reference [value_at $stretched_times $stretched_values [dict get $timing stretched_${phase}_end]]
        set end [dict get $timing ${phase}_end]
        set time [settle_time $times $values [dict get $timing $phase] $end $reference $band]
        if {$time eq ""} {
            set time [dict get $timing period]
        }
        set later [expr {max($later, $time)}]
        dict set figures ts_${phase}_ns [expr {$time * 1e9}]
        dict set figures ref_${phase}_mv [expr {$reference * 1e3}]
        dict set figures out_${phase}_mv [expr {[value_at $times $values $end] * 1e3}]
    }
    dict set figures ts_ns [expr {$later * 1e9}]
    return $figures
}

# Reads the run folder given, or signoff's
proc gopsat::bench::settle::post {args} {
    if {[llength $args] > 1} {
        error "usage: gopsat post settle \[FOLDER\]"
    }
    if {[llength $args]} {
        set folder [lindex $args 0]
    } else {
        set folder [gopsat::bench::signoff_dir settle "run folder"]
    }
    set figures [measure [gopsat::bench::context $gopsat::bench::sizes] $folder]
    foreach name {ts_ns ts_p1_ns ts_p2_ns ref_p1_mv out_p1_mv ref_p2_mv out_p2_mv} {
        puts [format "%-9s = %.4f" $name [dict get $figures $name]]
    }
}
