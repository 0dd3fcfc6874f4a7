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

# case verdict and worst index of judged points
proc verdict_of {points tolerance {bands {}}} {
    lrange [gopsat::check::judge $points $tolerance $bands] 0 1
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
    analysis_point   {*analysis_point.case: analysis has an unknown placeholder @point@ (takes @vdd@, @temp@)}
} {
    test case-$name "refuses $name.case" -body {
        gopsat::check::read_case [file join $cases bad $name.case] $corners
    } -returnCodes error -match glob -result $pattern
}

# A tolerance of 0.5 would let a factor of 2 pass, and 0 no simulation.
foreach {name value} {zero 0 negative -0.1 half 0.5 text high} {
    test tolerance-refuse-$name "a tolerance of $value is refused" -body {
        gopsat::check::case_value case.case 7 tolerance [list $value] $corners
    } -returnCodes error -result {case.case:7: tolerance must be one number above 0 and below 0.5, so that a factor of 2 is caught}
}

test tolerance-edge {a tolerance just under 0.5 is read} -body {
    gopsat::check::case_value case.case 7 tolerance 0.4999 $corners
} -result 0.4999

test case-analysis {the analysis takes the corner's supply and temperature} -body {
    set case [gopsat::check::read_case [file join $cases unlisted worst_up.case] $corners]
    dict set case analysis "op\necho supply @vdd@ at @temp@"
    set deck [gopsat::check::deck [lindex $corners 0] [list $case]]
    list [regexp -all -line {^echo supply 1.2 at 27.0$} $deck] [regexp -all {@} $deck]
} -result {1 0}

test case-deck {one deck loads the models once and sets the corner's supply} -body {
    set case [gopsat::check::read_case [file join $cases unlisted worst_up.case] $corners]
    set deck [gopsat::check::deck [lindex $corners 0] [list $case $case]]
    list [regexp -all -line {^\.lib .* tt$} $deck] [regexp -all -line {^\.param vdd=1.2$} $deck] \
        [regexp -all -line {^vworst_up_tt_2 worst_up_tt_2_a 0 2$} $deck] \
        [regexp -all -line {^echo GOPSAT DONE$} $deck]
} -result {1 1 2 1}

test case-committed {the committed cases read against the locked limits, and every listed miss is one of their points} -body {
    set locked [gopsat::check::read_corners [file join $gopsat::root signoff int1.limits.toml]]
    set folder [file join $gopsat::root tests cases predict]
    set ids {}
    set tolerances {}
    set committed [gopsat::check::read_cases $folder $locked]
    foreach case $committed {
        foreach corner [dict get $case corners] {
            lappend ids [dict get $case name]_$corner
        }
        lappend tolerances [dict get $case tolerance]
    }
    set misses [file join $folder misses.tsv]
    list [llength $ids] [lsort -unique $tolerances] \
        [gopsat::check::match_misses $misses [gopsat::check::read_misses $misses] $committed]
} -result {66 {0.02 0.03 0.1 0.3} {}}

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
        lindex [verdict_of [list [point $predicted 1.0]] 0.3] 0
    } -result $verdict
}

# The worst point is at one end, so reversing the list moves it.
test worst-order {the worst point is found whatever the order} -body {
    set points [list [point 1.2 1.0] [point 2.1 2.0] [point 2.9 3.0]]
    list [verdict_of $points 0.3] [verdict_of [lreverse $points] 0.3]
} -result {{pass 0} {pass 2}}

test worst-verdict {a listed miss outranks a larger passing error, and a miss outranks both} -body {
    set band [dict create low 0.35 high 0.45]
    set points [list [point 1.29 1.0] [point 1.4 1.0] [point 0.69 1.0]]
    list [verdict_of [lrange $points 0 1] 0.3 [list {} $band]] \
        [verdict_of [lreverse [lrange $points 0 1]] 0.3 [list $band {}]] \
        [verdict_of $points 0.3 [list {} $band {}]] \
        [verdict_of [lreverse $points] 0.3 [list {} $band {}]]
} -result {{listed 1} {listed 0} {miss 2} {miss 0}}

