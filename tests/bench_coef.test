# ------------------------------------------------------------------------------
# bench_coef.test: coef bench decks, line fit and DAC polarity
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set context  [gopsat::bench::context $gopsat::bench::sizes]
set a1       [dict get $context a1]
set fs       [dict get $context full_scale]
set cases    [file join $gopsat::root tests cases coef]
set gopsat   [file join $gopsat::root bin gopsat]
set deck     [file join $gopsat::root bench coef_short.spice]
set schedule [file join $gopsat::root bench coef_short.tsv]
set row      [dict get [gopsat::size::read_limits [file join $gopsat::root signoff int1.limits.toml]] specs coef]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Schedule and deck output of a run where every step is k (Vin - Vdac) + c
# of its decision. With swap, the DAC applies the other decision's level,
# as a cell with d and db exchanged would.
proc synthetic {folder lines {options {}}} {
    set cycles [gopsat::bench::coef::schedule 3]
    if {[dict exists $options cycles]} {
        set cycles [dict get $options cycles]
    }
    set swap [expr {[dict exists $options swap] && [dict get $options swap]}]
    set schedule_path [file join $folder coef.tsv]
    set data_path [file join $folder coef.txt]
    gopsat::ngspice::write_file $schedule_path \
        [gopsat::bench::coef::schedule_text $cycles $gopsat::bench::sizes]

    set rows [list "tsample y vin decision ref"]
    set y 0.0
    set time 0.0
    foreach cycle $cycles {
        lassign $cycle level high
        lassign [dict get $lines [expr {$high ? "high" : "low"}]] k c
        set vin [expr {$level * $::fs}]
        set dac [expr {($high != $swap) ? $::fs : -$::fs}]
        lappend rows [format "%.6e %.12e %.12e %s %s" $time $y $vin [expr {$high ? 1.2 : -1.2}] $::fs]
        set y [expr {$y + $k * ($vin - $dac) + $c}]
        set time [expr {$time + 25e-9}]
    }
    lappend rows [format "%.6e %.12e %.12e %s %s" $time $y $vin [expr {$high ? 1.2 : -1.2}] $::fs]
    gopsat::ngspice::write_file $data_path [join $rows \n]\n
    list $schedule_path $data_path
}

# lines of both decisions from their errors in % and offsets in V
proc lines_of {high_pct low_pct {high_c 0} {low_c 0}} {
    dict create high [list [expr {$::a1 * (1 + $high_pct / 100.0)}] $high_c] \
        low [list [expr {$::a1 * (1 + $low_pct / 100.0)}] $low_c]
}

# Lines of a cell whose step is k_in Vin - k_dac Vdac + offset, from the
# errors of the input and DAC paths in %. Per decision this is
# k_in (Vin - Vdac) + c with c = (k_in - k_dac) Vdac + offset.
proc paths_of {input_pct dac_pct {offset 0}} {
    set k_in [expr {$::a1 * (1 + $input_pct / 100.0)}]
    set k_dac [expr {$::a1 * (1 + $dac_pct / 100.0)}]
    set shift [expr {($k_in - $k_dac) * $::fs}]
    dict create high [list $k_in [expr {$offset + $shift}]] low [list $k_in [expr {$offset - $shift}]]
}

proc figures_of {paths} {
    lassign $paths schedule_path data_path
    gopsat::bench::coef::figures [gopsat::bench::coef::points $schedule_path $data_path] \
        $::a1 $schedule_path
}

proc rounded {figures args} {
    lmap key $args {format %.6g [dict get $figures $key]}
}

proc fit_error {paths} {
    catch {figures_of $paths} message
    return $message
}

# Breakpoints of a PWL source in the deck, as cycle offsets in half periods
# (0 at p1 rising) with their values
proc breakpoints {text source} {
    if {![regexp -line "^$source \\S+ 0 pwl\\((.*)\\)\$" $text -> points]} {
        error "no source $source"
    }
    set result {}
    foreach {time value} [regexp -all -inline {\S+} $points] {
        if {[regexp {^\{start\+([0-9.]+)\*half(\+edge)?\}$} $time -> offset edge]} {
            lappend result [list $offset [expr {$edge ne ""}] $value]
        }
    }
    return $result
}

