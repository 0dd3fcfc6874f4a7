# ------------------------------------------------------------------------------
# check.test: prediction check against small ngspice cases
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set cases  [file join $gopsat::root tests cases check]
set limits [file join $cases tt.limits.toml]
set gopsat [file join $gopsat::root bin gopsat]

# One run of bin/gopsat check-predict per case folder, kept for the tests
# that read its output. Returns the exit status and the printed lines.
proc check_run {folder args} {
    set build [scratch]
    set status 0
    if {[catch {
        exec [info nameofexecutable] $::gopsat check-predict --cases [file join $::cases $folder] \
            --limits $::limits --build $build {*}$args 2>@1
    } output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : "error"}]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    list $status [split $output \n]
}

proc lines_like {lines pattern} {
    lmap line $lines {
        if {![string match $pattern $line]} continue
        set line
    }
}

# verdict column of a case's rows, in order
proc verdicts {lines id} {
    lmap line [lines_like $lines "tt * $id *"] {
        if {![regexp {%\s+(\S+)$} $line -> verdict]} {
            set verdict ""
        }
        set verdict
    }
}

proc point {predicted simulated} {
    dict create label - predicted $predicted simulated $simulated \
        error [gopsat::check::relative $predicted $simulated]
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

test corners-limits {the locked limits file gives three corners} -body {
    lmap corner [gopsat::check::read_corners [file join $gopsat::root signoff int1.limits.toml]] {
        dict with corner {}
        list $name $process $vdd $temp $res $cap
    }
} -result {{tt tt 1.2 27.0 nominal nominal} {ss_lv ss 1.08 27.0 high high} {ff_hv ff 1.32 27.0 low low}}

foreach {name pattern} {
    garbled      {*garbled.limits.toml:7: cannot read 'process = tt' in a \[\[corner\]\] table}
    no_vdd       {*no_vdd.limits.toml:5: \[\[corner\]\] has no vdd}
    unknown_key  {*unknown_key.limits.toml:10: unknown corner key vbb (takes name, process, vdd, temp, res, cap)}
    twice        {*twice.limits.toml:11: corner tt is given twice}
    no_corner    {*no_corner.limits.toml: no \[\[corner\]\] tables}
    missing      {*missing.limits.toml: no limits file}
} {
    test corners-$name "refuses $name.limits.toml" -body {
        gopsat::check::read_corners [file join $cases $name.limits.toml]
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

set corners [gopsat::check::read_corners $limits]

test case-read {a case file gives its keys and one point per sweep value} -body {
    set case [gopsat::check::read_case [file join $cases unlisted worst_up.case] $corners]
    list [dict get $case figure] [dict get $case corners] [dict get $case tolerance] \
        [lmap point [gopsat::check::points $case [lindex $corners 0]] {
            list [dict get $point id] [dict get $point label]
        }]
} -result {level tt 0.25 {{worst_up_tt_1 x=1} {worst_up_tt_2 x=2} {worst_up_tt_3 x=3}}}

foreach {name pattern} {
    unknown_keyword  {*unknown_keyword.case:5: unknown keyword 'figures' (takes figure, *)}
    twice            {*twice.case:6: figure is given twice}
    wide_tolerance   {*wide_tolerance.case:7: tolerance must be one number above 0 and below 0.5, so that a factor of 2 is caught}
    bad_corner       {*bad_corner.case:6: corner nokit is not in the limits file (has tt)}
    placeholder      {*placeholder.case: netlist has an unknown placeholder @vin@ (takes @point@, @vdd@, @temp@)}
    unfinished       {*unfinished.case:9: unfinished command (an open brace or quote)}
    no_predict       {*no_predict.case: no predict}
    silent           {*silent.case: measure never prints @point@}
} {
    test case-$name "refuses $name.case" -body {
        gopsat::check::read_case [file join $cases bad $name.case] $corners
    } -returnCodes error -match glob -result $pattern
}

test case-deck {one deck loads the models once and sets the corner's supply} -body {
    set case [gopsat::check::read_case [file join $cases unlisted worst_up.case] $corners]
    set deck [gopsat::check::deck [lindex $corners 0] [list $case $case]]
    list [regexp -all -line {^\.lib .* tt$} $deck] [regexp -all -line {^\.param vdd=1.2$} $deck] \
        [regexp -all -line {^vworst_up_tt_2 worst_up_tt_2_a 0 2$} $deck] \
        [regexp -all -line {^echo GOPSAT DONE$} $deck]
} -result {1 1 2 1}

test case-committed {the committed cases read against the locked limits, and every listed miss is one of them} -body {
    set locked [gopsat::check::read_corners [file join $gopsat::root signoff int1.limits.toml]]
    set folder [file join $gopsat::root tests cases predict]
    set ids {}
    set tolerances {}
    foreach case [gopsat::check::read_cases $folder $locked] {
        foreach corner [dict get $case corners] {
            lappend ids [dict get $case name]_$corner
        }
        lappend tolerances [dict get $case tolerance]
    }
    set stray [lmap id [dict keys [gopsat::check::read_misses [file join $folder misses.tsv]]] {
        if {$id in $ids} continue
        set id
    }]
    list [llength $ids] [lsort -unique $tolerances] $stray
} -result {26 {0.1 0.3} {}}

# ------------------------------------------------------------------------------
# Tolerance and worst point
# ------------------------------------------------------------------------------

foreach {name predicted verdict} {
    high-under  1.2999  pass
    high-over   1.3001  miss
    low-under   0.7001  pass
    low-over    0.6999  miss
    sign        -1.0    miss
    double      2.0     miss
    half        0.5     miss
} {
    test tolerance-$name "a prediction of $predicted against 1 at 30 %" -body {
        lindex [gopsat::check::judge [list [point $predicted 1.0]] 0.3] 0
    } -result $verdict
}

test worst-order {the worst point is found whatever the order} -body {
    set points [list [point 1.1 1.0] [point 1.5 2.0] [point 2.9 3.0]]
    set forward [lindex $points [gopsat::check::worst $points]]
    set backward [lindex [lreverse $points] [gopsat::check::worst [lreverse $points]]]
    list [dict get $forward predicted] [dict get $backward predicted]
} -result {1.5 1.5}

test worst-error {a prediction that raised outranks any error} -body {
    set raised [dict create label - predicted error simulated 1.0 error - message boom]
    list [gopsat::check::judge [list [point 1.0 1.0] $raised] 0.3] \
        [gopsat::check::judge [list $raised [point 9.0 1.0]] 0.3]
} -result {{miss 1} {miss 0}}

test worst-zero {a zero simulated value allows only a zero prediction} -body {
    list [gopsat::check::relative 0.0 0.0] [gopsat::check::relative 1e-30 0.0]
} -result {0.0 Inf}

test worst-negative {a negative figure is judged by its magnitude ratio} -body {
    list [gopsat::check::judge [list [point -0.71 -1.0]] 0.3] \
        [gopsat::check::judge [list [point -0.69 -1.0]] 0.3] \
        [gopsat::check::judge [list [point 1.0 -1.0]] 0.3]
} -result {{pass 0} {miss 0} {miss 0}}

# ------------------------------------------------------------------------------
# Misses list
# ------------------------------------------------------------------------------

test misses-read {a listed case and its reason} -body {
    gopsat::check::read_misses [file join $cases edges misses.tsv]
} -result {over_high_tt {just over the tolerance on the high side} over_low_tt {just over the tolerance on the low side}}

foreach {name pattern} {
    one_field     {*one_field.tsv:4: expected a case name and a reason, tab separated}
    listed_twice  {*listed_twice.tsv:5: divider_tt is listed twice}
    spaces        {*spaces.tsv:4: expected a case name and a reason, tab separated}
} {
    test misses-$name "refuses $name.tsv" -body {
        gopsat::check::read_misses [file join $cases $name.tsv]
    } -returnCodes error -match glob -result $pattern
}

test misses-garbled-run {a garbled list stops the check before any run} -body {
    check_run unlisted --misses [file join $cases one_field.tsv]
} -match glob -result {1 {{gopsat: *one_field.tsv:4: expected a case name and a reason, tab separated}}}

test misses-no-case {a listed case that does not exist stops the check} -body {
    check_run unlisted --misses [file join $cases no_case.tsv]
} -match glob -result {1 {{gopsat: *no_case.tsv: nosuch_tt is listed but there is no such case}}}

test run-corner {a corner that the limits file lacks stops the check} -body {
    check_run unlisted --corner nokit
} -match glob -result {1 {{gopsat: *tt.limits.toml: no corner nokit (has tt)}}}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set edges    [check_run edges]
set unlisted [check_run unlisted]
set broken   [check_run broken]
set deckfail [check_run deckfail]

test run-edges {just under the tolerance passes and just over misses, on each side} -body {
    lassign $edges status lines
    lmap id {under_high_tt over_high_tt under_low_tt over_low_tt} {verdicts $lines $id}
} -result {pass miss pass miss}

test run-listed {a listed miss is printed but does not fail} -body {
    lassign $edges status lines
    list $status [lines_like $lines "listed miss *"] [lines_like $lines "*PREDICTION*"]
} -result {0 {{listed miss divider over_high_tt predicted 1.171 simulated 0.9: just over the tolerance on the high side} {listed miss divider over_low_tt predicted 0.6291 simulated 0.9: just over the tolerance on the low side}} {}}

test run-unlisted {an unlisted miss prints PREDICTION MISS and exits 1} -body {
    lassign $unlisted status lines
    list $status [verdicts $lines divider_tt] [lines_like $lines "PREDICTION MISS divider *"]
} -result {1 pass {{PREDICTION MISS divider double_tt predicted 1.8 simulated 0.9} {PREDICTION MISS divider raises_tt predicted error simulated 0.9 (domain error: argument not in valid range)}}}

test run-worst {the worst of three sweep points is reported in either order} -body {
    lassign $unlisted status lines
    list [verdicts $lines worst_up_tt] [verdicts $lines worst_down_tt] \
        [lines_like $lines "PREDICTION MISS level *"]
} -result {{{} {} miss} {miss {} {}} {{PREDICTION MISS level worst_down_tt predicted 3.9 simulated 3} {PREDICTION MISS level worst_up_tt predicted 3.9 simulated 3}}}

test run-broken {a missing, garbled or NaN value fails, listed or not} -body {
    lassign $broken status lines
    list $status [verdicts $lines fine_tt] [lines_like $lines "PREDICTION FAIL *"]
} -match glob -result {1 pass {{PREDICTION FAIL output garbled_tt: *check.log: garbled_tt is 'oops', not a number} {PREDICTION FAIL output nan_tt: *check.log: nan_tt is 'nan', not a number} {PREDICTION FAIL output silent_tt: *check.log: no value printed for silent_tt}}}

test run-deck {a deck that ngspice refuses fails every case in it} -body {
    lassign $deckfail status lines
    list $status [llength [lines_like $lines "PREDICTION FAIL * ngspice deck *unknown subckt*"]]
} -result {1 2}

cleanupTests
file delete -force $tmp
