# ------------------------------------------------------------------------------
# size.test: int1 sizing from targets and tables
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set targets [file join $gopsat::root design int1.tcl]
set limits  [file join $gopsat::root signoff int1.limits.toml]

# targets copy with some lines replaced, and the limits file named by its
# full path so that the copy can live in a scratch folder
proc targets_with {folder changes {limits_path ""}} {
    set text [gopsat::ngspice::read_file $::targets]
    if {$limits_path eq ""} {
        set limits_path $::limits
    }
    regsub -line {^limits\s+.*$} $text "limits  $limits_path" text
    foreach {pattern line} $changes {
        if {![regsub -line "^$pattern.*\$" $text $line text]} {
            error "targets_with: no line matches $pattern"
        }
    }
    set path [file join $folder int1.tcl]
    gopsat::ngspice::write_file $path $text
    return $path
}

proc limits_with {folder map} {
    set path [file join $folder int1.limits.toml]
    gopsat::ngspice::write_file $path [string map $map [gopsat::ngspice::read_file $::limits]]
    return $path
}

# error of a load, or of a whole run into folder out
proc load_error {path} {
    catch {gopsat::size::load $path} message
    return $message
}

proc run_error {path out} {
    catch {gopsat::size::run -targets $path -out $out} message
    return $message
}

# ------------------------------------------------------------------------------
# Targets and limits
# ------------------------------------------------------------------------------

test size-targets-read {the committed targets load with three corners} -body {
    set design [gopsat::size::load $targets]
    list [lsort [dict keys [dict get $design corners]]] [dict get $design targets fs] \
        [dict get $design targets osr]
} -result {{ff_hv ss_lv tt} 40000000.0 32.0}

test size-targets-missing {a missing targets file fails with its name} -body {
    load_error [file join [scratch] none.tcl]
} -match glob -result {*none.tcl: no targets file}

test size-targets-garbled {a target that is not a number names the file and the target} -body {
    load_error [targets_with [scratch] {{target fs } {target fs     forty Hz}}]
} -match glob -result {*int1.tcl: target fs = 'forty' must be a positive number}

test size-targets-unfinished {an open brace in the targets file fails} -body {
    load_error [targets_with [scratch] {{target osr } "target osr \{32 1"}]
} -match glob -result {*int1.tcl: *}

test size-targets-fs-zero {fs = 0 fails} -body {
    load_error [targets_with [scratch] {{target fs } {target fs 0 Hz}}]
} -match glob -result {*target fs = '0' must be a positive number}

test size-targets-osr-zero {OSR = 0 fails} -body {
    load_error [targets_with [scratch] {{target osr } {target osr 0 1}}]
} -match glob -result {*target osr = '0' must be a positive number}

test size-targets-unknown {an unknown target fails} -body {
    load_error [targets_with [scratch] {{target osr } "target osr 32 1\ntarget oversampling 32 1"}]
} -match glob -result {*unknown target oversampling}

test size-targets-twice {a target given twice fails} -body {
    load_error [targets_with [scratch] {{target osr } "target osr 32 1\ntarget osr 64 1"}]
} -match glob -result {*target osr is given twice}

test size-targets-absent {a missing target fails with its name} -body {
    load_error [targets_with [scratch] {{target osr } ""}]
} -match glob -result {*target osr is missing}

test size-targets-ratio {an a1 choice that is not a ratio of whole numbers fails} -body {
    load_error [targets_with [scratch] {{target a1_choices } "target a1_choices {1/2 0.3} 1"}]
} -match glob -result {*target a1_choices = '1/2 0.3' must be a list of ratios*}

test size-corner-missing {a swing corner missing from the limits file fails} -body {
    set folder [scratch]
    set text [gopsat::ngspice::read_file $limits]
    regsub {\[\[corner\]\]\nname    = "ss_lv".*?\n\n} $text "" text
    gopsat::ngspice::write_file [file join $folder int1.limits.toml] $text
    load_error [targets_with $folder {} [file join $folder int1.limits.toml]]
} -match glob -result {*swing_corner ss_lv is not a corner of *int1.limits.toml (has tt, ff_hv)}