# Short deck at tt, with the kit library and the given cell netlists in place
# of the ones signoff would include. Returns the figures of the run.
proc coef_run {name includes {extra ""}} {
    set folder [scratch]
    set text "* coef short form, $name\n.lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n"
    foreach path $includes {
        append text ".include \"$path\"\n"
    }
    append text $extra
    append text [join [lrange [split [gopsat::ngspice::read_file $::deck] \n] 1 end] \n]
    gopsat::ngspice::run $folder coef $text
    gopsat::bench::coef::figures [gopsat::bench::coef::points $::schedule [file join $folder coef.txt]] \
        $::a1 $::schedule
}

proc leaf_netlists {} {
    lmap cell {unitcap swfinger_nvt swfinger_nlvt swfinger_plvt quad ota} {
        file join $gopsat::root netlist $cell.spice
    }
}

# ------------------------------------------------------------------------------
# Decks and schedule
# ------------------------------------------------------------------------------

test bench_coef-files {the bench writes both forms and their schedules} -body {
    set names {}
    foreach {name text} [gopsat::bench::coef::decks $context] {
        lappend names $name
    }
    set names
} -result {coef_short.spice coef_short.tsv coef_long.spice coef_long.tsv}

test bench_coef-committed {the committed decks and schedules are the generator's} -body {
    set stale {}
    foreach {name text} [gopsat::bench::coef::decks $context] {
        set path [file join $gopsat::root bench $name]
        if {![file exists $path] || [gopsat::ngspice::read_file $path] ne $text} {
            lappend stale $name
        }
    }
    set stale
} -result {}

# Vin = Vdac for both decisions is the point where a per-point error would
# divide by zero.
test bench_coef-levels {each level once per decision, symmetric, with Vin = Vdac for both} -body {
    lmap divisions {3 6} {
        set fitted {}
        foreach cycle [gopsat::bench::coef::schedule $divisions] {
            lassign $cycle level high fit
            if {$fit} {
                dict lappend fitted $high $level
            }
        }
        set high [lsort -real [dict get $fitted 1]]
        set low [lsort -real [dict get $fitted 0]]
        list [llength $high] [expr {$high eq $low}] [lindex $high end] [lindex $low 0] \
            [expr {[lmap level $high {expr {-$level}}] eq [lreverse $high]}]
    }
} -result {{7 1 1 -1 1} {13 1 1 -1 1}}

test bench_coef-states {fitted steps start from zero and the output stays inside the peak state} -body {
    set cycles [gopsat::bench::coef::schedule 3]
    set states [gopsat::bench::coef::states $cycles $a1]
    set starts {}
    foreach cycle $cycles state [lrange $states 0 end-1] {
        if {[lindex $cycle 2]} {
            lappend starts [format %.6g $state]
        }
    }
    set largest 0
    foreach state $states {
        set largest [expr {max($largest, abs($state) * $fs)}]
    }
    list [lsort -unique $starts] [format %.4g $largest] [expr {$largest < [dict get $context peak]}]
} -result [list 0 [format %.4g [expr {2 * $a1 * $fs}]] 1]

# Inputs must change while S1 is open (p2), decisions and int2's DAC level
# while S3 and int2's p2 switch are open (p1).
test bench_coef-timing {every input change falls in p2 and every decision change in p1} -body {
    set text [gopsat::ngspice::read_file $deck]
    set half [expr {[dict get $context period] / 2}]
    set gap [expr {[dict get $context gap] / $half}]
    set edge [expr {[dict get $context edge] / $half}]
    set wrong {}
    foreach {source low high} [list vinp 1 [expr {2 - $gap}] vinn 1 [expr {2 - $gap}] \
            vd 0 [expr {1 - $gap}] vdb 0 [expr {1 - $gap}] \
            vint2dacp 0 [expr {1 - $gap}] vint2dacn 0 [expr {1 - $gap}]] {
        set points [breakpoints $text $source]
        if {![llength $points]} {
            lappend wrong "$source has no changes"
        }
        foreach point $points {
            lassign $point offset edged
            set phase [expr {fmod($offset, 2) + ($edged ? $edge : 0)}]
            if {!($phase > $low + $edge && $phase < $high - $edge)} {
                lappend wrong "$source at $offset"
            }
        }
    }
    set wrong
} -result {}

