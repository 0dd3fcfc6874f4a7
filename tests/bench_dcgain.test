# ------------------------------------------------------------------------------
# bench_dcgain.test: dcgain decks and their figures on stand-in OTAs
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set cases   [file join $gopsat::root tests cases dcgain]
set context [gopsat::bench::context $gopsat::bench::sizes]
set gopsat  [file join $gopsat::root bin gopsat]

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

# one value of the committed sizes file
proc sized {block item quantity} {
    set path $gopsat::bench::sizes
    gopsat::netlist::size [gopsat::netlist::read_sizes $path] $path $block $item $quantity
}

# One run on a stand-in, kept for the tests that read it. Each element
# subcircuit of the p side's voltage copies, and Ci with its output held,
# is also placed alone behind an AC source at its node's level, the
# stand-in's output sitting at vcmo's share of VDD, so that the hand
# figures take the same kit devices. The kit library and the stand-in go
# after the title, and the end marker before the end of the control block.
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
            yload_p2 {^xload_p_p2_v\s+out_p_p2_v\s+(.+)$} "0 dc {vcmo*vdd}"
            ysum_p2  {^xsum_p_p2_v\s+sum_p_p2_v\s+(.+)$}  "inn_mid dc 0"
            yload_p1 {^xload_p_p1_v\s+out_p_p1_v\s+(.+)$} "0 dc {vcmo*vdd}"
            ysum_p1  {^xsum_p_p1_v\s+sum_p_p1_v\s+(.+)$}  "inn_mid dc 0"
            yci      {^xci_p_p2_v\s+sum_p_p2_v\s+out_p_p2_v\s+(.+)$} "inn_mid dc 0"
        } {
            if {![regexp -line $pattern $text -> ports]} {
                error "deck has no line like $pattern"
            }
            if {$name eq "yci"} {
                set ports "yci_out $ports"
                lappend probes "vyci_out yci_out 0 dc {vcmo*vdd}"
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
        set dcgain_runs($key) [dict create text $text context $context folder $folder \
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

test dcgain-points-short {the short form holds the peak states and zero at vcmo} -body {
    deck_points [dcgain_text short]
} -result {{low -peak vcmo*vdd} {mid 0 vcmo*vdd} {high peak vcmo*vdd}}

test dcgain-points-long {the long form adds half the peak and the common mode 30 mV either side} -body {
    deck_points [dcgain_text long]
} -result {{low -peak vcmo*vdd} {lowhalf -0.5*peak vcmo*vdd} {mid 0 vcmo*vdd} {highhalf 0.5*peak vcmo*vdd} {high peak vcmo*vdd} {low_cmdown -peak vcmo*vdd-0.03} {mid_cmdown 0 vcmo*vdd-0.03} {high_cmdown peak vcmo*vdd-0.03} {low_cmup -peak vcmo*vdd+0.03} {mid_cmup 0 vcmo*vdd+0.03} {high_cmup peak vcmo*vdd+0.03}}

# The peak state is peak_tone of the full scale. The bottom plate is
# 1.15697e-17 F/um2 and 4.88074e-17 F/um of the tt table over the unit's
# area and perimeter, and the gain point's load is the sense units and
# int2's wiring.
test dcgain-values {peak state, gain point load, bottom plate per unit and wiring} -body {
    set text [dcgain_text short]
    set w [sized cap unit w]
    set l [sized cap unit l]
    set wiring [sized cap int2_wiring value]
    set expected [list [expr {[sized loop peak_tone value] * [sized levels full_scale value]}] \
        [expr {[sized cap cmfb_sense units] * [sized cap unit c] + $wiring}] \
        [expr {1.15697e-17 * $w * $l + 4.88074e-17 * 2 * ($w + $l)}] $wiring]
    lmap name {peak cload cbottom wiring} value $expected {
        expr {[deck_param $text $name] eq [format %.6g $value] ? $name : "$name [deck_param $text $name] against [format %.6g $value]"}
    }
} -result {peak cload cbottom wiring}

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

# int2's Cs2 is given in farads and placed as the nearest whole unit.
test dcgain-units {Ci, Cs and the loads are kit MIM units of the sizes, plates as in int1} -body {
    set text [dcgain_text short]
    set w [sized cap unit w]
    set l [sized cap unit l]
    set sense [list sense vcmfb out $w $l [sized cap cmfb_sense units] 1]
    set cs2 [expr {int(round([sized cap cs2 value] / [sized cap unit c]))}]
    set expected [list [list [list ci sum out $w $l [sized cap ci units] 1]] \
        [list [list cs cs_top cs_bottom $w $l [sized cap cs units] 1]] [list $sense] \
        [list $sense [list refresh refresh_top refresh_bottom $w $l [sized cap cmfb_refresh units] 1] \
            [list cs2 hold int2_bottom $w $l $cs2 1]]]
    set caps [lmap cell {feedback summing_p2 load_p2 load_p1} {element_caps $text $cell}]
    expr {$caps eq $expected ? "units" : "$caps against $expected"}
} -result units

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

# device, finger W and L and fingers of a switch position of the sizes
proc sized_switch {position} {
    lmap quantity {device finger_w finger_l fingers} {sized switch $position $quantity}
}

# int2's switches are the copy's fingers.
test dcgain-switches {S3 and S4 closed in p2, S4 open in p1, the dummies open in p2 and S4's on in p1, the CMFB and int2 switches closed in p1 and open in p2} -body {
    set text [dcgain_text short]
    set s3 [sized_switch S3]
    set s4 [sized_switch S4]
    set s3x [lreplace $s3 end end [sized switch S3 dummy]]
    set s4x [lreplace $s4 end end [sized switch S4 dummy]]
    set cmfb [sized_switch CMFB]
    set int2 [sized_switch [sized switch int2 copy]]
    set expected [list [list [list s4 vdd {*}$s4] [list s4x vss {*}$s4x] [list s3 vdd {*}$s3] \
            [list s3x vss {*}$s3x] [list s3d vdd {*}$s3]] \
        [list [list s4 vss {*}$s4] [list s4x vdd {*}$s4x]] \
        [list [list cmfb vss {*}$cmfb] [list int2 vss {*}$int2]] \
        [list [list cmfb_out vdd {*}$cmfb] [list cmfb_feed vdd {*}$cmfb] [list int2 vdd {*}$int2]]]
    set switches [lmap cell {summing_p2 summing_p1 load_p2 load_p1} {element_switches $text $cell}]
    expr {$switches eq $expected ? "switches" : "$switches against $expected"}
} -result switches

test dcgain-copies {each phase has a voltage and a current copy, antiphase on the two sides} -body {
    set text [dcgain_text short]
    list [regexp -all -inline -line {^v(?:hold|top|dac|vcmo) .*$} $text] \
        [regexp -all -inline -line {^vprobe_\S+ .* ac 1.*$} $text] \
        [regexp -all -inline -line {^iinject_\S+ .*$} $text] \
        [regexp -all -line {^xsum_[pn]_p1_[vi] +\S+ top vdd 0 summing_p1$} $text] \
        [regexp -all -line {^xload_[pn]_p1_[vi] +\S+ vcmfb_loop hold vdd 0 load_p1$} $text] \
        [regexp -all -line {^xsum_[pn]_p2_[vi] +\S+ dac vdd 0 summing_p2$} $text] \
        [regexp -all -line {^xload_[pn]_p2_[vi] +\S+ vcmfb_loop dac vcmo 0 load_p2$} $text]
} -result {{{vhold hold 0 {vcmi}} {vtop  top  0 {vcmi+0.01}} {vdac  dac  0 {vdd/2-fullscale/2}} {vvcmo vcmo 0 {vcmo*vdd}}} {{vprobe_p_p2_v sum_p_p2_v gate_p_p2_v dc 0 ac 1} {vprobe_n_p2_v sum_n_p2_v gate_n_p2_v dc 0 ac 1 180} {vprobe_p_p1_v sum_p_p1_v gate_p_p1_v dc 0 ac 1} {vprobe_n_p1_v sum_n_p1_v gate_n_p1_v dc 0 ac 1 180}} {{iinject_p_p2_i 0 gate_p_p2_i dc 0 ac 1} {iinject_n_p2_i 0 gate_n_p2_i dc 0 ac 1 180} {iinject_p_p1_i 0 gate_p_p1_i dc 0 ac 1} {iinject_n_p1_i 0 gate_n_p1_i dc 0 ac 1 180}} 4 4 4 4}

test dcgain-servo {the common-mode servo drives vcmfb to the sink bias plus the common mode's offset from its level} -body {
    set text [dcgain_text short]
    list [regexp -all -inline -line {^bcm .*$} $text] [regexp -all -inline -line {^[rc]cm .*$} $text]
} -result {{{bcm   cms vss v = v(ibias) + (v(outp) + v(outn))/2 - {common}}} {{rcm   cms vcmfb 1e9} {ccm   vcmfb vss 1}}}

test dcgain-copies-vcmfb {every loop copy takes the mid point's vcmfb through the buffer} -body {
    set text [dcgain_text short]
    list [regexp -all -inline -line {^e\S+ .*$} $text] \
        [regexp -all -line {^xloop_p[12]_[vi] \S+ \S+ \S+ \S+ vcmfb_loop ibias_\S+ vdd 0 ota$} $text] \
        [regexp -all -line {vcmfb_mid} $text]
} -result {{{ecmfb vcmfb_loop 0 vcmfb_mid 0 1}} 4 2}

test dcgain-cm-print {the mid point's common mode is printed against vcmo after the operating point} -body {
    set text [dcgain_text long]
    regexp -inline {\nop\n(let cm_offset_mv = [^\n]*)\n(print cm_offset_mv)\n} $text
} -result {{
op
let cm_offset_mv = 1000*((v(outp_mid) + v(outn_mid))/2 - v(vcmo))
print cm_offset_mv
} {let cm_offset_mv = 1000*((v(outp_mid) + v(outn_mid))/2 - v(vcmo))} {print cm_offset_mv}}

# The devices, their kit types, L and nets come from the netlist writer
# on the sizes file. The tail's gate is its own diode's, and a sink finger
# on the bias is placed only where the vcmfb fingers leave one.
test dcgain-devices {current sources and cascodes of the OTA, with kind, type, L and nets} -body {
    set rows [list M0 tail M0 {tail vbpt vdd vdd}]
    foreach side {p n} {
        if {[sized ota M2 cmfb_fingers] < [sized ota M2 fingers]} {
            lappend rows M2[string toupper $side] sink M2 [list fold$side ibias vss vss]
        }
        lappend rows M2C[string toupper $side] cmfb M2 [list fold$side vcmfb vss vss]
    }
    foreach side {p n} {
        set up [string toupper $side]
        lappend rows M3$up ncascode M3 [list out$side vbnc fold$side vss] \
            M4$up pcascode M4 [list out$side vbpc load$side vdd] \
            M5$up load M5 [list load$side vbp vdd vdd]
    }
    set expected [lmap {name kind size nets} $rows {
        list $name $kind [sized ota $size device] [sized ota $size l] $nets
    }]
    set devices [gopsat::bench::dcgain::devices $context]
    expr {$devices eq $expected ? "devices" : "[join $devices \n]\nagainst\n[join $expected \n]"}
} -result devices

test dcgain-devices-length {a cascode length changed in the sizes file reaches the headroom's devices} -body {
    set path [sizes_with {^(ota\tM3\tl\t)0\.5\t} "\\11\t"]
    lmap device [gopsat::bench::dcgain::devices [gopsat::bench::context $path]] {
        if {[lindex $device 1] ne "ncascode"} continue
        lrange $device 0 3
    }
} -result {{M3P ncascode sky130_fd_pr__nfet_01v8_lvt 1} {M3N ncascode sky130_fd_pr__nfet_01v8_lvt 1}}

test dcgain-operating {the deck writes every OTA net of both peaks after the operating point, vss being ground} -body {
    set text [dcgain_text short]
    list [regexp -all -line {^set wr_singlescale$} $text] [regexp -all -line {^set wr_vecnames$} $text] \
        [regexp -inline -line {^wrdata dcgain_op.txt .*$} $text]
} -result {1 1 {{wrdata dcgain_op.txt v(xlow.xota.tail) v(xlow.xota.vbpt) v(vdd) v(xlow.xota.foldp) v(xlow.ibias) v(vcmfb_low) v(xlow.xota.foldn) v(outp_low) v(xlow.xota.vbnc) v(xlow.xota.vbpc) v(xlow.xota.loadp) v(xlow.xota.vbp) v(outn_low) v(xlow.xota.loadn) v(xhigh.xota.tail) v(xhigh.xota.vbpt) v(xhigh.xota.foldp) v(xhigh.ibias) v(vcmfb_high) v(xhigh.xota.foldn) v(outp_high) v(xhigh.xota.vbnc) v(xhigh.xota.vbpc) v(xhigh.xota.loadp) v(xhigh.xota.vbp) v(outn_high) v(xhigh.xota.loadn)}}}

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
    dcgain_text short [gopsat::bench::context [sizes_with {^(switch\tS4\tfingers\t)[^\t]+\t} "\\1fifteen\t"]]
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

test dcgain-no-peak {a form without a peak point has no headroom and fails} -setup {
    set saved $gopsat::bench::dcgain::short
    set gopsat::bench::dcgain::short {low -1 0 mid 0 0}
} -body {
    dcgain_text short
} -cleanup {
    set gopsat::bench::dcgain::short $saved
} -returnCodes error -result {dcgain: the short form has no high point for the headroom}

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

test dcgain-ci-run {Ci reads its MIM units of the sizes at 1 MHz within 0.1 %, so m reaches the kit device} -body {
    set run [dcgain_run rising short]
    set y [admittance [dict get $run admittances] yci 1e6]
    set ratio [expr {[lindex $y 1] / (2 * acos(-1) * 1e6) / ([sized cap ci units] * [sized cap unit c])}]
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
# whether pm_deg and ugf_mhz are its own. Twice the sized Cs lowers the p2
# feedback factor and gives p2 the larger margin, and a third of it raises
# the factor and gives p2 the smaller.
proc worse_loop {figures} {
    set p1 [dict get $figures pm_p1_deg]
    set p2 [dict get $figures pm_p2_deg]
    set phase [expr {$p1 < $p2 ? "p1" : "p2"}]
    list $phase [expr {abs($p1 - $p2) > 1}] \
        [expr {[dict get $figures pm_deg] == [dict get $figures pm_${phase}_deg]}] \
        [expr {[dict get $figures ugf_mhz] == [dict get $figures ugf_${phase}_mhz]}]
}

test dcgain-worse-p1 {with the p1 margin the smaller, pm_deg and ugf_mhz are p1's} -body {
    set units [expr {2 * [sized cap cs units]}]
    worse_loop [dcgain_figures rising short [sizes_with {^(cap\tcs\tunits\t)[^\t]+\t} "\\1$units\t"]]
} -result {p1 1 1 1}

test dcgain-worse-p2 {with the p2 margin the smaller, pm_deg and ugf_mhz are p2's} -body {
    set units [expr {max(1, round([sized cap cs units] / 3.0))}]
    worse_loop [dcgain_figures rising short [sizes_with {^(cap\tcs\tunits\t)[^\t]+\t} "\\1$units\t"]]
} -result {p2 1 1 1}

test dcgain-cm-rising {the rising stand-in centres its outputs on vcmo, so the common mode reaches it} -body {
    set offset [dict get [dcgain_figures rising short] cm_offset_mv]
    expr {abs($offset) < 5e-4 ? "zero" : "cm_offset_mv $offset"}
} -result zero

# The shifted stand-in's outputs sit at 0.62 V - (vcmfb - ibias) and the
# servo holds vcmfb - ibias = vocm - 0.6 V, so vocm - vcmo = 0.02 V - (vocm
# - vcmo), which is 10 mV.
test dcgain-cm-shifted {the common mode settles where the stand-in needs vcmfb, 10 mV above vcmo} -body {
    set offset [dict get [dcgain_figures shifted short] cm_offset_mv]
    expr {abs($offset - 10) <= 0.01 ? "cm" : "cm_offset_mv $offset, ratio [expr {$offset / 10}]"}
} -result cm

# The stand-ins' inner nets are dividers of vdd, and their outputs sit the
# peak apart about vcmo's share of VDD.
test dcgain-standin-nets {the post reads each net of both peaks where the stand-in puts it} -body {
    set run [dcgain_run rising short]
    set voltages [gopsat::bench::dcgain::read_operating \
        [file join [dict get $run folder] dcgain_op.txt] $context {low high}]
    set peak [dict get $context peak]
    set centre [expr {[sized levels vcmo value] * 1.2}]
    set misses {}
    foreach point {low high} sign {-1 1} {
        set levels [dict get $voltages $point]
        set expected [dict create vdd 1.2 vss 0 tail 0.62 vbpt 0.55 vbp 0.6 foldp 0.2 foldn 0.2 vbnc 0.77 \
            vbpc 0.43 loadp 1.01 loadn 1.01 ibias 0.5 vcmfb 0.5 \
            outp [expr {$centre + $sign * $peak / 2}] outn [expr {$centre - $sign * $peak / 2}]]
        dict for {net value} $expected {
            if {abs([dict get $levels $net] - $value) > 1e-5} {
                lappend misses "$point $net [dict get $levels $net] V against $value V"
            }
        }
        if {[dict size $levels] != [dict size $expected]} {
            lappend misses "$point has nets [lsort [dict keys $levels]]"
        }
    }
    set misses
} -result {}

test dcgain-standin-post {gopsat post dcgain prints the headroom of a stand-in's run folder} -body {
    set folder [dict get [dcgain_run rising short] folder]
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 \
        [info nameofexecutable] $gopsat post dcgain]
    set lines [split $output \n]
    list [lmap line $lines {lindex $line 0}] [regexp {^least VDS - VDSAT: \S+ \(\w+\) at the (low|high) point, VDS [-0-9.]+ mV against VDSAT [0-9.]+ mV$} [lindex $lines end]] \
        [string first = [lindex $lines end]]
} -result {{vds_margin_mv vds_margin_tail_mv vds_margin_sink_mv vds_margin_cmfb_mv vds_margin_load_mv vds_margin_ncascode_mv vds_margin_pcascode_mv least} 1 -1}

# ------------------------------------------------------------------------------
# Headroom on given operating points
# ------------------------------------------------------------------------------

# Net levels of both peaks, every device clear of 50 mV on the tt table,
# the outputs 0.1 V apart. The pcascodes are the least at 74.864 mV.
proc base_levels {} {
    set nets {vdd 1.2 vss 0 tail 0.8 vbpt 0.65 vbp 0.65 foldp 0.3 foldn 0.3 ibias 0.6 vcmfb 0.6 vbnc 0.95 vbpc 0.4 loadp 0.9 loadn 0.9}
    dict create low [dict merge $nets {outp 0.55 outn 0.65}] high [dict merge $nets {outp 0.65 outn 0.55}]
}

# Operating point file as the deck writes it, ngspice's scale first. A
# column named in skip is left out.
proc write_operating {levels {skip ""}} {
    set names {vdd}
    set values {1.2}
    foreach point {low high} {
        dict for {net value} [dict get $levels $point] {
            set column [gopsat::bench::dcgain::probe $point $net]
            if {$net eq "vss" || $column eq $skip || $column in $names} continue
            lappend names $column
            if {[gopsat::ngspice::number $value]} {
                set value [format %.12e $value]
            }
            lappend values $value
        }
    }
    set folder [scratch]
    gopsat::ngspice::write_file [file join $folder dcgain_op.txt] "[join $names]\n[join $values]\n"
    return $folder
}

# Environment variables set for a script, "-" to leave one out
proc with_env {settings script} {
    set saved [dict create]
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
        if {$value ne "-"} {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name value} $settings {
            unset -nocomplain ::env($name)
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            }
        }
    }
}

# base levels with one net of one point changed
proc base_with {point net value} {
    set levels [base_levels]
    dict set levels $point $net $value
    return $levels
}

proc tt_corner {{temp 27}} {
    with_env [list SIGNOFF_PROCESS tt SIGNOFF_TEMP $temp] {
        gopsat::bench::dcgain::corner
    }
}

proc device_named {name} {
    lindex [gopsat::bench::dcgain::devices $::context] \
        [lsearch -index 0 [gopsat::bench::dcgain::devices $::context] $name]
}

# one device's figures at one point of the levels, in V
proc device_at {name point levels {temp 27}} {
    gopsat::bench::dcgain::margin [tt_corner $temp] [device_named $name] [dict get $levels $point]
}

# Levels with one device's margin set by its drain, or by its source
# where the drain is a rail. VDSAT does not depend on that net.
proc with_margin {levels name point margin} {
    lassign [device_named $name] device kind model l nets
    set now [dict get [device_at $name $point $levels] margin]
    set step [expr {$margin - $now}]
    lassign $nets drain gate source body
    if {[string match *pfet* $model]} {
        dict set levels $point $drain [expr {[dict get $levels $point $drain] - $step}]
    } else {
        dict set levels $point $drain [expr {[dict get $levels $point $drain] + $step}]
    }
    return $levels
}

# Printed figures and the least's line, from the post's own steps, with
# the devices and points in the order given
proc headroom_of {folder {devices ""} {points {low high}}} {
    if {$devices eq ""} {
        set devices [gopsat::bench::dcgain::devices $::context]
    }
    set voltages [gopsat::bench::dcgain::read_operating [file join $folder dcgain_op.txt] $::context $points]
    set lines [gopsat::bench::dcgain::headroom [tt_corner] $devices $points $voltages]
    list [gopsat::ngspice::read_values [join $lines \n] headroom] [lindex $lines end]
}

proc figures_in {result args} {
    lmap name $args {format %.3f [dict get [lindex $result 0] $name]}
}

# M3P at the low point: VGS = 0.95 - 0.30 = 0.65 V and VSB = 0.30 V. The
# tt rows at L = 0.5 um give VTH 0.535137 V at VSB = 0 and 0.56759 and
# 0.597048 V at 0.2 and 0.4 V, so VTH rises 0.047182 V, and gm/ID is read
# at 0.602818 V between 15.9587 (0.60 V) and 12.6008 (0.65 V), 15.7694. So
# VDSAT = 2/15.7694 = 0.126828 V, above 4 kT/q (0.103460 V), and VDS =
# 0.55 - 0.30 = 0.25 V leaves 123.172 mV.
test dcgain-hand-ncascode {an NMOS cascode's margin with its body effect, as the hand calculation} -body {
    set shift [expr {(0.56759 + 0.597048) / 2 - 0.535137}]
    set gm_id [expr {15.9587 + (12.6008 - 15.9587) * (0.65 - $shift - 0.60) / 0.05}]
    set hand [dict create vgs 0.65 vds 0.25 vsb 0.3 shift $shift gm_id $gm_id \
        vdsat [expr {2 / $gm_id}] margin [expr {0.25 - 2 / $gm_id}]]
    set figures [device_at M3P low [base_levels]]
    list [lmap name [dict keys $hand] {
        expr {abs([dict get $figures $name] - [dict get $hand $name]) <= 1e-6 ? $name : "$name [dict get $figures $name]"}
    }] [format %.3f [expr {1000 * [dict get $figures margin]}]]
} -result {{vgs vds vsb shift gm_id vdsat margin} 123.172}

# M4P at the high point, voltages as magnitudes: VSG = 0.90 - 0.40 =
# 0.50 V, VBS = 1.20 - 0.90 = 0.30 V and VSD = 0.90 - 0.65 = 0.25 V. The
# tt rows at L = 0.5 um give VTH 0.595144, 0.614478 and 0.634328 V at VSB
# = 0, 0.2 and 0.4 V, a rise of 0.029259 V, and gm/ID at 0.470741 V
# between 12.1235 (0.45 V) and 10.4268 (0.50 V) is 11.4197, so VDSAT =
# 0.175136 V and the margin 74.864 mV.
test dcgain-hand-pcascode {a PMOS cascode's margin with its body effect, as the hand calculation} -body {
    set shift [expr {(0.614478 + 0.634328) / 2 - 0.595144}]
    set gm_id [expr {12.1235 + (10.4268 - 12.1235) * (0.5 - $shift - 0.45) / 0.05}]
    set hand [dict create vgs 0.5 vds 0.25 vsb 0.3 shift $shift gm_id $gm_id \
        vdsat [expr {2 / $gm_id}] margin [expr {0.25 - 2 / $gm_id}]]
    set figures [device_at M4P high [base_levels]]
    list [lindex [device_named M4P] 3] [lmap name [dict keys $hand] {
        expr {abs([dict get $figures $name] - [dict get $hand $name]) <= 1e-6 ? $name : "$name [dict get $figures $name]"}
    }] [format %.3f [expr {1000 * [dict get $figures margin]}]]
} -result {0.5 {vgs vds vsb shift gm_id vdsat margin} 74.864}

# With ibias at 0.30 V the sink's gm/ID is 29.1812 and 2/(gm/ID) 68.5 mV,
# so the floor of four thermal voltages holds: 103.460 mV at 27 C and
# 137.929 mV at 127 C.
test dcgain-hand-floor {a sink in weak inversion takes four thermal voltages at the run's temperature} -body {
    set levels [base_with low ibias 0.3]
    lmap temp {27 127} {
        set figures [device_at M2P low $levels $temp]
        list [format %.4f [dict get $figures gm_id]] [format %.3f [expr {1000 * [dict get $figures vdsat]}]]
    }
} -result {{29.1812 103.460} {29.1812 137.929}}

test dcgain-base {the base levels hold every kind clear of 50 mV, the pcascodes least} -body {
    set result [headroom_of [write_operating [base_levels]]]
    list [figures_in $result vds_margin_mv vds_margin_pcascode_mv] [lindex $result 1]
} -result {{74.864 74.864} {least VDS - VDSAT: M4N (pcascode) at the low point, VDS 250.0 mV against VDSAT 175.1 mV}}

# The headroom row's bound is 50 mV.
test dcgain-past-bound {a load at 49.9 mV is the least and reads under the bound, one at 50.1 mV over it} -body {
    lmap margin {0.0499 0.0501} {
        set result [headroom_of [write_operating [with_margin [base_levels] M5N low $margin]]]
        set least [dict get [lindex $result 0] vds_margin_mv]
        list [format %.3f $least] [expr {$least < 50}] [figures_in $result vds_margin_load_mv] \
            [regexp -inline {M5N \(load\) at the low point} [lindex $result 1]]
    }
} -result {{49.900 1 49.900 {{M5N (load) at the low point}}} {50.100 0 50.100 {{M5N (load) at the low point}}}}

# Two devices in two orders of margin. Each is run with the devices and
# points as the netlist gives them and reversed.
proc least_of {first second} {
    set levels [with_margin [base_levels] M5N low $first]
    set levels [with_margin $levels M3P high $second]
    set folder [write_operating $levels]
    set devices [gopsat::bench::dcgain::devices $::context]
    lmap order [list [list $devices {low high}] [list [lreverse $devices] {high low}]] {
        lassign $order devices points
        set result [headroom_of $folder $devices $points]
        list {*}[figures_in $result vds_margin_mv vds_margin_load_mv vds_margin_ncascode_mv] \
            [lindex [regexp -inline {: (\S+) \(\w+\) at the (\w+) point} [lindex $result 1]] 0]
    }
}

test dcgain-least-load {a load under a cascode is the least, in either order of devices and points} -body {
    least_of 0.040 0.045
} -result {{40.000 40.000 45.000 {: M5N (load) at the low point}} {40.000 40.000 45.000 {: M5N (load) at the low point}}}

test dcgain-least-cascode {a cascode under a load is the least, in either order of devices and points} -body {
    least_of 0.045 0.040
} -result {{40.000 45.000 40.000 {: M3P (ncascode) at the high point}} {40.000 45.000 40.000 {: M3P (ncascode) at the high point}}}

test dcgain-least-tie {of two equal least margins the first device by name is named, in either order} -body {
    set levels [with_margin [base_levels] M5P high 0.045]
    set levels [with_margin $levels M5N low 0.045]
    set folder [write_operating $levels]
    set devices [gopsat::bench::dcgain::devices $::context]
    lsort -unique [lmap order [list [list $devices {low high}] [list [lreverse $devices] {high low}]] {
        lassign $order devices points
        regexp -inline {M5. \(load\) at the \w+ point} [lindex [headroom_of $folder $devices $points] 1]
    }]
} -result {{{M5N (load) at the low point}}}

# Margins within half a microvolt tie, as the two sides' mirror images
# do, and 2 uV apart they do not.
test dcgain-least-microvolt {a tie within the microvolt goes by name, a margin 2 uV less is the least} -body {
    lmap above {0.4e-6 2e-6} {
        set levels [with_margin [base_levels] M5N low [expr {0.045 + $above}]]
        set levels [with_margin $levels M5P high 0.045]
        regexp -inline {M5. \(load\) at the \w+ point} [lindex [headroom_of [write_operating $levels]] 1]
    }
} -result {{{M5N (load) at the low point}} {{M5P (load) at the high point}}}

# With every sink finger on vcmfb the netlist has no M2P or M2N, and the
# headroom goes on without a sink figure.
test dcgain-no-sink {a sink wholly on vcmfb leaves no sink device or figure, and the other kinds stand} -body {
    set path [sizes_with {^(ota\tM2\tcmfb_fingers\t)[^\t]+\t} "\\1[sized ota M2 fingers]\t"]
    set sized_context [gopsat::bench::context $path]
    set devices [gopsat::bench::dcgain::devices $sized_context]
    set voltages [gopsat::bench::dcgain::read_operating \
        [file join [write_operating [base_levels]] dcgain_op.txt] $sized_context {low high}]
    set lines [gopsat::bench::dcgain::headroom [tt_corner] $devices {low high} $voltages]
    list [lmap device $devices {lindex $device 0}] [lmap line $lines {lindex $line 0}] \
        [format %.3f [dict get [gopsat::ngspice::read_values [join $lines \n] headroom] vds_margin_cmfb_mv]]
} -result {{M0 M2CP M2CN M3P M4P M5P M3N M4N M5N} {vds_margin_mv vds_margin_tail_mv vds_margin_cmfb_mv vds_margin_load_mv vds_margin_ncascode_mv vds_margin_pcascode_mv least} 131.245}

test dcgain-post-output {gopsat post dcgain prints the figures and the least's line from SIGNOFF_DIR} -body {
    set folder [write_operating [with_margin [base_levels] M5N low 0.0499]]
    exec env SIGNOFF_DIR=$folder SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 [info nameofexecutable] $gopsat post dcgain
} -result {vds_margin_mv          = 49.900
vds_margin_tail_mv     = 224.095
vds_margin_sink_mv     = 131.245
vds_margin_cmfb_mv     = 131.245
vds_margin_load_mv     = 49.900
vds_margin_ncascode_mv = 123.172
vds_margin_pcascode_mv = 74.864
least VDS - VDSAT: M5N (load) at the low point, VDS 225.8 mV against VDSAT 175.9 mV}

# ------------------------------------------------------------------------------
# Headroom inputs that cannot be read
# ------------------------------------------------------------------------------

proc post_in {folder {settings {SIGNOFF_PROCESS tt SIGNOFF_TEMP 27}}} {
    with_env $settings {
        gopsat::bench::dcgain::post $folder
    }
}

test dcgain-op-missing {a run folder without the operating point file is named} -body {
    post_in [scratch]
} -returnCodes error -match glob -result {*/dcgain_op.txt: no such ngspice output}

test dcgain-op-garbled {a value that is not a number is named with its line} -body {
    set folder [write_operating [base_with low foldp nan]]
    post_in $folder
} -returnCodes error -match glob -result {*/dcgain_op.txt:2: v(xlow.xota.foldp) is 'nan', not a number}

test dcgain-op-empty {an operating point file without a row is named} -body {
    set folder [scratch]
    gopsat::ngspice::write_file [file join $folder dcgain_op.txt] "vdd v(vdd)\n"
    post_in $folder
} -returnCodes error -match glob -result {*/dcgain_op.txt: ngspice output has no data rows}

test dcgain-op-rows {an operating point file of two rows is named} -body {
    set folder [write_operating [base_levels]]
    set path [file join $folder dcgain_op.txt]
    set text [gopsat::ngspice::read_file $path]
    gopsat::ngspice::write_file $path $text[lindex [split $text \n] 1]\n
    post_in $folder
} -returnCodes error -match glob -result {*/dcgain_op.txt: 2 rows, where an operating point gives one}

test dcgain-op-column {an operating point file without a net's column is named with the column} -body {
    post_in [write_operating [base_levels] v(xhigh.xota.vbnc)]
} -returnCodes error -match glob -result {*/dcgain_op.txt: ngspice output has no column v(xhigh.xota.vbnc)}

test dcgain-op-no-table {a process without a device table is named with the file} -body {
    post_in [write_operating [base_levels]] {SIGNOFF_PROCESS xx SIGNOFF_TEMP 27}
} -returnCodes error -match glob -result {*/tables/xx.tsv: no table for corner xx *}

test dcgain-op-no-process {a run without SIGNOFF_PROCESS fails and names it} -body {
    post_in [write_operating [base_levels]] {SIGNOFF_PROCESS - SIGNOFF_TEMP 27}
} -returnCodes error -result {dcgain: SIGNOFF_PROCESS is not set, so no device table can be chosen}

test dcgain-op-no-temp {a run without SIGNOFF_TEMP fails and names it} -body {
    post_in [write_operating [base_levels]] {SIGNOFF_PROCESS tt SIGNOFF_TEMP -}
} -returnCodes error -result {dcgain: SIGNOFF_TEMP is not set, so the thermal voltage is unknown}

test dcgain-op-garbled-temp {a temperature that is not a number is named} -body {
    post_in [write_operating [base_levels]] {SIGNOFF_PROCESS tt SIGNOFF_TEMP warm}
} -returnCodes error -result {dcgain: SIGNOFF_TEMP is 'warm', not a temperature in C}

test dcgain-op-no-folder {without a run folder or SIGNOFF_DIR the post fails} -body {
    with_env {SIGNOFF_DIR - SIGNOFF_PROCESS tt SIGNOFF_TEMP 27} {
        gopsat::bench::dcgain::post
    }
} -returnCodes error -result {dcgain: no run folder given and SIGNOFF_DIR is not set}

test dcgain-op-body {a source below its body, off the vth table, is named with the table} -body {
    post_in [write_operating [base_with high foldn -0.1]]
} -returnCodes error -match glob -result {*/tt.tsv: VSB = -0.1 V is outside the vth table of sky130_fd_pr__nfet_01v8_lvt at L = 0.5 (0* to 1.2 V)}

test dcgain-op-gate {a gate past the gm/ID table is named with the table} -body {
    post_in [write_operating [base_with low ibias 1.5]]
} -returnCodes error -match glob -result {*/tt.tsv: vgs = 1.5 V is outside the gm_id table of sky130_fd_pr__nfet_01v8_lvt at L = 2 *}

test dcgain-post-exit {a failing post exits non-zero and names the file} -body {
    list [catch {exec env SIGNOFF_DIR=[scratch] SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 \
        [info nameofexecutable] $gopsat post dcgain} message] \
        [string match "gopsat: *dcgain_op.txt: no such ngspice output*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Against the kit's model
# ------------------------------------------------------------------------------

# The short deck up to its operating point file, at tt on the committed
# OTA, with the kit model's own VGS, VDS, gm, ID and VDSAT of every device
# at both peaks. The model gives PMOS voltages as magnitudes too.
proc model_run {} {
    global model_figures
    if {![info exists model_figures]} {
        set text [gopsat::ngspice::read_file [file join $gopsat::root bench dcgain_short.spice]]
        set lines [split $text \n]
        set last [lsearch -regexp $lines {^wrdata }]
        set deck [list [lindex $lines 0] ".lib \"[gopsat::ngspice::library]\" tt" ".temp 27"]
        foreach cell {quad ota} {
            lappend deck ".include \"[file join $gopsat::root netlist $cell.spice]\""
        }
        lappend deck {*}[lrange $lines 1 $last]
        foreach point {low high} {
            foreach device [gopsat::bench::dcgain::devices $::context] {
                lassign $device name kind model
                foreach quantity {vgs vds gm id vdsat} {
                    lappend deck "print @m.x$point.xota.x[string tolower $name].m$model\[$quantity\]"
                }
            }
        }
        lappend deck "echo $gopsat::ngspice::marker" ".endc" ".end"
        set folder [scratch]
        set log [gopsat::ngspice::run $folder model [join $deck \n]\n]
        set model_figures [dict create folder $folder values [gopsat::ngspice::read_values $log model.log]]
    }
    return $model_figures
}

# The model's VDS leaves out the drop across the kit's series drain and
# source resistance, which is 0.4 mV at most here. The table's gm/ID,
# taken at VDS = 0.6 V, read 0.87 to 1.06 of the model's at tt, and
# 2/(gm/ID) 1.23 to 1.54 times the model's VDSAT (1.5 for the cascodes,
# held at four thermal voltages), because the square law's saturation
# voltage lies above BSIM4's in moderate inversion. A halved or doubled
# VDSAT or a swapped sign falls outside these bounds.
test dcgain-model {the post's VGS, VDS, gm/ID and VDSAT of every device against the kit model's at tt} -body {
    set run [model_run]
    set values [dict get $run values]
    set voltages [gopsat::bench::dcgain::read_operating \
        [file join [dict get $run folder] dcgain_op.txt] $context {low high}]
    set corner [tt_corner]
    set misses {}
    set ratios {}
    foreach point {low high} {
        foreach device [gopsat::bench::dcgain::devices $context] {
            lassign $device name kind model
            set figures [gopsat::bench::dcgain::margin $corner $device [dict get $voltages $point]]
            set own {}
            foreach quantity {vgs vds gm id vdsat} {
                dict set own $quantity [dict get $values "@m.x$point.xota.x[string tolower $name].m$model\[$quantity\]"]
            }
            foreach quantity {vgs vds} {
                if {abs([dict get $figures $quantity] - [dict get $own $quantity]) > 1e-3} {
                    lappend misses "$name $point $quantity [dict get $figures $quantity] V against [dict get $own $quantity] V"
                }
            }
            set gm_id [expr {[dict get $figures gm_id] / ([dict get $own gm] / [dict get $own id])}]
            set vdsat [expr {[dict get $figures vdsat] / [dict get $own vdsat]}]
            if {!($gm_id >= 0.8 && $gm_id <= 1.2)} {
                lappend misses "$name $point gm/ID ratio $gm_id"
            }
            if {!($vdsat >= 1.1 && $vdsat <= 1.7)} {
                lappend misses "$name $point VDSAT ratio $vdsat"
            }
        }
    }
    set misses
} -result {}

cleanupTests
