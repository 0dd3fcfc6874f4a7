# ------------------------------------------------------------------------------
# bench_settle.test: settle bench decks and post-processing
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set context [gopsat::bench::context $gopsat::bench::sizes]
set timing  [gopsat::bench::settle::timing $context]
set band    [dict get $timing band]
set step    [expr {[dict get $context a1] * 2 * [dict get $context full_scale]}]
set before  -0.188
set after   [expr {$before + $step}]

# levels of a clocked record that no case moves
set quiet {vcm {0 0.6} v(vcmo) {0 0.6} v(xdut.sump) {0 0.11} v(xdut.sumn) {0 0.11}
    v(xdut.tpp) {0 0.11} v(xdut.tpn) {0 0.11}}

# value of points {time value ...} at time, held beyond their ends
proc level_at {points time} {
    set last [lindex $points 1]
    foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
        if {$t1 eq "" || $time < $t0} {
            break
        }
        if {$time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set last $v1
    }
    expr {$time < [lindex $points 0] ? [lindex $points 1] : $last}
}

# wrdata file of columns {name points ...} on the union of their times
proc record {path columns} {
    set times {}
    dict for {name points} $columns {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set lines [list " time [dict keys $columns]"]
    foreach time [lsort -real -unique $times] {
        set row [format " %.15e" $time]
        dict for {name points} $columns {
            append row [format " %.15e" [level_at $points $time]]
        }
        lappend lines $row
    }
    gopsat::ngspice::write_file $path [join $lines \n]\n
}

# Stretched run: the state before the step up to its p2 edge, the state
# after it from there on
proc stretched_points {{from ""} {to ""}} {
    if {$from eq ""} {
        lassign [list $::before $::after] from to
    }
    set edge [dict get $::timing stretched_p2]
    list 0 $from $edge $from [expr {$edge + 1e-9}] $to \
        [expr {[dict get $::timing stretched_p2_end] + 1e-9}] $to
}

# Clocked run: the state before the step up to the p1 edge, then p1 points
# given from that edge, the state before the step up to the p2 edge, then
# p2 points given from that edge. Offsets are in ns, deviations in bands
# from the state of their phase.
proc clocked_points {p1 p2 {from ""} {to ""}} {
    if {$from eq ""} {
        lassign [list $::before $::after] from to
    }
    set points [list 0 $from]
    foreach phase {p1 p2} offsets [list $p1 $p2] level [list $from $to] {
        set edge [dict get $::timing $phase]
        lappend points $edge $from
        foreach {offset deviation} $offsets {
            lappend points [expr {$edge + $offset * 1e-9}] [expr {$level + $deviation * $::band}]
        }
    }
    lappend points [expr {[dict get $::timing p2_end] + 1e-9}] $to
    return $points
}

# Folder with a schedule (settle.tsv) and the records of its starts. Each
# start is {from to vout stretched columns}: its levels in V, the points of
# its clocked and stretched vout, and clocked columns other than the quiet
# ones.
proc run_starts {starts {own 0}} {
    set folder [scratch]
    set rows {}
    set index 0
    foreach start $starts {
        lassign $start from to vout stretched columns
        lappend rows [list [expr {$to > $from ? "up" : "down"}] $from $to [expr {$from >= 0 ? -1 : 1}]]
        record [file join $folder settle_clocked_$index.txt] [dict merge [list vout $vout] $::quiet $columns]
        record [file join $folder settle_stretched_$index.txt] [list vout $stretched]
        incr index
    }
    gopsat::ngspice::write_file [file join $folder settle.tsv] \
        [gopsat::bench::settle::schedule_text $rows $own $gopsat::bench::sizes]
    return $folder
}

proc run_case {clocked {stretched ""} {columns {}}} {
    if {$stretched eq ""} {
        set stretched [stretched_points]
    }
    run_starts [list [list $::before $::after $clocked $stretched $columns]]
}

proc measure {folder} {
    gopsat::bench::settle::measure $::context [file join $folder settle.tsv] $folder
}

proc figures {folder} {
    dict map {name value} [measure $folder] {format %.4f $value}
}

proc pick {folder names} {
    set figures [figures $folder]
    lmap name $names {dict get $figures $name}
}

proc times {folder} {
    pick $folder {ts_p1_ns ts_p2_ns ts_ns}
}

proc measure_error {folder} {
    catch {measure $folder} message
    return $message
}

# p2 overshooting by the full step at 2 ns, then 2 bands over the state
# 0.2 ns before the offset given, crossing the band edge at that offset
proc p2_entering {offset} {
    list 2 1000 [expr {$offset - 0.2}] 2 [expr {$offset + 0.2}] 0
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test settle-decks-forms {both forms, each deck with its title line and each schedule with its generator first} -body {
    lmap {name text} [gopsat::bench::settle::decks $context] {
        set title [expr {[file extension $name] eq ".spice"
            ? "\\* [file rootname $name]: \[^\n\]*, generated by gopsat bench from design/int1.sizes.tsv\n"
            : "# generated by gopsat bench from design/int1.sizes.tsv\n"}]
        list $name [regexp ^$title $text]
    }
} -result {{settle_short.spice 1} {settle_short.tsv 1} {settle_long.spice 1} {settle_long.tsv 1}}

proc decks_only {} {
    lmap {name text} [gopsat::bench::settle::decks $::context] {
        if {[file extension $name] ne ".spice"} continue
        set text
    }
}

test settle-decks-parts {every form feeds int1 from vdd, holds reltol, loads int1 with int2 and writes both runs of every start} -body {
    lmap text [decks_only] {
        set found {}
        foreach pattern {
            {\nvvdd +vdd +0 +\{vdd\}\n}
            {\n\.option method=gear klu reltol=1e-5\n}
            {\nxdut vinp vinn outp outn refp refn d db vcmi vcmo ibias p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 int1\n}
            {\nxint2p outp int2dacp hold2 sum2 p1 p1e p2 0 int2load\n}
            {\nxint2n outn int2dacn hold2 sum2 p1 p1e p2 0 int2load\n}
            {\nvint2dacp int2dacp 0 \{vdd/2\+int2sign\*fullscale/2\}\n}
            {\nvint2dacn int2dacn 0 \{vdd/2-int2sign\*fullscale/2\}\n}
            {\n\.save v\(outp\) v\(outn\) v\(ibias\) v\(vcmo\) v\(xdut\.sump\) v\(xdut\.sumn\) v\(xdut\.tpp\) v\(xdut\.tpn\)\n}
        } {
            lappend found [regexp $pattern $text]
        }
        set clocked {\nalterparam lasthalf = 1\.25e-08\nreset\ntran \S+ \S+\nlet vout = v\(outp\) - v\(outn\)\nlet vcm = \(v\(outp\) \+ v\(outn\)\)/2\nwrdata settle_clocked_\d+\.txt vout vcm v\(vcmo\) v\(xdut\.sump\) v\(xdut\.sumn\) v\(xdut\.tpp\) v\(xdut\.tpn\)\n}
        set stretched {\nalterparam lasthalf = 5e-07\nreset\ntran \S+ \S+\nlet vout = v\(outp\) - v\(outn\)\nwrdata settle_stretched_\d+\.txt vout\n}
        lappend found [regexp -all $clocked $text] [regexp -all $stretched $text] [regexp {\n\.endc\n\.end\n$} $text]
    }
} -result {{1 1 1 1 1 1 1 1 10 10 1} {1 1 1 1 1 1 1 1 18 18 1}}

# In half periods from the first p1 edge: the p2 of the cycle before the
# measured one runs from 2 m - 1 to 2 m - gap.
test settle-decks-input-change {the input steps inside the p2 before the measured cycle} -body {
    set measured $gopsat::bench::settle::measured
    set gap [expr {2 * [dict get $context gap] / [dict get $context period]}]
    lmap text [decks_only] {
        set found {}
        foreach source {vvinp vvinn} {
            set pattern "\n$source \\S+ 0 pwl\\(0 \\S+ \\{start\\+(\[0-9.\]+)\\*half\\} "
            lappend found [expr {[regexp $pattern $text -> offset]
                && $offset > 2 * $measured - 1 && $offset < 2 * $measured - $gap}]
        }
        set found
    }
} -result {{1 1} {1 1}}

test settle-decks-steps {the long form takes half the steps of the short form, and the clocked run ends with the measured cycle} -body {
    lmap text [decks_only] {
        lsort -unique [regexp -all -inline -line {^tran \S+ \S+$} $text]
    }
} -result {{{tran 1e-09 1.05101e-06} {tran 5e-11 7.6013e-08}} {{tran 2.5e-11 7.6013e-08} {tran 5e-10 1.05101e-06}}}

test settle-decks-committed {the committed decks and schedules are the generated ones} -body {
    lmap {name text} [gopsat::bench::settle::decks $context] {
        expr {$text eq [gopsat::ngspice::read_file [file join $gopsat::root bench $name]]}
    }
} -result {1 1 1 1}

# Value of a deck expression in braces at the deck's parameters and the
# alterparam values given
proc deck_value {text expression values} {
    foreach {whole name value} [regexp -all -inline -line {^\.param (\S+)\s+= (\S+)$} $text] {
        if {![dict exists $values $name]} {
            dict set values $name $value
        }
    }
    dict with values {}
    expr [regsub -all {([a-z][a-z0-9]*)} [string trim $expression "{}"] {$\1}]
}

# Each start's alterparam values and file names, read from the deck, give
# the differential levels of its sources and .ic. Every run must start at
# the schedule's state, hold the input at the DAC level until the step,
# step the input to the other level in the schedule's direction, and take
# int2's DAC level opposite to the start state.
test settle-decks-schedule {every start of the deck is the schedule's} -body {
    set result {}
    foreach {name text} [gopsat::bench::settle::decks $context] {
        if {[file extension $name] ne ".spice"} continue
        set path [file join [scratch] settle.tsv]
        gopsat::ngspice::write_file $path [dict get [gopsat::bench::settle::decks $context] [file rootname $name].tsv]
        set starts [gopsat::bench::settle::read_schedule $path]

        regexp -line {^\.ic v\(outp\)=(\S+) v\(outn\)=(\S+) } $text -> icp icn
        regexp -line {^vvinp vinp 0 pwl\(0 (\S+) \S+ \S+ \S+ (\S+)\)$} $text -> inp_before inp_after
        regexp -line {^vvinn vinn 0 pwl\(0 (\S+) \S+ \S+ \S+ (\S+)\)$} $text -> inn_before inn_after
        regexp -line {^vd +d +0 (\S+)$} $text -> d
        regexp -line {^vint2dacp int2dacp 0 (\S+)$} $text -> int2p
        regexp -line {^vint2dacn int2dacn 0 (\S+)$} $text -> int2n
        set blocks [regexp -all -inline {\n\* start (\d+),[^\n]*\nalterparam state = (\S+)\nalterparam direction = (\S+)\nalterparam int2sign = (\S+)\n[^*]*?wrdata (\S+) [^*]*?wrdata (\S+) vout\n} $text]

        set wrong {}
        set full [dict get $context full_scale]
        foreach {whole index state direction int2sign clocked stretched} $blocks start $starts {
            set values [dict create state $state direction $direction int2sign $int2sign]
            set ic [expr {[deck_value $text $icp $values] - [deck_value $text $icn $values]}]
            set input [expr {[deck_value $text $inp_before $values] - [deck_value $text $inn_before $values]}]
            set stepped [expr {[deck_value $text $inp_after $values] - [deck_value $text $inn_after $values]}]
            set dac [expr {[deck_value $text $d $values] > [deck_value $text vdd {}] / 2 ? $full : -$full}]
            set int2 [expr {[deck_value $text $int2p $values] - [deck_value $text $int2n $values]}]
            set up [expr {[dict get $start direction] eq "up"}]
            if {$start eq "" || $index != [dict get $start index] || abs($ic - [dict get $start from]) > 1e-9
                    || abs($input - $dac) > 1e-9 || abs($stepped + $dac) > 1e-9 || ($stepped > $dac) != $up
                    || abs([dict get $start to] - [dict get $start from] - ($up ? $step : -$step)) > 1e-6
                    || abs($int2 - [dict get $start int2] * $full) > 1e-9 || [dict get $start int2] * [dict get $start from] > 0
                    || $clocked ne [dict get $start clocked] || $stretched ne [dict get $start stretched]} {
                lappend wrong $index
            }
        }
        lappend result $name [llength $starts] [expr {[llength $blocks] / 7}] $wrong
    }
    set result
} -result {settle_short.spice 10 10 {} settle_long.spice 18 18 {}}

# The starts of each direction run evenly from one peak to the other peak
# less the step.
test settle-schedule-starts {five starts each way in the short form and nine in the long form, across the output range} -body {
    set peak [dict get $context peak]
    set result {}
    foreach {name text} [gopsat::bench::settle::decks $context] {
        if {[file extension $name] ne ".tsv"} continue
        set path [file join [scratch] $name]
        gopsat::ngspice::write_file $path $text
        set starts [gopsat::bench::settle::read_schedule $path]
        set found {}
        foreach direction {up down} sign {1 -1} {
            set levels [lmap start $starts {
                if {[dict get $start direction] ne $direction} continue
                dict get $start from
            }]
            set count [llength $levels]
            set spacing [expr {(2 * $peak - $step) / ($count - 1)}]
            set off 0
            set i 0
            foreach level $levels {
                set off [expr {max($off, abs($level - $sign * ($i * $spacing - $peak)))}]
                incr i
            }
            lappend found $direction $count [expr {$off < 1e-6}]
        }
        lappend result $name $found [lsort -unique [lmap start $starts {dict get $start own}]]
    }
    set result
} -result {settle_short.tsv {up 5 1 down 5 1} 0 settle_long.tsv {up 9 1 down 9 1} 1}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

test settle-timing {windows of 11.55 ns in the measured cycle, band of 123.5 uV, common mode over the last ns} -body {
    lmap name {p1 p1_end p2 p2_end cm cycle_end stretched_p1_end stretched_p2_end band} {
        set value [dict get $timing $name]
        format %.4f [expr {$name eq "band" ? $value * 1e6 : $value * 1e9}]
    }
} -result {51.0130 62.5630 63.5130 75.0630 74.0630 76.0130 550.0630 1050.0630 123.5000}

# ------------------------------------------------------------------------------
# Settling times
# ------------------------------------------------------------------------------

test settle-p2-just-in {an output that enters the band 0.1 ns before the window end} -body {
    times [run_case [clocked_points {} [p2_entering 11.45]]]
} -result {0.0000 11.4500 11.4500}

test settle-p2-just-late {an output that enters the band 0.1 ns after the window end gives the period} -body {
    times [run_case [clocked_points {} [p2_entering 11.65]]]
} -result {0.0000 25.0000 25.0000}

test settle-p1-just-in {a p1 output that enters the band 0.1 ns before the window end} -body {
    times [run_case [clocked_points {0.5 100 11.25 2 11.65 0} {1 0}]]
} -result {11.4500 0.9990 11.4500}

test settle-p1-just-late {a p1 output that enters the band 0.1 ns after the window end gives the period} -body {
    times [run_case [clocked_points {0.5 100 11.45 2 11.85 0} {1 0}]]
} -result {25.0000 0.9990 25.0000}

# enters at 3.333 ns, leaves at 6.333 ns and is back at 7.667 ns
test settle-p2-last-entry {the last entry into the band counts} -body {
    times [run_case [clocked_points {} {2 3 4 0 6 0 7 3 8 0}]]
} -result {0.0000 7.6667 7.6667}

# p1 from 100 bands at 0.5 ns down to the state at 8.5 ns enters at
# 0.5 + 0.99 * 8 = 8.42 ns; p2 ramps in from the old state at 6 ns and
# enters at 0.999 * 6 = 5.994 ns.
test settle-later-p1 {ts is the p1 time where p1 is later} -body {
    times [run_case [clocked_points {0.5 100 8.5 0} {6 0}]]
} -result {8.4200 5.9940 8.4200}

test settle-later-p2 {ts is the p2 time where p2 is later} -body {
    times [run_case [clocked_points {0.5 100 4.5 0} {10 0}]]
} -result {4.4600 9.9900 9.9900}

# The clocked output moves to the new state in the gap before p2.
test settle-never-left {an output that never leaves the band gives 0} -body {
    set gap [expr {[dict get $timing p2] - 0.4e-9}]
    set clocked [list 0 [expr {$before + 0.5 * $band}] $gap [expr {$before + 0.5 * $band}] \
        [expr {$gap + 0.1e-9}] [expr {$after - 0.5 * $band}] [expr {[dict get $timing p2_end] + 1e-9}] [expr {$after - 0.5 * $band}]]
    times [run_case $clocked]
} -result {0.0000 0.0000 0.0000}

# The window ends 1.5 bands (p1) and 0.5 bands (p2) over the references.
test settle-levels {references and window-end levels in mV} -body {
    pick [run_case [clocked_points {0.5 100 11.45 2 11.85 0} [p2_entering 11.45]]] {ref_p1_mv out_p1_mv ref_p2_mv out_p2_mv}
} -result {-188.0000 -187.8148 -64.5000 -64.4382}

# v = step (1 - exp(-t/tau)) from the p2 edge enters a band of 1e-3 of the
# step at tau ln(1000), 6.9078 ns for tau = 1 ns.
test settle-exponential {exponential settling against tau ln(1000), within one 10 ps sample} -body {
    set edge [dict get $timing p2]
    set points [list 0 $before $edge $before]
    for {set k 1} {$k <= 1300} {incr k} {
        set time [expr {$k * 1e-11}]
        lappend points [expr {$edge + $time}] [expr {$before + $step * (1 - exp(-$time / 1e-9))}]
    }
    lassign [times [run_case $points]] p1 p2
    set hand [expr {log(1000.0)}]
    list $p1 [expr {abs($p2 - $hand) <= 0.01 ? "within" : "off by ratio [expr {$p2 / $hand}]"}]
} -result {0.0000 within}

# ------------------------------------------------------------------------------
# Worst start
# ------------------------------------------------------------------------------

# Two starts: one up from before, one down from +0.1 V, whose p1 and p2
# enter the band at the offsets given
proc two_starts {first second {columns {{} {}}}} {
    set starts {}
    foreach offsets [list $first $second] from [list $::before 0.1] sign {1 -1} extra $columns {
        lassign $offsets p1 p2
        set to [expr {$from + $sign * $::step}]
        lappend starts [list $from $to [clocked_points [list 0.5 100 $p1 0] [p2_entering $p2] $from $to] \
            [stretched_points $from $to] $extra]
    }
    return $starts
}

test settle-worst-start {the slower start gives ts and its levels, in both orders} -body {
    set starts [two_starts {4 9} {4 7}]
    lmap order [list $starts [lreverse $starts]] {
        pick [run_starts $order] {ts_ns ts_from_mv ts_to_mv ref_p2_mv}
    }
} -result {{9.0000 -188.0000 -64.5000 -64.5000} {9.0000 -188.0000 -64.5000 -64.5000}}

test settle-worst-start-down {the slower start gives ts and its levels where it steps down, in both orders} -body {
    set starts [two_starts {4 7} {4 9}]
    lmap order [list $starts [lreverse $starts]] {
        pick [run_starts $order] {ts_ns ts_from_mv ts_to_mv ref_p2_mv}
    }
} -result {{9.0000 100.0000 -23.5000 -23.5000} {9.0000 100.0000 -23.5000 -23.5000}}

# p1 enters at 0.5 + 0.99 (offset - 0.5) ns
test settle-worst-phases {ts_p1 and ts_p2 each take their own worst start, in both orders} -body {
    set starts [two_starts {8.5 6} {4.5 7}]
    lmap order [list $starts [lreverse $starts]] {
        pick [run_starts $order] {ts_p1_ns ts_p2_ns ts_ns ts_from_mv}
    }
} -result {{8.4200 7.0000 8.4200 -188.0000} {8.4200 7.0000 8.4200 -188.0000}}

test settle-own-figures {a schedule that asks for each start's own figures prints them under its index} -body {
    set starts [two_starts {4 9} {4 7} [list {} [list v(xdut.sumn) [list 0 0.11 [dict get $timing p2] 0.03]]]]
    set figures [figures [run_starts $starts 1]]
    lmap name [lsort [dict keys $figures]] {
        if {![string match start* $name]} continue
        list $name [dict get $figures $name]
    }
} -result {{start0_ts_ns 9.0000} {start0_ts_p1_ns 3.9650} {start0_ts_p2_ns 9.0000} {start0_vocm_err_mv 0.0000} {start0_vocm_high_mv 0.0000} {start0_vocm_low_mv 0.0000} {start0_vsum_min_mv 110.0000} {start1_ts_ns 7.0000} {start1_ts_p1_ns 3.9650} {start1_ts_p2_ns 7.0000} {start1_vocm_err_mv 0.0000} {start1_vocm_high_mv 0.0000} {start1_vocm_low_mv 0.0000} {start1_vsum_min_mv 30.0000}}

test settle-no-own-figures {a schedule that does not ask for them prints no start's own figures} -body {
    set figures [figures [run_starts [two_starts {4 9} {4 7}]]]
    lsearch -all -inline [dict keys $figures] start*
} -result {}

# ------------------------------------------------------------------------------
# Common mode and summing node
# ------------------------------------------------------------------------------

# Clocked common mode from vcmo plus points {time offset ...}, times in ns
# from the p2 edge and offsets in mV, against a vcmo of 0.54 V
proc cm_columns {points} {
    set edge [dict get $::timing p2]
    set vcm [list 0 0.54]
    foreach {time offset} $points {
        lappend vcm [expr {$edge + $time * 1e-9}] [expr {0.54 + $offset * 1e-3}]
    }
    list vcm $vcm v(vcmo) [list 0 0.54]
}

proc cm_case {points} {
    run_case [clocked_points {} {6 0}] "" [cm_columns $points]
}

# The window runs from 10.55 to 11.55 ns after the p2 edge. The common
# mode rises by 3 mV/ns from +4 mV at the window start, so its mean is
# 4 + 3 / 2 = 5.5 mV. It is sampled every 0.13 ns, off the window's ends,
# and falls to -150 mV after the window, as S4 opens, and sits at +80 mV
# before it. A window moved by one edge reads 0.15 mV off.
test settle-cm-hand {a common-mode ramp over the window against its hand mean, within 1 uV} -body {
    set points {0.5 80 9.5 80}
    for {set k 0} {$k <= 12} {incr k} {
        set time [expr {10.05 + 0.13 * $k}]
        lappend points $time [expr {4 + 3 * ($time - 10.55)}]
    }
    lappend points 11.66 -150 12.4 -100
    set error [dict get [measure [cm_case $points]] vocm_err_mv]
    expr {abs($error - 5.5) < 1e-3 ? "within" : "off by ratio [expr {$error / 5.5}]"}
} -result {within}

test settle-cm-just-over {a common mode 10.01 mV over vcmo through the window} -body {
    pick [cm_case {9 10.01 11.6 10.01 11.7 -150}] vocm_err_mv
} -result {10.0100}

test settle-cm-just-under {a common mode 10.01 mV under vcmo through the window} -body {
    pick [cm_case {9 -10.01 11.6 -10.01 11.7 -150}] vocm_err_mv
} -result {-10.0100}

# Excursions: +90 mV 0.2 ns into p1, -180 mV as p2e falls. The -400 mV
# before the measured cycle and the +300 mV after its end do not count.
test settle-cm-excursion {the least and greatest common mode over the measured cycle} -body {
    set p1 [expr {[dict get $timing p1] - [dict get $timing p2]}]
    set end [expr {([dict get $timing cycle_end] - [dict get $timing p2]) * 1e9}]
    set offset [expr {$p1 * 1e9}]
    pick [cm_case [list [expr {$offset - 10}] -400 [expr {$offset - 5}] 0 [expr {$offset + 0.2}] 90 \
        [expr {$offset + 1}] 0 11.5 0 11.7 -180 [expr {$end - 0.2}] 0 [expr {$end + 0.1}] 0 [expr {$end + 0.5}] 300]] \
        {vocm_low_mv vocm_high_mv}
} -result {-180.0000 90.0000}

test settle-cm-worst {the worst common-mode error by magnitude keeps its sign, in both orders} -body {
    set result {}
    foreach {first second} {6 -8 -6 8} {
        set starts [two_starts {4 7} {4 7} [list [cm_columns [list 9 $first]] [cm_columns [list 9 $second]]]]
        foreach order [list $starts [lreverse $starts]] {
            lappend result [pick [run_starts $order] vocm_err_mv]
        }
    }
    set result
} -result {-8.0000 -8.0000 8.0000 8.0000}

test settle-cm-range {the common mode's least and greatest over all starts, in both orders} -body {
    set starts [two_starts {4 7} {4 7} [list [cm_columns {5 -120 6 30}] [cm_columns {5 -90 6 50}]]]
    lmap order [list $starts [lreverse $starts]] {
        pick [run_starts $order] {vocm_low_mv vocm_high_mv}
    }
} -result {{-120.0000 50.0000} {-120.0000 50.0000}}

# one node dipping to level at time, in ns from the p2 edge
proc dip {node level time} {
    set edge [dict get $::timing p2]
    list $node [list 0 0.11 [expr {$edge + ($time - 0.1) * 1e-9}] 0.11 [expr {$edge + $time * 1e-9}] $level \
        [expr {$edge + ($time + 0.1) * 1e-9}] 0.11]
}

test settle-sum-just-under {a summing node 49.99 mV over ground as p2e falls} -body {
    pick [run_case [clocked_points {} {6 0}] "" [dip v(xdut.sump) 0.04999 11.65]] vsum_min_mv
} -result {49.9900}

test settle-sum-nodes {each summing node and top plate can set the floor} -body {
    lmap node {v(xdut.sump) v(xdut.sumn) v(xdut.tpp) v(xdut.tpn)} {
        pick [run_case [clocked_points {} {6 0}] "" [dip $node -0.02 12.0]] vsum_min_mv
    }
} -result {-20.0000 -20.0000 -20.0000 -20.0000}

# The p1 edge is 12.5 ns before the p2 edge, the cycle's end 12.5 ns
# after. The top plate's dip to 60 mV ends at 85 mV at the p1 edge.
test settle-sum-cycle {a dip before the measured cycle or after its end does not count} -body {
    set case [run_case [clocked_points {} {6 0}] "" \
        [dict merge [dip v(xdut.sump) -0.3 -13] [dip v(xdut.sumn) -0.3 13] [dip v(xdut.tpp) 0.06 -12.55]]]
    pick $case vsum_min_mv
} -result {85.0000}

test settle-sum-worst {the lowest node over all starts, in both orders} -body {
    set starts [two_starts {4 7} {4 7} [list [dip v(xdut.tpn) 0.03 11.7] [dip v(xdut.sump) 0.02 1.0]]]
    lmap order [list $starts [lreverse $starts]] {
        pick [run_starts $order] vsum_min_mv
    }
} -result {20.0000 20.0000}

# ------------------------------------------------------------------------------
# Bad runs
# ------------------------------------------------------------------------------

proc good_case {} {
    run_case [clocked_points {0.5 100 8.5 0} {6 0}]
}

test settle-missing-clocked {a missing clocked waveform names its file} -body {
    set folder [good_case]
    file delete [file join $folder settle_clocked_0.txt]
    measure_error $folder
} -match glob -result {*/settle_clocked_0.txt: no such ngspice output}

test settle-missing-stretched {a missing stretched waveform names its file} -body {
    set folder [good_case]
    file delete [file join $folder settle_stretched_0.txt]
    measure_error $folder
} -match glob -result {*/settle_stretched_0.txt: no such ngspice output}

test settle-missing-second {a missing file of a later start names it} -body {
    set folder [run_starts [two_starts {4 9} {4 7}]]
    file delete [file join $folder settle_clocked_1.txt]
    measure_error $folder
} -match glob -result {*/settle_clocked_1.txt: no such ngspice output}

test settle-empty {an empty waveform names its file} -body {
    set folder [good_case]
    gopsat::ngspice::write_file [file join $folder settle_clocked_0.txt] ""
    measure_error $folder
} -match glob -result {*/settle_clocked_0.txt: ngspice output has no data rows}

test settle-garbled {a value that is not a number names the file and line} -body {
    set folder [good_case]
    set path [file join $folder settle_stretched_0.txt]
    set lines [split [gopsat::ngspice::read_file $path] \n]
    gopsat::ngspice::write_file $path [join [lreplace $lines 2 2 " 1e-9 oops"] \n]
    measure_error $folder
} -match glob -result {*/settle_stretched_0.txt:3: vout is 'oops', not a number}

test settle-garbled-node {a summing-node value that is not a number names the file and line} -body {
    set folder [good_case]
    set path [file join $folder settle_clocked_0.txt]
    set lines [split [gopsat::ngspice::read_file $path] \n]
    gopsat::ngspice::write_file $path [join [lreplace $lines 2 2 [lreplace [lindex $lines 2] 5 5 nan]] \n]
    measure_error $folder
} -match glob -result {*/settle_clocked_0.txt:3: v(xdut.sumn) is 'nan', not a number}

test settle-cut-line {a last line cut short names the file and line} -body {
    set folder [good_case]
    set path [file join $folder settle_clocked_0.txt]
    set text [string trimright [gopsat::ngspice::read_file $path]]
    gopsat::ngspice::write_file $path [string range $text 0 [string last " " $text]]\n
    measure_error $folder
} -match glob -result {*/settle_clocked_0.txt:*: expected 8 values, found 7}

test settle-short-clocked {a clocked run that stops before the measured cycle ends names its file} -body {
    set points [clocked_points {} {6 0}]
    measure_error [run_case [lrange $points 0 end-2]]
} -match glob -result {*/settle_clocked_0.txt: the waveform runs from 0.000 ns to 69.513 ns and does not cover 0 to 76.013 ns}

test settle-short-stretched {a stretched run that stops before its p2 window ends names its file} -body {
    set points [stretched_points]
    measure_error [run_case [clocked_points {} {6 0}] [lrange $points 0 end-2]]
} -match glob -result {*/settle_stretched_0.txt: the waveform runs from 0.000 ns to 552.013 ns and does not cover 0 to 1050.063 ns}

test settle-time-back {a time that falls names the file and line} -body {
    set folder [good_case]
    set path [file join $folder settle_clocked_0.txt]
    set lines [split [gopsat::ngspice::read_file $path] \n]
    gopsat::ngspice::write_file $path [join [linsert $lines 3 [lindex $lines 1]] \n]
    measure_error $folder
} -match glob -result {*/settle_clocked_0.txt:4: time 0.000 ns falls}

# The earlier copy of the repeated time holds an output 50 mV off, which
# the start check would refuse if that copy were kept.
test settle-time-repeated {a time printed twice keeps the later sample, and the figures stand} -body {
    set folder [good_case]
    set first [measure $folder]
    set path [file join $folder settle_clocked_0.txt]
    set lines [split [gopsat::ngspice::read_file $path] \n]
    set row [regexp -all -inline {\S+} [lindex $lines 1]]
    set earlier [lreplace $row 1 1 [expr {[lindex $row 1] + 0.05}]]
    gopsat::ngspice::write_file $path [join [linsert $lines 1 " [join $earlier { }] "] \n]
    set kept [measure $folder]

    # the same copy alone, as the only sample at that time
    gopsat::ngspice::write_file $path [join [lreplace $lines 1 1 " [join $earlier { }] "] \n]
    list [expr {$kept eq $first}] [catch {measure $folder}]
} -result {1 1}

test settle-no-vout {a file without the vout column names it} -body {
    set folder [good_case]
    record [file join $folder settle_clocked_0.txt] [dict merge [list v(outp) [clocked_points {} {6 0}]] $quiet]
    measure_error $folder
} -match glob -result {*/settle_clocked_0.txt: ngspice output has no column vout}

test settle-no-top-plate {a clocked file without a top plate's column names it} -body {
    set folder [good_case]
    record [file join $folder settle_clocked_0.txt] [dict remove [dict merge [list vout [clocked_points {} {6 0}]] $quiet] v(xdut.tpn)]
    measure_error $folder
} -match glob -result {*/settle_clocked_0.txt: ngspice output has no column v(xdut.tpn)}

test settle-other-start {a run that starts away from the schedule's state names both files} -body {
    measure_error [run_case [clocked_points {} {6 0} -0.186 [expr {-0.186 + $step}]]]
} -match glob -result {*/settle_clocked_0.txt: the run starts at -186.000 mV, where */settle.tsv gives -188.000 mV for start 0}

test settle-other-step {a stretched run that steps the other way names both files} -body {
    measure_error [run_case [clocked_points {} {6 0}] [stretched_points $before [expr {$before - $step}]]]
} -match glob -result {*/settle_stretched_0.txt: the measured cycle steps by -123.500 mV, where */settle.tsv gives 123.500 mV for start 0}

# ------------------------------------------------------------------------------
# Bad schedules
# ------------------------------------------------------------------------------

set schedule_header "start\tdirection\tfrom\tto\tint2\tclocked\tstretched\town"

proc schedule_error {lines} {
    set folder [good_case]
    gopsat::ngspice::write_file [file join $folder settle.tsv] [join $lines \n]\n
    measure_error $folder
}

test settle-schedule-missing {a missing schedule names its file} -body {
    set folder [good_case]
    file delete [file join $folder settle.tsv]
    measure_error $folder
} -match glob -result {*/settle.tsv: no settle schedule}

test settle-schedule-header {a schedule without its header names the file and line} -body {
    schedule_error [list "# settle" "start\tdirection\tfrom"]
} -match glob -result {*/settle.tsv:2: expected the header start direction from to int2 clocked stretched own}

test settle-schedule-empty {a schedule without starts names its file} -body {
    schedule_error [list $schedule_header]
} -match glob -result {*/settle.tsv: no starts}

test settle-schedule-short-row {a row short of a field names the file and line} -body {
    schedule_error [list $schedule_header [join {0 up -0.188 -0.05 1 settle_clocked_0.txt settle_stretched_0.txt} \t]]
} -match glob -result {*/settle.tsv:2: expected start 0, a direction of up or down, start and target levels in V that step that way, an int2 sign of 1 or -1, two file names and a flag of 0 or 1}

test settle-schedule-garbled {garbled fields name the file and line} -body {
    lmap fields {
        {0 sideways -0.188 -0.05 1 settle_clocked_0.txt settle_stretched_0.txt 0}
        {0 up minus -0.05 1 settle_clocked_0.txt settle_stretched_0.txt 0}
        {0 up -0.05 -0.188 1 settle_clocked_0.txt settle_stretched_0.txt 0}
        {0 up -0.188 -0.05 0 settle_clocked_0.txt settle_stretched_0.txt 0}
        {0 up -0.188 -0.05 1 ../settle_clocked_0.txt settle_stretched_0.txt 0}
        {0 up -0.188 -0.05 1 settle_clocked_0.txt settle_stretched_0.txt yes}
        {1 up -0.188 -0.05 1 settle_clocked_0.txt settle_stretched_0.txt 0}
    } {
        string match "*/settle.tsv:2: expected start 0, *" [schedule_error [list $schedule_header [join $fields \t]]]
    }
} -result {1 1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

set gopsat_command [list [info nameofexecutable] [file join $gopsat::root bin gopsat]]

test settle-post-folder {gopsat post settle prints name = value lines for a schedule and a folder} -body {
    set folder [good_case]
    exec {*}$gopsat_command post settle [file join $folder settle.tsv] $folder
} -result {ts_ns        = 8.4200
ts_p1_ns     = 8.4200
ts_p2_ns     = 5.9940
ts_from_mv   = -188.0000
ts_to_mv     = -64.5000
ref_p1_mv    = -188.0000
out_p1_mv    = -188.0000
ref_p2_mv    = -64.5000
out_p2_mv    = -64.5000
vocm_err_mv  = 0.0000
vocm_low_mv  = 0.0000
vocm_high_mv = 0.0000
vsum_min_mv  = 110.0000}

# The whole output is read before its first line is taken, so the post
# never writes into a closed pipe.
test settle-post-signoff-dir {without a folder the post reads SIGNOFF_DIR} -body {
    set folder [good_case]
    set output [exec env SIGNOFF_DIR=$folder {*}$gopsat_command post settle [file join $folder settle.tsv]]
    lindex [split $output \n] 0
} -result {ts_ns        = 8.4200}

test settle-post-no-folder {without a folder or SIGNOFF_DIR the post fails} -body {
    set folder [good_case]
    catch {exec env -u SIGNOFF_DIR {*}$gopsat_command post settle [file join $folder settle.tsv]} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result {1 {gopsat: settle: no run folder given and SIGNOFF_DIR is not set}}

test settle-post-no-schedule {without a schedule the post fails with its usage} -body {
    catch {exec env SIGNOFF_DIR=[good_case] {*}$gopsat_command post settle} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -result {1 {gopsat: usage: gopsat post settle SCHEDULE [FOLDER]}}

test settle-post-bad-file {a bad waveform fails the post with the file's name} -body {
    set folder [good_case]
    file delete [file join $folder settle_stretched_0.txt]
    catch {exec {*}$gopsat_command post settle [file join $folder settle.tsv] $folder} message options
    list [lindex [dict get $options -errorcode] 2] [string match "gopsat: */settle_stretched_0.txt: no such ngspice output" $message]
} -result {1 1}

test settle-post-committed-schedule {the post reads a committed schedule, and fails on the first start's missing file} -body {
    set folder [scratch]
    catch {exec {*}$gopsat_command post settle [file join $gopsat::root bench settle_short.tsv] $folder} message options
    list [lindex [dict get $options -errorcode] 2] [string match "gopsat: */settle_clocked_0.txt: no such ngspice output" $message]
} -result {1 1}

cleanupTests