test bench_coef-int2 {int2's DAC level is opposite to int1's output at the next p1} -body {
    set text [gopsat::ngspice::read_file $deck]
    set cycles [gopsat::bench::coef::schedule 3]
    set states [lrange [gopsat::bench::coef::states $cycles $a1] 1 end]
    set levels [lmap point [breakpoints $text vint2dacp] {
        if {![lindex $point 1]} continue
        lindex $point 2
    }]
    set wrong {}
    foreach state [lrange $states 1 end] level $levels {
        set expected [expr {$state >= 0 ? "{vdd/2-fullscale/2}" : "{vdd/2+fullscale/2}"}]
        if {$level ne $expected} {
            lappend wrong "$state: $level"
        }
    }
    list [llength $levels] $wrong
} -result {31 {}}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

test bench_coef-exact {known lines are fitted exactly} -body {
    rounded [figures_of [synthetic [scratch] [lines_of 1 -0.5 1e-3 -2e-3]]] \
        err_in err_high err_low k_high k_low c_high c_low offset
} -result {1 1 -0.5 0.2525 0.24875 0.001 -0.002 -0.0005}

# The review's deck read -0.31 % on the input path and -1.06 % on the DAC
# path at tt.
test bench_coef-dac-path {a known DAC-path gain is read from the decisions' offsets} -body {
    rounded [figures_of [synthetic [scratch] [paths_of -0.31 -1.06 4e-4]]] \
        err_in err_dac err offset
} -result {-0.31 -1.06 -1.06 0.0004}

foreach {name input dac worst} {
    dac-worse    -0.31 -1.06 -1.06
    input-worse  -1.06 -0.31 -1.06
    dac-positive  0.5   1.4   1.4
    input-positive 1.4  0.5   1.4
} {
    test bench_coef-path-$name "the worse path of $input % (input) and $dac % (DAC) is taken with its sign" -body {
        format %.6g [dict get [figures_of [synthetic [scratch] [paths_of $input $dac]]] err]
    } -result $worst
}

test bench_coef-dac-past-high {a DAC-path error just past +2 % fails the row} -body {
    set err [dict get [figures_of [synthetic [scratch] [paths_of 0.3 2.001]]] err]
    list [format %.6g $err] [expr {$err > [dict get $row max]}]
} -result {2.001 1}

test bench_coef-dac-past-low {a DAC-path error just past -2 % fails the row} -body {
    set err [dict get [figures_of [synthetic [scratch] [paths_of -0.3 -2.001]]] err]
    list [format %.6g $err] [expr {$err < [dict get $row min]}]
} -result {-2.001 1}

test bench_coef-past-high {an error just past +2 % fails the row} -body {
    set err [dict get [figures_of [synthetic [scratch] [lines_of 2.001 0.3]]] err]
    list [format %.6g $err] [expr {$err > [dict get $row max]}]
} -result {2.001 1}

test bench_coef-past-low {an error just past -2 % fails the row} -body {
    set err [dict get [figures_of [synthetic [scratch] [lines_of -0.3 -2.001]]] err]
    list [format %.6g $err] [expr {$err < [dict get $row min]}]
} -result {-2.001 1}

foreach {name high low worst} {
    negative-high -1.5  0.7  -1.5
    negative-low   0.7 -1.5  -1.5
    positive-high  1.2 -0.4   1.2
    positive-low  -0.4  1.2   1.2
} {
    test bench_coef-worst-$name "the larger error of $high % and $low % is taken with its sign" -body {
        format %.6g [dict get [figures_of [synthetic [scratch] [lines_of $high $low]]] err]
    } -result $worst
}

test bench_coef-k-sign {a falling step against the input fails} -body {
    set figures [figures_of [synthetic [scratch] [lines_of -200 0]]]
    list [format %.6g [dict get $figures k_high]] [format %.6g [dict get $figures err]]
} -result {-0.25 -200}

test bench_coef-decision-sign {exchanged decisions fail by the sign of their difference} -body {
    set figures [figures_of [synthetic [scratch] [lines_of 0 0] {swap 1}]]
    rounded $figures k_high k_low err_dac err
} -result {0.25 0.25 -200 -200}