foreach {name predicted verdict} {
    inside      1.4     listed
    low-edge    1.35    listed
    high-edge   1.45    listed
    under       1.3465  miss
    over        1.4545  miss
    tolerance   1.2999  pass
} {
    test band-$name "a listed prediction of $predicted against 1 with a band of +35 % to +45 %" -body {
        lindex [verdict_of [list [point $predicted 1.0]] 0.3 [list [dict create low 0.35 high 0.45]]] 0
    } -result $verdict
}

test band-open {an open switch listed with an infinite band} -body {
    set band [dict create low Inf high Inf]
    list [lindex [verdict_of [list [point Inf 1.0]] 0.3 [list $band]] 0] \
        [lindex [verdict_of [list [point 1e6 1.0]] 0.3 [list $band]] 0]
} -result {listed miss}

test worst-error {a prediction that raised outranks any error} -body {
    set raised [dict create label - predicted error simulated 1.0 error - message boom]
    list [verdict_of [list [point 1.0 1.0] $raised] 0.3] \
        [verdict_of [list $raised [point 9.0 1.0]] 0.3] \
        [verdict_of [list $raised] 0.3 [list [dict create low -Inf high Inf]]]
} -result {{miss 1} {miss 0} {miss 0}}

test worst-zero {a zero simulated value allows only a zero prediction} -body {
    list [gopsat::check::relative 0.0 0.0] [gopsat::check::relative 1e-30 0.0]
} -result {0.0 Inf}

test worst-negative {a negative figure is judged by its magnitude ratio} -body {
    list [verdict_of [list [point -0.71 -1.0]] 0.3] \
        [verdict_of [list [point -0.69 -1.0]] 0.3] \
        [verdict_of [list [point 1.0 -1.0]] 0.3]
} -result {{pass 0} {miss 0} {miss 0}}

# ------------------------------------------------------------------------------
# Misses list
# ------------------------------------------------------------------------------

test misses-read {a listed point, its band and its reason} -body {
    gopsat::check::read_misses [file join $cases edges misses.tsv]
} -result {over_high_tt {low 0.3 high 0.31 reason {just over the tolerance on the high side} line 4} over_low_tt {low -0.31 high -0.3 reason {just over the tolerance on the low side} line 5}}

foreach {name pattern} {
    one_field      {*one_field.tsv:4: expected a point, the low and high ends of its error band and a reason, tab separated}
    listed_twice   {*listed_twice.tsv:5: divider_tt is listed twice}
    spaces         {*spaces.tsv:4: expected a point, the low and high ends of its error band and a reason, tab separated}
    no_reason      {*no_reason.tsv:4: expected a point, the low and high ends of its error band and a reason, tab separated}
    bad_band       {*bad_band.tsv:4: band end 'high' is neither a number nor Inf or -Inf}
    reversed_band  {*reversed_band.tsv:4: band of divider_tt runs from 0.6 down to 0.4}
} {
    test misses-$name "refuses $name.tsv" -body {
        gopsat::check::read_misses [file join $cases $name.tsv]
    } -returnCodes error -match glob -result $pattern
}

test misses-garbled-run {a garbled list stops the check before any run} -body {
    check_run unlisted --misses [file join $cases one_field.tsv]
} -match glob -result {1 {{gopsat: *one_field.tsv:4: expected a point, the low and high ends of its error band and a reason, tab separated}}}

test misses-no-case {a listed point that does not exist stops the check} -body {
    check_run unlisted --misses [file join $cases no_case.tsv]
} -match glob -result {1 {{gopsat: *no_case.tsv:4: nosuch_tt is listed but there is no such case or point}}}

test misses-whole-case {a swept case listed whole stops the check} -body {
    check_run unlisted --misses [file join $cases whole_case.tsv]
} -match glob -result {1 {{gopsat: *whole_case.tsv:4: worst_up_tt has 3 points, so each is listed by its own name (worst_up_tt_1 to worst_up_tt_3)}}}

test run-corner {a corner that the limits file lacks stops the check} -body {
    check_run unlisted --corner nokit
} -match glob -result {1 {{gopsat: *tt.limits.toml: no corner nokit (has tt)}}}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set edges    [check_run edges]
set unlisted_edges [check_run edges --misses [file join $cases empty.tsv]]
set unlisted [check_run unlisted]
set broken   [check_run broken]
set deckfail [check_run deckfail]
set bands    [check_run bands]

