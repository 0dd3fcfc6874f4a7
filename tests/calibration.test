# ------------------------------------------------------------------------------
# calibration.test: calibration table, its writer and its check
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set cases [file join $gopsat::root tests cases calibration]

proc case {name} {
    file join $::cases $name
}

proc load_error {path} {
    catch {gopsat::calibration::read $path} message
    return $message
}

proc contents {path} {
    gopsat::ngspice::read_file $path
}

# Verdicts of the check, one a corner, with the ratio of the figure that
# moved: "corner within", or "corner ratio R FAULT ..."
proc verdicts {args} {
    set options [dict merge [list -table [case table.tsv] -values [case values.csv] \
        -predict [case predict.tsv]] $args]
    lmap line [gopsat::calibration::check {*}$options] {
        set faults [dict get $line faults]
        if {![llength $faults]} {
            set text "[dict get $line corner] within"
        } else {
            set ratio [dict get $line ratio]
            if {"STALE" in $faults} {
                set ratio [dict get $line drift]
            }
            if {$ratio ne "-"} {
                set ratio [format %.4f $ratio]
            }
            set text "[dict get $line corner] ratio $ratio [join $faults {, }]"
        }
        set text
    }
}

# The command line's exit status and last line, with stderr folded in
proc command {args} {
    set failed [catch {exec [info nameofexecutable] [file join $gopsat::root bin gopsat] {*}$args 2>@1} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status [lindex [split [string trim $output] \n] end] $output
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

test calibration-write {the table written from a run's values and the predictions is the recorded one} -body {
    set path [file join [scratch] int1.calibration.tsv]
    gopsat::calibration::calibrate -values [case values.csv] -predict [case predict.tsv] \
        -run "2026-12-25 17:35" -out $path
    expr {[contents $path] eq [contents [case table.tsv]]}
} -result 1

test calibration-round-trip {what is written reads back, each entry with its factor} -body {
    set path [file join [scratch] int1.calibration.tsv]
    lassign [gopsat::calibration::calibrate -values [case values.csv] -predict [case predict.tsv] \
        -run "sign-off run of 2026-12-25 17:35 UTC" -out $path] written returned
    set table [gopsat::calibration::read $path]
    list [expr {$written eq $path && $returned eq $table}] [lmap corner {tt ss_lv ff_hv} {
        set entry [dict get $table $corner settle.ts_ns]
        list $corner [dict get $entry predicted] [dict get $entry measured] \
            [format %.4f [dict get $entry factor]] [dict get $entry netlist] [dict get $entry run]
    }]
} -result {1 {{tt 8.0 9.6 1.2000 schematic {sign-off run of 2026-12-25 17:35 UTC}} {ss_lv 10.0 12.0 1.2000 schematic {sign-off run of 2026-12-25 17:35 UTC}} {ff_hv 7.0 8.4 1.2000 schematic {sign-off run of 2026-12-25 17:35 UTC}}}}

test calibration-run-time {without a run given, the values file's time in UTC names it} -body {
    set folder [scratch]
    set values [file join $folder values.csv]
    file copy [case values.csv] $values
    file mtime $values [clock scan "2026-12-25 17:35:59" -format "%Y-%m-%d %H:%M:%S" -gmt 1]
    gopsat::calibration::calibrate -values $values -predict [case predict.tsv] \
        -out [file join $folder table.tsv]
    dict get [gopsat::calibration::read [file join $folder table.tsv]] ff_hv settle.ts_ns run
} -result {sign-off run of 2026-12-25 17:35 UTC}

test calibration-run-refused {a run that names no time is refused before anything is written} -body {
    set path [file join [scratch] table.tsv]
    catch {gopsat::calibration::calibrate -values [case values.csv] -predict [case predict.tsv] \
        -run "2026-12-25" -out $path} message
    list $message [file exists $path]
} -result {{run '2026-12-25' must read 'sign-off run of YYYY-MM-DD HH:MM UTC'} 0}

test calibration-write-keeps-old {values without a corner leave the old table as it was} -body {
    set path [file join [scratch] table.tsv]
    file copy [case table.tsv] $path
    catch {gopsat::calibration::calibrate -values [case no_ss_lv.csv] -predict [case predict.tsv] \
        -run "2026-12-26 09:00" -out $path} message
    list $message [expr {[contents $path] eq [contents [case table.tsv]]}] \
        [glob -nocomplain -directory [file dirname $path] *.partial*]
} -match glob -result {{*no_ss_lv.csv: no settle at ss_lv} 1 {}}

test calibration-write-fails {a write that fails leaves the old table and no partial file} -body {
    set path [file join [scratch] table.tsv]
    file copy [case table.tsv] $path
    file mkdir $path.partial[pid]
    set failed [catch {gopsat::calibration::calibrate -values [case high_past.csv] \
        -predict [case predict.tsv] -run "2026-12-26 09:00" -out $path} message]
    file delete $path.partial[pid]
    list $failed [expr {[contents $path] eq [contents [case table.tsv]]}] \
        [glob -nocomplain -directory [file dirname $path] *.partial*]
} -result {1 1 {}}

test calibration-write-refused {a table that the reader would refuse is never written} -body {
    set path [file join [scratch] table.tsv]
    file copy [case table.tsv] $path
    catch {gopsat::calibration::calibrate -values [case negative.csv] -predict [case predict.tsv] \
        -run "2026-12-26 09:00" -out $path} message
    list $message [expr {[contents $path] eq [contents [case table.tsv]]}] \
        [glob -nocomplain -directory [file dirname $path] *.partial*]
} -match glob -result {{*/table.tsv:5: settle.ts_ns at ff_hv: measured is -8.4, not a positive number} 1 {}}

test calibration-write-figure {a predictions file whose settle row predicts another figure is refused} -body {
    catch {gopsat::calibration::calibrate -values [case values.csv] -predict [case predict_figure.tsv] \
        -run "2026-12-25 17:35" -out [file join [scratch] table.tsv]} message
    set message
} -match glob -result {*predict_figure.tsv:3: row settle predicts settle.ts_p2_ns, where the calibration takes settle.ts_ns}

test calibration-write-corner {values of the figure at a place that is no corner are refused} -body {
    catch {gopsat::calibration::calibrate -values [case extra_corner.csv] -predict [case predict.tsv] \
        -run "2026-12-25 17:35" -out [file join [scratch] table.tsv]} message
    set message
} -match glob -result {*extra_corner.csv:7: settle at 'tt_hv', which is not a corner of the limits file}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test calibration-committed {the committed table holds the settle figure at every corner} -body {
    set table [gopsat::calibration::read [file join $gopsat::root design int1.calibration.tsv]]
    lmap corner {tt ss_lv ff_hv} {
        set entry [dict get $table $corner settle.ts_ns]
        expr {[dict get $entry factor] > 0 && [dict get $entry unit] eq "ns"}
    }
} -result {1 1 1}

foreach {name file result} {
    missing      none.tsv           {*none.tsv: no calibration table}
    no-header    no_header.tsv      {*no_header.tsv:2: expected the header corner figure predicted measured unit netlist run}
    no-column    no_column.tsv      {*no_column.tsv:2: expected the header corner figure predicted measured unit netlist run}
    empty        empty.tsv          {*empty.tsv: no entries}
    short-row    short_row.tsv      {*short_row.tsv:4: expected 7 fields, found 6}
    nan          nan.tsv            {*nan.tsv:4: settle.ts_ns at ss_lv: measured is 'twelve', not a number}
    zero         zero.tsv           {*zero.tsv:5: settle.ts_ns at ff_hv: predicted is 0, not a positive number}
    negative     negative.tsv       {*negative.tsv:3: settle.ts_ns at tt: predicted is -8, not a positive number}
    twice        twice.tsv          {*twice.tsv:6: settle.ts_ns is given twice at tt (first on line 3)}
    corner       unknown_corner.tsv {*unknown_corner.tsv:4: corner 'ss_hv' is not a corner of *int1.limits.toml (has tt, ss_lv, ff_hv)}
    no-corner    no_ss_lv.tsv       {*no_ss_lv.tsv:3: settle.ts_ns has no entry at ss_lv}
    run          bad_run.tsv        {*bad_run.tsv:5: settle.ts_ns at ff_hv: run 'sign-off run of yesterday UTC' must read*}
    netlist      bad_netlist.tsv    {*bad_netlist.tsv:3: settle.ts_ns at tt: netlist 'extracted' must be one of schematic, layout}
    unit         no_unit.tsv        {*no_unit.tsv:4: settle.ts_ns at ss_lv: no unit}
} {
    test calibration-read-$name "a garbled table ($file) fails naming the file and line" \
        -body [list load_error [file join $cases garbled $file]] -match glob -result $result
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

test calibration-check-same {the run that made the table passes it} -body {
    verdicts
} -result {{tt within} {ss_lv within} {ff_hv within}}

test calibration-check-order {the verdicts do not depend on the order of the values} -body {
    expr {[gopsat::calibration::check -table [case table.tsv] -values [case reversed.csv] -predict [case predict.tsv]]
        eq [gopsat::calibration::check -table [case table.tsv] -values [case values.csv] -predict [case predict.tsv]]}
} -result 1

# tt measured 9.6 ns in the table
foreach {name file result} {
    high-inside high_inside.csv {{tt within} {ss_lv within} {ff_hv within}}
    high-past   high_past.csv   {{tt ratio 1.0501 MISS} {ss_lv within} {ff_hv within}}
    low-inside  low_inside.csv  {{tt within} {ss_lv within} {ff_hv within}}
    low-past    low_past.csv    {{tt ratio 0.9499 MISS} {ss_lv within} {ff_hv within}}
} {
    test calibration-check-$name "a fresh figure $name of 5 % off the table's" \
        -body [list verdicts -values [file join $cases $file]] -result $result
}

test calibration-check-stale-inside {predictions moved under 5 % either way leave the table current} -body {
    verdicts -predict [case predict_inside.tsv]
} -result {{tt within} {ss_lv within} {ff_hv within}}

test calibration-check-stale-high {a prediction 5.1 % above the table's makes the entry stale} -body {
    verdicts -predict [case predict_high.tsv]
} -result {{tt within} {ss_lv ratio 1.0510 STALE} {ff_hv within}}

test calibration-check-stale-low {a prediction 5.1 % under the table's makes the entry stale} -body {
    verdicts -predict [case predict_low.tsv]
} -result {{tt within} {ss_lv within} {ff_hv ratio 0.9486 STALE}}

test calibration-check-no-fresh {an entry whose corner the run did not measure fails} -body {
    verdicts -values [case no_ss_lv.csv]
} -result {{tt within} {ss_lv ratio - NO FRESH FIGURE} {ff_hv within}}

test calibration-check-no-entry {a fresh figure that the table does not hold fails} -body {
    verdicts -values [case extra_corner.csv]
} -result {{tt within} {ss_lv within} {ff_hv within} {tt_hv ratio - NO ENTRY}}

test calibration-check-netlist {figures of the extracted netlist do not pass a table of the schematic} -body {
    verdicts -values [case layout.csv]
} -result {{tt ratio 1.0000 NETLIST layout} {ss_lv ratio 1.0000 NETLIST layout} {ff_hv ratio 1.0000 NETLIST layout}}

test calibration-check-garbled {a check with a garbled table cannot run} -body {
    verdicts -table [file join $cases garbled nan.tsv]
} -returnCodes error -match glob -result {*nan.tsv:4: settle.ts_ns at ss_lv: measured is 'twelve', not a number}

test calibration-check-no-values {a check without a values file cannot run} -body {
    verdicts -values [file join [scratch] values.csv]
} -returnCodes error -match glob -result {*values.csv: no values file}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test calibration-command-pass {the check passes with exit status 0 and says so last} -body {
    lrange [command calibration check --table [case table.tsv] --values [case values.csv] \
        --predict [case predict.tsv]] 0 1
} -result {0 {CALIBRATION PASS}}

test calibration-command-fail {a miss gives exit status 1 and names the entry} -body {
    lassign [command calibration check --table [case table.tsv] --values [case high_past.csv] \
        --predict [case predict.tsv]] status last output
    list $status $last [regexp -line {^calibration: settle.ts_ns +tt +measured 9.6 +fresh 10.081 +ns +ratio 1.0501 .* MISS$} $output]
} -result {1 {CALIBRATION FAIL} 1}

test calibration-command-broken {a check that cannot run fails and says why} -body {
    lassign [command calibration check --table [file join [scratch] none.tsv] --values [case values.csv] \
        --predict [case predict.tsv]] status last output
    list $status $last [regexp {none.tsv: no calibration table} $output]
} -result {1 {CALIBRATION FAIL} 1}

cleanupTests
