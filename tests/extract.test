# ------------------------------------------------------------------------------
# extract.test: device extraction against ngspice
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set cases  [file join $gopsat::root tests cases extract]
set gopsat [file join $gopsat::root bin gopsat]

# One tt extraction serves the comparison and residual cases below.
set fresh_tables [scratch]
set fresh_build  [scratch]
set fresh_failed [catch {gopsat::extract::run tt $fresh_tables $fresh_build} fresh_result]
set fresh_worst  $gopsat::extract::worst

proc fresh {} {
    if {$::fresh_failed} {
        error "the tt extraction failed: $::fresh_result"
    }
}

proc data_lines {path} {
    lmap line [split [string trim [gopsat::ngspice::read_file $path]] \n] {
        if {[string index $line 0] eq "#"} continue
        split $line \t
    }
}

proc comments {path} {
    lmap line [split [gopsat::ngspice::read_file $path] \n] {
        if {[string index $line 0] ne "#"} continue
        set line
    }
}

# ------------------------------------------------------------------------------
# Fresh tt extraction
# ------------------------------------------------------------------------------

# Values are printed to six digits, so a fresh run must agree to 1e-5.
test fresh-1 {the committed tt table equals a fresh extraction} -body {
    fresh
    set committed [gopsat::tables::path tt]
    set new [file join $fresh_tables tt.tsv]
    set differ {}
    set old_rows [data_lines $committed]
    set new_rows [data_lines $new]
    foreach old $old_rows row $new_rows {
        set old_value [lindex $old 6]
        set new_value [lindex $row 6]
        if {[lreplace $old 6 6] ne [lreplace $row 6 6] || ($old_value ne $new_value
            && abs($old_value - $new_value) > 1e-5 * max(abs($old_value), abs($new_value)))} {
            lappend differ [list $old $row]
        }
    }
    list [expr {[comments $committed] eq [comments $new]}] [llength $old_rows] \
        [expr {[llength $old_rows] == [llength $new_rows]}] [lrange $differ 0 4]
} -match glob -result {1 * 1 {}}

test fresh-2 {every fit meets its limit on its own sweep} -body {
    fresh
    set outside {}
    foreach name {triode body conduction series flicker dominance capacitance parasitic inversion} {
        if {![dict exists $fresh_worst $name]} {
            lappend outside "$name not checked"
            continue
        }
        if {[catch {gopsat::fit::check $name [dict get $fresh_worst $name] $name} message]} {
            lappend outside $message
        }
    }
    set outside
} -result {}

test fresh-3 {each corner run stays in its own folder} -body {
    fresh
    list [file exists [file join $fresh_build tt extract.sp]] [file exists [file join $fresh_build tt .spiceinit]] \
        [lsort [glob -nocomplain -tails -directory $fresh_tables *]]
} -result {1 1 tt.tsv}

# The low drain biases and the body-biased off current have sweeps of their
# own, three for each level.
test fresh-4 {the tt run writes the low-VDS and body-biased sweeps} -body {
    fresh
    set folder [file join $fresh_build tt]
    list [lsort [glob -nocomplain -tails -directory $folder leak_body_*]] \
        [lsort [glob -nocomplain -tails -directory $folder sat_*]]
} -result {{leak_body_0.33_0.05 leak_body_0.33_0.66 leak_body_0.33_1.32 leak_body_0.66_0.05 leak_body_0.66_0.66 leak_body_0.66_1.32} {sat_0.145 sat_0.150 sat_0.155 sat_0.245 sat_0.250 sat_0.255 sat_0.395 sat_0.400 sat_0.405 sat_0.595 sat_0.600 sat_0.605}}

# ------------------------------------------------------------------------------
# Second measurement
# ------------------------------------------------------------------------------

# One device per type at L = 0.5 um, biased at its fitted VTH + 0.3 V with
# VDS = 50 mV, without the extraction deck's mirrored PMOS nodes. BSIM4 gives
# the PMOS vth as a magnitude, like the table. The model's vth is 14 mV (nfet lvt), 71 mV (nvt) and 218 mV (pfet lvt, whose gm peaks
# near 1.3 V) below the extrapolated VTH at tt, so VTH may differ by 0.25 V.
# That still catches a wrong sign and a doubled VTH of every device. A halved
# VTH moves the bias, and the current check catches it together with any
# factor of 2 in muCox, as the predicted current must be within 25 %.
test second-1 {fitted VTH and muCox against a second ngspice measurement} -body {
    fresh
    set table [gopsat::tables::read tt $fresh_tables]
    set devices {
        sky130_fd_pr__nfet_01v8_lvt   1
        sky130_fd_pr__pfet_01v8_lvt  -1
        sky130_fd_pr__nfet_03v3_nvt   1
    }
    set deck "* second measurement of VTH and muCox\n"
    append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n"
    set index 0
    foreach {device sign} $devices {
        incr index
        set vgs [expr {[gopsat::tables::value $table $device 0.5 vth0] + 0.3}]
        append deck "x$index d$index g$index 0 0 $device w=2 l=0.5\n"
        append deck "vd$index d$index 0 [expr {$sign * 0.05}]\n"
        append deck "vg$index g$index 0 [expr {$sign * $vgs}]\n"
    }
    append deck ".control\nop\n"
    set index 0
    foreach {device sign} $devices {
        incr index
        append deck "let vth$index = @m.x$index.m$device\[vth\]\n"
        append deck "let id$index = i(vd$index)\n"
        append deck "print vth$index id$index\n"
    }
    append deck "echo GOPSAT DONE\n.endc\n.end\n"
    set log [gopsat::ngspice::run [scratch] second $deck]
    set values [gopsat::ngspice::read_values $log second]

    set outside {}
    set index 0
    foreach {device sign} $devices {
        incr index
        set vth [gopsat::tables::value $table $device 0.5 vth0]
        set mucox [gopsat::tables::value $table $device 0.5 mucox]
        set model [dict get $values vth$index]
        set current [expr {-$sign * [dict get $values id$index]}]
        set predicted [expr {$mucox * 2 / 0.5 * (0.3 - 0.025) * 0.05}]
        if {abs($vth - $model) > 0.25} {
            lappend outside "$device VTH $vth against $model V"
        }
        if {!($current > 0) || abs($predicted / $current - 1) > 0.25} {
            lappend outside "$device current $predicted against $current A"
        }
    }
    set outside
} -result {}

