# ------------------------------------------------------------------------------
# extract.tcl: device sweeps per corner and their tables
# ------------------------------------------------------------------------------

namespace eval gopsat::extract {
    variable corners     {tt ss ff sf fs}
    variable temp        27

    # Sweeps, volts as magnitudes
    variable sweep       {-0.8 1.8 0.005}
    variable triode_vds  0.05
    variable vsb_steps   {0 0.2 0.4 0.6 0.8 1.0 1.2}
    variable sat_vds     0.6
    variable sat_step    0.005
    variable low_vds     {0.15 0.25 0.4}
    variable body_vsb    {0.1 0.2 0.3 0.4}
    variable table_top   1.3
    variable table_step  0.05
    variable leak_vgs    {-1.32 0 0.11}
    variable leak_vds    {0.05 0.66 1.32}
    variable leak_vsb    {0.33 0.66}
    variable noise_vgs   {0.6 0.8 1.0}
    variable cox_vgs     1.2
    variable noise_sweep {1 1e8 5}
    variable noise_band  100
    variable probe       1e6

    # Conduction fit window: from 0.2 V below VTH at each VSB step, so that
    # a transmission gate at mid-rail lies inside it, up to the highest VDD
    # of the corners, every 20 mV
    variable switch_vgs  {-0.2 1.32 0.02}

    # Lowest tabulated VGS per device. The native device is already on at
    # 0 V, so its table starts lower.
    variable table_low {
        sky130_fd_pr__nfet_01v8_lvt  0.1
        sky130_fd_pr__pfet_01v8_lvt  0.1
        sky130_fd_pr__nfet_03v3_nvt  -0.4
    }

    # Devices swept in saturation with the source above the body, for the
    # cascodes and their bias diodes
    variable body_devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}

    # Gate bias for the overlap capacitance. At VGS = 0 the lvt Cdg still
    # grows with L, so it holds channel charge, and only an accumulated
    # channel leaves the overlap alone.
    variable cov_vgs     -1.0

    # MIM sizes in um, two for the fit and one to check it
    variable mim        sky130_fd_pr__cap_mim_m3_1
    variable mim_fit    {{4.85 4.85} {20 20}}
    variable mim_check  {10 4.85}

    # Library sections that hold the MIM at its high and low passive corners
    variable passive {high hh low ll}

    # Drain junctions of the lvt devices at these reverse biases, from the
    # symbol's finger at two widths and checked at a third, in um
    variable junction_devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    variable junction_vr      {0 0.3 0.6 1.0 1.32}
    variable junction_fit     {0.5 4}
    variable junction_check   2
    variable junction_l       0.35

    # At exactly zero bias the kit's model gives a twin with pd = 0 a negative
    # sidewall term (its pd less the finger width), so the difference would
    # read high by that term. The 0 V point is therefore taken 1 uV into
    # reverse bias, where the term is dropped.
    variable junction_floor   1e-6

    variable cache  [dict create]
    variable worst  [dict create]
    variable header "device\tl_um\tquantity\tvgs\tvds\tvsb\tvalue\tunit"
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

# One MOS instance per device and L, named by polarity and index (xn1, xp2, xv1).
proc gopsat::extract::instances {owner} {
    set w $gopsat::devices::sweep_w
    set list {}
    dict for {device lengths} $gopsat::devices::sweep_l {
        set letter [expr {[string match *pfet* $device] ? "p" : ([string match *nvt* $device] ? "v" : "n")}]
        set index 0
        foreach l $lengths {
            gopsat::devices::check $owner $device $w $l
            incr index
            lappend list [dict create name x$letter$index tag $letter$index \
                device $device w $w l $l sign [expr {$letter eq "p" ? -1 : 1}]]
        }
    }
    return $list
}

proc gopsat::extract::mim_sizes {} {
    variable mim_fit
    variable mim_check
    return [concat $mim_fit [list $mim_check]]
}

# drain biases of the saturation sweeps, for slopes about sat_vds and about
# each of the low drain biases
proc gopsat::extract::sat_points {{centre ""}} {
    variable sat_vds
    variable sat_step
    if {$centre eq ""} {
        set centre $sat_vds
    }
    lmap offset {-1 0 1} {format %.3f [expr {$centre + $offset * $sat_step}]}
}

proc gopsat::extract::drain_points {} {
    variable low_vds
    set points [sat_points]
    foreach vds $low_vds {
        lappend points {*}[sat_points $vds]
    }
    return $points
}