test size-kit-nokit {a kit that is not installed fails} -body {
    set folder [scratch]
    set path [limits_with $folder {{kit  = "sky130"} {kit  = "nokit"}}]
    load_error [targets_with $folder {{kit } {kit     nokit}} $path]
} -match glob -result {*int1.tcl: kit nokit is not installed (no nokitA in *)}

test size-kit-differs {a kit that differs from the limits file fails} -body {
    set folder [scratch]
    load_error [targets_with $folder {{kit } {kit     nokit}}]
} -match glob -result {*kit sky130 differs from kit nokit of *int1.tcl}

test size-spec-missing {a limits file without the noise row fails} -body {
    set folder [scratch]
    set path [limits_with $folder {{name   = "noise"} {name   = "hiss"}}]
    load_error [targets_with $folder {} $path]
} -match glob -result {*int1.limits.toml: no \[\[spec\]\] row noise}

test size-table-missing {a missing table names its file} -body {
    catch {gopsat::size::load $targets "" [scratch]} message
    set message
} -match glob -result {*tt.tsv: no table for corner tt*}

# ------------------------------------------------------------------------------
# Nothing written on failure
# ------------------------------------------------------------------------------

test size-writes-nothing {a failed run leaves the output folder as it was} -body {
    set out [scratch]
    gopsat::ngspice::write_file [file join $out int1.sizes.tsv] "old sizes\n"
    set message [run_error [targets_with [scratch] {{target fs } {target fs 0 Hz}}] $out]
    list [string match {*target fs = '0'*} $message] [lsort [glob -tails -directory $out *]] \
        [gopsat::ngspice::read_file [file join $out int1.sizes.tsv]]
} -result {1 int1.sizes.tsv {old sizes
}}

test size-unmet-names-row {a settle target past reach names the row, corner and best value, and writes nothing} -body {
    set out [scratch]
    set message [run_error [targets_with [scratch] {{target settle_most } {target settle_most 4e-9 s}}] $out]
    list [regexp {^size: settle(_p[12])? cannot be met at (tt|ss_lv|ff_hv), best [0-9.]+( Ohm)? against [0-9.]+( Ohm)?( for switch .*)?$} $message] \
        [glob -nocomplain -directory $out *] $message
} -match glob -result {1 {} *}

