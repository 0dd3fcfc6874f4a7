# ------------------------------------------------------------------------------
# bench_dcgain.test: dcgain decks and their figures on stand-in OTAs
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set cases   [file join $gopsat::root tests cases dcgain]
set context [gopsat::bench::context $gopsat::bench::sizes]

proc dcgain_text {form {context ""}} {
    if {$context eq ""} {
        set context $::context
    }
    dict get [gopsat::bench::dcgain::decks $context] dcgain_$form.spice
}

proc deck_param {text name} {
    if {![regexp -line "^\\.param $name\\s+= (\\S+)\$" $text -> value]} {
        error "deck has no parameter $name"
    }
    return $value
}

# name, level and common mode of each output point
proc deck_points {text} {
    lmap {whole name level common} [regexp -all -inline -line \
            {^x(\S+)\s+.* gainpoint level=\{([^\}]*)\} common=\{([^\}]*)\}$} $text] {
        list $name $level $common
    }
}

# sizes copy with the lines of one item replaced
proc sizes_with {pattern replacement} {
    set text [gopsat::ngspice::read_file $gopsat::bench::sizes]
    regsub -all -line $pattern $text $replacement text
    set path [file join [scratch] int1.sizes.tsv]
    gopsat::ngspice::write_file $path $text
    return $path
}

# One run on a stand-in, kept for the tests that read it. Each element
# subcircuit of the p side's voltage copies, and Ci with its output held,
# is also placed alone behind an AC source at its node's level, the
# stand-in's output sitting at VDD/2, so that the hand figures take the
# same kit devices. The kit
# library and the stand-in go after the title, and the end marker before
# the end of the control block.
proc dcgain_run {standin form {sizes ""}} {
    global dcgain_runs
    set key $standin,$form,$sizes
    if {![info exists dcgain_runs($key)]} {
        set context $::context
        if {$sizes ne ""} {
            set context [gopsat::bench::context $sizes]
        }
        set text [dcgain_text $form $context]
        set probes {}
        set names {}
        set reads {}
        foreach {name pattern source} {
            yload_p2 {^xload_p_p2_v\s+out_p_p2_v\s+(.+)$} "0 dc {vdd/2}"
            ysum_p2  {^xsum_p_p2_v\s+sum_p_p2_v\s+(.+)$}  "inn_mid dc 0"
            yload_p1 {^xload_p_p1_v\s+out_p_p1_v\s+(.+)$} "0 dc {vdd/2}"
            ysum_p1  {^xsum_p_p1_v\s+sum_p_p1_v\s+(.+)$}  "inn_mid dc 0"
            yci      {^xci_p_p2_v\s+sum_p_p2_v\s+out_p_p2_v\s+(.+)$} "inn_mid dc 0"
        } {
            if {![regexp -line $pattern $text -> ports]} {
                error "deck has no line like $pattern"
            }
            if {$name eq "yci"} {
                set ports "yci_out $ports"
                lappend probes "vyci_out yci_out 0 dc {vdd/2}"
            }
            lappend probes "v$name $name $source ac 1" "x$name $name $ports"
            lappend names ${name}_re ${name}_im
            lappend reads "let ${name}_re = -real(i(v$name))" "let ${name}_im = -imag(i(v$name))"
        }
        set lines [split $text \n]
        set deck [join [list [lindex $lines 0] ".lib \"[gopsat::ngspice::library]\" tt" \
            ".include \"[file join $::cases $standin.spice]\"" {*}[lrange $lines 1 end]] \n]
        set deck [string map [list "\n.control\n" "\n[join $probes \n]\n.control\n" \
            "\n.endc\n" "\nset wr_singlescale\nset wr_vecnames\n[join $reads \n]\nwrdata admittances.txt [join $names]\necho GOPSAT DONE\n.endc\n"] $deck]
        set folder [scratch]
        set log [gopsat::ngspice::run $folder dcgain $deck]
        set dcgain_runs($key) [dict create text $text context $context \
            figures [gopsat::ngspice::read_values $log dcgain] \
            admittances [gopsat::ngspice::read_data [file join $folder admittances.txt] [concat frequency $names]]]
    }
    return $dcgain_runs($key)
}

