# ------------------------------------------------------------------------------
# dcgain.tcl: OTA low-frequency gain and its loop in p2
# ------------------------------------------------------------------------------

namespace eval gopsat::bench::dcgain {
    # Output points: name, differential level as a fraction of the peak
    # state, and common-mode offset from VDD/2 in volts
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

    # Servo gains, each through a 1 GOhm and 1 F filter. The differential
    # one leaves an error of the target over its gain times the OTA's.
    variable servo {
        kdm 1000
        kcm 100
    }

    # The summing nodes of the loop copies take their level through
    # inductors, whose resonance with Ci and Cs lies near 0.1 Hz.
    variable choke 1e12
    variable sweep {dec 50 1e3 1e10}
}

gopsat::bench::register dcgain

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Output load in p2 apart from Ci: the CMFB sense capacitors, whose far
# plate is a differential ground, and int2's wiring
proc gopsat::bench::dcgain::load {context} {
    set path [dict get $context sizes]
    set sizes [gopsat::netlist::read_sizes $path]
    set sense [gopsat::netlist::size $sizes $path cap cmfb_sense units count]
    expr {$sense * [dict get $context unit] + [dict get $context int2_wiring]}
}

proc gopsat::bench::dcgain::deck {context form} {
    variable servo
    variable choke
    variable sweep
    variable $form
    set points [set $form]
    if {"mid" ni [lmap {name fraction offset} $points {set name}]} {
        error "dcgain: the $form form has no mid point for the loop"
    }

    set lines [gopsat::bench::title dcgain \
        "OTA gain over the output levels and its loop in p2, $form form" $context]
    lappend lines {*}[gopsat::bench::parameters $context]
    set unit [dict get $context unit]
    foreach {name value} [list peak [dict get $context peak] \
            ci [expr {[dict get $context ci_units] * $unit}] \
            cs [expr {[dict get $context cs_units] * $unit}] \
            cload [load $context] {*}$servo] {
        lappend lines [format ".param %-10s = %s" $name [gopsat::bench::number $value]]
    }

    # The servos close the loop at DC only, so the OTA runs open at 10 Hz.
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
        "bcm   cms vss v = v(ibias) + {kcm}*((v(outp) + v(outn))/2 - {common})" \
        "rcm   cms vcmfb 1e9" \
        "ccm   vcmfb vss 1" \
        "clp   outp vss {cload}" \
        "cln   outn vss {cload}" \
        ".ends gainpoint"

    lappend lines "" {*}[gopsat::bench::rule "Output points"] "vvdd vdd 0 {vdd}"
    foreach {name fraction offset} $points {
        switch -- $fraction {
            -1      { set level -peak }
            0       { set level 0 }
            1       { set level peak }
            default { set level $fraction*peak }
        }
        set common [expr {$offset == 0 ? "vdd/2" : [format "vdd/2%+g" $offset]}]
        lappend lines [format "x%-12s outp_%s outn_%s inp_%s inn_%s vcmfb_%s vdd 0 gainpoint level={%s} common={%s}" \
            $name $name $name $name $name $name $level $common]
    }

    # Middlebrook's double injection in Tian's form: one copy takes the
    # voltage and the other the current, both antiphase on the two sides
    # and placed between the summing node and the OTA's gate. The copies
    # share the mid point's levels, so their operating point is its own.
    lappend lines "" {*}[gopsat::bench::rule "Loop in p2"]
    foreach copy {v i} {
        lappend lines "* [dict get {v "voltage injection" i "current injection"} $copy]" \
            "xloop_$copy gate_n_$copy gate_p_$copy out_p_$copy out_n_$copy vcmfb_mid ibias_$copy vdd 0 ota" \
            "iloop_$copy 0 ibias_$copy {ibias}"
        foreach side {p n} level {inn_mid inp_mid} phase {"" " 180"} {
            set injected [expr {$copy eq "v" ? " ac 1$phase" : ""}]
            lappend lines \
                "lsum_${side}_$copy  sum_${side}_$copy $level $choke" \
                "cci_${side}_$copy   sum_${side}_$copy out_${side}_$copy {ci}" \
                "ccs_${side}_$copy   sum_${side}_$copy 0 {cs}" \
                "cload_${side}_$copy out_${side}_$copy 0 {cload}" \
                "vprobe_${side}_$copy sum_${side}_$copy gate_${side}_$copy dc 0$injected"
            if {$copy eq "i"} {
                lappend lines "iinject_${side}_$copy 0 gate_${side}_$copy dc 0 ac 1$phase"
            }
        }
    }

    lappend lines "" {*}[gopsat::bench::rule "Analyses"] ".control" "op" "" \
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
    lappend lines "" "* loop gain" "ac $sweep" \
        "let tv = -v(sum_p_v)/v(gate_p_v)" \
        "let probe = i(vprobe_p_i)" \
        "let loop = -(1 + probe + tv*probe)/(tv*(1 + probe) + probe + 2)" \
        "let loop_db = db(loop)" \
        "let loop_deg = cph(loop)*180/pi" \
        "meas ac ugf_hz when loop_db=0 fall=1" \
        "meas ac ugf_deg find loop_deg at=ugf_hz" \
        "let ugf_mhz = ugf_hz/1e6" \
        "let pm_deg = 180 + ugf_deg" \
        "print ugf_mhz" \
        "print pm_deg" \
        ".endc"
    return [join $lines \n]\n
}

proc gopsat::bench::dcgain::decks {context} {
    list dcgain_short.spice [deck $context short] dcgain_long.spice [deck $context long]
}
