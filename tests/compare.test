# ------------------------------------------------------------------------------
# compare.test: predicted rows against a sign-off run's values
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set predict_path [file join $gopsat::root design int1.predict.tsv]
set values_path  [file join $gopsat::root tests fixtures spec_values.csv]

proc values_file {lines} {
    set path [file join [scratch] values.csv]
    gopsat::ngspice::write_file $path [join [linsert $lines 0 row,where,value,unit,netlist] \n]\n
    return $path
}

proc predict_file {lines} {
    set path [file join [scratch] int1.predict.tsv]
    set header [join {kind name corner figure value unit limit margin verdict note} \t]
    gopsat::ngspice::write_file $path "# written by compare.test\n$header\n[join $lines \n]\n"
    return $path
}

proc load_error {command path} {
    catch {gopsat::compare::$command $path} message
    return $message
}

# A row whose every corner lies within the tolerance reads within; else
# each corner that misses is named with its ratio.
proc row_verdict {row} {
    set lines [gopsat::compare::run -predict $::predict_path -values $::values_path]
    set misses {}
    set seen 0
    foreach line $lines {
        lassign $line name corner predicted measured unit ratio verdict
        if {$name ne $row} {
            continue
        }
        if {$verdict eq "not measured"} {
            lappend misses "$corner not measured"
            continue
        }
        incr seen
        if {$verdict eq "MISS"} {
            lappend misses [format "%s predicted %.4g measured %.4g ratio %.4f" $corner $predicted $measured $ratio]
        }
    }
    if {!$seen} {
        return "no corner of $row was measured"
    }
    expr {[llength $misses] ? [join $misses "; "] : "within"}
}

# ------------------------------------------------------------------------------
# Rows of the recorded run
# ------------------------------------------------------------------------------

# The recorded run must be of the committed design, or the rows below
# compare its predictions with another design's figures. The calibration
# table names the sign-off run that the sizing was held to, and its settle
# figures are that run's, so the values file must give the same within the
# calibration's own tolerance.
test compare-fixture-run {the recorded run's settle figures are those of the calibration table's run} -body {
    set held [gopsat::calibration::read [file join $gopsat::root design int1.calibration.tsv]]
    set measured [gopsat::compare::read_measured $values_path]
    set misses {}
    dict for {corner figures} $held {
        set entry [dict get $figures settle.ts_ns]
        if {![dict exists $measured [list settle $corner]]} {
            lappend misses "$corner not measured"
            continue
        }
        set ratio [expr {[dict get $measured [list settle $corner]] / [dict get $entry measured]}]
        if {![gopsat::calibration::within $ratio]} {
            lappend misses [format "%s %.4g against %.4g ns of the %s, ratio %.4f" $corner \
                [dict get $measured [list settle $corner]] [dict get $entry measured] [dict get $entry run] $ratio]
        }
    }
    expr {[llength $misses] ? [join $misses "; "] : "same run"}
} -result {same run}

foreach row {ota_gain settle settle_p1 coef noise current} {
    test compare-$row "the measured $row lies within the tolerance of its prediction at every corner" \
        -body [list row_verdict $row] -result within
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

test compare-tolerance {a ratio just past 1.3 either way misses, one just inside does not} -body {
    lmap ratio {1.299 1.301 0.7695 0.7685} {gopsat::compare::within $ratio}
} -result {1 0 1 0}

test compare-decibel {3 dB more gain is a voltage ratio of 1.413} -body {
    format %.3f [gopsat::compare::ratio 50 53 dB]
} -result 1.413

test compare-sign {a measured value of the other sign misses} -body {
    gopsat::compare::within [gopsat::compare::ratio -0.3 0.2 %]
} -result 0

test compare-zero {a prediction of zero has no ratio} -body {
    gopsat::compare::ratio 0 1 ns
} -returnCodes error -result {a prediction of 0 ns has no ratio}

test compare-not-measured {a predicted row with no value reads not measured} -body {
    set predict [predict_file [list [join {row settle tt settle.ts_ns 8 ns} \t] [join {row noise tt noise.vn_uvrms 40 uVrms} \t]]]
    lmap line [gopsat::compare::run -predict $predict -values [values_file {settle,tt,9,ns,schematic}]] {
        lindex $line end
    }
} -result {{not measured} within}

test compare-order {the verdicts do not depend on the order of the values} -body {
    set predict [predict_file [list [join {row settle tt settle.ts_ns 8 ns} \t] [join {row settle ff_hv settle.ts_ns 8 ns} \t]]]
    set first [gopsat::compare::run -predict $predict -values [values_file {settle,tt,9,ns,schematic settle,ff_hv,11,ns,schematic}]]
    set second [gopsat::compare::run -predict $predict -values [values_file {settle,ff_hv,11,ns,schematic settle,tt,9,ns,schematic}]]
    list [expr {$first eq $second}] [lmap line $first {lindex $line end}]
} -result {1 {MISS within}}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

test compare-values-missing {a missing values file is named} -body {
    load_error read_measured [file join [scratch] none.csv]
} -match glob -result {*none.csv: no values file}

test compare-values-header {a values file without signoff's header is named} -body {
    set path [file join [scratch] values.csv]
    gopsat::ngspice::write_file $path "settle,tt,9,ns,schematic\n"
    load_error read_measured $path
} -match glob -result {*values.csv:1: expected the header row,where,value,unit,netlist}

test compare-values-garbled {a value that is not a number names the file and line} -body {
    load_error read_measured [values_file {settle,tt,9,ns,schematic settle,ss_lv,nine,ns,schematic}]
} -match glob -result {*values.csv:3: settle at ss_lv is 'nine', not a number}

test compare-values-fields {a line of four fields names the file and line} -body {
    load_error read_measured [values_file {settle,tt,9,ns}]
} -match glob -result {*values.csv:2: expected five fields, found 4}

test compare-values-twice {a row measured twice at a corner is refused} -body {
    load_error read_measured [values_file {settle,tt,9,ns,schematic settle,tt,10,ns,schematic}]
} -match glob -result {*values.csv:3: settle is measured twice at tt}

test compare-predict-missing {a missing predictions file is named} -body {
    load_error read_predicted [file join [scratch] none.tsv]
} -match glob -result {*none.tsv: no predictions file}

test compare-predict-garbled {a predicted value that is not a number names the file and line} -body {
    load_error read_predicted [predict_file [list [join {row settle tt settle.ts_ns eight ns} \t]]]
} -match glob -result {*int1.predict.tsv:3: settle at tt is 'eight', not a number}

test compare-no-values {a run without a values file is refused} -body {
    gopsat::compare::run -predict $predict_path
} -returnCodes error -result {compare: no values file given}

cleanupTests