proc dcgain_figures {standin form {sizes ""}} {
    dict get [dcgain_run $standin $form $sizes] figures
}

# The stand-ins give 500 (1 +- vod/0.5 V).
proc hand_gain_db {sign fraction} {
    set level [expr {$fraction * [dict get $::context peak]}]
    expr {20 * log10(500 * (1 + $sign * $level / 0.5))}
}

proc gain_misses {figures sign points} {
    set misses {}
    foreach {name fraction offset} $points {
        set hand [hand_gain_db $sign $fraction]
        set value [dict get $figures gain_db_$name]
        if {!(abs($value - $hand) <= 0.05)} {
            lappend misses [format "%s %.3f dB against %.3f dB" $name $value $hand]
        }
    }
    return $misses
}

# least point by its printed figure, whether gain_db is that figure, and
# whether it is within 0.05 dB of the hand figure of the expected point
proc least {figures points sign fraction} {
    set pairs [lmap {name level offset} $points {list $name [dict get $figures gain_db_$name]}]
    lassign [lindex [lsort -real -index 1 $pairs] 0] name value
    set gain [dict get $figures gain_db]
    list $name [expr {$gain == $value}] [expr {abs($gain - [hand_gain_db $sign $fraction]) <= 0.05}]
}

# complex numbers as {re im}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Admittance of an element at f, from its measured Y/(j w), which is
# nearly constant, taken linearly in log f between sweep points
proc admittance {data name f} {
    set frequencies [dict get $data frequency]
    set k [lsearch -sorted -real -bisect $frequencies $f]
    set k [expr {max(0, min([llength $frequencies] - 2, $k))}]
    set per {}
    foreach index [list $k [expr {$k + 1}]] {
        set w [expr {2 * acos(-1) * [lindex $frequencies $index]}]
        set y [list [lindex [dict get $data ${name}_re] $index] [lindex [dict get $data ${name}_im] $index]]
        lappend per [cdiv $y [list 0 $w]]
    }
    lassign $per low high
    lassign [lrange $frequencies $k $k+1] f0 f1
    set t [expr {log($f / $f0) / log($f1 / $f0)}]
    set c [cadd $low [cmul [list $t 0] [cadd $high [cmul {-1 0} $low]]]]
    cmul [list 0 [expr {2 * acos(-1) * $f}]] $c
}