test run-edges {just under the tolerance passes and just over misses, on each side} -body {
    lassign $unlisted_edges status lines
    list $status [lmap id {under_high_tt over_high_tt under_low_tt over_low_tt} {verdicts $lines $id}]
} -result {1 {pass miss pass miss}}

test run-edges-listed {the points just over the tolerance are listed misses inside their bands} -body {
    lassign $edges status lines
    lmap id {under_high_tt over_high_tt under_low_tt over_low_tt} {verdicts $lines $id}
} -result {pass listed pass listed}

test misses-missing {a misses list that is named but missing stops the check} -body {
    check_run unlisted --misses [file join $cases nosuch.tsv]
} -match glob -result {1 {{gopsat: *nosuch.tsv: no such misses list}}}

test run-listed {a listed miss is printed but does not fail} -body {
    lassign $edges status lines
    list $status [lines_like $lines "listed miss *"] [lines_like $lines "*PREDICTION*"]
} -result {0 {{listed miss divider over_high_tt predicted 1.171 simulated 0.9 error +30.10%, band +30.00% to +31.00%: just over the tolerance on the high side} {listed miss divider over_low_tt predicted 0.6291 simulated 0.9 error -30.10%, band -31.00% to -30.00%: just over the tolerance on the low side}} {}}

test run-unlisted {an unlisted miss prints PREDICTION MISS and exits 1} -body {
    lassign $unlisted status lines
    list $status [verdicts $lines divider_tt] [lines_like $lines "PREDICTION MISS divider *"]
} -result {1 pass {{PREDICTION MISS divider double_tt predicted 1.8 simulated 0.9} {PREDICTION MISS divider raises_tt predicted error simulated 0.9 (domain error: argument not in valid range)}}}

test run-worst {the worst of three sweep points is reported in either order} -body {
    lassign $unlisted status lines
    list [verdicts $lines worst_up_tt] [verdicts $lines worst_down_tt] \
        [lines_like $lines "PREDICTION MISS level *"]
} -result {{pass pass miss} {miss pass pass} {{PREDICTION MISS level worst_down_tt_1 (x=3) predicted 3.9 simulated 3} {PREDICTION MISS level worst_up_tt_3 (x=3) predicted 3.9 simulated 3}}}

test run-broken {a missing, garbled or NaN value fails, listed or not} -body {
    lassign $broken status lines
    list $status [verdicts $lines fine_tt] [lines_like $lines "PREDICTION FAIL *"]
} -match glob -result {1 pass {{PREDICTION FAIL output garbled_tt: *check.log: garbled_tt is 'oops', not a number} {PREDICTION FAIL output nan_tt: *check.log: nan_tt is 'nan', not a number} {PREDICTION FAIL output silent_tt: *check.log: no value printed for silent_tt}}}

test run-bands {a listed point outside its band misses, and the others of its case are judged by the tolerance} -body {
    lassign $bands status lines
    list $status [lmap id {inside_tt above_tt below_tt recovered_tt raises_tt swept_tt} {verdicts $lines $id}] \
        [lines_like $lines "PREDICTION MISS *"] [lines_like $lines "listed miss *"]
} -match glob -result {1 {listed miss miss pass miss {pass listed miss}} {{PREDICTION MISS divider above_tt predicted 1.359 simulated 0.9, outside its listed band +49.50% to +50.50%} {PREDICTION MISS divider below_tt predicted 1.341 simulated 0.9, outside its listed band +49.50% to +50.50%} {PREDICTION MISS divider raises_tt predicted error simulated 0.9 (domain error: argument not in valid range), outside its listed band +49.50% to +50.50%} {PREDICTION MISS level swept_tt_3 (x=3) predicted 4.8 simulated 3}} {{listed miss divider inside_tt predicted 1.35 simulated 0.9 error +50.00%, band +49.50% to +50.50%: inside its band} {listed miss divider recovered_tt now passes, so its line in */bands/misses.tsv can go} {listed miss level swept_tt_2 (x=2) predicted 2.8 simulated 2 error +40.00%, band +35.00% to +45.00%: the middle point only}}}

test run-deck {a deck that ngspice refuses fails every case in it} -body {
    lassign $deckfail status lines
    list $status [llength [lines_like $lines "PREDICTION FAIL * ngspice deck *unknown subckt*"]]
} -result {1 2}

cleanupTests
file delete -force $tmp