# Cgg of each device at W = 5 um and two lengths off the sweep, in strong
# inversion at VDS = 0. Their difference holds the channel alone, so it must
# give the tabulated Cox within 5 % (1.8 % for the lvt NMOS at tt).
test second-2 {Cox against the Cgg step between two other sizes} -body {
    fresh
    set table [gopsat::tables::read tt $fresh_tables]
    set devices {
        sky130_fd_pr__nfet_01v8_lvt   1  0.75  1.5
        sky130_fd_pr__pfet_01v8_lvt  -1  0.75  1.5
        sky130_fd_pr__nfet_03v3_nvt   1  0.55  0.85
    }
    set deck "* second measurement of Cox\n"
    append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n"
    append deck "vg g 0 $gopsat::extract::cox_vgs ac 1\neg gp 0 g 0 -1\n"
    set index 0
    foreach {device sign short long} $devices {
        set gate [expr {$sign > 0 ? "g" : "gp"}]
        foreach l [list $short $long] {
            incr index
            gopsat::devices::check "second measurement" $device 5 $l
            append deck "x$index 0 c$index 0 0 $device w=5 l=$l\n"
            append deck "vc$index $gate c$index 0\n"
        }
    }
    append deck ".control\nac lin 1 1e6 1e6\n"
    for {set i 1} {$i <= $index} {incr i} {
        append deck "let c$i = imag(i(vc$i)) / (2 * pi * 1e6)\nprint c$i\n"
    }
    append deck "echo GOPSAT DONE\n.endc\n.end\n"
    set log [gopsat::ngspice::run [scratch] cox $deck]
    set values [gopsat::ngspice::read_values $log cox]

    set outside {}
    set index 0
    foreach {device sign short long} $devices {
        set low  [expr {$sign * [dict get $values c[incr index]]}]
        set high [expr {$sign * [dict get $values c[incr index]]}]
        set measured [expr {($high - $low) / (5 * ($long - $short))}]
        set cox [gopsat::tables::value $table $device - cox]
        if {!($measured > 0) || abs($cox / $measured - 1) > 0.05} {
            lappend outside "$device Cox $cox against $measured F/um2"
        }
    }
    set outside
} -result {}

# Input-referred flicker density of each device at W = 20 um, ten times the
# swept width, at the tabulated bias. K/(W L f^af) from the table must give it
# within 30 % at 10 Hz, which catches a wrong W L scaling or a factor of 2.
test second-3 {flicker K and af against a device ten times as wide} -body {
    fresh
    set table [gopsat::tables::read tt $fresh_tables]
    set devices {
        sky130_fd_pr__nfet_01v8_lvt   1
        sky130_fd_pr__pfet_01v8_lvt  -1
        sky130_fd_pr__nfet_03v3_nvt   1
    }
    set outside {}
    set index 0
    foreach {device sign} $devices {
        incr index
        set deck "* second measurement of flicker noise\n"
        append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n"
        append deck "x1 d g 0 0 $device w=20 l=0.5\n"
        append deck "vd d 0 [expr {$sign * 0.6}]\n"
        append deck "vg g 0 [expr {$sign * 0.8}] ac 1\n"
        append deck "h1 out 0 vd 1\n"
        append deck ".control\nnoise v(out) vg dec 1 10 100\nsetplot previous\n"
        append deck "let density = inoise_spectrum\[0\] * inoise_spectrum\[0\]\nprint density\n"
        append deck "echo GOPSAT DONE\n.endc\n.end\n"
        set log [gopsat::ngspice::run [scratch] flicker$index $deck]
        set measured [dict get [gopsat::ngspice::read_values $log flicker$index] density]

        set k  [gopsat::tables::value $table $device 0.5 flicker_k vgs 0.8 vds 0.6 vsb 0]
        set af [gopsat::tables::value $table $device 0.5 flicker_af vgs 0.8 vds 0.6 vsb 0]
        set predicted [expr {$k / (20 * 0.5 * pow(10, $af))}]
        if {!($measured > 0) || abs($predicted / $measured - 1) > 0.3} {
            lappend outside "$device flicker $predicted against $measured V2/Hz"
        }
    }
    set outside
} -result {}

