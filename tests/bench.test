# ------------------------------------------------------------------------------
# bench.test: deck parts shared by the benches
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set sizes_path [file join $gopsat::root design int1.sizes.tsv]
set context [gopsat::bench::context $sizes_path]

proc sizes_replaced {pattern line} {
    set text [gopsat::ngspice::read_file $::sizes_path]
    if {![regsub -line $pattern $text $line text]} {
        error "sizes_replaced: no line matches $pattern"
    }
    set path [file join [scratch] int1.sizes.tsv]
    gopsat::ngspice::write_file $path $text
    return $path
}

# value of a deck expression at the parameters of the deck
proc deck_value {expression {extra {}}} {
    set values [dict create {*}$extra]
    foreach line [gopsat::bench::parameters $::context] {
        if {[regexp {^\.param (\S+)\s+= (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    dict with values {}
    expr [regsub -all {([a-z]+)} $expression {$\1}]
}

# Design values as bench-context lists them, read from the sizes file apart
# from the tool's own reader. Cs2 is given in farads and placed in whole
# units, and int2's switch is a copy of the S1 finger.
proc design_values {} {
    set rows [dict create]
    foreach line [split [gopsat::ngspice::read_file $::sizes_path] \n] {
        set fields [split $line \t]
        if {[llength $fields] == 6} {
            dict set rows [lrange $fields 0 2] [lindex $fields 3]
        }
    }
    lassign [split [dict get $rows {loop a1 ratio}] /] top bottom
    set full [dict get $rows {levels full_scale value}]
    list [expr {double($top) / $bottom}] [dict get $rows {cap cs units}] [dict get $rows {cap ci units}] $full \
        [format %.4f [expr {[dict get $rows {loop peak_tone value}] * $full}]] \
        [expr {round([dict get $rows {cap cs2 value}] / [dict get $rows {cap unit c}])}] \
        [dict get $rows [list switch [dict get $rows {switch int2 copy}] fingers]] \
        [format %.3g [dict get $rows {clock period value}]]
}

test bench-context {the design values come from the sizes file} -body {
    dict with context {}
    list $a1 $cs_units $ci_units $full_scale [format %.4f $peak] $cs2_units $int2_fingers [format %.3g $period]
} -result [design_values]

test bench-context-a1 {an a1 that is not a ratio of whole numbers names the file} -body {
    gopsat::bench::context [sizes_replaced {^loop\ta1\tratio\t1/4} "loop\ta1\tratio\tquarter"]
} -returnCodes error -match glob -result {*int1.sizes.tsv: loop a1 ratio is quarter, not a ratio of whole numbers}

test bench-context-clock {a phase edge that the period, gap and lead do not give is refused} -body {
    gopsat::bench::context [sizes_replaced {^clock\tp1e\tfall\t\S+} "clock\tp1e\tfall\t1.2e-08"]
} -returnCodes error -match glob -result {*int1.sizes.tsv: clock p1e fall is 1.2e-08 s, where the period, gap and lead give 1.16e-08 s}

test bench-clock-edges {every phase falls where the sizes file puts it, after the start} -body {
    set sizes [gopsat::netlist::read_sizes $sizes_path]
    set result {}
    foreach line [lrange [gopsat::bench::clocks] 1 end] {
        if {![regexp {^v(p\S+?)\s.*pulse\(0 \{vdd\} \{([^\}]+)\} \{edge\} \{edge\} \{([^\}]+)\}} $line -> phase delay width]} {
            continue
        }
        set rise [expr {[deck_value $delay] + [deck_value edge] / 2 - [deck_value start]}]
        set fall [expr {$rise + [deck_value $width] + [deck_value edge]}]
        lappend result $phase [expr {abs($rise - [dict get $sizes [list clock $phase rise]]) < 1e-15
            && abs($fall - [dict get $sizes [list clock $phase fall]]) < 1e-15}]
    }
    set result
} -result {p1 1 p1e 1 p2 1 p2e 1}

test bench-clocks-to {only the last cycle takes lasthalf, and its phases keep their gap and lead} -body {
    set lines [gopsat::bench::clocks_to 1]
    set result {}
    foreach phase {p1 p1e p2 p2e} {
        regexp [format {\nv%s +%s +0 pwl\(0 0 ([^)]*)\)} $phase $phase] \n[join $lines \n] -> points
        set edges {}
        foreach {time level} $points {
            set time [string trim $time "{}"]
            lappend edges [expr {1e9 * ([deck_value $time {lasthalf 500e-9}] - [deck_value start])}]
        }
        lappend result $phase
        foreach {first second} {4 5 6 7} {
            lappend result [format %.5g [expr {([lindex $edges $first] + [lindex $edges $second]) / 2}]]
        }
    }
    set result
} -result {p1 25 524.5 p1e 25 524.1 p2 525 1024.5 p2e 525 1024.1}

test bench-staircase {each value holds through its cycle and changes over one edge} -body {
    gopsat::bench::staircase vd d {0 1.2 0} 0.5
} -result {vd d 0 pwl(0 0 {start+2.5*half} 0 {start+2.5*half+edge} 1.2 {start+4.5*half} 1.2 {start+4.5*half+edge} 0)}

test bench-int2-load {int2's branch has Cs2 of eight units and switches of the S1 finger on both outputs} -body {
    set text [join [gopsat::bench::int2_load $context] \n]
    list [regexp -all {sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 nf=1 m=4} $text] \
        [regexp -inline {sky130_fd_pr__cap_mim_m3_1 \S+ \S+ m=\d+} $text] \
        [regexp -all -line {^xint2[pn] out[pn] int2dac[pn] hold2 sum2 p1 p1e p2 0 int2load$} $text]
} -result {4 {{sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=8}} 2}

test bench-title {the title line names the generator and the sizes file} -body {
    gopsat::bench::title demo_short.spice "a demonstration" $context
} -result {{* demo_short.spice: a demonstration, generated by gopsat bench from design/int1.sizes.tsv}}

cleanupTests
