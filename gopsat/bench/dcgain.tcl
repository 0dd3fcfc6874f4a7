# ------------------------------------------------------------------------------
# dcgain.tcl: OTA low-frequency gain and its loops in p1 and p2
# ------------------------------------------------------------------------------

namespace eval gopsat::bench::dcgain {
    # Output points: name, differential level as a fraction of the peak
    # state, and the CMFB's target as an offset from vcmo in volts
    variable short {
        low  -1 0
        mid   0 0
        high  1 0
    }
    variable long {
        low          -1    0
        lowhalf      -0.5  0
        mid           0    0
        highhalf      0.5  0
        high          1    0
        low_cmdown   -1   -0.03
        mid_cmdown    0   -0.03
        high_cmdown   1   -0.03
        low_cmup     -1    0.03
        mid_cmup      0    0.03
        high_cmup     1    0.03
    }

    # Differential servo gain, through a 1 GOhm and 1 F filter. It leaves
    # an error of the target over its gain times the OTA's.
    variable servo {
        kdm 1000
    }

    # The summing nodes of the loop copies take their level through
    # inductors, whose resonance with Ci and Cs lies near 0.1 Hz.
    variable choke  1e12
    variable sweep  {dec 50 1e3 1e10}
    variable mim    sky130_fd_pr__cap_mim_m3_1
    variable tables [file join $gopsat::root tables]

    # Cs's top plate sits this far above vcmi in the p1 copies. Just either
    # side of VDS = 0 the kit's off lvt NMOS shows about 11 fF at its source
    # and 16 fF at its drain, so S4's orientation must not rest on the sign
    # of the summing node's microvolt offset, which differs between sides.
    variable lift   0.01

    # Headroom: the points at the output's peaks, the file of their OTA
    # nets, and each device kind by its name in the OTA netlist
    variable peaks     {low high}
    variable operating dcgain_op.txt
    variable kinds {
        tail      {^M0$}
        sink      {^M2[PN]$}
        cmfb      {^M2C[PN]$}
        load      {^M5[PN]$}
        ncascode  {^M3[PN]$}
        pcascode  {^M4[PN]$}
    }
}

gopsat::bench::register dcgain

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

# What the loop copies take from the sizes file beyond the context. The
# kit's MIM model has no bottom plate, so each unit's comes from the Magic
# extraction in the tt table, which every corner's table repeats.
proc gopsat::bench::dcgain::values {context} {
    variable tables
    set get [list gopsat::netlist::size [dict get $context entries] [dict get $context sizes]]
    set w [dict get $context unit_w]
    set l [dict get $context unit_l]
    set values [dict create w $w l $l \
        sense [{*}$get cap cmfb_sense units count] \
        refresh [{*}$get cap cmfb_refresh units count] \
        bottom [gopsat::size::bottom_cap [dict create table [gopsat::tables::read tt $tables]] $w $l]]
    foreach position {S3 S4 CMFB} {
        dict set values $position [list [{*}$get switch $position device] \
            [{*}$get switch $position finger_w number] \
            [{*}$get switch $position finger_l number] \
            [{*}$get switch $position fingers count]]
    }
    foreach position {S3 S4} {
        dict set values ${position}x [lreplace [dict get $values $position] 3 3 \
            [{*}$get switch $position dummy count]]
    }
    dict set values int2 [list [dict get $context int2_device] [dict get $context int2_w] \
        [dict get $context int2_l] [dict get $context int2_fingers]]
    return $values
}

# Gain point load: the CMFB sense capacitors, whose far plate is a
# differential ground, and int2's wiring
proc gopsat::bench::dcgain::load {context values} {
    expr {[dict get $values sense] * [dict get $context unit] + [dict get $context int2_wiring]}
}

# ------------------------------------------------------------------------------
# Loop elements
# ------------------------------------------------------------------------------

# MIM units from top to bottom, and their bottom plate to vss
proc gopsat::bench::dcgain::mim {name top bottom units values} {
    variable mim
    set w [gopsat::bench::number [dict get $values w]]
    set l [gopsat::bench::number [dict get $values l]]
    list "x$name $top $bottom $mim W=$w L=$l m=$units" "c${name}_bottom $bottom vss {$units*cbottom}"
}