# An ideal integrator gives a zero step at Vin = Vdac, where a per-point
# error would be infinite.
test bench_coef-ideal {an ideal integrator reads 0 % with Vin = Vdac among its points} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    set zero {}
    foreach point [gopsat::bench::coef::points {*}$paths] {
        lassign $point high u step
        if {abs($u) < 1e-12} {
            lappend zero $high [format %.3g $step]
        }
    }
    set figures [figures_of $paths]
    list $zero [lmap key {err err_in err_dac err_high err_low offset} {
        expr {abs([dict get $figures $key]) < 1e-9}
    }]
} -result {{1 0 0 0} {1 1 1 1 1 1}}

test bench_coef-few {four levels per decision are too few} -body {
    set cycles {}
    foreach level {1 0.5 -0.5 -1} {
        lappend cycles [list $level 1 1] [list $level 0 1]
    }
    fit_error [synthetic [scratch] [lines_of 0 0] [dict create cycles $cycles]]
} -match glob -result {*coef.tsv: d high has 4 distinct inputs, fewer than 5}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test bench_coef-data-missing {a missing deck output is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    file delete [lindex $paths 1]
    fit_error $paths
} -match glob -result {*coef.txt: no such ngspice output}

test bench_coef-data-empty {an empty deck output is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    gopsat::ngspice::write_file [lindex $paths 1] ""
    fit_error $paths
} -match glob -result {*coef.txt: ngspice output has no data rows}

test bench_coef-data-garbled {a garbled sample is named with its line} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    set lines [split [gopsat::ngspice::read_file [lindex $paths 1]] \n]
    lset lines 5 [regsub {^(\S+) \S+} [lindex $lines 5] {\1 oops}]
    gopsat::ngspice::write_file [lindex $paths 1] [join $lines \n]
    fit_error $paths
} -match glob -result {*coef.txt:6: y is 'oops', not a number}

test bench_coef-data-column {a deck output without the decision is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    set text [gopsat::ngspice::read_file [lindex $paths 1]]
    gopsat::ngspice::write_file [lindex $paths 1] [string map {decision d} $text]
    fit_error $paths
} -match glob -result {*coef.txt: ngspice output has no column decision}

test bench_coef-data-short {a deck output one sample short is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    set lines [split [string trim [gopsat::ngspice::read_file [lindex $paths 1]]] \n]
    gopsat::ngspice::write_file [lindex $paths 1] [join [lrange $lines 0 end-1] \n]\n
    fit_error $paths
} -match glob -result {*coef.txt: 32 samples, where *coef.tsv gives 32 cycles and so 33 samples}

test bench_coef-data-level {an input that differs from the schedule is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    set text [gopsat::ngspice::read_file [lindex $paths 0]]
    gopsat::ngspice::write_file [lindex $paths 0] [regsub -line {^12\t0.666667\t} $text "12\t0.5\t"]
    fit_error $paths
} -match glob -result {*coef.txt: input of cycle 12 is 0.1646* V, where *coef.tsv gives 0.5 of 0.247 V}

test bench_coef-data-decision {a decision that differs from the schedule is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    set text [gopsat::ngspice::read_file [lindex $paths 0]]
    gopsat::ngspice::write_file [lindex $paths 0] [regsub -line {^4\t1\t1\t1$} $text "4\t1\t0\t1"]
    fit_error $paths
} -match glob -result {*coef.txt: d - db of cycle 4 is 1.2 V, where *coef.tsv gives decision 0}

test bench_coef-schedule-missing {a missing schedule is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    file delete [lindex $paths 0]
    fit_error $paths
} -match glob -result {*coef.tsv: no coef schedule}

test bench_coef-schedule-empty {an empty schedule is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    gopsat::ngspice::write_file [lindex $paths 0] ""
    fit_error $paths
} -match glob -result {*coef.tsv: no header line}