# Loop gain of the stand-in at the mid point in one phase: 1 mS into
# 500 kOhm and a pole of 1 ns, Ci from its unit count in the deck with
# its bottom plate on the output, the input's 300 fF and the choke on the
# summing node, and the measured admittances of the phase's elements.
# Unity-gain frequency by bisection, and 180 degrees plus the phase there.
proc hand_loop {run phase} {
    set text [dict get $run text]
    set data [dict get $run admittances]
    if {![regexp -line {^xci sum out \S+ W=\S+ L=\S+ m=(\d+)$} $text -> units]} {
        error "deck has no Ci"
    }
    set ci [expr {$units * [dict get $run context unit]}]
    set bottom [expr {$units * [deck_param $text cbottom]}]
    set choke $gopsat::bench::dcgain::choke
    set low 1e6
    set high 1e10
    for {set k 0} {$k < 100} {incr k} {
        set f [expr {sqrt($low * $high)}]
        lassign [stand_in_loop $data $phase $f $ci $bottom $choke] re im
        if {hypot($re, $im) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set loop [stand_in_loop $data $phase $low $ci $bottom $choke]
    list [expr {$low / 1e6}] [expr {180 + atan2([lindex $loop 1], [lindex $loop 0]) * 180 / acos(-1)}]
}

# loop gain at f
proc stand_in_loop {data phase f ci bottom choke} {
    set w [expr {2 * acos(-1) * $f}]
    set shunt [cadd [admittance $data ysum_$phase $f] [list 0 [expr {$w * 300e-15 - 1 / ($w * $choke)}]]]
    set feedback [list 0 [expr {$w * $ci}]]
    set node [cadd $feedback $shunt]
    set beta [cdiv $feedback $node]
    set output [cadd [list 2e-6 [expr {$w * $bottom}]] [admittance $data yload_$phase $f]]
    set output [cadd $output [cdiv [cmul $feedback $shunt] $node]]
    set pole [list 1 [expr {$w * 1e-9}]]
    cdiv [cmul {1e-3 0} $beta] [cmul $output $pole]
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test dcgain-title {each form has one title line, naming the bench, form and sizes} -body {
    lmap form {short long} {
        set lines [split [dcgain_text $form] \n]
        list [regexp "^\\* dcgain: .*, $form form, generated by gopsat bench from design/int1.sizes.tsv\$" \
            [lindex $lines 0]] [llength [lsearch -all -regexp $lines {^\* dcgain}]]
    }
} -result {{1 1} {1 1}}

test dcgain-vdd {every OTA is fed from {vdd} through vvdd alone} -body {
    lmap form {short long} {
        regsub {\n\.subckt .*\n\.ends [^\n]*} [dcgain_text $form] "" text
        list [regexp -all -line {^vvdd vdd 0 \{vdd\}$} $text] \
            [regexp -all -line {^[vebgi]\S*\s+vdd\s} $text] \
            [regexp -all -line {^x\S+ .* vdd 0 (ota|gainpoint)( |$)} $text] \
            [regexp -all -line {^x\S+ .* (ota|gainpoint)( |$)} $text]
    }
} -result {{1 1 7 7} {1 1 15 15}}

test dcgain-points-short {the short form holds the peak states and zero at VDD/2} -body {
    deck_points [dcgain_text short]
} -result {{low -peak vdd/2} {mid 0 vdd/2} {high peak vdd/2}}

test dcgain-points-long {the long form adds half the peak and the common mode 30 mV either side} -body {
    deck_points [dcgain_text long]
} -result {{low -peak vdd/2} {lowhalf -0.5*peak vdd/2} {mid 0 vdd/2} {highhalf 0.5*peak vdd/2} {high peak vdd/2} {low_cmdown -peak vdd/2-0.03} {mid_cmdown 0 vdd/2-0.03} {high_cmdown peak vdd/2-0.03} {low_cmup -peak vdd/2+0.03} {mid_cmup 0 vdd/2+0.03} {high_cmup peak vdd/2+0.03}}

# The bottom plate is 1.15697e-17 F/um2 and 4.88074e-17 F/um of the tt
# table over a 4.85 um square, and the gain point's load is three sense
# units and 20 fF of wiring.
test dcgain-values {peak state, gain point load, bottom plate per unit and wiring} -body {
    set text [dcgain_text short]
    lmap name {peak cload cbottom wiring} {deck_param $text $name}
} -result {0.187081 1.7e-13 1.21901e-15 2e-14}

# capacitors of an element subcircuit as name, top, bottom, W, L, units
# and whether a bottom plate of the same count hangs on the bottom node
proc element_caps {text cell} {
    if {![regexp "\n\\.subckt $cell \[^\n\]*\n(.*?)\n\\.ends $cell\n" $text -> body]} {
        error "deck has no subcircuit $cell"
    }
    set caps {}
    foreach {whole name top bottom w l units} [regexp -all -inline -line \
            {^x(\S+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+) m=(\d+)$} $body] {
        set plate [regexp -line "^c${name}_bottom $bottom vss \\{$units\\*cbottom\\}\$" $body]
        lappend caps [list $name $top $bottom $w $l $units $plate]
    }
    return $caps
}

test dcgain-units {Ci, Cs and the loads are kit MIM units of the sizes, plates as in int1} -body {
    set text [dcgain_text short]
    lmap cell {feedback summing_p2 load_p2 load_p1} {element_caps $text $cell}
} -result {{{ci sum out 4.85 4.85 48 1}} {{cs cs_top cs_bottom 4.85 4.85 12 1}} {{sense vcmfb out 4.85 4.85 3 1}} {{sense vcmfb out 4.85 4.85 3 1} {refresh refresh_top refresh_bottom 4.85 4.85 2 1} {cs2 hold int2_bottom 4.85 4.85 6 1}}}

# switches of an element subcircuit as name, gate, device, W, L and fingers
proc element_switches {text cell} {
    if {![regexp "\n\\.subckt $cell \[^\n\]*\n(.*?)\n\\.ends $cell\n" $text -> body]} {
        error "deck has no subcircuit $cell"
    }
    lmap {whole name gate device w l fingers} [regexp -all -inline -line \
            {^X(\S+) \S+ (\S+) \S+ vss (\S+) W=(\S+) L=(\S+) nf=1(?: m=(\d+))?$} $body] {
        list $name $gate $device $w $l [expr {$fingers eq "" ? 1 : $fingers}]
    }
}

test dcgain-switches {S3 and S4 closed in p2, S4 open in p1, the CMFB and int2 switches closed in p1 and open in p2} -body {
    set text [dcgain_text short]
    lmap cell {summing_p2 summing_p1 load_p2 load_p1} {element_switches $text $cell}
} -result {{{s4 vdd sky130_fd_pr__nfet_01v8_lvt 2 0.35 15} {s3 vdd sky130_fd_pr__nfet_03v3_nvt 2 0.5 34} {s3d vdd sky130_fd_pr__nfet_03v3_nvt 2 0.5 34}} {{s4 vss sky130_fd_pr__nfet_01v8_lvt 2 0.35 15}} {{cmfb vss sky130_fd_pr__nfet_03v3_nvt 2 0.5 1} {int2 vss sky130_fd_pr__nfet_03v3_nvt 2 0.5 4}} {{cmfb_out vdd sky130_fd_pr__nfet_03v3_nvt 2 0.5 1} {cmfb_feed vdd sky130_fd_pr__nfet_03v3_nvt 2 0.5 1} {int2 vdd sky130_fd_pr__nfet_03v3_nvt 2 0.5 4}}}

test dcgain-copies {each phase has a voltage and a current copy, antiphase on the two sides} -body {
    set text [dcgain_text short]
    list [regexp -all -inline -line {^v(?:hold|top|dac|vcmo) .*$} $text] \
        [regexp -all -inline -line {^vprobe_\S+ .* ac 1.*$} $text] \
        [regexp -all -inline -line {^iinject_\S+ .*$} $text] \
        [regexp -all -line {^xsum_[pn]_p1_[vi] +\S+ top 0 summing_p1$} $text] \
        [regexp -all -line {^xload_[pn]_p1_[vi] +\S+ vcmfb_mid hold vdd 0 load_p1$} $text] \
        [regexp -all -line {^xsum_[pn]_p2_[vi] +\S+ dac vdd 0 summing_p2$} $text] \
        [regexp -all -line {^xload_[pn]_p2_[vi] +\S+ vcmfb_mid dac vcmo 0 load_p2$} $text]
} -result {{{vhold hold 0 {vcmi}} {vtop  top  0 {vcmi+0.01}} {vdac  dac  0 {vdd/2-fullscale/2}} {vvcmo vcmo 0 {vdd/2}}} {{vprobe_p_p2_v sum_p_p2_v gate_p_p2_v dc 0 ac 1} {vprobe_n_p2_v sum_n_p2_v gate_n_p2_v dc 0 ac 1 180} {vprobe_p_p1_v sum_p_p1_v gate_p_p1_v dc 0 ac 1} {vprobe_n_p1_v sum_n_p1_v gate_n_p1_v dc 0 ac 1 180}} {{iinject_p_p2_i 0 gate_p_p2_i dc 0 ac 1} {iinject_n_p2_i 0 gate_n_p2_i dc 0 ac 1 180} {iinject_p_p1_i 0 gate_p_p1_i dc 0 ac 1} {iinject_n_p1_i 0 gate_n_p1_i dc 0 ac 1 180}} 4 4 4 4}

test dcgain-differential {the loop quantities of both phases are taken between the sides} -body {
    set text [dcgain_text short]
    lmap phase {p2 p1} {
        list [regexp -line "^let tv_$phase = -\\(v\\(sum_p_${phase}_v\\) - v\\(sum_n_${phase}_v\\)\\)/\\(v\\(gate_p_${phase}_v\\) - v\\(gate_n_${phase}_v\\)\\)\$" $text] \
            [regexp -line "^let probe_$phase = \\(i\\(vprobe_p_${phase}_i\\) - i\\(vprobe_n_${phase}_i\\)\\)/2\$" $text]
    }
} -result {{1 1} {1 1}}

test dcgain-prints {every point's gain, the least and both loops' figures are printed} -body {
    set text [dcgain_text long]
    list [regexp -all -line {^print gain_db_\S+$} $text] [regexp -line {^print gain_db$} $text] \
        {*}[lmap name {ugf_p2_mhz pm_p2_deg ugf_p1_mhz pm_p1_deg ugf_mhz pm_deg} {
            regexp -all -line "^print $name\$" $text
        }]
} -result {11 1 1 1 1 1 1 1}

test dcgain-no-sense {a sizes file without the CMFB sense capacitors is named} -body {
    dcgain_text short [gopsat::bench::context [sizes_with {^cap\tcmfb_sense\t.*$} ""]]
} -returnCodes error -match glob -result {*/int1.sizes.tsv: no cap cmfb_sense units}

test dcgain-garbled-sense {a sense capacitor count that is not a number is named} -body {
    dcgain_text short [gopsat::bench::context [sizes_with {^(cap\tcmfb_sense\tunits\t)3\t} "\\1three\t"]]
} -returnCodes error -match glob -result {*/int1.sizes.tsv: cap cmfb_sense units is three, not a count of one or more}

test dcgain-no-refresh {a sizes file without the CMFB refresh capacitors is named} -body {
    dcgain_text short [gopsat::bench::context [sizes_with {^cap\tcmfb_refresh\t.*$} ""]]
} -returnCodes error -match glob -result {*/int1.sizes.tsv: no cap cmfb_refresh units}

test dcgain-garbled-s4 {an S4 finger count that is not a number is named} -body {
    dcgain_text short [gopsat::bench::context [sizes_with {^(switch\tS4\tfingers\t)15\t} "\\1fifteen\t"]]
} -returnCodes error -match glob -result {*/int1.sizes.tsv: switch S4 fingers is fifteen, not a count of one or more}

test dcgain-no-table {without the tt table there is no bottom plate, and the file is named} -setup {
    set saved $gopsat::bench::dcgain::tables
    set gopsat::bench::dcgain::tables [scratch]
} -body {
    dcgain_text short
} -cleanup {
    set gopsat::bench::dcgain::tables $saved
} -returnCodes error -match glob -result {*/tt.tsv: no table for corner tt *}

test dcgain-no-mid {a form without the mid point has no loop and fails} -setup {
    set saved $gopsat::bench::dcgain::short
    set gopsat::bench::dcgain::short {low -1 0 high 1 0}
} -body {
    dcgain_text short
} -cleanup {
    set gopsat::bench::dcgain::short $saved
} -returnCodes error -result {dcgain: the short form has no mid point for the loop}

# ------------------------------------------------------------------------------
# Runs on stand-ins
# ------------------------------------------------------------------------------

test dcgain-rising-points {each point's gain is 20 log10(gm R) within 0.05 dB, gain rising with the level} -body {
    gain_misses [dcgain_figures rising short] 1 $gopsat::bench::dcgain::short
} -result {}

test dcgain-rising-least {the least is the lowest level's when the gain rises} -body {
    least [dcgain_figures rising short] $gopsat::bench::dcgain::short 1 -1
} -result {low 1 1}

test dcgain-falling-points {each point's gain is 20 log10(gm R) within 0.05 dB, gain falling with the level} -body {
    gain_misses [dcgain_figures falling short] -1 $gopsat::bench::dcgain::short
} -result {}

test dcgain-falling-least {the least is the highest level's when the gain falls} -body {
    least [dcgain_figures falling short] $gopsat::bench::dcgain::short -1 1
} -result {high 1 1}

test dcgain-long-points {the long form's points on the rising stand-in} -body {
    set figures [dcgain_figures rising long]
    list [gain_misses $figures 1 $gopsat::bench::dcgain::long] \
        [lrange [least $figures $gopsat::bench::dcgain::long 1 -1] 1 end]
} -result {{} {1 1}}

# The hand figures' tolerances hold the interpolation of the 50 points a
# decade of the deck's sweep.
proc loop_misses {run phase} {
    set figures [dict get $run figures]
    lassign [hand_loop $run $phase] ugf margin
    set ratio [expr {[dict get $figures ugf_${phase}_mhz] / $ugf}]
    set error [expr {[dict get $figures pm_${phase}_deg] - $margin}]
    list [expr {abs($ratio - 1) <= 0.002 ? "ugf" : "ugf ratio $ratio"}] \
        [expr {abs($error) <= 0.2 ? "pm" : "pm off by $error degrees"}]
}

test dcgain-ci-run {Ci reads 48 MIM units at 1 MHz within 0.1 %, so m reaches the kit device} -body {
    set run [dcgain_run rising short]
    set y [admittance [dict get $run admittances] yci 1e6]
    set ratio [expr {[lindex $y 1] / (2 * acos(-1) * 1e6) / (48 * [dict get $run context unit])}]
    expr {abs($ratio - 1) <= 0.001 ? "ci" : "ci ratio $ratio"}
} -result ci

test dcgain-loop-p2 {p2 loop: unity-gain frequency within 0.2 % and phase margin within 0.2 degrees of the hand figures} -body {
    loop_misses [dcgain_run rising short] p2
} -result {ugf pm}

test dcgain-loop-p1 {p1 loop: unity-gain frequency within 0.2 % and phase margin within 0.2 degrees of the hand figures} -body {
    loop_misses [dcgain_run rising short] p1
} -result {ugf pm}

test dcgain-loop-falling {the loop figures do not depend on the stand-in's slope at the mid point} -body {
    set rising [dcgain_figures rising short]
    set falling [dcgain_figures falling short]
    lmap phase {p2 p1} {
        list [expr {abs([dict get $rising ugf_${phase}_mhz] / [dict get $falling ugf_${phase}_mhz] - 1) < 1e-4}] \
            [expr {abs([dict get $rising pm_${phase}_deg] - [dict get $falling pm_${phase}_deg]) < 0.01}]
    }
} -result {{1 1} {1 1}}

# Which loop is worse, whether it is worse by more than a degree, and
# whether pm_deg and ugf_mhz are its own. A Cs of 24 units lowers the p2
# feedback factor and gives p2 the larger margin, and one of 4 units
# raises it and gives p2 the smaller.
proc worse_loop {figures} {
    set p1 [dict get $figures pm_p1_deg]
    set p2 [dict get $figures pm_p2_deg]
    set phase [expr {$p1 < $p2 ? "p1" : "p2"}]
    list $phase [expr {abs($p1 - $p2) > 1}] \
        [expr {[dict get $figures pm_deg] == [dict get $figures pm_${phase}_deg]}] \
        [expr {[dict get $figures ugf_mhz] == [dict get $figures ugf_${phase}_mhz]}]
}

test dcgain-worse-p1 {with the p1 margin the smaller, pm_deg and ugf_mhz are p1's} -body {
    worse_loop [dcgain_figures rising short [sizes_with {^(cap\tcs\tunits\t)12\t} "\\124\t"]]
} -result {p1 1 1 1}

test dcgain-worse-p2 {with the p2 margin the smaller, pm_deg and ugf_mhz are p2's} -body {
    worse_loop [dcgain_figures rising short [sizes_with {^(cap\tcs\tunits\t)12\t} "\\14\t"]]
} -result {p2 1 1 1}

cleanupTests
