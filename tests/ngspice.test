# ------------------------------------------------------------------------------
# ngspice.test: batch runs and output readers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set cases [file join $gopsat::root tests cases ngspice]

set divider {* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
echo GOPSAT DONE
.endc
.end
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test run-good {a divider runs on one thread} -body {
    set folder [scratch]
    set log [gopsat::ngspice::run $folder divider $divider]
    list [dict get [gopsat::ngspice::read_values $log divider] v(b)] \
        [string trim [gopsat::ngspice::read_file $folder/.spiceinit]]
} -result {0.75 {set num_threads=1}}

test run-unknown-device {an unknown model stops the run} -body {
    gopsat::ngspice::run [scratch] bad [string map {"r2 b 0 3k" "m2 b a 0 0 nokit_nfet w=1u l=1u"} $divider]
} -returnCodes error -match glob -result {ngspice deck */bad.sp failed in *: *}

test run-missing-vector {a missing vector stops the run} -body {
    gopsat::ngspice::run [scratch] bad [string map {"print v(b)" "print v(nosuch)"} $divider]
} -returnCodes error -match glob -result {*failed in *: *not available*}

test run-truncated {a run without the end marker fails} -body {
    gopsat::ngspice::run [scratch] cut [string map {"echo GOPSAT DONE" ""} $divider]
} -returnCodes error -match glob -result {*cut.sp in * stopped before its end*}

# A control loop that never ends, under a limit of 2 s for this test alone
test run-timeout {a run past its time limit fails with a time-out} -setup {
    set saved $gopsat::ngspice::timeout
    set gopsat::ngspice::timeout 2
} -body {
    gopsat::ngspice::run [scratch] endless [string map {"op\n" "op\nwhile 1\nend\n"} $divider]
} -cleanup {
    set gopsat::ngspice::timeout $saved
} -returnCodes error -match glob -result {ngspice deck */endless.sp in * timed out after 2 s}

test library-nokit {a missing kit is named} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/nokit
} -body {
    gopsat::ngspice::library
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {no model library at /nonexistent/nokit/sky130A/libs.tech/combined/sky130.lib.spice}

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

test data-good {columns by name} -body {
    set data [gopsat::ngspice::read_data $cases/good.txt {i(vd) gm}]
    list [dict get $data v-sweep] [dict get $data gm]
} -result {{0.0 0.5} {2e-8 2e-5}}

foreach {name file columns pattern} {
    missing     gone.txt         {}      {*gone.txt: no such ngspice output}
    truncated   truncated.txt    {}      {*truncated.txt:3: expected 3 values, found 2}
    garbled     garbled.txt      {}      {*garbled.txt:3: i(vd) is 'oops', not a number}
    nan         nan.txt          {}      {*nan.txt:2: i(vd) is 'nan', not a number}
    empty       header_only.txt  {}      {*header_only.txt: ngspice output has no data rows}
    column      good.txt         {gds}   {*good.txt: ngspice output has no column gds}
} {
    test data-$name "refuses $file" -body {
        gopsat::ngspice::read_data $cases/$file $columns
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

test values-nan {a NaN value fails} -body {
    gopsat::ngspice::read_values "gain = nan\n" deck.sp
} -returnCodes error -result {deck.sp: gain is 'nan', not a number}

test values-twice {a name printed twice fails} -body {
    gopsat::ngspice::read_values "gain = 1\ngain = 2\n" deck.sp
} -returnCodes error -result {deck.sp: gain is printed twice}

# ------------------------------------------------------------------------------
# File sets and tables
# ------------------------------------------------------------------------------

test ngspice-data-repeated {a column written twice keeps its first values} -body {
    set path [file join [scratch] repeated.txt]
    gopsat::ngspice::write_file $path "frequency onoise frequency inoise\n1 2 1 3\n10 4 10 5\n"
    set data [gopsat::ngspice::read_data $path {frequency onoise inoise}]
    list [dict keys $data] [dict get $data frequency] [dict get $data inoise]
} -result {{frequency onoise inoise} {1.0 10.0} {3.0 5.0}}

test ngspice-write-files {files are written together, and a failure leaves none of them} -body {
    set folder [scratch]
    gopsat::ngspice::write_files $folder {a.txt one b.txt two}
    set failed [catch {gopsat::ngspice::write_files $folder {a.txt three absent/c.txt four}}]
    list $failed [gopsat::ngspice::read_file [file join $folder a.txt]] [lsort [glob -tails -directory $folder *]]
} -result {1 one {a.txt b.txt}}

test ngspice-read-rows {rows after the header, with their line numbers} -body {
    set path [file join [scratch] table.tsv]
    gopsat::ngspice::write_file $path "# generated\nname\tvalue\tnote\n\nalpha\t1\n# kept out\nbeta\t2\tx\n"
    gopsat::ngspice::read_rows $path {name value} table
} -result {{4 {alpha 1}} {6 {beta 2 x}}}

test ngspice-read-rows-header {a table whose first line is not the header names the file and line} -body {
    set path [file join [scratch] table.tsv]
    gopsat::ngspice::write_file $path "# generated\nvalue\tname\n"
    gopsat::ngspice::read_rows $path {name value} table
} -returnCodes error -match glob -result {*table.tsv:2: expected the header name value}

test ngspice-read-rows-missing {a missing table is named} -body {
    gopsat::ngspice::read_rows [file join [scratch] none.tsv] {name value} "demo table"
} -returnCodes error -match glob -result {*none.tsv: no demo table}

test ngspice-read-rows-empty {a table of comments alone has no header} -body {
    set path [file join [scratch] table.tsv]
    gopsat::ngspice::write_file $path "# only\n"
    gopsat::ngspice::read_rows $path {name value} table
} -returnCodes error -match glob -result {*table.tsv: no header line}

cleanupTests
file delete -force $tmp