proc gopsat::extract::internal {instance quantity} {
    return "@m.[dict get $instance name].m[dict get $instance device]\[$quantity\]"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# table VGS points of one device, or of all when device is empty
proc gopsat::extract::grid {{device ""}} {
    variable table_low
    variable table_top
    variable table_step
    set low [expr {$device eq "" ? [tcl::mathfunc::min {*}[dict values $table_low]] \
        : [dict get $table_low $device]}]
    set points {}
    for {set i 0} {$low + $i * $table_step <= $table_top + 1e-9} {incr i} {
        lappend points [format %.2f [expr {$low + $i * $table_step}]]
    }
    return $points
}

proc gopsat::extract::deck {corner instances} {
    variable temp
    variable sweep
    variable triode_vds
    variable vsb_steps
    variable sat_vds
    variable body_vsb
    variable leak_vgs
    variable leak_vds
    variable leak_vsb
    variable noise_vgs
    variable noise_sweep
    variable cov_vgs
    variable cox_vgs
    variable probe

    # gmin is lowered from 1e-12 S because it would add about 1 pA at 1.32 V
    # to off currents that start near 0.1 pA/um. abstol is lowered from
    # 1e-12 A because a DC sweep that starts each point from the last one
    # stops within abstol, which read the native off current at VGS = -0.77 V
    # 3.8 times low.
    set text "* gopsat extract, corner $corner\n"
    append text ".lib \"[gopsat::ngspice::library]\" $corner\n"
    append text ".temp $temp\n"
    append text ".option gmin=1e-15 abstol=1e-16\n"

    # PMOS nodes mirror the NMOS ones, so one source sweeps both polarities
    # and every voltage reads as a magnitude.
    append text "\n* bias sources\n"
    append text "vg g 0 0 ac 1\n"
    append text "vd d 0 0\n"
    append text "vb 0 b 0\n"
    append text "eg gp 0 g 0 -1\n"
    append text "ed dp 0 d 0 -1\n"
    append text "eb bp 0 b 0 -1\n"

    # Each transistor has its own drain and gate ammeters. The current-
    # controlled source turns the drain current into a noise output.
    append text "\n* transistors\n"
    set drains {}
    set gates {}
    set gms {}
    foreach instance $instances {
        dict with instance {
            set side [expr {$sign > 0 ? "" : "p"}]
            append text "$name d$tag g$tag 0 b$side $device w=$w l=$l\n"
            append text "vd$tag d$side d$tag 0\n"
            append text "vg$tag g$side g$tag 0\n"
            append text "h$tag o$tag 0 vd$tag 1\n"
            lappend drains "i(vd$tag)"
            lappend gates "i(vg$tag)"
        }
        lappend gms [internal $instance gm]
    }
    set currents [join [concat $drains $gms]]
    set drains [join $drains]

    append text [mim_netlist]

    lassign $sweep start stop step
    append text "\n.control\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"

    append text "\n* triode sweeps\n"
    append text "save $currents\n"
    append text "alter vd dc = $triode_vds\n"
    append text "foreach vsb $vsb_steps\n"
    append text "  alter vb dc = \$vsb\n"
    append text "  dc vg $start $stop $step\n"
    append text "  wrdata triode_\$vsb $currents\n"
    append text "  destroy all\n"
    append text "end\n"
    append text "alter vb dc = 0\n"

    append text "\n* saturation sweeps\n"
    append text "delete all\n"
    append text "save $currents\n"
    append text "foreach vds [drain_points]\n"
    append text "  alter vd dc = \$vds\n"
    append text "  dc vg $start $stop $step\n"
    append text "  wrdata sat_\$vds $currents\n"
    append text "  destroy all\n"
    append text "end\n"

    append text "\n* saturation sweeps under body bias\n"
    append text "delete all\n"
    append text "save $drains\n"
    append text "alter vd dc = $sat_vds\n"
    append text "foreach vsb $body_vsb\n"
    append text "  alter vb dc = \$vsb\n"
    append text "  dc vg $start $stop $step\n"
    append text "  wrdata sat_body_\$vsb $drains\n"
    append text "  destroy all\n"
    append text "end\n"
    append text "alter vb dc = 0\n"

    append text "\n* gate capacitance\n"
    append text "delete all\n"
    append text "save [join $gates]\n"
    append text "alter vd dc = $sat_vds\n"
    append text "foreach vgs [grid]\n"
    append text "  alter vg dc = \$vgs\n"
    append text "  ac lin 1 $probe $probe\n"
    set names {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        append text "  let cg_$tag = imag(i(vg$tag))\n"
        lappend names cg_$tag
    }
    append text "  wrdata cgg_\$vgs [join $names]\n"
    append text "  destroy all\n"
    append text "end\n"

    append text "\n* off-state and MIM capacitance\n"
    append text "delete all\n"
    append text "save $drains [join [mim_currents]]\n"
    append text "alter vd dc = 0\n"
    append text "alter vg dc = $cov_vgs\n"
    append text "ac lin 1 $probe $probe\n"
    set names {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        append text "let cd_$tag = imag(i(vd$tag))\n"
        lappend names cd_$tag
    }
    append text [mim_probes ""]
    append text "wrdata capacitance [join $names] [join [mim_names]]\n"
    append text "destroy all\n"

    append text "\n* inversion capacitance\n"
    append text "delete all\n"
    append text "save [join $gates]\n"
    append text "alter vd dc = 0\n"
    append text "alter vg dc = $cox_vgs\n"
    append text "ac lin 1 $probe $probe\n"
    set names {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        append text "let ci_$tag = imag(i(vg$tag))\n"
        lappend names ci_$tag
    }
    append text "wrdata inversion [join $names]\n"
    append text "destroy all\n"

    lassign $leak_vgs leak_start leak_stop leak_step
    append text "\n* off current\n"
    append text "delete all\n"
    append text "save $drains\n"
    append text "foreach vds $leak_vds\n"
    append text "  alter vd dc = \$vds\n"
    append text "  dc vg $leak_start $leak_stop $leak_step\n"
    append text "  wrdata leak_\$vds $drains\n"
    append text "  destroy all\n"
    append text "end\n"
    foreach vsb $leak_vsb {
        append text "alter vb dc = $vsb\n"
        append text "foreach vds $leak_vds\n"
        append text "  alter vd dc = \$vds\n"
        append text "  dc vg $leak_start $leak_stop $leak_step\n"
        append text "  wrdata leak_body_${vsb}_\$vds $drains\n"
        append text "  destroy all\n"
        append text "end\n"
    }
    append text "alter vb dc = 0\n"

    # A noise run leaves its integrated noise as the current plot, and the
    # spectrum is the plot before it.
    lassign $noise_sweep noise_start noise_stop noise_points
    append text "\n* flicker noise\n"
    append text "delete all\n"
    append text "alter vd dc = $sat_vds\n"
    append text "foreach vgs $noise_vgs\n"
    append text "  alter vg dc = \$vgs\n"
    foreach instance $instances {
        set tag [dict get $instance tag]
        append text "  noise v(o$tag) vg dec $noise_points $noise_start $noise_stop\n"
        append text "  setplot previous\n"
        append text "  wrdata noise_${tag}_\$vgs inoise_spectrum\n"
        append text "  destroy all\n"
    }
    append text "end\n"

    append text "\necho GOPSAT DONE\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

# Each capacitor hangs on the gate source through its own ammeter.
proc gopsat::extract::mim_netlist {} {
    variable mim
    set text "\n* MIM capacitors\n"
    set index 0
    foreach size [mim_sizes] {
        lassign $size w l
        incr index
        append text "xc$index c$index 0 $mim w=$w l=$l\n"
        append text "vc$index g c$index 0\n"
    }
    return $text
}

proc gopsat::extract::mim_currents {} {
    set index 0
    lmap size [mim_sizes] {string cat "i(vc" [incr index] ")"}
}

proc gopsat::extract::mim_names {} {
    set index 0
    lmap size [mim_sizes] {string cat cm_ [incr index]}
}

proc gopsat::extract::mim_probes {indent} {
    set text ""
    set index 0
    foreach size [mim_sizes] {
        incr index
        append text "${indent}let cm_$index = imag(i(vc$index))\n"
    }
    return $text
}

# MIM alone at one library section, for the passive corners
proc gopsat::extract::passive_deck {section} {
    variable temp
    variable probe
    set text "* gopsat extract, MIM at library section $section\n"
    append text ".lib \"[gopsat::ngspice::library]\" $section\n"
    append text ".temp $temp\n"
    append text "\nvg g 0 0 ac 1\n"
    append text [mim_netlist]
    append text "\n.control\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"
    append text "save [join [mim_currents]]\n"
    append text "ac lin 1 $probe $probe\n"
    append text [mim_probes ""]
    append text "wrdata capacitance [join [mim_names]]\n"
    append text "echo GOPSAT DONE\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

# Each finger with the symbol's ad, as, pd and ps, and its twin with zero
# areas, named by polarity, width index and z for the twin (xjn1, xjn1z).
proc gopsat::extract::junction_instances {owner} {
    variable junction_devices
    variable junction_fit
    variable junction_check
    variable junction_l
    set list {}
    foreach device $junction_devices {
        set letter [expr {[string match *pfet* $device] ? "p" : "n"}]
        set index 0
        foreach w [concat $junction_fit [list $junction_check]] {
            gopsat::devices::check $owner $device $w $junction_l
            incr index
            foreach twin {"" z} {
                set geometry [gopsat::netlist::junctions $w]
                if {$twin eq "z"} {
                    set geometry [dict map {key value} $geometry {expr {0}}]
                }
                lappend list [dict create name xj$letter$index$twin tag j$letter$index$twin \
                    device $device w $w l $junction_l geometry $geometry \
                    sign [expr {$letter eq "p" ? -1 : 1}]]
            }
        }
    }
    return $list
}

# Gate, source and body sit at 0 and the drain at the reverse bias, below 0
# for PMOS. The channel is off in both twins, so its capacitances cancel.
proc gopsat::extract::junction_deck {corner instances} {
    variable temp
    variable probe
    variable junction_vr
    variable junction_floor
    set text "* gopsat extract, drain junctions at corner $corner\n"
    append text ".lib \"[gopsat::ngspice::library]\" $corner\n"
    append text ".temp $temp\n"

    append text "\n* bias sources\n"
    append text "vd d 0 0 ac 1\n"
    append text "ed dp 0 d 0 -1\n"

    append text "\n* fingers and their twins\n"
    set names {}
    foreach instance $instances {
        dict with instance {
            set side [expr {$sign > 0 ? "d" : "dp"}]
            set areas [join [lmap {key value} $geometry {string cat $key = [gopsat::netlist::number $value]}]]
            append text "$name d$tag 0 0 0 $device w=$w l=$l $areas\n"
            append text "v$tag $side d$tag 0\n"
            lappend names c$tag
        }
    }

    append text "\n.control\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"
    foreach vr $junction_vr {
        append text "\n* reverse bias $vr V\n"
        append text "alter vd dc = [expr {max($vr, $junction_floor)}]\n"
        append text "ac lin 1 $probe $probe\n"
        foreach instance $instances {
            set tag [dict get $instance tag]
            append text "let c$tag = imag(i(v$tag))\n"
        }
        append text "wrdata junction_$vr [join $names]\n"
        append text "destroy all\n"
    }
    append text "\necho GOPSAT DONE\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# cj_area per um2 of ad and cj_perim per um of pd less the finger width, at
# each reverse bias. The kit's model takes the gate edge out of pd and models
# it apart, with or without areas.
proc gopsat::extract::junction_rows {corner folder instances} {
    variable probe
    variable junction_devices
    variable junction_vr
    variable junction_fit
    variable junction_check
    set omega [expr {2 * acos(-1) * $probe}]
    set rows {}
    foreach device $junction_devices {
        foreach vr $junction_vr {
            guard "corner $corner" $device - "junction at VR = $vr V" {
                set path [file join $folder junction_$vr]
                set data [load $path]
                set widths {}
                set values {}
                foreach instance $instances {
                    set tag [dict get $instance tag]
                    if {[dict get $instance device] ne $device || [string match *z $tag]} {
                        continue
                    }
                    set w [dict get $instance w]
                    set with [lindex [column $data $path c$tag] 0]
                    set without [lindex [column $data $path c${tag}z] 0]
                    set value [expr {[dict get $instance sign] * ($with - $without) / $omega}]
                    if {!($value > 0)} {
                        error "$path: junction capacitance [format %.3g $value] F at W = $w um is not positive"
                    }
                    lappend widths $w
                    lappend values $value
                }
                set basis [lmap w $widths {
                    set geometry [gopsat::netlist::junctions $w]
                    list [dict get $geometry ad] [expr {[dict get $geometry pd] - $w}]
                }]
                set count [llength $junction_fit]
                lassign [gopsat::fit::lsq "junction fit" [lrange $basis 0 $count-1] \
                    [lrange $values 0 $count-1]] coefficients
                lassign $coefficients area perimeter
                if {!($area > 0 && $perimeter > 0)} {
                    error "$path: junction fit gives [format %.3g $area] F/um2 and\
                        [format %.3g $perimeter] F/um, not both positive"
                }
                lassign [lindex $basis end] ad edge
                set predicted [expr {$area * $ad + $perimeter * $edge}]
                check "relative error at W = $junction_check um" \
                    [expr {abs($predicted / [lindex $values end] - 1)}] capacitance
            }
            lappend rows [row $device - cj_area - $vr 0 $area F/um2]
            lappend rows [row $device - cj_perim - $vr 0 $perimeter F/um]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

# Runs body and prefixes any error with the corner (or source), device, L
# and quantity.
proc gopsat::extract::guard {where device l quantity body} {
    if {[catch {uplevel 1 $body} result options]} {
        if {[dict get $options -code] == 1} {
            set size [expr {$l eq "-" ? "" : ", L = $l um"}]
            error "$where, $device$size, $quantity: $result"
        }
        return -options $options $result
    }
    return $result
}

# Each output is read once per corner, because every device reads the
# same sweep files.
proc gopsat::extract::load {path} {
    variable cache
    if {![dict exists $cache $path]} {
        dict set cache $path [gopsat::ngspice::read_data $path]
    }
    return [dict get $cache $path]
}

# Checks a figure against its limit and keeps the worst one of the run.
proc gopsat::extract::check {what value name} {
    variable worst
    if {![dict exists $worst $name]} {
        dict set worst $name $value
    } elseif {$name in $gopsat::fit::floors} {
        dict set worst $name [expr {min($value, [dict get $worst $name])}]
    } else {
        dict set worst $name [expr {max($value, [dict get $worst $name])}]
    }
    gopsat::fit::check $what $value $name
}

proc gopsat::extract::column {data path name} {
    if {![dict exists $data $name]} {
        error "$path: ngspice output has no column $name"
    }
    return [dict get $data $name]
}

# signed column, as a magnitude for PMOS
proc gopsat::extract::scaled {data path name factor} {
    lmap value [column $data $path $name] {expr {$factor * $value}}
}

proc gopsat::extract::row {device l quantity vgs vds vsb value unit} {
    list $device $l $quantity $vgs $vds $vsb [format %.6g $value] $unit
}

# drain currents of the three sweeps about a drain bias
proc gopsat::extract::drain_sweeps {corner device l folder tag sign centre} {
    set sweeps {}
    foreach vds [sat_points $centre] {
        guard "corner $corner" $device $l "saturation sweep at VDS = $vds V" {
            set path [file join $folder sat_$vds]
            set data [load $path]
            lappend sweeps [scaled $data $path i(vd$tag) $sign]
        }
    }
    return $sweeps
}

proc gopsat::extract::mos_rows {corner folder instance} {
    variable temp
    variable triode_vds
    variable vsb_steps
    variable sat_vds
    variable sat_step
    variable low_vds
    variable body_vsb
    variable body_devices
    variable cov_vgs
    variable leak_vds
    variable leak_vsb
    variable noise_vgs
    variable noise_band
    variable probe
    dict with instance {}
    set rows {}
    set omega [expr {2 * acos(-1) * $probe}]
    set gm_name [internal $instance gm]

    # threshold against VSB
    set vths {}
    foreach vsb $vsb_steps {
        set path [file join $folder triode_$vsb]
        guard "corner $corner" $device $l "VTH at VSB = $vsb V" {
            set data [load $path]
            set vgs [column $data $path v-sweep]
            set id [scaled $data $path i(vd$tag) $sign]
            set fit [gopsat::fit::triode $vgs $id [column $data $path $gm_name] $triode_vds]
            check "peak-gm tangent error" [dict get $fit residual] triode
            if {$vsb == 0} {
                set mucox [gopsat::fit::mucox [dict get $fit gm_peak] $w $l $triode_vds]
            }
        }
        lappend vths [dict get $fit vth]
        lappend rows [row $device $l vth - $triode_vds $vsb [dict get $fit vth] V]
    }
    guard "corner $corner" $device $l "body effect" {
        set body [gopsat::fit::body $vsb_steps $vths]
        check "VTH line residual (V)" [dict get $body residual] body
    }
    lappend rows [row $device $l vth0 - $triode_vds - [dict get $body vth0] V]
    lappend rows [row $device $l gamma - $triode_vds - [dict get $body gamma] V0.5]
    lappend rows [row $device $l 2phif - $triode_vds - [dict get $body phi] V]
    lappend rows [row $device $l mucox - $triode_vds 0 $mucox A/V2]
    lappend rows {*}[switch_rows $corner $folder $instance $body $mucox]

    # saturation figures
    # gm and gds are slopes of the terminal current, so they include the series
    # resistance that the model's internal gm leaves out.
    lassign [drain_sweeps $corner $device $l $folder $tag $sign $sat_vds] id_low id id_high
    set path [file join $folder sat_[format %.3f $sat_vds]]
    set data [load $path]
    set vgs [column $data $path v-sweep]
    set gm [column $data $path $gm_name]
    foreach point [grid $device] {
        guard "corner $corner" $device $l "saturation at VGS = $point V" {
            set i [gopsat::fit::index_of $vgs $point]
            set current [lindex $id $i]
            if {$current <= 0} {
                error "drain current $current A is not positive"
            }
            set slope [gopsat::fit::slope_at $vgs $id $i]
            check "model gm against the sweep slope" \
                [expr {abs([lindex $gm $i] / $slope - 1)}] series
            set output [expr {([lindex $id_high $i] - [lindex $id_low $i]) / (2 * $sat_step)}]
            if {$output <= 0} {
                error "output conductance $output S is not positive"
            }

            set path [file join $folder cgg_$point]
            set data [load $path]
            set cgg [expr {$sign * [lindex [column $data $path cg_$tag] 0] / $omega}]
            if {$cgg <= 0} {
                error "gate capacitance $cgg F is not positive"
            }
        }
        lappend rows [row $device $l gm_id $point $sat_vds 0 [expr {$slope / $current}] 1/V]
        lappend rows [row $device $l id_w $point $sat_vds 0 [expr {$current / $w}] A/um]
        lappend rows [row $device $l gm_gds $point $sat_vds 0 [expr {$slope / $output}] 1]
        lappend rows [row $device $l ft $point $sat_vds 0 [expr {$slope / (2 * acos(-1) * $cgg)}] Hz]
    }

    # drain current with the source above the body, kept apart from id_w so
    # that a lookup at VSB = 0 needs no body bias. Each level must carry less
    # current than the one below it, which catches a body forward-biased by a
    # lost sign.
    if {$device in $body_devices} {
        set below [lmap point [grid $device] {lindex $id [gopsat::fit::index_of $vgs $point]}]
        foreach vsb $body_vsb {
            guard "corner $corner" $device $l "saturation at VSB = $vsb V" {
                set path [file join $folder sat_body_$vsb]
                set data [load $path]
                set sweep [column $data $path v-sweep]
                set biased [scaled $data $path i(vd$tag) $sign]
                set currents {}
                foreach point [grid $device] limit $below {
                    set current [lindex $biased [gopsat::fit::index_of $sweep $point]]
                    if {!($current > 0 && $current < $limit)} {
                        error "$path: drain current [format %.4g $current] A at VGS = $point V is not\
                            positive and below [format %.4g $limit] A, its value at the VSB below"
                    }
                    lappend currents $current
                }
            }
            foreach point [grid $device] current $currents {
                lappend rows [row $device $l id_w_body $point $sat_vds $vsb [expr {$current / $w}] A/um]
            }
            set below $currents
        }
    }

    # gm/gds at the low drain biases, where the output stack sits at the
    # ends of its swing
    foreach vds $low_vds {
        lassign [drain_sweeps $corner $device $l $folder $tag $sign $vds] below centre above
        foreach point [grid $device] {
            guard "corner $corner" $device $l "gm/gds at VGS = $point V and VDS = $vds V" {
                set i [gopsat::fit::index_of $vgs $point]
                set slope [gopsat::fit::slope_at $vgs $centre $i]
                set output [expr {([lindex $above $i] - [lindex $below $i]) / (2 * $sat_step)}]
                if {$slope <= 0 || $output <= 0} {
                    error "gm $slope S or gds $output S is not positive"
                }
            }
            lappend rows [row $device $l gm_gds $point $vds 0 [expr {$slope / $output}] 1]
        }
    }

    # overlap capacitance
    guard "corner $corner" $device $l "Cov at VGS = $cov_vgs V" {
        set path [file join $folder capacitance]
        set data [load $path]
        set cov [expr {-$sign * [lindex [column $data $path cd_$tag] 0] / $omega / $w}]
        if {$cov <= 0} {
            error "gate-drain capacitance $cov F/um is not positive"
        }
    }
    lappend rows [row $device $l cov $cov_vgs 0 0 $cov F/um]

    # off current, and with the source above the body, kept apart from
    # ioff so that a lookup at VSB = 0 needs no body bias
    foreach vsb [linsert $leak_vsb 0 0] {
        foreach vds $leak_vds {
            if {$vsb == 0} {
                set quantity ioff
                set file leak_$vds
                set what "off current at VDS = $vds V"
            } else {
                set quantity ioff_body
                set file leak_body_${vsb}_$vds
                set what "off current at VSB = $vsb V and VDS = $vds V"
            }
            guard "corner $corner" $device $l $what {
                set path [file join $folder $file]
                set data [load $path]
                set leak [scaled $data $path i(vd$tag) $sign]
                set points [column $data $path v-sweep]
                foreach value $leak {
                    if {$value <= 0} {
                        error "drain current $value A is not positive"
                    }
                }
            }
            foreach point $points value $leak {
                lappend rows [row $device $l $quantity [format %.2f $point] $vds $vsb [expr {$value / $w}] A/um]
            }
        }
    }

    # flicker noise
    foreach point $noise_vgs {
        guard "corner $corner" $device $l "flicker at VGS = $point V" {
            set path [file join $folder noise_${tag}_$point]
            set data [load $path]
            set density [lmap value [column $data $path inoise_spectrum] {expr {$value * $value}}]
            set fit [gopsat::fit::flicker [column $data $path frequency] $density $w $l $noise_band]
            check "K/f line residual (ln)" [dict get $fit residual] flicker
            check "flicker over white at $noise_band Hz" [dict get $fit ratio] dominance
        }
        lappend rows [row $device $l flicker_k $point $sat_vds 0 [dict get $fit k] V2um2]
        lappend rows [row $device $l flicker_af $point $sat_vds 0 [dict get $fit af] 1]

        # channel noise factor, the white density at the top of the sweep
        # times gm over 4kT
        guard "corner $corner" $device $l "thermal noise at VGS = $point V" {
            set i [gopsat::fit::index_of $vgs $point]
            set slope [gopsat::fit::slope_at $vgs $id $i]
            set factor [expr {[dict get $fit white] * $slope / (4 * $gopsat::eq::k * ($temp + 273.15))}]
            if {!($factor > 0)} {
                error "thermal noise factor $factor is not positive"
            }
        }
        lappend rows [row $device $l thermal_gamma $point $sat_vds 0 $factor 1]
    }
    return $rows
}

# theta, n and the VTH shift of the switch conduction model at each VSB step.
# The threshold and body factor come from the body-effect line. A fit that
# cannot run names its sweep file.
proc gopsat::extract::switch_rows {corner folder instance body mucox} {
    variable triode_vds
    variable vsb_steps
    variable switch_vgs
    variable temp
    dict with instance {}
    lassign $switch_vgs below top step
    set phit [gopsat::eq::thermal_voltage $temp]
    set k [expr {$mucox * $w / $l}]
    set vth0  [dict get $body vth0]
    set gamma [dict get $body gamma]
    set phi   [dict get $body phi]

    set rows {}
    foreach vsb $vsb_steps {
        set path [file join $folder triode_$vsb]
        guard "corner $corner" $device $l "conduction at VSB = $vsb V" {
            set data [load $path]
            set vth [expr {$vth0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
            set m [expr {1 + $gamma / (2 * sqrt($phi + $vsb))}]
            set vgs {}
            set id {}
            foreach v [column $data $path v-sweep] i [scaled $data $path i(vd$tag) $sign] {
                set grid [expr {$v / $step}]
                if {abs($grid - round($grid)) > 1e-6 || $v < $vth + $below - 1e-9 || $v > $top + 1e-9} {
                    continue
                }
                lappend vgs $v
                lappend id $i
            }
            if {[catch {gopsat::fit::conduction $vgs $id $triode_vds $k $vth $m $phit} fit]} {
                error "$path: $fit"
            }
            check "ln(ID) error of the conduction model" [dict get $fit residual] conduction
        }
        lappend rows [row $device $l theta - $triode_vds $vsb [dict get $fit theta] 1/V]
        lappend rows [row $device $l slope_factor - $triode_vds $vsb [dict get $fit n] 1]
        lappend rows [row $device $l vth_shift - $triode_vds $vsb [dict get $fit shift] V]
    }
    return $rows
}

# One Cox per device, fitted over its swept lengths at VDS = 0
proc gopsat::extract::cox_rows {corner folder instances} {
    variable cox_vgs
    variable probe
    set omega [expr {2 * acos(-1) * $probe}]
    set path [file join $folder inversion]
    set lengths [dict create]
    set values [dict create]
    foreach instance $instances {
        dict with instance {
            guard "corner $corner" $device $l "Cgg at VGS = $cox_vgs V" {
                set data [load $path]
                dict lappend values $device [expr {$sign * [lindex [column $data $path ci_$tag] 0] / $omega}]
            }
            dict lappend lengths $device $l
        }
    }

    set rows {}
    dict for {device cgg} $values {
        guard "corner $corner" $device - "Cox" {
            set fit [gopsat::fit::cox [dict get $lengths $device] $cgg $gopsat::devices::sweep_w]
            check "Cgg/W line residual, relative" [dict get $fit residual] inversion
        }
        lappend rows [row $device - cox $cox_vgs 0 0 [dict get $fit cox] F/um2]
    }
    return $rows
}

# MIM fit from the capacitance file of one run; suffix names the passive corner
proc gopsat::extract::mim_rows {corner path suffix} {
    variable mim
    variable probe
    guard "corner $corner" $mim - capacitance$suffix {
        set data [load $path]
        set values [lmap name [mim_names] {
            expr {[lindex [column $data $path $name] 0] / (2 * acos(-1) * $probe)}
        }]
    }
    area_rows "corner $corner" capacitance$suffix $values capacitance c_area$suffix c_perim$suffix
}

# Area and perimeter figures from the fit sizes, checked at the last size
proc gopsat::extract::area_rows {where quantity values limit area perimeter} {
    variable mim
    variable mim_fit
    variable mim_check
    guard $where $mim - $quantity {
        set fit [gopsat::fit::capacitance $mim_fit [lrange $values 0 end-1]]
        set check [gopsat::fit::capacitance_at $fit {*}$mim_check]
        check "relative error at $mim_check um" \
            [expr {abs($check / [lindex $values end] - 1)}] $limit
    }
    list [row $mim - $area - - - [dict get $fit area] F/um2] \
        [row $mim - $perimeter - - - [dict get $fit perimeter] F/um]
}

# ------------------------------------------------------------------------------
# Bottom plate
# ------------------------------------------------------------------------------

# The kit's MIM model has no bottom-plate parasitic, so it is taken from a
# Magic extraction of the unit cell at each MIM size.
proc gopsat::extract::bottom_plate {folder} {
    set script [file join $gopsat::root mag unitcap.tcl]
    set body [list source $script]\n
    set index 0
    foreach size [mim_sizes] {
        lassign $size w l
        set cell unitcap_size[incr index]
        append body [list leaf::unitcap $cell [list w $w l $l]] \n
        append body "load $cell\nextract all\next2spice cthresh 0\next2spice -o $cell.spice\n"
    }
    gopsat::magic::run $folder $body

    set values {}
    set index 0
    foreach size [mim_sizes] {
        set path [file join $folder unitcap_size[incr index].spice]
        lappend values [substrate $path bot]
    }
    area_rows "Magic extraction of unitcap" "bottom-plate capacitance" $values parasitic \
        cbot_area cbot_perim
}

# capacitance from a net to VSUBS in an ext2spice netlist
# ext2spice writes every capacitor as name, two nodes and a value with an SI
# suffix, and marks the capacitance of an unconnected node with a trailing
# **FLOATING comment. Any other capacitor line is an error, because skipping
# it would drop capacitance without a word.
proc gopsat::extract::substrate {path net} {
    if {![file readable $path]} {
        error "$path: no such Magic extraction"
    }
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 G 1e9}
    set total 0.0
    set found 0
    set number 0
    foreach line [split [gopsat::ngspice::read_file $path] \n] {
        incr number
        if {![string match {[Cc]*} $line]} {
            continue
        }
        regsub {\s+(\$\s+)?\*\*FLOATING\s*$} $line "" card
        set fields [regexp -all -inline {\S+} $card]
        set value [lindex $fields 3]
        set unit [string index $value end]
        if {[dict exists $scale $unit]} {
            set value [string range $value 0 end-1]
        } else {
            set unit ""
        }
        if {[llength $fields] != 4
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path:$number: cannot read the capacitor line '$line'"
        }
        lassign $fields name a b
        if {[lsort [list $a $b]] ne [lsort [list $net VSUBS]]} {
            continue
        }
        set factor [expr {$unit eq "" ? 1.0 : [dict get $scale $unit]}]
        set total [expr {$total + $value * $factor}]
        set found 1
    }
    if {!$found} {
        error "$path: no capacitance from $net to VSUBS"
    }
    return $total
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc gopsat::extract::table {corner rows} {
    variable header
    variable passive
    variable temp
    set model [file join sky130A libs.tech combined sky130.lib.spice]
    set text "# generated by gopsat extract from $model, corner $corner\n"
    append text "# PMOS voltages, currents and gm are magnitudes. Sweeps use zero junction areas, except\
        the cj rows, which set the kit symbol's ad, as, pd and ps against zero areas.\n"
    append text "# Rows come from ngspice at $temp C, the MIM _high and _low rows from library\
        sections [dict get $passive high] and [dict get $passive low], and cbot rows from a Magic extraction of unitcap.\n"
    append text $header\n
    foreach row $rows {
        append text [join $row \t]\n
    }
    return $text
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Extracts the corners into <corner>.tsv in the tables folder. A table is
# replaced only after its whole corner has run and fitted. Returns the wall
# and ngspice times in ms of the shared runs and of each corner.
proc gopsat::extract::run {names tables build} {
    variable corners
    variable passive
    variable cache
    variable worst
    foreach name $names {
        if {$name ni $corners} {
            error "unknown corner '$name' (corners are [join $corners {, }])"
        }
    }
    set instances [instances "extraction deck"]
    set junctions [junction_instances "junction deck"]
    set times [dict create]
    set worst [dict create]

    # passive corners and bottom plate
    set start [clock milliseconds]
    set spice 0
    set shared {}
    dict for {suffix section} $passive {
        set folder [file join $build mim_$section]
        file delete -force $folder
        set before [clock milliseconds]
        gopsat::ngspice::run $folder mim [passive_deck $section]
        incr spice [expr {[clock milliseconds] - $before}]
        lappend shared {*}[mim_rows $section [file join $folder capacitance] _$suffix]
    }
    set folder [file join $build unitcap]
    file delete -force $folder
    lappend shared {*}[bottom_plate $folder]
    dict set times shared [list [expr {[clock milliseconds] - $start}] $spice]

    foreach name $names {
        set cache [dict create]
        set start [clock milliseconds]
        set folder [file join $build $name]
        file delete -force $folder
        gopsat::ngspice::run $folder extract [deck $name $instances]
        set spice [expr {[clock milliseconds] - $start}]

        set before [clock milliseconds]
        set junction_folder [file join $build ${name}_junction]
        file delete -force $junction_folder
        gopsat::ngspice::run $junction_folder junction [junction_deck $name $junctions]
        incr spice [expr {[clock milliseconds] - $before}]

        set rows {}
        foreach instance $instances {
            lappend rows {*}[mos_rows $name $folder $instance]
        }
        lappend rows {*}[cox_rows $name $folder $instances]
        lappend rows {*}[junction_rows $name $junction_folder $junctions]
        lappend rows {*}[mim_rows $name [file join $folder capacitance] ""] {*}$shared

        file mkdir $tables
        gopsat::ngspice::write_file [file join $tables $name.tsv] [table $name $rows]
        dict set times $name [list [expr {[clock milliseconds] - $start}] $spice]
    }
    return $times
}