test size-past-tables {an input gm/ID just past the largest tabulated one fails, and one just under it does not} -body {
    set design [gopsat::size::load $targets]
    set corner [dict get $design corners ss_lv]
    set device sky130_fd_pr__pfet_01v8_lvt
    set table [dict get $corner table]
    set top 0
    foreach level [gopsat::tables::levels $table $device 0.5 gm_id vgs] {
        set top [expr {max($top, [gopsat::tables::value $table $device 0.5 gm_id vgs $level])}]
    }
    set inside [catch {gopsat::size::density $corner $device 0.5 [expr {0.99 * $top}]}]
    set outside [catch {gopsat::size::density $corner $device 0.5 [expr {1.01 * $top}]} message]
    list $inside $outside [string match {*gm_id of * never reaches *} $message]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Worst and largest
# ------------------------------------------------------------------------------

test size-worst-max {the greatest value is picked in either order} -body {
    list [gopsat::size::worst {tt 1.0 ss_lv 2.0 ff_hv 1.5}] \
        [gopsat::size::worst {ff_hv 1.5 ss_lv 2.0 tt 1.0}] \
        [gopsat::size::worst {tt 2.0 ss_lv 1.0}]
} -result {{ss_lv 2.0} {ss_lv 2.0} {tt 2.0}}

test size-worst-min {the least value is picked in either order} -body {
    list [gopsat::size::worst {tt 52.5 ss_lv 51.0} min] [gopsat::size::worst {ss_lv 51.0 tt 52.5} min]
} -result {{ss_lv 51.0} {ss_lv 51.0}}

test size-worst-empty {no values fail} -body {
    gopsat::size::worst {}
} -returnCodes error -result {worst: no values}

test size-largest-step {the largest step by magnitude is picked in either order} -body {
    list [gopsat::size::largest {0.1 -0.3 0.2}] [gopsat::size::largest {0.2 -0.3 0.1}] \
        [gopsat::size::largest {-0.3 0.29}]
} -result {{1 -0.3} {1 -0.3} {0 -0.3}}

test size-largest-empty {no steps fail} -body {
    gopsat::size::largest {}
} -returnCodes error -result {largest: no steps}

test size-better-area {within the current target the OTA of less gate area wins, in either order} -body {
    set small [dict create current 400e-6 gate_area 3000]
    set large [dict create current 300e-6 gate_area 4000]
    list [gopsat::size::better $small $large 450e-6] [gopsat::size::better $large $small 450e-6]
} -result {1 0}

test size-better-current {past the current target the OTA of less current wins, and one inside beats one outside} -body {
    set high [dict create current 500e-6 gate_area 3000]
    set higher [dict create current 520e-6 gate_area 2000]
    set inside [dict create current 440e-6 gate_area 9000]
    list [gopsat::size::better $high $higher 450e-6] [gopsat::size::better $higher $high 450e-6] \
        [gopsat::size::better $inside $high 450e-6] [gopsat::size::better $high $inside 450e-6] \
        [gopsat::size::better $high "" 450e-6]
} -result {1 0 1 0 1}

# ------------------------------------------------------------------------------
# Steps against hand calculations
# ------------------------------------------------------------------------------

# Cs from the noise budget. At ff_hv the MIM is at its low corner:
# 1.77994e-15 F/um2 x 4.85^2 um2 + 4.92949e-17 F/um x 19.4 um = 42.82 fF a
# unit. With the targets' kT/C share of 0.3, 0.3 x (53 uV)^2 = 8.427e-10 V2,
# so Cs = 4 k 300.15 K / (32 x 8.427e-10 V2) = 0.6147 pF, or 14.35 units.
# The share, noise target and OSR are taken from the targets.
test size-cs-hand {Cs from the noise budget agrees with the hand calculation within 1 %} -body {
    set design [gopsat::size::load $targets]
    set cs [gopsat::size::sampling_cap $design {4.85 4.85}]
    set unit [expr {1.77994e-15 * 4.85 * 4.85 + 4.92949e-17 * 19.4}]
    set share [expr {[dict get $design targets noise_share] * pow([dict get $design targets noise_most], 2)}]
    set hand [expr {4 * 1.380649e-23 * 300.15 / ([dict get $design targets osr] * $share) / $unit}]
    set ratio [expr {[dict get $cs exact] / $hand}]
    list [dict get $cs corner] \
        [expr {abs($ratio - 1) < 0.01 ? "within" : "ratio [format %.4f $ratio] to $hand units"}] \
        [expr {[dict get $cs units] == int(ceil($hand)) ? "whole" : "[dict get $cs units] units"}]
} -result {ff_hv within whole}

# One-pole settling: no slewing when the step is inside the linear range,
# so the time is tau ln(1/band). A step of 0.2 V with an edge of 0.05 V
# slews 0.15 V at 1 pF and 100 uA, 1.5 ns, then settles from 0.05 V into
# 0.2 mV, tau ln(250).
test size-settling-hand {settling with and without slewing agrees with the hand calculation} -body {
    set linear [gopsat::size::settling 0.01 0.1 0.5 1e-9 1e-12 1e-4 1e-5]
    set slewing [gopsat::size::settling 0.2 0.1 1.0 1e-9 1e-12 1e-4 2e-4]
    list [format %.4g [lindex $linear 0]] [format %.4g [lindex $slewing 1]] \
        [format %.4g [lindex $slewing 0]] [format %.4g [expr {1.5e-9 + 1e-9 * log(250)}]]
} -result {6.908e-09 1.5e-09 7.021e-09 7.021e-09}

test size-intrinsic {gm/gds is read at its drain bias, linear between rows and held past the ends} -body {
    set design [gopsat::size::load $targets]
    set corner [dict get $design corners tt]
    set device sky130_fd_pr__nfet_01v8_lvt
    set table [dict get $corner table]
    set row [lmap vds {0.15 0.25 0.4 0.6} {gopsat::tables::value $table $device 0.5 gm_gds vgs 0.7 vds $vds}]
    lassign $row at015 at025 at040 at060
    list [expr {[gopsat::size::intrinsic $corner $device 0.5 0.7 0.25] == $at025}] \
        [expr {abs([gopsat::size::intrinsic $corner $device 0.5 0.7 0.2] - ($at015 + $at025) / 2) < 1e-9}] \
        [expr {[gopsat::size::intrinsic $corner $device 0.5 0.7 0.1] == $at015}] \
        [expr {[gopsat::size::intrinsic $corner $device 0.5 0.7 0.9] == $at060}]
} -result {1 1 1 1}

test size-operating-floor {a density under the table is held at the lowest VGS, one inside is not} -body {
    set design [gopsat::size::load $targets]
    set corner [dict get $design corners ss_lv]
    set device sky130_fd_pr__pfet_01v8_lvt
    set table [dict get $corner table]
    set lowest [lindex [gopsat::tables::levels $table $device 0.5 id_w vgs] 0]
    set floor [gopsat::tables::value $table $device 0.5 id_w vgs $lowest]
    list [dict get [gopsat::size::operating $corner $device 0.5 [expr {$floor / 10}]] vgs] \
        [expr {[dict get [gopsat::size::operating $corner $device 0.5 [expr {$floor * 10}]] vgs] > $lowest}]
} -result {0.1 1}

# With no input and a1 = 1/2 the loop idles in a cycle whose first state
# stays within a1 of zero. A DC input of 0.5 keeps it under 1.5 a1.
test size-loop-idle {the ideal loop idles with small states} -body {
    lassign [gopsat::size::loop 0.5 0.5 0.0 64 1] idle
    list [expr {$idle <= 0.5 + 1e-12}] [expr {$idle > 0.2}]
} -result {1 1}

test size-loop-scale {the peak state scales with a1} -body {
    set half [gopsat::size::loop 0.5 0.5 0.5 4096 7]
    set quarter [gopsat::size::loop 0.25 0.5 0.5 4096 7]
    format %.3f [expr {[lindex $half 0] / [lindex $quarter 0]}]
} -result {2.000}

test size-loop-overload {an input past full scale makes the loop unstable} -body {
    set design [gopsat::size::load $targets]
    set scan [gopsat::size::loop_scan 0.5 [dict get $design targets]]
    list [expr {[dict get $scan stable] < 1.0}] [expr {[dict get $scan stable] >= 0.8}] \
        [expr {[dict get $scan tone_peak] > 1.2 && [dict get $scan tone_peak] < 1.5}]
} -result {1 1 1}

test size-a1-order {the a1 choice does not depend on the order of the choices} -body {
    set picks {}
    foreach choices {{1/2 1/3 1/4} {1/4 1/3 1/2} {1/3 1/4 1/2}} {
        set design [gopsat::size::load [targets_with [scratch] [list {target a1_choices } \
            "target a1_choices {$choices} 1"]]]
        lappend picks [dict get [gopsat::size::scale $design] ratio]
    }
    list [llength [lsort -unique $picks]] [expr {[lindex $picks 0] in {1/2 1/3 1/4}}]
} -result {1 1}

test size-a1-least {a full scale floor just past what a1 = 1/2 reaches moves to 1/3, and one just under keeps 1/2} -body {
    set design [gopsat::size::load $targets]
    set half [lindex [lsearch -inline -index 0 [dict get [gopsat::size::scale $design] tried] 1/2] 1]
    set picks {}
    foreach floor [list [expr {$half - 0.001}] [expr {$half + 0.001}]] {
        set design [gopsat::size::load [targets_with [scratch] [list {target full_scale_least } \
            "target full_scale_least $floor V" {target a1_choices } "target a1_choices {1/2 1/3} 1"]]]
        lappend picks [dict get [gopsat::size::scale $design] ratio]
    }
    set picks
} -result {1/2 1/3}

# Full scale and vcmo at ss_lv, 1.08 V and 27 C. Under the output the sink
# takes 2/9 + 0.05 = 0.2722 V and the NMOS cascode max(2/20, 4 kT/q) + 0.05
# = 0.1535 V, over it the PMOS cascode 2/12 + 0.05 = 0.2167 V and the load
# 2/10 + 0.05 = 0.25 V, so the output runs from 0.4257 to 0.6133 V. Less
# 10 mV at each end, 0.1677 V over the loop's peak of 0.6778 gives 0.247 V,
# and the centre, 0.5195 V, is 0.481 of VDD.
test size-scale-hand {full scale and vcmo agree with the hand calculation and the sizes file} -body {
    set design [gopsat::size::load $targets]
    set goals [dict get $design targets]
    set scale [gopsat::size::scale $design]
    set vdd [dict get $design corners ss_lv vdd]
    set margin [dict get $goals vds_margin]
    set thermal [expr {4 * 1.380649e-23 * 300.15 / 1.602176634e-19}]
    set low [expr {2.0 / [dict get $goals gm_id_sink] + $margin
        + max(2.0 / [dict get $goals gm_id_ncascode], $thermal) + $margin}]
    set high [expr {$vdd - 2.0 / [dict get $goals gm_id_pcascode] - $margin
        - 2.0 / [dict get $goals gm_id_load] - $margin}]
    set usable [expr {$high - $low - 2 * [dict get $goals cm_window]}]
    set full [expr {floor(1000 * $usable / [dict get $scale tone_peak]) / 1000.0}]
    set vcmo [expr {round(1000 * ($low + $high) / (2 * $vdd)) / 1000.0}]
    set sizes [gopsat::netlist::read_sizes [file join $gopsat::root design int1.sizes.tsv]]
    list [expr {[dict get $scale full_scale] == $full ? "full scale" : "[dict get $scale full_scale] against $full V"}] \
        [expr {[dict get $scale vcmo] == $vcmo ? "vcmo" : "[dict get $scale vcmo] against $vcmo"}] \
        [expr {[dict get $sizes {levels full_scale value}] == $full && [dict get $sizes {levels vcmo value}] == $vcmo}]
} -result {{full scale} vcmo 1}

# vcmi where S4 closes. With Cs = 1, Cin = 0.5 and Ci = 4 in series with
# CL = 2, the summing node falls by FS / (1 + 0.5 + 4/3) = 0.353 FS, and with
# Cin = 1.5 by FS / (1 + 1.5 + 4/3) = 0.261 FS. The greater, 0.0872 V at
# FS = 0.247 V, and 50 mV of margin round up to 0.14 V in either order.
# Without loads the output is held and the step is FS a1/(a1 + 1).
test size-vcmi-hand {vcmi takes the greater closing step in either order, and the held step without loads} -body {
    set design [gopsat::size::load $targets]
    set full 0.247
    set small [dict create cs 1.0 ci 4.0 cin 0.5 cl 2.0]
    set large [dict create cs 1.0 ci 4.0 cin 1.5 cl 2.0]
    set found {}
    foreach loads [list [dict create tt $small ss_lv $large] [dict create tt $large ss_lv $small] {}] {
        set common [gopsat::size::input_common_mode $design 13 $full 1/4 $loads]
        lappend found [format "%s %.4f %.2f" [dict get $common where] [dict get $common drop] [dict get $common vcmi]]
    }
    set found
} -result {{tt 0.0872 0.14} {ss_lv 0.0872 0.14} {held 0.0494 0.10}}

# The tail keeps its saturation voltage and margin under VDD, so vcmi may
# rise to VDD less those and the input pair's VSG. A step that puts vcmi
# one 10 mV step over that bound fails, one under it does not.
test size-vcmi-tail {a vcmi just over what the tail allows fails, one just under it does not} -body {
    set design [gopsat::size::load $targets]
    set full 0.247
    set high [dict get [gopsat::size::input_common_mode $design 13 $full 1/4] high]
    set found {}
    foreach vcmi [list [expr {floor(100 * $high) / 100.0}] [expr {ceil(100 * $high) / 100.0}]] {
        # Cs = 1 and Ci in series with a negligible load, so the step is
        # FS / (1 + Cin), 5 mV under what rounds up to this vcmi
        set drop [expr {$vcmi - 0.05 - 0.005}]
        set load [dict create cs 1.0 ci 1.0 cin [expr {$full / $drop - 1}] cl 1e-30]
        set code [catch {gopsat::size::input_common_mode $design 13 $full 1/4 [dict create ss_lv $load]} common]
        lappend found [expr {$code ? [string match "size: input common mode cannot be met at ss_lv, best *" $common]
            : [format %.2f [dict get $common vcmi]] == [format %.2f $vcmi]}] $code
    }
    set found
} -result {1 0 1 1}

# one whole run into a scratch folder, shared by the tests that need it
proc sized {} {
    if {![info exists ::sized]} {
        set ::sized_folder [scratch]
        set ::sized [lindex [gopsat::size::run -out $::sized_folder] 0]
    }
    return $::sized
}

test size-switch-order {the switch type of least gate area does not depend on the order of the types} -body {
    set result [sized]
    set picks {}
    foreach order [list $gopsat::size::types [lreverse $gopsat::size::types]] {
        set gopsat::size::types $order
        set design [dict get $result design]
        dict set design a1 [dict get $result scale a1]
        set switches [gopsat::size::switches $design [dict get $result caps] \
            [dict get $result scale full_scale] [dict get $result switches vcmi] \
            [dict get $result scale usable] [dict get $result scale vcmo] [dict get $result timing]]
        lappend picks [lmap position {S1 S2 S3 S4} {
            list [dict get $switches $position type] [dict get $switches $position fingers]
        }]
    }
    set gopsat::size::types [lreverse $gopsat::size::types]
    list [expr {[lindex $picks 0] eq [lindex $picks 1]}] [llength [lindex $picks 0]]
} -result {1 4}

# The design review's scratch run of the same loop (five tones, 65536
# samples) gave 54.6 to 55.6 dB at -6 dBFS and OSR 32. The decisions do not
# depend on a1, so neither does the figure.
test size-loop-sndr {the ideal loop's SNDR lies where the scratch run put it, whatever a1} -body {
    set design [gopsat::size::load $targets]
    set half [gopsat::size::loop_sndr 0.5 [dict get $design targets]]
    set quarter [gopsat::size::loop_sndr 0.25 [dict get $design targets]]
    list [expr {[dict get $half sndr] > 54 && [dict get $half sndr] < 56}] \
        [expr {abs([dict get $half sndr] - [dict get $quarter sndr]) < 1e-9}] \
        [expr {[dict get $half low] <= [dict get $half sndr] && [dict get $half sndr] <= [dict get $half high]}]
} -result {1 1 1}

test size-loop-tone-band {a tone past the band is refused} -body {
    set design [gopsat::size::load [targets_with [scratch] {{target sndr_cycles } {target sndr_cycles {17 300} 1}}]]
    gopsat::size::loop_sndr 0.5 [dict get $design targets]
} -returnCodes error -result {size: sndr tone of 300 cycles is not a whole number inside the band (3 to 253)}

# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

# A pole at the unity-gain frequency takes 45 degrees, and a dominant pole
# at a gain of 1e4 takes 89.9943.
test size-phase-margin-hand {a pole at the unity-gain frequency leaves 45 degrees, a far one 90} -body {
    lmap pole {1e8 1e13} {format %.3f [lindex [gopsat::size::phase_margin 1e8 1e4 $pole] 1]}
} -result {45.006 90.005}

test size-phase-margin-worse {the loop of higher unity-gain frequency sets the margin, in either order} -body {
    lmap unities {{1e8 2e8} {2e8 1e8}} {
        lassign [gopsat::size::phase_margin $unities 1e4 2e8] unity margin
        format "%.3g %.3f" $unity $margin
    }
} -result {{2e+08 45.006} {2e+08 45.006}}

# an OTA whose figures meet settle, noise and the static common-mode error
# everywhere, with the margins given
proc margin_ota {margins} {
    set figures [dict create]
    set common [dict create]
    foreach corner {tt ss_lv ff_hv} margin $margins {
        dict set figures $corner [dict create ts_p2 5e-9 ts_p1 5e-9 noise 40e-6 phase_margin $margin]
        dict set common $corner 0.001
    }
    dict create figures $figures cm_full $common
}

test size-phase-margin-short {a margin just under the target, at any corner, is the shortfall; one just over is not} -body {
    set design [gopsat::size::load $targets]
    dict set design targets phase_margin_least 25.0
    list [gopsat::size::shortfall $design [margin_ota {30 24.9 40}]] \
        [gopsat::size::shortfall $design [margin_ota {24.9 30 40}]] \
        [gopsat::size::shortfall $design [margin_ota {25.1 30 40}]]
} -match glob -result {{phase_margin ss_lv 24.9 25.0 1.004*} {phase_margin tt 24.9 25.0 1.004*} {}}

test size-phase-margin-negative {a loop past instability is farther short than any margin above zero} -body {
    set design [gopsat::size::load $targets]
    lindex [gopsat::size::shortfall $design [margin_ota {1 -5 40}]] 1
} -result ss_lv

# The review's case: a 2 um NMOS cascode with a 0.35 um PMOS cascode passed
# the first margin model at about 30 degrees and rang at 13 to 21 degrees
# in ngspice. Its fold pole must now keep it under the target.
test size-phase-margin-long-cascode {a 2 um NMOS cascode falls short of the margin at every tail current of the scan} -body {
    set design [gopsat::size::load $targets]
    set params [gopsat::size::leaf_params unitcap]
    set unit [list [dict get $params w] [dict get $params l]]
    set cs [gopsat::size::sampling_cap $design $unit]
    set scale [gopsat::size::scale $design]
    set caps [gopsat::size::capacitors $design [dict get $cs units] [dict get $scale ratio] $unit]
    set timing [gopsat::size::timing [dict get $design targets]]
    set common [gopsat::size::input_common_mode $design 12 [dict get $scale full_scale] [dict get $scale ratio]]
    dict set design a1 [dict get $scale a1]
    dict set design window [dict get $timing integrate]
    set switches [gopsat::size::switches $design $caps [dict get $scale full_scale] [dict get $common vcmi] \
        [dict get $scale usable] [dict get $scale vcmo] $timing]
    dict set switches vcmi [dict get $common vcmi]
    set plan [gopsat::size::plan $design 12 2 2 0.35]
    set margins {}
    foreach count {100 200 300 400} {
        set ota [gopsat::size::candidate $design $caps $scale $switches $plan $count]
        lappend margins [tcl::mathfunc::max {*}[lmap corner {tt ss_lv ff_hv} {
            dict get $ota figures $corner phase_margin}]]
    }
    expr {[tcl::mathfunc::max {*}$margins] < [dict get $design targets phase_margin_least]
        ? "short" : "margins [join $margins {, }]"}
} -result short

# The predicted margin at tt against the dcgain bench's worse loop, run by
# ngspice on the committed netlists. 10 degrees catches a factor of 2 on
# either side of 60.
test size-phase-margin-ngspice {the predicted margin at tt lies within 10 degrees of the dcgain bench's} -body {
    set deck [gopsat::ngspice::read_file [file join $gopsat::root bench dcgain_short.spice]]
    set text "* phase margin against the dcgain bench\n.lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n"
    foreach cell {unitcap swfinger_nvt swfinger_nlvt quad ota} {
        append text ".include \"[file join $gopsat::root netlist $cell.spice]\"\n"
    }
    append text [string map [list "\n.endc\n" "\necho GOPSAT DONE\n.endc\n"] \
        [join [lrange [split $deck \n] 1 end] \n]]
    set log [gopsat::ngspice::run [scratch] margin $text]
    set measured [dict get [gopsat::ngspice::read_values $log margin.log] pm_deg]
    set predicted ""
    foreach line [split [gopsat::ngspice::read_file [file join $gopsat::root design int1.predict.tsv]] \n] {
        set fields [split $line \t]
        if {[lrange $fields 0 2] eq {design phase_margin tt}} {
            set predicted [lindex $fields 4]
        }
    }
    set difference [expr {$predicted - $measured}]
    if {abs($difference) > 10} {
        return "predicted $predicted against $measured degrees, ratio [format %.3f [expr {$predicted / $measured}]]"
    }
    return within
} -result within

# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------

test size-repeat {two runs write byte-equal files, equal to the committed ones} -body {
    sized
    set first $::sized_folder
    set second [scratch]
    gopsat::size::run -out $second
    set same {}
    foreach name {int1.sizes.tsv int1.predict.tsv} {
        set a [gopsat::ngspice::read_file [file join $first $name]]
        set b [gopsat::ngspice::read_file [file join $second $name]]
        set committed [gopsat::ngspice::read_file [file join $gopsat::root design $name]]
        lappend same [expr {$a eq $b}] [expr {$a eq $committed}]
    }
    set same
} -result {1 1 1 1}

test size-generator-line {both files name their generator first} -body {
    lmap name {int1.sizes.tsv int1.predict.tsv} {
        string match {# generated by gopsat size from design/int1.tcl, signoff/int1.limits.toml *} \
            [lindex [split [gopsat::ngspice::read_file [file join $gopsat::root design $name]] \n] 0]
    }
} -result {1 1}

cleanupTests