test bench_coef-schedule-garbled {a garbled schedule line is named} -body {
    set paths [synthetic [scratch] [lines_of 0 0]]
    set text [gopsat::ngspice::read_file [lindex $paths 0]]
    gopsat::ngspice::write_file [lindex $paths 0] [regsub -line {^7\t-1\t1\t0$} $text "7\t-1\thigh\t0"]
    fit_error $paths
} -match glob -result {*coef.tsv:10: expected cycle 7, a level, a decision of 0 or 1 and a fit flag of 0 or 1}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test bench_coef-post {gopsat post coef prints the figures of the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
} -body {
    set folder [scratch]
    lassign [synthetic $folder [lines_of -0.4 0.1 2e-4 -3e-4]] schedule_path
    set ::env(SIGNOFF_DIR) $folder
    exec [info nameofexecutable] $gopsat post coef $schedule_path
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {err_pct = -0.554858
err_in_pct = -0.4
err_dac_pct = -0.554858
err_high_pct = -0.4
err_low_pct = 0.1
k_high = 0.249
k_low = 0.25025
c_high_mv = 0.2
c_low_mv = -0.3
offset_mv = -0.05}

test bench_coef-post-error {a failing post exits non-zero and names the file} -body {
    set folder [scratch]
    lassign [synthetic $folder [lines_of 0 0]] schedule_path data_path
    file delete $data_path
    list [catch {exec [info nameofexecutable] $gopsat post coef $schedule_path $data_path} message] \
        [string match "gopsat: *coef.txt: no such ngspice output*" $message]
} -result {1 1}

test bench_coef-post-no-folder {without a data file or SIGNOFF_DIR the post fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    gopsat::bench::coef::post $schedule
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {coef: no data file given and SIGNOFF_DIR is not set}

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

# Stand-in int1 of ideal elements with gain A and Cin on each summing node.
# Charge conservation on the summing node gives the step Cs/Ci (Vin - Vdac)
# / (1 + x) with x = (1 + (Cs + Cin)/Ci)/A, so the error is -x/(1 + x),
# about -(1 + (Cs + Cin)/Ci)/A. A = 100 and Cin = Cs make it -1.478 %
# at Ci = 4 Cs.
test bench_coef-finite-gain {the short deck reads a finite gain as the hand calculation} -body {
    set gain 100
    set cs [expr {[dict get $context cs_units] * [dict get $context unit]}]
    set ci [expr {[dict get $context ci_units] * [dict get $context unit]}]
    set cin $cs
    set x [expr {(1 + ($cs + $cin) / $ci) / $gain}]
    set expected [expr {-100 * $x / (1 + $x)}]
    set figures [coef_run stand-in [list [file join $cases int1_gain.spice]] \
        ".param standin_gain=$gain standin_cin=$cin standin_cs=$cs standin_ci=$ci\n"]
    set outside {}
    foreach key {err err_in err_dac err_high err_low} {
        set ratio [expr {[dict get $figures $key] / $expected}]
        if {abs($ratio - 1) > 0.01} {
            lappend outside "$key [format %.4g [dict get $figures $key]] % against\
                [format %.4g $expected] % (ratio [format %.4g $ratio])"
        }
    }
    set outside
} -result {}

# The real int1 with d and db exchanged at S3, one run at tt of about 30 s
test bench_coef-dac-polarity {int1 with d and db exchanged at S3 fails by its sign} -body {
    set folder [scratch]
    set swapped 0
    set lines {}
    foreach line [split [gopsat::ngspice::read_file [file join $gopsat::root netlist int1.spice]] \n] {
        if {[regexp {^(xs3[db][pn]\d+ \S+ )(db|d)( .*)$} $line -> head gate tail]} {
            set line $head[expr {$gate eq "d" ? "db" : "d"}]$tail
            incr swapped
        }
        lappend lines $line
    }
    set copy [file join $folder int1.spice]
    gopsat::ngspice::write_file $copy [join $lines \n]
    set figures [coef_run dac_swapped [list {*}[leaf_netlists] $copy]]
    set err [dict get $figures err]
    set fingers [gopsat::netlist::size [gopsat::netlist::read_sizes $gopsat::bench::sizes] \
        $gopsat::bench::sizes switch S3 fingers count]
    list [expr {$swapped == 4 * $fingers}] [expr {$err < -100 ? "fails" : "err_pct $err (ratio [format %.4g [expr {$err / -200.0}]])"}]
} -result {1 fails}

cleanupTests