# The bottom plate's capacitance to substrate against the met3 area and
# perimeter figures of the kit's Magic technology file, which the extraction
# does not read. They must agree within 30 %.
test second-4 {bottom-plate figures against the kit's met3 capacitances} -body {
    set table [gopsat::tables::read tt]
    set tech [gopsat::ngspice::read_file [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    regexp -line {^\s*defaultareacap\s+allm3\s+metal3\s+(\S+)} $tech -> area
    regexp -line {^\s*defaultperimeter\s+allm3\s+metal3\s+(\S+)} $tech -> perimeter
    set outside {}
    foreach {quantity kit} [list cbot_area [expr {$area * 1e-18}] cbot_perim [expr {$perimeter * 1e-18}]] {
        set value [gopsat::tables::value $table sky130_fd_pr__cap_mim_m3_1 - $quantity]
        if {abs($value / $kit - 1) > 0.3} {
            lappend outside "$quantity $value against $kit"
        }
    }
    set outside
} -result {}

# One device per type at W = 4 um, twice the swept width, and L = 0.5 um, each
# at a tabulated VGS and its off-state VGS. The native device is on at 0 V, so
# its off current is taken at -0.66 V.
set second_devices {
    sky130_fd_pr__nfet_01v8_lvt   1  0.70   0.00
    sky130_fd_pr__pfet_01v8_lvt  -1  0.80   0.00
    sky130_fd_pr__nfet_03v3_nvt   1  0.20  -0.66
}
set second_w 4

# Saturation figures and off current from one deck of plain operating points,
# with the PMOS driven by negative sources. gm and gds are central differences
# of the drain current over 10 mV of VGS and of VDS, and Cgg comes from the AC
# gate current at 1 MHz. gmin is lowered because 1e-12 S would add 1.3 pA at
# 1.32 V to the 3.4 pA off current of the lvt NMOS. The figures are kept for
# the following cases, so the deck runs once.
proc second_figures {} {
    global second_devices second_w second_cache
    if {[info exists second_cache]} {
        return $second_cache
    }
    set step 0.01
    set kinds {low mid high near far off}
    set deck "* second measurement of the saturation figures and Ioff\n"
    append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n.option gmin=1e-15\n"
    set index 0
    foreach {device sign vgs off} $second_devices {
        incr index
        gopsat::devices::check "second measurement" $device $second_w 0.5
        foreach kind $kinds gate [list [expr {$vgs - $step}] $vgs [expr {$vgs + $step}] $vgs $vgs $off] \
            drain [list 0.6 0.6 0.6 [expr {0.6 - $step}] [expr {0.6 + $step}] 1.32] {
            set tag $kind$index
            set ac [expr {$kind eq "mid" ? " ac 1" : ""}]
            append deck "x$tag d$tag g$tag 0 0 $device w=$second_w l=0.5\n"
            append deck "vd$tag d$tag 0 [expr {$sign * $drain}]\n"
            append deck "vg$tag g$tag 0 [expr {$sign * $gate}]$ac\n"
        }
    }
    append deck ".control\nop\n"
    for {set i 1} {$i <= $index} {incr i} {
        foreach kind $kinds {
            append deck "let id_$kind$i = i(vd$kind$i)\nprint id_$kind$i\n"
        }
    }
    append deck "ac lin 1 1e6 1e6\n"
    for {set i 1} {$i <= $index} {incr i} {
        append deck "let cgg$i = -imag(i(vgmid$i)) / (2 * pi * 1e6)\nprint cgg$i\n"
    }
    append deck "echo GOPSAT DONE\n.endc\n.end\n"
    set log [gopsat::ngspice::run [scratch] saturation $deck]
    set values [gopsat::ngspice::read_values $log saturation]

    set figures [dict create]
    set index 0
    foreach {device sign vgs off} $second_devices {
        incr index
        foreach kind $kinds {
            set current($kind) [expr {-$sign * [dict get $values id_$kind$index]}]
        }
        set gm [expr {($current(high) - $current(low)) / (2 * $step)}]
        set gds [expr {($current(far) - $current(near)) / (2 * $step)}]
        set cgg [dict get $values cgg$index]
        dict set figures $device [dict create \
            gm_id  [list $vgs 0.6 [expr {$gm / $current(mid)}]] \
            id_w   [list $vgs 0.6 [expr {$current(mid) / $second_w}]] \
            gm_gds [list $vgs 0.6 [expr {$gds > 0 ? $gm / $gds : -1}]] \
            ft     [list $vgs 0.6 [expr {$cgg > 0 ? $gm / (2 * acos(-1) * $cgg) : -1}]] \
            ioff   [list $off 1.32 [expr {$current(off) / $second_w}]]]
    }
    set second_cache $figures
}

# figures of some devices outside 20 % of the fresh tt table
proc second_outside {devices quantities} {
    fresh
    set table [gopsat::tables::read tt $::fresh_tables]
    set figures [second_figures]
    set outside {}
    foreach device $devices {
        foreach quantity $quantities {
            lassign [dict get $figures $device $quantity] vgs vds measured
            set tabulated [gopsat::tables::value $table $device 0.5 $quantity vgs $vgs vds $vds]
            if {!($measured > 0) || abs($tabulated / $measured - 1) > 0.2} {
                lappend outside "$device $quantity $tabulated against $measured\
                    (ratio [format %.3g [expr {$tabulated / $measured}]])"
            }
        }
    }
    return $outside
}

# The widest spread at tt is 12 %, in the PMOS gm/gds, so 20 % leaves margin
# and still catches any factor of 2.
test second-5 {fT, gm/ID, ID/W and gm/gds against a device twice as wide} -body {
    second_outside {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_03v3_nvt} \
        {ft gm_id id_w gm_gds}
} -result {}

test second-6 {NMOS off current against a device twice as wide} -body {
    second_outside {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_03v3_nvt} ioff
} -result {}

# The kit's lvt PMOS leaks less per um as it widens, by 2.3 times from
# W = 2 um to 4 um at tt, so the per-um table overstates this device.
test second-7 {PMOS off current against a device twice as wide} -body {
    second_outside sky130_fd_pr__pfet_01v8_lvt ioff
} -result {}

# A switch of 4 um is drawn as two 2 um fingers, which off_leak takes as
# twice the tabulated finger at the L that leaks most.
test second-8 {PMOS off current of two 2 um fingers against off_leak} -body {
    fresh
    set table [gopsat::tables::read tt $fresh_tables]
    set device sky130_fd_pr__pfet_01v8_lvt
    set worst 0
    foreach length [gopsat::tables::lengths $table $device ioff] {
        set leak [gopsat::tables::value $table $device $length ioff vgs 0 vds 1.32]
        if {$leak > $worst} {
            set worst $leak
            set l $length
        }
    }
    set deck "* off current of two fingers\n"
    append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n.option gmin=1e-15\n"
    append deck "x1 d 0 0 0 $device w=2 l=$l\nx2 d 0 0 0 $device w=2 l=$l\nvd d 0 -1.32\n"
    append deck ".control\nop\nlet off = i(vd)\nprint off\necho GOPSAT DONE\n.endc\n.end\n"
    set log [gopsat::ngspice::run [scratch] fingers $deck]
    set measured [dict get [gopsat::ngspice::read_values $log fingers] off]
    set predicted [gopsat::eq::off_leak $table $device 4 0 1.32]
    expr {$measured > 0 && abs($predicted / $measured - 1) <= 0.2 ? "" : "$predicted against $measured A"}
} -result {}

# Ron of one device of each type at the swept width of 2 um, with 1 mV across
# the channel, against ron_switch from the fresh table. The points hold each
# lvt device at mid-rail, where it conducts in moderate inversion, and in
# strong inversion, and the native device at 1 V of overdrive. The 50 mV
# sweeps carry drain-induced barrier lowering that the fit takes for channel
# charge, so at mid-rail Ron reads 5 % (PMOS) and 8 % (NMOS) low.
test second-9 {ron_switch against a 1 mV operating point at the swept width} -body {
    fresh
    set table [gopsat::tables::read tt $fresh_tables]
    set points {
        sky130_fd_pr__nfet_01v8_lvt  0.35  1.2  0.6  0
        sky130_fd_pr__nfet_01v8_lvt  0.35  1.2  0.1  0
        sky130_fd_pr__pfet_01v8_lvt  0.35  0    0.6  1.2
        sky130_fd_pr__pfet_01v8_lvt  0.35  0    1.1  1.2
        sky130_fd_pr__nfet_03v3_nvt  0.5   1.2  0.3  0
    }
    set w $gopsat::devices::sweep_w
    set deck "* second measurement of the switch conduction\n"
    append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n.option gmin=1e-15\n"
    set index 0
    foreach {device l gate source body} $points {
        incr index
        append deck "x$index d$index g$index s$index b$index $device w=$w l=$l\n"
        append deck "vg$index g$index 0 $gate\nvs$index s$index 0 $source\n"
        append deck "vb$index b$index 0 $body\nvd$index d$index s$index 1m\n"
    }
    append deck ".control\nop\n"
    for {set i 1} {$i <= $index} {incr i} {
        append deck "let ron$i = 1m / abs(i(vd$i))\nprint ron$i\n"
    }
    append deck "echo GOPSAT DONE\n.endc\n.end\n"
    set log [gopsat::ngspice::run [scratch] switch $deck]
    set values [gopsat::ngspice::read_values $log switch]

    set outside {}
    set index 0
    foreach {device l gate source body} $points {
        set measured [dict get $values ron[incr index]]
        set predicted [gopsat::eq::ron_switch $table $device $w $l $gate $source $body]
        if {abs($predicted / $measured - 1) > 0.2} {
            lappend outside "$device at $source V: $predicted against $measured Ohm\
                (ratio [format %.3g [expr {$predicted / $measured}]])"
        }
    }
    set outside
} -result {}

# One device per point at W = 4 um and L = 0.5 um for the noise factor, gm/gds
# at a low drain bias and the body-biased off current. Each point gives its
# quantity, device, sign, VGS, VDS and VSB. The body stays at ground and the
# source is raised by VSB, where the extraction deck lowers the body instead.
# The lvt PMOS leaks 2.3 times less per um at 4 um than at 2 um, so only NMOS
# devices are taken for the off current.
set extra_points {
    thermal_gamma  sky130_fd_pr__nfet_01v8_lvt   1   0.80  0.6   0
    thermal_gamma  sky130_fd_pr__pfet_01v8_lvt  -1   0.80  0.6   0
    gm_gds         sky130_fd_pr__nfet_01v8_lvt   1   0.70  0.25  0
    gm_gds         sky130_fd_pr__pfet_01v8_lvt  -1   0.80  0.25  0
    gm_gds         sky130_fd_pr__nfet_03v3_nvt   1   0.20  0.25  0
    ioff_body      sky130_fd_pr__nfet_01v8_lvt   1   0.00  0.66  0.33
    ioff_body      sky130_fd_pr__nfet_03v3_nvt   1  -0.33  0.66  0.33
}

# Every point has five devices, at its bias and 10 mV either side in VGS and
# in VDS. The noise factor is the drain current density at 100 MHz over 4kT
# gm, with the drain current turned into a voltage by a 1 Ohm transresistance.
# The figures are kept for the following cases, so the deck runs once.
proc extra_figures {} {
    global extra_points second_w extra_cache
    if {[info exists extra_cache]} {
        return $extra_cache
    }
    set step 0.01
    set kinds {mid low high near far}
    set deck "* second measurement of the noise factor, low-VDS gm/gds and body-biased Ioff\n"
    append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n.option gmin=1e-15\n"
    set index 0
    foreach {quantity device sign vgs vds vsb} $extra_points {
        incr index
        gopsat::devices::check "second measurement" $device $second_w 0.5
        foreach kind $kinds gate [list $vgs [expr {$vgs - $step}] [expr {$vgs + $step}] $vgs $vgs] \
            drain [list $vds $vds $vds [expr {$vds - $step}] [expr {$vds + $step}]] {
            set tag $kind$index
            set ac [expr {$kind eq "mid" ? " ac 1" : ""}]
            append deck "x$tag d$tag g$tag s$tag 0 $device w=$second_w l=0.5\n"
            append deck "vs$tag s$tag 0 [expr {$sign * $vsb}]\n"
            append deck "vg$tag g$tag 0 [expr {$sign * ($vsb + $gate)}]$ac\n"
            append deck "vd$tag d$tag 0 [expr {$sign * ($vsb + $drain)}]\n"
        }
        append deck "h$index o$index 0 vdmid$index 1\n"
    }
    append deck ".control\nop\n"
    for {set i 1} {$i <= $index} {incr i} {
        foreach kind $kinds {
            append deck "let id_$kind$i = i(vd$kind$i)\nprint id_$kind$i\n"
        }
    }
    set index 0
    foreach {quantity device sign vgs vds vsb} $extra_points {
        incr index
        if {$quantity eq "thermal_gamma"} {
            append deck "noise v(o$index) vgmid$index dec 1 1e7 1e8\nsetplot previous\n"
            append deck "let density$index = onoise_spectrum\[1\] * onoise_spectrum\[1\]\n"
            append deck "let top$index = frequency\[1\]\nprint density$index top$index\ndestroy all\n"
        }
    }
    append deck "echo GOPSAT DONE\n.endc\n.end\n"
    set log [gopsat::ngspice::run [scratch] extra $deck]
    set values [gopsat::ngspice::read_values $log extra]

    set figures {}
    set index 0
    foreach {quantity device sign vgs vds vsb} $extra_points {
        incr index
        foreach kind $kinds {
            set current($kind) [expr {-$sign * [dict get $values id_$kind$index]}]
        }
        set gm [expr {($current(high) - $current(low)) / (2 * $step)}]
        set gds [expr {($current(far) - $current(near)) / (2 * $step)}]
        switch -- $quantity {
            thermal_gamma {
                if {[dict get $values top$index] != 1e8} {
                    error "noise run $index ends at [dict get $values top$index] Hz, not 100 MHz"
                }
                set kt [expr {$gopsat::eq::k * ($gopsat::extract::temp + 273.15)}]
                set measured [expr {$gm > 0 ? [dict get $values density$index] / (4 * $kt * $gm) : -1}]
            }
            gm_gds {
                set measured [expr {$gds > 0 ? $gm / $gds : -1}]
            }
            ioff_body {
                set measured [expr {$current(mid) / $second_w}]
            }
        }
        lappend figures [list $quantity $device $vgs $vds $vsb $measured]
    }
    set extra_cache $figures
}

# points of one quantity outside 20 % of the fresh tt table
proc extra_outside {wanted} {
    fresh
    set table [gopsat::tables::read tt $::fresh_tables]
    set outside {}
    foreach figure [extra_figures] {
        lassign $figure quantity device vgs vds vsb measured
        if {$quantity ne $wanted} {
            continue
        }
        set tabulated [gopsat::tables::value $table $device 0.5 $quantity vgs $vgs vds $vds vsb $vsb]
        if {!($measured > 0) || abs($tabulated / $measured - 1) > 0.2} {
            lappend outside "$device $quantity $tabulated against $measured\
                (ratio [format %.3g [expr {$tabulated / $measured}]])"
        }
    }
    return $outside
}

# A limit of 20 % catches a factor of 2 either way in each of the next three.
test second-10 {thermal noise factor against a device twice as wide} -body {
    extra_outside thermal_gamma
} -result {}

test second-11 {gm/gds at VDS = 0.25 V against a device twice as wide} -body {
    extra_outside gm_gds
} -result {}

# With the source raised by 0.33 V the native device leaks 2.7 times less and
# the lvt NMOS 7.9 times less than at VSB = 0, so the ioff rows would fail.
test second-12 {NMOS off current at VSB = 0.33 V against a device twice as wide} -body {
    extra_outside ioff_body
} -result {}

# ------------------------------------------------------------------------------
# Worst figure of a run
# ------------------------------------------------------------------------------

# triode is a ceiling and dominance a floor, each fed a low and a high figure
# inside its limit.
foreach {name figures} {
    rising   {triode 0.004 triode 0.012 dominance 20 dominance 40}
    falling  {triode 0.012 triode 0.004 dominance 40 dominance 20}
} {
    test worst-$name "check keeps the worst figure of each limit, $name order" -setup {
        set saved $gopsat::extract::worst
        set gopsat::extract::worst [dict create]
    } -body {
        foreach {limit value} $figures {
            gopsat::extract::check "test figure" $value $limit
        }
        set gopsat::extract::worst
    } -cleanup {
        set gopsat::extract::worst $saved
    } -result {triode 0.012 dominance 20}
}

# ------------------------------------------------------------------------------
# Bottom-plate reader
# ------------------------------------------------------------------------------

# The good file holds a Magic unit-cell netlist with the scales, node orders
# and FLOATING comments that ext2spice writes. Its capacitance from bot to
# VSUBS adds up to 1.21901 fF + 0.5 pF + 3 fF + 2 fF + 0.
test substrate-forms {every ext2spice capacitor form is read} -body {
    format %.6g [gopsat::extract::substrate [file join $cases substrate forms.spice] bot]
} -result 5.06219e-13

# Each faulty line is followed by good ones, which the reader must not return
# alone.
foreach {name what line} {
    suffix      {a doubled suffix}  {C1 bot VSUBS 7.5ff}
    multiplier  {a multiplier}      {C1 bot VSUBS 1.21901f m=2}
    novalue     {no value}          {C1 bot VSUBS}
} {
    test substrate-$name "a capacitor line with $what is named by file and line" -body {
        gopsat::extract::substrate [file join $cases substrate $name.spice] bot
    } -returnCodes error -match glob -result "*/substrate/$name.spice:4: cannot read the capacitor line '$line'"
}

test substrate-missing {a missing extraction is named} -body {
    gopsat::extract::substrate [file join $cases substrate none.spice] bot
} -returnCodes error -match glob -result {*/substrate/none.spice: no such Magic extraction}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test refuse-corner {an unknown corner is named} -body {
    gopsat::extract::run nokit [scratch] [scratch]
} -returnCodes error -result {unknown corner 'nokit' (corners are tt, ss, ff, sf, fs)}

test refuse-cli {the command line refuses an unknown corner} -body {
    set code [catch {exec [info nameofexecutable] $gopsat extract --corner nokit_tt --out [scratch] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {gopsat: unknown corner 'nokit_tt' (corners are tt, ss, ff, sf, fs)}}

test refuse-kit {a PDK_ROOT without sky130A is named and writes nothing} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/nokit
    set bins $gopsat::devices::bins
    set gopsat::devices::bins [dict create]
} -body {
    set tables [scratch]
    set code [catch {gopsat::extract::run tt $tables [scratch]} message]
    list $code [string match {*/nonexistent/nokit/sky130A/*} $message] [glob -nocomplain -directory $tables *]
} -cleanup {
    set ::env(PDK_ROOT) $saved
    set gopsat::devices::bins $bins
} -result {1 1 {}}

test refuse-bins {a sweep L outside the model bins stops the deck before ngspice} -setup {
    set saved $gopsat::devices::sweep_l
    dict set gopsat::devices::sweep_l sky130_fd_pr__nfet_03v3_nvt {0.5 1}
} -body {
    gopsat::extract::instances "extraction deck"
} -cleanup {
    set gopsat::devices::sweep_l $saved
} -returnCodes error -match glob -result {extraction deck: parameter l = 1 um is outside the model bins of sky130_fd_pr__nfet_03v3_nvt (0.5 to 0.908 um*}

foreach {name pattern} {
    garbled    {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, VTH at VSB = 0 V: */garbled/triode_0:4: i(vdn1) is 'oops', not a number}
    truncated  {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, VTH at VSB = 0 V: */truncated/triode_0:4: expected 23 values, found *}
} {
    test refuse-$name "a $name sweep is named with its device" -body {
        gopsat::extract::mos_rows tt [file join $cases $name] [lindex [gopsat::extract::instances test] 0]
    } -returnCodes error -match glob -result $pattern
}

# The conduction fit of the first lvt NMOS at VSB = 0, from a triode file
# written here. Its window starts 0.2 V below VTH = 0.555 V and takes every
# 20 mV, so 0.30 and 0.41 V are left out.
proc switch_case {text} {
    set folder [scratch]
    if {$text ne ""} {
        gopsat::ngspice::write_file [file join $folder triode_0] $text
    }
    set body [dict create vth0 0.555 gamma 0.273 phi 0.584]
    gopsat::extract::switch_rows tt $folder [lindex [gopsat::extract::instances test] 0] $body 2.56e-4
}

foreach {name text pattern} {
    short    "v-sweep i(vdn1)\n0.30 1e-9\n0.40 1e-8\n0.41 1.2e-8\n0.50 1e-7\n0.60 1e-6\n"
             {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, conduction at VSB = 0 V: */triode_0: conduction fit: needs at least 4 points, got 3}
    garbled  "v-sweep i(vdn1)\n0.40 1e-8\n0.50 oops\n0.60 1e-6\n"
             {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, conduction at VSB = 0 V: */triode_0:3: i(vdn1) is 'oops', not a number}
    column   "v-sweep i(vdn2)\n0.40 1e-8\n0.50 1e-7\n0.60 1e-6\n"
             {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, conduction at VSB = 0 V: */triode_0: ngspice output has no column i(vdn1)}
    missing  ""
             {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, conduction at VSB = 0 V: */triode_0: no such ngspice output}
} {
    test refuse-conduction-$name "a $name triode sweep stops the conduction fit with its file" -body {
        switch_case $text
    } -returnCodes error -match glob -result $pattern
}

test refuse-conduction-limit {a conduction fit past its limit is named} -setup {
    set saved $gopsat::fit::limits
    dict set gopsat::fit::limits conduction 1e-6
} -body {
    fresh
    set body [dict create vth0 0.555 gamma 0.273 phi 0.584]
    gopsat::extract::switch_rows tt [file join $fresh_build tt] [lindex [gopsat::extract::instances test] 0] $body 2.56e-4
} -cleanup {
    set gopsat::fit::limits $saved
} -returnCodes error -match glob -result {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, conduction at VSB = 0 V: ln(ID) error of the conduction model * is above its limit of 1e-6}

# The fresh tt run again, in a folder of links to its files. Each file named
# in changes is replaced by its text, or left out when the text is empty.
proc altered_run {changes} {
    fresh
    set source [file join $::fresh_build tt]
    set folder [scratch]
    foreach path [glob -directory $source *] {
        set tail [file tail $path]
        if {![dict exists $changes $tail]} {
            file link -symbolic [file join $folder $tail] $path
        }
    }
    dict for {name text} $changes {
        if {$text ne ""} {
            gopsat::ngspice::write_file [file join $folder $name] $text
        }
    }
    return $folder
}

# lines of a fresh sweep file as lists of fields, the names first
proc sweep_rows {name} {
    set rows {}
    foreach line [split [gopsat::ngspice::read_file [file join $::fresh_build tt $name]] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

proc sweep_text {rows} {
    return [join [lmap row $rows {join $row}] \n]\n
}

# A garbled file has the first current of its third line replaced.
foreach {name file garble pattern} {
    body-missing    leak_body_0.33_0.66  0  {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, off current at VSB = 0.33 V and VDS = 0.66 V: */leak_body_0.33_0.66: no such ngspice output}
    body-garbled    leak_body_0.66_1.32  1  {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, off current at VSB = 0.66 V and VDS = 1.32 V: */leak_body_0.66_1.32:3: i(vdn1) is 'oops', not a number}
    lowvds-missing  sat_0.250            0  {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, saturation sweep at VDS = 0.250 V: */sat_0.250: no such ngspice output}
    lowvds-garbled  sat_0.145            1  {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, saturation sweep at VDS = 0.145 V: */sat_0.145:3: i(vdn1) is 'oops', not a number}
} {
    test refuse-$name "a [lindex [split $name -] 1] $file stops the corner with its file" -body {
        set text ""
        if {$garble} {
            set rows [sweep_rows $file]
            lset rows 2 1 oops
            set text [sweep_text $rows]
        }
        gopsat::extract::mos_rows tt [altered_run [dict create $file $text]] [lindex [gopsat::extract::instances test] 0]
    } -returnCodes error -match glob -result $pattern
}

# The currents 5 mV either side of VGS = 0.6 V at VDS = 0.6 V are swapped,
# so the terminal slope there turns negative. The model gm of the same
# sweep is negated at that point, so the series check still holds and the
# noise factor is the first figure to go negative.
test refuse-thermal-sign {a noise factor that is not positive stops the corner} -body {
    set instance [lindex [gopsat::extract::instances test] 0]
    set centre [sweep_rows sat_0.600]
    set current [lsearch -exact [lindex $centre 0] i(vdn1)]
    set gm [lsearch -exact [lindex $centre 0] [gopsat::extract::internal $instance gm]]
    set i [expr {[gopsat::fit::index_of [lmap row [lrange $centre 1 end] {lindex $row 0}] 0.6] + 1}]
    set below [lindex $centre $i-1 $current]
    lset centre $i-1 $current [lindex $centre $i+1 $current]
    lset centre $i+1 $current $below
    lset centre $i $gm [expr {-[lindex $centre $i $gm]}]
    set changes [dict create sat_0.600 [sweep_text $centre]]
    gopsat::extract::mos_rows tt [altered_run $changes] $instance
} -returnCodes error -match glob -result {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, thermal noise at VGS = 0.6 V: thermal noise factor -* is not positive}

# The truncated run stopped before its inversion capacitance was written.
foreach {name folder pattern} {
    garbled  garbled    {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, Cgg at VGS = 1.2 V: */garbled/inversion:2: ci_p2 is 'oops', not a number}
    missing  truncated  {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, Cgg at VGS = 1.2 V: */truncated/inversion: no such ngspice output}
} {
    test refuse-inversion-$name "a $name inversion capacitance is named" -body {
        gopsat::extract::cox_rows tt [file join $cases $folder] [gopsat::extract::instances test]
    } -returnCodes error -match glob -result $pattern
}

test refuse-nan {a NaN capacitance is named} -body {
    gopsat::extract::mim_rows hh [file join $cases nan capacitance] _high
} -returnCodes error -match glob -result {corner hh, sky130_fd_pr__cap_mim_m3_1, capacitance_high: */nan/capacitance:2: cm_2 is 'nan', not a number}

# A limit no sweep can meet fails the corner after ngspice has run.
test refuse-keeps-table {a failed corner leaves the old table untouched} -setup {
    set saved $gopsat::fit::limits
    dict set gopsat::fit::limits dominance 1e9
} -body {
    set tables [scratch]
    gopsat::ngspice::write_file [file join $tables tt.tsv] "old table\n"
    set code [catch {gopsat::extract::run tt $tables [scratch]} message]
    list $code [string match {corner tt, sky130_fd_pr__nfet_01v8_lvt, L = 0.35 um, flicker at VGS = 0.6 V: *below its limit of 1e9} $message] \
        [gopsat::ngspice::read_file [file join $tables tt.tsv]] [glob -nocomplain -tails -directory $tables *]
} -cleanup {
    set gopsat::fit::limits $saved
} -result {1 1 {old table
} tt.tsv}

# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

test junction-files {the tt junction run writes one file per reverse bias in its own folder} -body {
    fresh
    set folder [file join $fresh_build tt_junction]
    list [file exists [file join $folder junction.sp]] [file exists [file join $folder .spiceinit]] \
        [lsort -dictionary [glob -nocomplain -tails -directory $folder junction_*]]
} -result {1 1 {junction_0 junction_0.3 junction_0.6 junction_1.0 junction_1.32}}

# BSIM4's own drain junction capacitance (capbd) of a 1.5 um finger, a width
# the fit did not use, with the symbol's areas (0.435 um2 and 3.58 um) less
# the same finger with none. A perimeter taken as all of pd reads 11 to 12 %
# high for the NMOS and 27 % for the PMOS, so 2 % catches it.
test second-junction {the junction rows against the model's capbd at another width} -body {
    fresh
    set table [gopsat::tables::read tt $fresh_tables]
    set devices {
        sky130_fd_pr__nfet_01v8_lvt   1
        sky130_fd_pr__pfet_01v8_lvt  -1
    }
    set deck "* second measurement of the drain junction\n"
    append deck ".lib \"[gopsat::ngspice::library]\" tt\n.temp 27\n"
    set names {}
    set index 0
    foreach {device sign} $devices {
        foreach vr {0.45 1.0} {
            incr index
            append deck "vd$index d$index 0 [expr {$sign * $vr}]\n"
            append deck "x${index}a d$index 0 0 0 $device w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58\n"
            append deck "x${index}z d$index 0 0 0 $device w=1.5 l=0.35 ad=0 as=0 pd=0 ps=0\n"
            lappend names $index $device $vr
        }
    }
    append deck ".control\nop\n"
    foreach {index device vr} $names {
        append deck "let cj$index = @m.x${index}a.m$device\[capbd\] - @m.x${index}z.m$device\[capbd\]\n"
        append deck "print cj$index\n"
    }
    append deck "echo GOPSAT DONE\n.endc\n.end\n"
    set folder [scratch]
    set log [gopsat::ngspice::run $folder second $deck]
    set values [gopsat::ngspice::read_values $log [file join $folder second.log]]

    set outside {}
    foreach {index device vr} $names {
        set predicted [gopsat::eq::junction $table $device 1.5 $vr]
        set model [dict get $values cj$index]
        if {!($model > 0) || abs($predicted / $model - 1) > 0.02} {
            lappend outside "$device at $vr V: $predicted against $model F"
        }
    }
    set outside
} -result {}

# The fresh tt junction run again, in a folder of links to its files. Each
# file named in changes is replaced by its text, or left out when the text
# is empty.
proc altered_junction {changes} {
    fresh
    set source [file join $::fresh_build tt_junction]
    set folder [scratch]
    foreach path [glob -directory $source *] {
        set tail [file tail $path]
        if {![dict exists $changes $tail]} {
            file link -symbolic [file join $folder $tail] $path
        }
    }
    dict for {name text} $changes {
        if {$text ne ""} {
            gopsat::ngspice::write_file [file join $folder $name] $text
        }
    }
    return $folder
}

proc junction_rows {changes} {
    gopsat::extract::junction_rows tt [altered_junction $changes] [gopsat::extract::junction_instances test]
}

# one column of a fresh junction file, changed by body with value set
proc junction_column {file column body} {
    set rows {}
    foreach line [split [gopsat::ngspice::read_file [file join $::fresh_build tt_junction $file]] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    set index [lsearch -exact [lindex $rows 0] $column]
    set value [lindex $rows 1 $index]
    lset rows 1 $index [apply [list value $body] $value]
    join [lmap row $rows {join $row}] \n
}

test junction-rows {a fresh junction run gives both rows of both devices at every reverse bias} -body {
    set rows [junction_rows {}]
    list [llength $rows] [lsort -unique [lmap row $rows {lindex $row 2}]] \
        [lsort -unique [lmap row $rows {lindex $row 4}]] [lsort -unique [lmap row $rows {lindex $row 7}]]
} -result {20 {cj_area cj_perim} {0 0.3 0.6 1.0 1.32} {F/um F/um2}}

test junction-missing {a missing junction file stops the corner with its name} -body {
    junction_rows [dict create junction_0.6 ""]
} -returnCodes error -match glob -result {corner tt, sky130_fd_pr__nfet_01v8_lvt, junction at VR = 0.6 V: */junction_0.6: no such ngspice output}

test junction-garbled {a garbled junction file stops the corner with its name and line} -body {
    junction_rows [dict create junction_1.0 [junction_column junction_1.0 cjp2z {string cat oops}]]
} -returnCodes error -match glob -result {corner tt, sky130_fd_pr__nfet_01v8_lvt, junction at VR = 1.0 V: */junction_1.0:2: cjp2z is 'oops', not a number}

test junction-column {a junction file without a twin's column is named} -body {
    set text [gopsat::ngspice::read_file [file join $fresh_build tt_junction junction_0.3]]
    regsub {cjn3z} $text {cjn3y} text
    junction_rows [dict create junction_0.3 $text]
} -returnCodes error -match glob -result {corner tt, sky130_fd_pr__nfet_01v8_lvt, junction at VR = 0.3 V: */junction_0.3: ngspice output has no column cjn3z}

# The PMOS currents are negative, so a lost sign makes the difference negative.
test junction-sign {a junction that is not positive stops the corner} -body {
    junction_rows [dict create junction_0 [junction_column junction_0 cjp1 {expr {-$value}}]]
} -returnCodes error -match glob -result {corner tt, sky130_fd_pr__pfet_01v8_lvt, junction at VR = 0 V: */junction_0: junction capacitance -* F at W = 0.5 um is not positive}

# The check width's difference is cut by 1 %, through its twin.
test junction-check {a fit that misses the check width is named} -body {
    set file junction_0.6
    set text [gopsat::ngspice::read_file [file join $fresh_build tt_junction $file]]
    set row [regexp -all -inline {\S+} [lindex [split $text \n] 1]]
    set names [regexp -all -inline {\S+} [lindex [split $text \n] 0]]
    set with [lindex $row [lsearch -exact $names cjn3]]
    set without [lindex $row [lsearch -exact $names cjn3z]]
    set changed [expr {$without + 0.01 * ($with - $without)}]
    junction_rows [dict create $file [junction_column $file cjn3z [list expr $changed]]]
} -returnCodes error -match glob -result {corner tt, sky130_fd_pr__nfet_01v8_lvt, junction at VR = 0.6 V: relative error at W = 2 um 0.01* is above its limit of 0.005}

# ------------------------------------------------------------------------------
# Every size the tool can emit (DR6)
# ------------------------------------------------------------------------------

# The sweep sizes, and every MOS row of the leaf-cell table. A row without a
# device parameter takes the device its script names, and a row with neither
# is no transistor.
proc emitted_sizes {} {
    set sizes {}
    dict for {device lengths} $gopsat::devices::sweep_l {
        foreach l $lengths {
            lappend sizes [list $device $gopsat::devices::sweep_w $l sweep]
        }
    }
    set table [file join $gopsat::root mag cells.tsv]
    dict for {cell row} [gopsat::leaf::read_table $table] {
        set params [dict get $row params]
        if {[dict exists $params device]} {
            set device [dict get $params device]
        } else {
            set child [interp create]
            $child eval [list source [file join $gopsat::root mag [dict get $row script]]]
            set name leaf::[dict get $row proc]_device
            set device [expr {[$child eval [list info exists $name]] ? [$child eval [list set $name]] : ""}]
            interp delete $child
        }
        if {$device ne ""} {
            lappend sizes [list $device [dict get $params w] [dict get $params l] $cell]
        }
    }
    return $sizes
}

test sizes-list {the emitted sizes hold the sweep and the leaf cells} -body {
    lmap size [emitted_sizes] {lindex $size 3}
} -result {sweep sweep sweep sweep sweep sweep sweep sweep sweep sweep sweep swfinger_nlvt swfinger_plvt swfinger_nvt quad}

foreach corner $gopsat::extract::corners {
    test sizes-$corner "every emitted size has an operating point at $corner" -body {
        set deck "* every emitted size at $corner\n"
        append deck ".lib \"[gopsat::ngspice::library]\" $corner\n"
        append deck "vd d 0 0.6\nvp p 0 -0.6\n"
        set index 0
        set names {}
        foreach size [emitted_sizes] {
            lassign $size device w l source
            gopsat::devices::check "$source at $corner" $device $w $l
            set node [expr {[string match *pfet* $device] ? "p" : "d"}]
            append deck "x[incr index] $node $node 0 0 $device w=$w l=$l\n"
            lappend names "@m.x$index.m$device\[vth\]"
        }
        append deck ".control\nop\n"
        set index 0
        foreach name $names {
            append deck "let vth[incr index] = $name\nprint vth$index\n"
        }
        append deck "echo GOPSAT DONE\n.endc\n.end\n"
        set log [gopsat::ngspice::run [scratch] sizes $deck]
        dict size [gopsat::ngspice::read_values $log sizes]
    } -result 15
}

cleanupTests
file delete -force $tmp