proc gopsat::bench::dcgain::transistor {name drain gate source values position} {
    lassign [dict get $values $position] device w l fingers
    gopsat::netlist::mos $name [list $drain $gate $source vss] $device $w $l $fingers
}

# Ci, and each phase's elements on the summing node and the output as
# one-port subcircuits. In p2, Cs reaches the summing node through S4 and
# the DAC level through S3 and a decision switch, and the dummies of S3
# and S4 are off; in p1 S4's dummy is on. The far sides of the
# open switches sit on the levels that the other phase's switches hold.
proc gopsat::bench::dcgain::elements {context values} {
    set lines {}
    lappend lines "* Ci, top plate on the summing node" ".subckt feedback sum out vss" \
        {*}[mim ci sum out [dict get $context ci_units] $values] ".ends feedback" ""

    lappend lines "* summing node in p2" ".subckt summing_p2 sum dac vdd vss" \
        [transistor s4 cs_top vdd sum $values S4] \
        [transistor s4x sum vss sum $values S4x] \
        {*}[mim cs cs_top cs_bottom [dict get $context cs_units] $values] \
        [transistor s3 cs_bottom vdd dac_side $values S3] \
        [transistor s3x cs_bottom vss cs_bottom $values S3x] \
        [transistor s3d dac_side vdd dac $values S3] \
        ".ends summing_p2" ""
    lappend lines "* summing node in p1" ".subckt summing_p1 sum top vdd vss" \
        [transistor s4 top vss sum $values S4] \
        [transistor s4x sum vdd sum $values S4x] ".ends summing_p1" ""

    set sense [mim sense vcmfb out [dict get $values sense] $values]
    lappend lines "* output in p2" ".subckt load_p2 out vcmfb dac vcmo vss" {*}$sense \
        "cwire out vss {wiring}" \
        [transistor cmfb out vss vcmo $values CMFB] \
        [transistor int2 out vss dac $values int2] \
        ".ends load_p2" ""
    lappend lines "* output in p1" ".subckt load_p1 out vcmfb hold vdd vss" {*}$sense \
        "cwire out vss {wiring}" \
        [transistor cmfb_out out vdd refresh_bottom $values CMFB] \
        {*}[mim refresh refresh_top refresh_bottom [dict get $values refresh] $values] \
        [transistor cmfb_feed refresh_top vdd vcmfb $values CMFB] \
        [transistor int2 out vdd int2_bottom $values int2] \
        {*}[mim cs2 hold int2_bottom [dict get $context cs2_units] $values] \
        ".ends load_p1"
    return $lines
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc gopsat::bench::dcgain::deck {context form} {
    variable servo
    variable choke
    variable sweep
    variable lift
    variable peaks
    variable operating
    variable $form
    set points [set $form]
    set names [lmap {name fraction offset} $points {set name}]
    if {"mid" ni $names} {
        error "dcgain: the $form form has no mid point for the loop"
    }
    foreach peak $peaks {
        if {$peak ni $names} {
            error "dcgain: the $form form has no $peak point for the headroom"
        }
    }
    set values [values $context]

    set lines [gopsat::bench::title dcgain \
        "OTA gain over the output levels and its loops in p1 and p2, $form form" $context]
    lappend lines {*}[gopsat::bench::parameters $context]
    foreach {name value} [list peak [dict get $context peak] \
            cload [load $context $values] cbottom [dict get $values bottom] \
            wiring [dict get $context int2_wiring] {*}$servo] {
        lappend lines [format ".param %-10s = %s" $name [gopsat::bench::number $value]]
    }

    # At ss_lv the operating point takes over 200 Newton steps, and past
    # ngspice's default of 100 it falls back to gmin stepping, which reaches
    # the same point in ten times the time.
    lappend lines "" ".options itl1=1000"

    # The servos close the loop at DC only, so the OTA runs open at 10 Hz.
    # The common-mode servo holds what int1's SC CMFB holds in steady state.
    # The CMFB's refresh capacitors take vcmo less the sink bias in p2 and sit
    # between the output and vcmfb in p1, so vcmfb - vocm = v(ibias) - vcmo,
    # and the output common mode goes wherever the OTA needs vcmfb.
    lappend lines "" {*}[gopsat::bench::rule "Gain point"] \
        ".subckt gainpoint outp outn inpdc inndc vcmfb vdd vss level=0 common=0.6" \
        "xota  inp inn outp outn vcmfb ibias vdd vss ota" \
        "iota  vss ibias {ibias}" \
        "bdm   dms vss v = {kdm}*(v(outp) - v(outn) - {level})" \
        "rdm   dms dmc 1e9" \
        "cdm   dmc vss 1" \
        "bip   inpdc vss v = {vcmi} - v(dmc)/2" \
        "bin   inndc vss v = {vcmi} + v(dmc)/2" \
        "vip   inp inpdc dc 0 ac 0.5" \
        "vin   inn inndc dc 0 ac 0.5 180" \
        "bcm   cms vss v = v(ibias) + (v(outp) + v(outn))/2 - {common}" \
        "rcm   cms vcmfb 1e9" \
        "ccm   vcmfb vss 1" \
        "clp   outp vss {cload}" \
        "cln   outn vss {cload}" \
        ".ends gainpoint"

    lappend lines "" {*}[gopsat::bench::rule "Loop elements"] {*}[elements $context $values]

    lappend lines "" {*}[gopsat::bench::rule "Output points"] "vvdd vdd 0 {vdd}"
    foreach {name fraction offset} $points {
        switch -- $fraction {
            -1      { set level -peak }
            0       { set level 0 }
            1       { set level peak }
            default { set level $fraction*peak }
        }
        set common [expr {$offset == 0 ? "vcmo*vdd" : [format "vcmo*vdd%+g" $offset]}]
        lappend lines [format "x%-12s outp_%s outn_%s inp_%s inn_%s vcmfb_%s vdd 0 gainpoint level={%s} common={%s}" \
            $name $name $name $name $name $name $level $common]
    }

    # Both sides take refn as the DAC level, where S3 conducts best and
    # the p2 margin is least, 0.2 to 0.6 degrees under that at refp. The
    # copies take the mid point's vcmfb through a buffer, because the
    # junctions of their CMFB switches leak a few pA into it, which across
    # the servo's 1 GOhm would move the mid point's common mode by about
    # 5 mV at tt.
    lappend lines "" {*}[gopsat::bench::rule "Loops in p2 and p1"] \
        "ecmfb vcmfb_loop 0 vcmfb_mid 0 1" \
        "vhold hold 0 {vcmi}" \
        "vtop  top  0 {vcmi+[gopsat::bench::number $lift]}" \
        "vdac  dac  0 {vdd/2-fullscale/2}" \
        "vvcmo vcmo 0 {vcmo*vdd}"

    # Middlebrook's double injection in Tian's form: one copy takes the
    # voltage and the other the current, both antiphase on the two sides
    # and placed between the summing node and the OTA's gate. The copies
    # share the mid point's levels, so their operating point is its own.
    foreach phase {p2 p1} {
        set summing [dict get {p2 "dac vdd 0 summing_p2" p1 "top vdd 0 summing_p1"} $phase]
        set load [dict get {p2 "vcmfb_loop dac vcmo 0 load_p2" p1 "vcmfb_loop hold vdd 0 load_p1"} $phase]
        foreach copy {v i} {
            set tag ${phase}_$copy
            lappend lines "* $phase, [dict get {v "voltage injection" i "current injection"} $copy]" \
                "xloop_$tag gate_n_$tag gate_p_$tag out_p_$tag out_n_$tag vcmfb_loop ibias_$tag vdd 0 ota" \
                "iloop_$tag 0 ibias_$tag {ibias}"
            foreach side {p n} level {inn_mid inp_mid} phase_shift {"" " 180"} {
                set injected [expr {$copy eq "v" ? " ac 1$phase_shift" : ""}]
                lappend lines \
                    "lsum_${side}_$tag   sum_${side}_$tag $level $choke" \
                    "xci_${side}_$tag    sum_${side}_$tag out_${side}_$tag 0 feedback" \
                    "xsum_${side}_$tag   sum_${side}_$tag $summing" \
                    "xload_${side}_$tag  out_${side}_$tag $load" \
                    "vprobe_${side}_$tag sum_${side}_$tag gate_${side}_$tag dc 0$injected"
                if {$copy eq "i"} {
                    lappend lines "iinject_${side}_$tag 0 gate_${side}_$tag dc 0 ac 1$phase_shift"
                }
            }
        }
    }

    # The mid point's common mode against vcmo, and the nets of the OTAs at
    # the peaks for the headroom post
    set probes {}
    set nets [nets $context]
    foreach peak $peaks {
        foreach net $nets {
            if {$net ne "vss" && [probe $peak $net] ni $probes} {
                lappend probes [probe $peak $net]
            }
        }
    }
    lappend lines "" {*}[gopsat::bench::rule "Analyses"] ".control" "op" \
        "let cm_offset_mv = 1000*((v(outp_mid) + v(outn_mid))/2 - v(vcmo))" \
        "print cm_offset_mv" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $operating [join $probes]" "" \
        "* gain at 10 Hz" "ac lin 1 10 10"
    foreach {name fraction offset} $points {
        lappend lines "let gain_db_$name = db(v(outp_$name) - v(outn_$name))"
    }
    lappend lines "let gains = vector([expr {[llength $points] / 3}])"
    set index 0
    foreach {name fraction offset} $points {
        lappend lines "let gains\[$index\] = gain_db_$name"
        incr index
    }
    lappend lines "let gain_db = vecmin(gains)"
    foreach {name fraction offset} $points {
        lappend lines "print gain_db_$name"
    }
    lappend lines "print gain_db"

    # With Tv = -v(sum)/v(gate) and the probe current I of the current
    # copy, T = (Tv Ti - 1)/(Tv + Ti + 2) and Ti = -I/(1 + I). It is
    # written without Ti, because I is -1 where the gate draws nothing.
    # Every quantity is taken between the sides, so that the copies' open
    # common-mode loop adds nothing.
    lappend lines "" "* loop gains" "ac $sweep"
    foreach phase {p2 p1} {
        lappend lines \
            "let tv_$phase = -(v(sum_p_${phase}_v) - v(sum_n_${phase}_v))/(v(gate_p_${phase}_v) - v(gate_n_${phase}_v))" \
            "let probe_$phase = (i(vprobe_p_${phase}_i) - i(vprobe_n_${phase}_i))/2" \
            "let loop_$phase = -(1 + probe_$phase + tv_$phase*probe_$phase)/(tv_$phase*(1 + probe_$phase) + probe_$phase + 2)" \
            "let loop_db_$phase = db(loop_$phase)" \
            "let loop_deg_$phase = cph(loop_$phase)*180/pi" \
            "meas ac ugf_hz_$phase when loop_db_$phase=0 fall=1" \
            "meas ac ugf_deg_$phase find loop_deg_$phase at=ugf_hz_$phase" \
            "let ugf_${phase}_mhz = ugf_hz_$phase/1e6" \
            "let pm_${phase}_deg = 180 + ugf_deg_$phase" \
            "print ugf_${phase}_mhz" \
            "print pm_${phase}_deg"
    }

    # the worse loop, p2 on a tie
    lappend lines "" "* worse loop" \
        "if pm_p1_deg < pm_p2_deg" \
        "  let pm_deg = pm_p1_deg" \
        "  let ugf_mhz = ugf_p1_mhz" \
        "else" \
        "  let pm_deg = pm_p2_deg" \
        "  let ugf_mhz = ugf_p2_mhz" \
        "end" \
        "print ugf_mhz" \
        "print pm_deg" \
        ".endc"
    return [join $lines \n]\n
}

proc gopsat::bench::dcgain::decks {context} {
    list dcgain_short.spice [deck $context short] dcgain_long.spice [deck $context long]
}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

# Current sources and cascodes of the OTA as {name kind device l nets}, nets
# being drain, gate, source and body, from the netlist that the sizes give
proc gopsat::bench::dcgain::devices {context} {
    variable kinds
    set path [dict get $context sizes]
    set text [gopsat::netlist::ota [dict get $context entries] $path]
    set devices {}
    foreach {whole name nets device l count} [regexp -all -inline -line \
            {^X(\S+) (\S+ \S+ \S+ \S+) (\S+) W=\S+ L=(\S+) nf=1( m=\d+)?$} $text] {
        foreach {kind pattern} $kinds {
            if {[regexp $pattern $name]} {
                lappend devices [list $name $kind $device $l $nets]
            }
        }
    }
    # Every sink finger may sit on vcmfb, so the sink alone may be missing.
    foreach {kind pattern} $kinds {
        if {![llength [lsearch -all -index 1 $devices $kind]] && $kind ne "sink"} {
            error "$path: the OTA netlist has no $kind device"
        }
    }
    return $devices
}

# OTA nets that the devices touch
proc gopsat::bench::dcgain::nets {context} {
    set nets {}
    foreach device [devices $context] {
        foreach net [lindex $device 4] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Vector of an OTA net at a point: its ports are the gain point's nets, and
# its inner nets are named as in the schematic.
proc gopsat::bench::dcgain::probe {point net} {
    switch -- $net {
        outp - outn - vcmfb { return "v(${net}_$point)" }
        ibias               { return "v(x$point.ibias)" }
        vdd                 { return "v(vdd)" }
        default             { return "v(x$point.xota.$net)" }
    }
}

# Net voltages of the peaks, as a dict point -> net -> volts, vss at 0
proc gopsat::bench::dcgain::read_operating {path context points} {
    set nets [nets $context]
    set columns {}
    foreach point $points {
        foreach net $nets {
            if {$net ne "vss"} {
                lappend columns [probe $point $net]
            }
        }
    }
    set data [gopsat::ngspice::read_data $path $columns]
    set rows [llength [dict get $data [lindex $columns 0]]]
    if {$rows != 1} {
        error "$path: $rows rows, where an operating point gives one"
    }
    set voltages [dict create]
    foreach point $points {
        foreach net $nets {
            set value 0.0
            if {$net ne "vss"} {
                set value [lindex [dict get $data [probe $point $net]] 0]
            }
            dict set voltages $point $net $value
        }
    }
    return $voltages
}

# Corner of a signoff run: the device table of its process and its
# temperature
proc gopsat::bench::dcgain::corner {} {
    variable tables
    foreach {name what} {
        SIGNOFF_PROCESS "no device table can be chosen"
        SIGNOFF_TEMP    "the thermal voltage is unknown"
    } {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "dcgain: $name is not set, so $what"
        }
    }
    set temp [string trim $::env(SIGNOFF_TEMP)]
    if {![gopsat::ngspice::number $temp] || $temp <= -273.15} {
        error "dcgain: SIGNOFF_TEMP is '$temp', not a temperature in C"
    }
    dict create table [gopsat::tables::read [string trim $::env(SIGNOFF_PROCESS)] $tables] \
        temp [expr {double($temp)}]
}

# VTH rise from the body effect, linear between the tabulated VSB
proc gopsat::bench::dcgain::body_shift {table device l vsb} {
    set levels [gopsat::tables::levels $table $device $l vth vsb]
    set low [lindex $levels 0]
    set high [lindex $levels end]
    if {$vsb < $low - 1e-6 || $vsb > $high + 1e-6} {
        error "[dict get $table file]: VSB = [format %.4g $vsb] V is outside the vth table of $device at L = $l ($low to $high V)"
    }
    set vsb [expr {min(max($vsb, $low), $high)}]
    lassign [gopsat::eq::bracket $levels $vsb] below above
    set first [gopsat::tables::value $table $device $l vth vsb $below]
    set vth $first
    if {$above != $below} {
        set second [gopsat::tables::value $table $device $l vth vsb $above]
        set vth [expr {$first + ($second - $first) * ($vsb - $below) / ($above - $below)}]
    }
    expr {$vth - [gopsat::tables::value $table $device $l vth vsb $low]}
}

# One device at one point, PMOS voltages as magnitudes. VDSAT is the
# sizing's, from gm/ID at VGS less the body effect's VTH shift, because the
# gm/ID rows are taken at VSB = 0. Under the lowest tabulated VGS gm/ID no
# longer rises and the floor of four thermal voltages holds, so the lowest
# row stands for it.
proc gopsat::bench::dcgain::margin {corner device voltages} {
    lassign $device name kind model l nets
    set table [dict get $corner table]
    foreach terminal {drain gate source body} net $nets {
        set $terminal [dict get $voltages $net]
    }
    switch -glob -- $model {
        *nfet* { set sign 1.0 }
        *pfet* { set sign -1.0 }
        default { error "dcgain: $name is a $model, neither an nfet nor a pfet" }
    }
    set vgs [expr {$sign * ($gate - $source)}]
    set vds [expr {$sign * ($drain - $source)}]
    set vsb [expr {$sign * ($source - $body)}]
    set shift [body_shift $table $model $l $vsb]
    set effective [expr {$vgs - $shift}]
    set lowest [lindex [gopsat::tables::levels $table $model $l gm_id vgs] 0]
    set gm_id [gopsat::tables::value $table $model $l gm_id vgs [expr {max($effective, $lowest)}]]
    set vdsat [gopsat::size::vdsat $corner $gm_id]
    dict create vgs $vgs vds $vds vsb $vsb shift $shift gm_id $gm_id vdsat $vdsat \
        margin [expr {$vds - $vdsat}]
}

# Rows {device kind point vds vdsat margin} of every device at every point
proc gopsat::bench::dcgain::margins {corner devices points voltages} {
    set rows {}
    foreach point $points {
        foreach device $devices {
            set result [margin $corner $device [dict get $voltages $point]]
            lappend rows [list [lindex $device 0] [lindex $device 1] $point \
                [dict get $result vds] [dict get $result vdsat] [dict get $result margin]]
        }
    }
    return $rows
}

# Least row. Margins are compared in whole microvolts, so the two sides'
# mirror images tie, and lsort is stable, so a tie goes to the first device
# and then point by name. The order of the rows never matters.
proc gopsat::bench::dcgain::least {rows} {
    if {![llength $rows]} {
        error "dcgain: no devices to hold to the headroom"
    }
    set keyed [lmap row [lsort -index 0 [lsort -index 2 $rows]] {
        list [expr {round(1e6 * [lindex $row 5])}] $row
    }]
    lindex [lsort -integer -index 0 $keyed] 0 1
}

# Figures in mV: the least over all, the least of each kind, and the line
# that names the least, which has no equals sign, so it is no figure.
proc gopsat::bench::dcgain::headroom {corner devices points voltages} {
    variable kinds
    set rows [margins $corner $devices $points $voltages]
    lassign [least $rows] name kind point vds vdsat margin
    set lines [list [format "%-22s = %.3f" vds_margin_mv [expr {1000 * $margin}]]]
    foreach {group pattern} $kinds {
        set kept [lmap row $rows {
            if {[lindex $row 1] ne $group} continue
            set row
        }]
        if {![llength $kept]} {
            continue
        }
        lappend lines [format "%-22s = %.3f" vds_margin_${group}_mv [expr {1000 * [lindex [least $kept] 5]}]]
    }
    lappend lines [format "least VDS - VDSAT: %s (%s) at the %s point, VDS %.1f mV against VDSAT %.1f mV" \
        $name $kind $point [expr {1000 * $vds}] [expr {1000 * $vdsat}]]
    return $lines
}

# gopsat post dcgain [FOLDER]; FOLDER defaults to the run folder that
# signoff names in SIGNOFF_DIR.
proc gopsat::bench::dcgain::post {args} {
    variable peaks
    variable operating
    if {[llength $args] > 1} {
        error "usage: gopsat post dcgain \[FOLDER\]"
    }
    if {[llength $args]} {
        set folder [lindex $args 0]
    } else {
        set folder [gopsat::bench::signoff_dir dcgain "run folder"]
    }
    set context [gopsat::bench::context $gopsat::bench::sizes]
    set corner [corner]
    set voltages [read_operating [file join $folder $operating] $context $peaks]
    foreach line [headroom $corner [devices $context] $peaks $voltages] {
        puts $line
    }
}
